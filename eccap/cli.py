import argparse
import sys
import time

from . import builds, ngspice
from .devices.sweep import FLAVOURS
from .kit import CORNERS, KitError, corner as corner_named

CELLS = list(builds.CELLS)


def corners(arguments):
    return [corner_named(name) for name in arguments.corners]


def flavours(arguments):
    return arguments.flavours or list(builds.named(arguments.build).flavours)


def csm_cells(arguments):
    return arguments.cells or list(builds.named(arguments.build).csm_cells)


def written(arguments):
    """(flavour, corner) pairs whose table is written; the others are named once."""
    from .devices import holdout as gate
    pairs = []
    for corner in corners(arguments):
        for name in flavours(arguments):
            reason = gate.left_out_reason(name, corner.name)
            if reason:
                print(f"{name} {corner.name}: not written, {reason}")
            else:
                pairs.append((name, corner))
    return pairs


def pending_check(expected, prefix, scope, built="writes", build_name=None):
    """Prints how signoff/pending differs from the rows that a step expects, among the
    rows of its prefix that start with one of scope, and gives the exit status."""
    from .cells import playback as bench
    lacking, stale = bench.pending_mismatch(expected, prefix=prefix)
    stale = [key for key in stale if any(key.startswith(start) for start in scope)]
    suffix = f" ({build_name} build)" if build_name else ""
    for key in lacking:
        print(f"signoff/pending lacks {key}  {expected[key]}{suffix}")
    for key in stale:
        print(f"signoff/pending holds {key}, which the build {built}")
    return 1 if lacking or stale else 0


def devices(arguments):
    from . import report as reports
    from .devices import grid
    build = builds.named(arguments.build)
    ngspice.BUILD.mkdir(parents=True, exist_ok=True)
    builds.record(build)
    (ngspice.BUILD / "run.txt").write_text(reports.stamp(build) + "\n")
    started = time.time()
    paths = grid.build_all(flavours(arguments), corners(arguments))
    print(f"device tables: {len(paths)} in {time.time() - started:.0f} s")
    ac_checks(arguments)


def ac_checks(arguments):
    """The AC check of every written table; one whose gated terms miss is left out."""
    from .devices import accheck, holdout as gate
    for name, corner in written(arguments):
        try:
            lines, misses = accheck.check(name, corner)
        except accheck.AcMiss as miss:
            accheck.write_report(name, corner, miss.lines, miss.listed + miss.gated)
            reason = "failed the AC check: " + "; ".join(miss.gated)
            gate.leave_out(name, corner.name, reason, gate="ac")
            print(f"left out: {name} {corner.name}: {reason}")
            continue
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
    # a fit of a table that the gates left out is not kept from an earlier run
    for corner in corners(arguments):
        for name in flavours(arguments):
            if (name, corner) not in jobs:
                (ngspice.BUILD / "capfit" / f"{name}.{corner.name}.json").unlink(missing_ok=True)
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
        for (name, corner), record in zip(jobs, pool.map(_capfit, jobs)):
            print(f"{name} {corner.name}: " + ", ".join(f"{key} {value:.4g}" for key, value in record["parameters"].items()))


