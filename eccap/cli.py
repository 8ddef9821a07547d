import argparse
import sys
import time

from . import ngspice
from .devices.sweep import FLAVOURS
from .kit import CORNERS, KitError, corner as corner_named

CELLS = ["clkinv_4", "nand2_1", "nand3_1", "a21oi_2", "nor4_1", "mux2i_1"]


def corners(arguments):
    return [corner_named(name) for name in arguments.corners]


def written(arguments):
    """(flavour, corner) pairs whose table is written; the others are named once."""
    from .devices.sweep import LEFT_OUT
    pairs = []
    for corner in corners(arguments):
        for name in arguments.flavours:
            if (name, corner.name) in LEFT_OUT:
                print(f"{name} {corner.name}: not written, {LEFT_OUT[(name, corner.name)]}")
            else:
                pairs.append((name, corner))
    return pairs


def devices(arguments):
    from . import report as reports
    from .devices import accheck, grid
    ngspice.BUILD.mkdir(parents=True, exist_ok=True)
    (ngspice.BUILD / "run.txt").write_text(reports.stamp() + "\n")
    started = time.time()
    paths = grid.build_all(arguments.flavours, corners(arguments))
    print(f"device tables: {len(paths)} in {time.time() - started:.0f} s")
    for name, corner in written(arguments):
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
    jobs = written(arguments)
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
    status = 0
    for row in points.misses(rows):
        found = ", ".join(f"{quantity} {100 * row[quantity + '_error']:.2f} %" for quantity in points.QUANTITIES
                          if row[f"{quantity}_miss"])
        print(f"miss: {row['list']} {row['flavour']} {row['corner']} W {row['w_um']:g} L {row['l_um']:g} "
              f"Vgs {row['vgs']:g} Vds {row['vds']:g} Vbs {row['vbs']:g}: {found}")
        status = 1
    expected = points.expected_rows(arguments.flavours, corners(arguments))
    for key, reason in expected.items():
        print(f"not written: {key:44s} {reason}")
    lacking, stale = points.pending_mismatch(expected)
    for key in lacking:
        print(f"signoff/pending lacks {key}  {expected[key]}")
    for key in stale:
        print(f"signoff/pending holds {key}, which the build writes")
    if lacking or stale:
        status = 1
    return status


def draw_holdout(arguments):
    from .devices import holdout as points
    path = points.write_points(points.draw())
    print(f"{path}: {len(points.read_points(path))} points")


def _pincap_rows(job):
    from .cells import pincap as bench
    cell, corner, resized = job
    return bench.compare(cell, corner, simple=True, resized=resized)


def pincap(arguments):
    import concurrent.futures
    from .cells import pincap as bench
    started = time.time()
    jobs = [(cell, corner, resized) for corner in corners(arguments) for resized in (False, True)
            for cell in arguments.cells]
    worst = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
        for (cell, corner, resized), rows in zip(jobs, pool.map(_pincap_rows, jobs)):
            bench.write_rows(rows, cell, corner, resized)
            for row in rows:
                print(bench.format_row(row))
            worst.append(bench.worst(rows))
    for row in worst:
        print(f"worst share {row.share:.3f}: {row.cell} {row.corner} {row.pin} {row.edge} [{row.state}]")
    print(f"pin charge: {len(jobs)} cells and corners in {time.time() - started:.0f} s")


def report(arguments):
    from . import report as reports
    print(reports.pincap(arguments.cells, corners(arguments)))
    print(reports.devices())
    print(reports.regions())


def bench_pincap(arguments):
    from .cells import pincap as bench
    return bench.signoff_bench(arguments.cell, arguments.resized)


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

    step = commands.add_parser("draw-holdout", help="draw the second list of points off the grid, once")
    step.set_defaults(run=draw_holdout)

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
    step.add_argument("--resized", action="store_true", help="the copy with every L 0.17 um and every W x 1.15")
    step.set_defaults(run=bench_pincap)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (KitError, ngspice.SimulationError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"eccap: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
