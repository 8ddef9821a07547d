import argparse
import sys
import time

from . import ngspice
from .devices.sweep import FLAVOURS
from .kit import CORNERS, KitError, corner as corner_named

CELLS = ["clkinv_4", "nand2_1", "nand3_1", "a21oi_2", "nor4_1", "mux2i_1"]


def corners(arguments):
    return [corner_named(name) for name in arguments.corners]


def devices(arguments):
    from . import report as reports
    from .devices import accheck, sweep
    ngspice.BUILD.mkdir(parents=True, exist_ok=True)
    (ngspice.BUILD / "run.txt").write_text(reports.stamp() + "\n")
    started = time.time()
    paths = sweep.build_all(arguments.flavours, corners(arguments))
    print(f"device tables: {len(paths)} in {time.time() - started:.0f} s")
    for corner in corners(arguments):
        for name in arguments.flavours:
            lines, misses = accheck.check(name, corner)
            accheck.write_report(name, corner, lines, misses)
            print(f"{name} {corner.name}: AC check, {len(misses)} listed misses")


def _capfit(job):
    from .devices import capfit
    name, corner = job
    record = capfit.run(name, corner)
    capfit.plot(name, corner, record)
    return record


def capfit(arguments):
    import concurrent.futures
    jobs = [(name, corner) for corner in corners(arguments) for name in arguments.flavours]
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
        for (name, corner), record in zip(jobs, pool.map(_capfit, jobs)):
            print(f"{name} {corner.name}: " + ", ".join(f"{key} {value:.4g}" for key, value in record["parameters"].items()))


def holdout(arguments):
    import json
    from .devices import holdout as points
    rows = points.compare_all(arguments.flavours, corners(arguments))
    points.write_report(rows)
    summary = points.summarise(rows)
    path = ngspice.BUILD / "holdout" / "summary.json"
    path.write_text(json.dumps(summary, indent=1))
    print(points.summary_table(summary))


def _pincap_rows(job):
    from .cells import pincap as bench
    cell, corner = job
    return bench.compare(cell, corner, simple=True)


def pincap(arguments):
    import concurrent.futures
    from .cells import pincap as bench
    jobs = [(cell, corner) for corner in corners(arguments) for cell in arguments.cells]
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
        for (cell, corner), rows in zip(jobs, pool.map(_pincap_rows, jobs)):
            bench.write_rows(rows, cell, corner)
            for row in rows:
                print(bench.format_row(row))


def report(arguments):
    from . import report as reports
    print(reports.pincap(arguments.cells, corners(arguments)))
    print(reports.devices())
    print(reports.regions())


def bench_pincap(arguments):
    from .cells import pincap as bench
    return bench.signoff_bench(arguments.cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eccap")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("devices", help="device tables and their AC check")
    step.add_argument("--flavours", nargs="+", default=list(FLAVOURS))
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=devices)

    step = commands.add_parser("capfit", help="the notes' capacitance model fitted to the tables")
    step.add_argument("--flavours", nargs="+", default=list(FLAVOURS))
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=capfit)

    step = commands.add_parser("holdout", help="tables against direct operating points off the grid")
    step.add_argument("--flavours", nargs="+", default=list(FLAVOURS))
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=holdout)

    step = commands.add_parser("pincap", help="pin charge, predicted and direct")
    step.add_argument("--cells", nargs="+", default=CELLS)
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=pincap)

    step = commands.add_parser("report", help="short reports in doc/")
    step.add_argument("--cells", nargs="+", default=CELLS)
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=report)

    step = commands.add_parser("bench-pincap", help="signoff bench: worst pin-charge error of a cell")
    step.add_argument("cell")
    step.set_defaults(run=bench_pincap)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (KitError, ngspice.SimulationError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"eccap: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