def holdout(arguments):
    import json
    from .devices import holdout as points, sweep
    build = builds.check(arguments.build)
    names = flavours(arguments)
    rows = points.compare_all(names, corners(arguments))
    points.write_report(rows)
    summary = points.summarise(rows)
    path = ngspice.BUILD / "holdout" / "summary.json"
    path.write_text(json.dumps(summary, indent=1))
    print(points.summary_table(summary))
    for row in points.misses(rows):
        found = ", ".join(f"{quantity} {100 * row[quantity + '_error']:.2f} %" for quantity in points.QUANTITIES
                          if row[f"{quantity}_miss"])
        print(f"miss: {row['list']} {row['flavour']} {row['corner']} W {row['w_um']:g} L {row['l_um']:g} "
              f"Vgs {row['vgs']:g} Vds {row['vds']:g} Vbs {row['vbs']:g}: {found}")
    for (name, corner_name), reason in points.gate(rows).items():
        print(f"left out: {name} {corner_name}: {reason}")
    status = 0
    written_paths = [ngspice.BUILD / "devices" / f"{name}.{corner.name}.npz" for name, corner in written(arguments)]
    try:
        total = sweep.check_size(written_paths, sweep.TABLE_BUDGET)
        print(f"written tables: {len(written_paths)}, {total / 2 ** 20:.1f} MiB of "
              f"{sweep.TABLE_BUDGET / 2 ** 20:.0f} MiB")
    except sweep.BudgetError as error:
        print(f"written tables: {error}")
        status = 1
    expected = points.expected_rows(names, corners(arguments), build=build.name)
    for key, reason in expected.items():
        print(f"not written: {key:44s} {reason}")
    lacking, stale = points.pending_mismatch(expected, flavour_names=names)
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
    cells = arguments.cells or list(builds.named(arguments.build).cells)
    jobs = [(cell, corner, resized) for corner in corners(arguments) for resized in (False, True)
            for cell in cells]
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
    from pathlib import Path
    from . import report as reports
    build = builds.current()
    # a release is cut from the full build only, so only its reports go to doc/
    folder = Path("doc") if build == builds.FULL else ngspice.BUILD / "reports"
    print(reports.pincap(build.cells, corners(arguments), folder / reports.PINCAP_REPORT.name))
    print(reports.devices(folder / reports.DEVICES_REPORT.name))
    print(reports.regions(folder / reports.REGIONS_REPORT.name))
    print(reports.csm([(cell, corners(arguments)) for cell in build.csm_cells], folder / reports.CSM_REPORT.name))
    skipped = () if (ngspice.BUILD / "nldm").is_dir() else ("nldm",)
    if skipped:
        print("release2:nldm rows not judged: this run of the build made no NLDM tables ('make ci')")
    problems = reports.pending_problems(reports.left_out_rows(build), reports.pending_rows(), build, skipped)
    problems += reports.config_problems(build)
    for problem in problems:
        print(problem)
    return 1 if problems else 0


def reference(arguments):
    from pathlib import Path
    from . import report as reports
    build = builds.current()
    folder = Path(arguments.into) if arguments.into else Path("doc") if build == builds.FULL else ngspice.BUILD / "reports"
    signoff_folder = ngspice.BUILD / "signoff" / f"eccap-{build.name}"
    if (ngspice.BUILD / "nldm").is_dir():
        print(reports.nldm([(cell, corners(arguments)) for cell in build.csm_cells], folder / reports.NLDM_REPORT.name))
    else:
        print(f"{reports.NLDM_REPORT.name} not written: this run of the build made no NLDM tables ('make ci')")
    print(reports.reference(corners(arguments), signoff_folder, folder / reports.REFERENCE_REPORT.name))


def bench_pincap(arguments):
    from .cells import pincap as bench
    return bench.signoff_bench(arguments.cell, arguments.resized)


def _extract(job):
    from .cells import behavioural, csm
    cell, arc, corner = job
    started = time.time()
    model = csm.extract(cell, arc, corner)
    model.meta["ac"] = csm.ac_point(model)
    model.meta["ac_off"] = csm.ac_point(model, where="off")
    path = model.save(csm.model_path(cell, corner.name, model.name))
    behavioural.write(model, path.parent)
    return model, time.time() - started


def csm_models(arguments):
    import json
    import shutil
    from .cells import arcs as arc_search, csm, playback
    from .cells.cell import Cell
    from .kit import Kit
    kit = Kit()
    started = time.time()
    jobs = []
    for cell_name in csm_cells(arguments):
        for corner in corners(arguments):
            folder = csm.model_path(cell_name, corner.name, "x").parent
            kept = None
            if arguments.written:
                kept = playback.clear_written(cell_name, corner.name, pins=arguments.pins)
            else:
                if folder.exists():
                    shutil.rmtree(folder)
                folder.mkdir(parents=True)
            cell = Cell(cell_name, corner, kit)
            arc_search.check_against_kit(cell, kit, corner)
            found = [arc for arc in arc_search.find_arcs(cell) if not arguments.pins or arc.pin in arguments.pins]
            if kept is not None:
                found = [arc for arc in found if csm.model_name(arc.pin, arc.output, arc.state) in kept]
                lost = sorted(kept - {csm.model_name(arc.pin, arc.output, arc.state) for arc in found})
                if lost:
                    raise csm.CsmError(f"{cell_name} {corner.name}: written models {', '.join(lost)} match no arc")
            else:
                (folder / "arcs.json").write_text(json.dumps({
                    "arcs": [{"pin": arc.pin, "output": arc.output, "state": arc.state_text, "sense": arc.sense}
                             for arc in found],
                    "not_built": [{"pin": pin, "reason": reason} for pin, reason in arc_search.not_built(cell_name)]},
                    indent=1))
            for pin, reason in arc_search.not_built(cell_name):
                print(f"{cell_name} {corner.name} {pin}: not built, {reason}")
            jobs += [(cell_name, arc, corner) for arc in found]
    import concurrent.futures
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
        for model, seconds in pool.map(_extract, jobs):
            for key in ("ac", "ac_off"):
                point = model.meta[key]
                shares = csm.ac_errors(point["table"], point["ac"])
                worst = max(shares, key=lambda name: abs(shares[name]))
                print(f"{model.text}: AC point at Vin {point['vin']:g} V, Vout {point['vout']:g} V, worst "
                      f"{worst} at {abs(shares[worst]):.2f} of its bound, {csm.ac_text(point, worst)}")
            print(f"{model.text}: extracted in {seconds:.0f} s")
    print(f"CSM extraction: {len(jobs)} arcs and corners in {time.time() - started:.0f} s")


def playback_models(arguments):
    from .cells import playback as bench, waveforms
    from .kit import Kit
    kit = Kit()
    started = time.time()
    status = 0
    expected, prefixes = {}, []
    for cell_name in csm_cells(arguments):
        cases = waveforms.read(bench.cases_path(cell_name), cell=cell_name)
        for corner in corners(arguments):
            prefixes.append(f"{bench.PREFIX}{cell_name}:{corner.name}:")
            models = bench.written_models(cell_name, corner.name)
            if not models:
                expected.update(bench.left_out(cell_name, corner.name))
                print(f"{cell_name} {corner.name}: no CSM written")
                status = 1
                continue
            rows = bench.playback(models, cases, ngspice.header(corner, kit), kit.subckt(cell_name), kit)
            bench.write_rows(rows, bench.rows_path(cell_name, corner.name))
            for model, path in models:
                own = [row for row in rows if row.arc == f"{model.pin}->{model.output}"
                       and row.state == csm_state(model)]
                share, overshoot = bench.worst(own)
                print(f"{model.text}: {len(own)} cases, worst share {share.share:.3f} ({share.case}), worst "
                      f"overshoot error {abs(overshoot.overshoot_error_mv):.2f} mV ({overshoot.case})")
                reasons = bench.misses(model, own)
                if reasons:
                    bench.leave_out(model, path, reasons)
                    print(f"left out: {model.text}: {'; '.join(reasons)}")
            expected.update(bench.left_out(cell_name, corner.name))
    mismatch = pending_check(expected, bench.PREFIX, prefixes)
    print(f"playback: {time.time() - started:.0f} s")
    return mismatch or status


def _nldm(job):
    from .cells import behavioural
    from .library import crosscheck, nldm
    model, path, output, slews, loads, lower, upper, worst = job
    started = time.time()
    record = nldm.build(model, behavioural.load(path), output, slews, loads, lower, upper, worst)
    if "reason" not in record:
        record["cross_check"] = crosscheck.python_point(model, record)
        if "reason" in record["cross_check"]:
            record["reason"] = record["cross_check"]["reason"]
    record["seconds"] = time.time() - started
    return record


def nldm_line(record):
    text = f"{record['cell']} {record['corner']} {record['arc']} [{record['state']}] output {record['output']}"
    if "slews" not in record:
        return text
    worst = record["worst_cell"]
    text += (f": {len(record['slews'])} slews by {len(record['loads'])} loads "
             f"({len(record['slews']) - len(record['kit_slews'])} and {len(record['loads']) - len(record['kit_loads'])} "
             f"added in {len(record['passes'])} passes), worst cell {worst['share']:.2f} of its allowance "
             f"({worst['figure']}), {record['runs']} runs")
    check = record.get("cross_check")
    if check and "difference" in check:
        text += f", Python {check['difference'] * 1e12:.3f} ps from ngspice"
    return text + f", {record['seconds']:.0f} s"


def liberty(arguments):
    import concurrent.futures
    import shutil
    from .cells import playback as bench
    from .cells.cell import Cell
    from .kit import Kit
    from .library import liberty as writer, nldm
    kit = Kit()
    build = builds.check(arguments.build) if arguments.build else builds.current()
    cells = arguments.cells or list(build.csm_cells)
    started = time.time()
    headers = {corner.name: writer.read_header(kit, corner) for corner in corners(arguments)}

    # NLDM
    jobs = []
    for cell_name in ([] if arguments.written else cells):
        for corner in corners(arguments):
            folder = nldm.table_path(cell_name, corner.name, "x", "rise").parent
            if folder.exists():
                shutil.rmtree(folder)
            models = bench.written_models(cell_name, corner.name)
            if not models:
                print(f"{cell_name} {corner.name}: no CSM written")
                continue
            rows = bench.read_rows(bench.rows_path(cell_name, corner.name))
            slews, loads = kit.index_grid(cell_name, corner)
            header = headers[corner.name]
            for model, path in models:
                worst = nldm.worst_share(rows, model)
                jobs += [(model, path, output, slews, loads, header.lower, header.upper, worst)
                         for output in ("rise", "fall")]
    # the table3d arcs at ss take longest, so they start first
    jobs.sort(key=lambda job: (-sum(len(block.coordinates) == 3 for block in job[0].blocks), job[0].corner != "ss"))
    if jobs:
        with concurrent.futures.ProcessPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
            for record in pool.map(_nldm, jobs):
                print(nldm_line(record))
                if "reason" in record:
                    nldm.leave_out(record)
                    print(f"left out: {nldm.pending_key(record)}: {record['reason']}")
                else:
                    nldm.save(record, nldm.table_path(record["cell"], record["corner"], record["model"],
                                                      record["output"]))
    if not arguments.written:
        print(f"NLDM: {len(jobs)} arcs and edges in {time.time() - started:.0f} s")

    # LIBERTY
    every = [corner_named(name) for name in build.corners]
    tables = {corner.name: {cell_name: nldm.written(cell_name, corner.name) for cell_name in cells} for corner in every}
    functions = {}
    for corner in corners(arguments):
        views = []
        for cell_name in cells:
            own = tables[corner.name][cell_name]
            if not own:
                print(f"{cell_name} {corner.name}: no table written, so the cell is not in the Liberty")
                continue
            if cell_name not in functions:
                # the DC solve reads the device tables of one corner; the logic is that of every corner
                cell = Cell(cell_name, corner, kit)
                functions[cell_name] = writer.function_text(cell.inputs, cell.logic)
            view = writer.cell_view(kit, cell_name, corner, own, functions[cell_name])
            view.dont_use = writer.dont_use_reasons(
                cell_name, every, {name: found[cell_name] for name, found in tables.items()})
            for reason in view.dont_use:
                print(f"{cell_name}: dont_use, {reason}")
            views.append(view)
        path = writer.liberty_path(corner, headers[corner.name])
        path.parent.mkdir(parents=True, exist_ok=True)
        for old in path.parent.glob("*.lib"):
            old.unlink()
        path.write_text(writer.library_text(views, headers[corner.name], f"eccap liberty --build {build.name}"))
        print(f"{path}: {len(views)} cells")

    # PENDING ROWS
    expected = {}
    for cell_name in cells:
        for corner in corners(arguments):
            expected.update(nldm.left_out(cell_name, corner.name))
    prefixes = [f"{nldm.PREFIX}{cell_name}:{corner.name}:" for cell_name in cells for corner in corners(arguments)]
    mismatch = pending_check(expected, nldm.PREFIX, prefixes, build_name=build.name)
    print(f"liberty: {time.time() - started:.0f} s")
    return mismatch


def mapping(arguments):
    """The design mapped onto each corner's Liberty. A library that cannot be mapped onto
    stands on signoff/pending as release2:mapping:CORNER, and the command exits 1 unless
    the list names exactly those corners."""
    from .paths import mapping as yosys
    build = builds.check(arguments.build)
    expected = {}
    for corner in corners(arguments):
        found = sorted((ngspice.BUILD / "liberty" / corner.name).glob("*.lib"))
        if len(found) != 1:
            raise yosys.MappingError(f"expected one Liberty in {ngspice.BUILD / 'liberty' / corner.name}, "
                                     f"found {len(found)}")
        try:
            used = yosys.map_design(found[0], arguments.design, ngspice.BUILD / "paths" / corner.name)
        except yosys.MappingError as error:
            expected[f"{MAPPING}{corner.name}"] = f"{error} ({build.name} build)"
            print(f"{corner.name}: not mapped: {error}")
            continue
        print(f"{corner.name}: {arguments.design} mapped onto {found[0].name} with "
              + ", ".join(f"{name} x{count}" for name, count in used.items()))
    return pending_check(expected, MAPPING, [f"{MAPPING}{corner.name}" for corner in corners(arguments)], "maps")


MAPPING = "release2:mapping:"

def csm_state(model):
    from .cells.csm import state_words
    return state_words(model.state)


def bench_playback(arguments):
    from .cells import playback as bench
    return bench.signoff_bench(arguments.cell)


def ac_floor(arguments):
    from .cells import acfloor, playback as bench
    from .cells.csm import CsmError
    from .kit import Kit
    kit = Kit()
    corner = corner_named(arguments.corner)
    chosen = [(model, path) for model, path in bench.written_models(arguments.cell, corner.name)
              if model.name == arguments.model]
    if not chosen:
        raise CsmError(f"{arguments.cell} {corner.name}: no written model {arguments.model}")
    model, path = chosen[0]
    status = 0
    for size in arguments.sizes:
        started = time.time()
        folder = ngspice.BUILD / "acfloor" / f"{arguments.cell}.{corner.name}.{model.name}.{size * 1e18:g}aF"
        records = acfloor.measure(model, path, size, folder, kit=kit)
        acfloor.write(records, folder / "moves.csv")
        for record in records:
            print(f"{model.text}: {record['entry']} grown by {record['size_af']:g} aF moves {record['case']} by "
                  f"{record['worst_share']:.3f} of its allowance")
        worst = max(records, key=lambda record: record["worst_share"])
        verdict = "within" if worst["worst_share"] <= acfloor.MOVE_BOUND else "past"
        print(f"{model.text}: {size * 1e18:g} aF, worst move {worst['worst_share']:.3f} ({worst['entry']}, "
              f"{worst['case']}), {verdict} {acfloor.MOVE_BOUND:g} of the allowance, in {time.time() - started:.0f} s")
        if worst["worst_share"] > acfloor.MOVE_BOUND:
            status = 1
    return status


def write_waveforms(arguments):
    from .cells import playback as bench, waveforms
    for cell_name in arguments.cells:
        path = waveforms.write(waveforms.generate(cell_name), bench.cases_path(cell_name))
        print(f"{path}: {len(waveforms.read(path))} cases")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eccap")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("devices", help="device tables and their AC check")
    step.add_argument("--flavours", nargs="+", choices=list(FLAVOURS), help="default: the build's")
    step.add_argument("--build", default="sample", choices=list(builds.BUILDS))
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=devices)

    step = commands.add_parser("capfit", help="the notes' capacitance model fitted to the tables")
    step.add_argument("--flavours", nargs="+", choices=list(FLAVOURS), help="default: the build's")
    step.add_argument("--build", default="sample", choices=list(builds.BUILDS))
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=capfit)

    step = commands.add_parser("holdout", help="tables against direct operating points off the grid")
    step.add_argument("--flavours", nargs="+", choices=list(FLAVOURS), help="default: the build's")
    step.add_argument("--build", default="sample", choices=list(builds.BUILDS))
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=holdout)

    step = commands.add_parser("draw-holdout", help="draw the second list of points off the grid, once")
    step.set_defaults(run=draw_holdout)

    step = commands.add_parser("pincap", help="pin charge, predicted and direct")
    step.add_argument("--cells", nargs="+", choices=CELLS, help="default: the build's")
    step.add_argument("--build", default="sample", choices=list(builds.BUILDS))
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=pincap)

    step = commands.add_parser("report", help="short reports of the build, those of the full build in doc/")
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=report)

    step = commands.add_parser("reference", help="after signoff: the NLDM report, and error histograms against the kit's tables")
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.add_argument("--into", help="folder of the two reports (default: doc/ for the full build, else build/reports/)")
    step.set_defaults(run=reference)

    step = commands.add_parser("bench-pincap", help="signoff bench: worst pin-charge error of a cell")
    step.add_argument("cell")
    step.add_argument("--resized", action="store_true", help="the copy with every L 0.17 um and every W x 1.15")
    step.set_defaults(run=bench_pincap)

    step = commands.add_parser("csm", help="CSM of every arc: extraction, AC point and subcircuit")
    step.add_argument("cells", nargs="*", help="default: the CSM cells of the build")
    step.add_argument("--build", default="sample", choices=list(builds.BUILDS))
    step.add_argument("--pins", nargs="+", help="only the arcs of these related pins")
    step.add_argument("--written", action="store_true", help="only the models that the playback gate wrote")
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=csm_models)

    step = commands.add_parser("playback", help="CSMs against the transistor netlist; a model that misses is left out")
    step.add_argument("cells", nargs="*", help="default: the CSM cells of the build")
    step.add_argument("--build", default="sample", choices=list(builds.BUILDS))
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.set_defaults(run=playback_models)

    step = commands.add_parser("liberty", help="NLDM tables of the written CSMs, with added points, and Liberty per corner")
    step.add_argument("cells", nargs="*", help="default: the CSM cells of the build")
    step.add_argument("--build", choices=list(builds.BUILDS), help="default: the build recorded in build/")
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.add_argument("--written", action="store_true",
                      help="write the Liberty from the NLDM tables already written, with no runs (the build of a fault)")
    step.set_defaults(run=liberty)

    step = commands.add_parser("map", help="the small design of designs/ mapped by Yosys onto each corner's Liberty")
    step.add_argument("--build", default="sample", choices=list(builds.BUILDS))
    step.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    step.add_argument("--design", default="designs/eccap_small.v")
    step.set_defaults(run=mapping)

    step = commands.add_parser("bench-playback", help="signoff bench: worst playback error of a cell's CSMs")
    step.add_argument("cell")
    step.set_defaults(run=bench_playback)

    step = commands.add_parser("ac-floor", help="playback of a written model with each port capacitance grown by a size")
    step.add_argument("cell")
    step.add_argument("model", help="the model's name, as A_Y_B1")
    step.add_argument("--corner", default="tt", choices=list(CORNERS))
    step.add_argument("--sizes", nargs="+", type=float, required=True, help="F, each size of coupling tried")
    step.set_defaults(run=ac_floor)

    step = commands.add_parser("waveforms", help="write the fixed playback waveform list of cells to tests/cases/")
    step.add_argument("cells", nargs="+")
    step.set_defaults(run=write_waveforms)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (KitError, ngspice.SimulationError, RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"eccap: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
