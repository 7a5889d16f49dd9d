"""Re-characterise sky130_fd_sc_hd combinational cells with ngspice at corners that the kit does not ship."""
import argparse
import json
import resource
import sys
import time
from pathlib import Path

from . import kit, tristate
from .cells import FunctionError
from .characterize import characterise
from .checks.disable import DisableCheckError
from .checks.mapping import MappingError
from .checks.paths import PathError
from .checks.standin import StandInError
from .corner import Corner, CornerError, parse_corner, parse_supplies, parse_temperatures
from .extraction import ExtractionError
from .gaps import GapsError
from .leakage import LeakageError, leakage_record
from .liberty.header import HeaderError, rewrite_header
from .liberty.merge import MergeError, merge
from .liberty.writer import library_text
from .pending import PendingError, group_key, pending_cells, read_rows
from .release import ReleaseError
from .studies.histograms import HistogramError
from .studies.inversion import InversionError
from .studies.mc import MonteCarloError
from .studies.vth import VthError
from .setup import CharacterisationError, make_setup
from .spice import CELL_COUNTS, Runner, SimulationError


def read_cell_list(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharacterisationError(f"cannot read the cell list {path}: {error.strerror}") from None
    cells = []
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if line in cells:
            raise CharacterisationError(f"{path} names {line} twice")
        if line:
            cells.append(line)
    if not cells:
        raise CharacterisationError(f"{path} lists no cells")
    return cells


def command_extract_ports(args):
    from . import extraction

    _default_kit_only(args, "extraction")
    for path in args.files:
        order = extraction.fix_ports(path)
        devices, capacitors, total = extraction.summary(Path(path).read_text())
        print(f"{path}: ports {' '.join(order)}, {devices} devices, {capacitors} capacitors, "
              f"{total * 1e15:.3f} fF in all")
    return 0


def command_histograms(args):
    from .studies import histograms

    for path in args.files:
        found = histograms.read_errors(path)
        name = Path(path).parent.parent.name + " " + Path(path).stem.removeprefix("reference.")
        for line in histograms.report_lines(name, found):
            print(line)
        picture = Path(args.out) / f"{name.replace(' ', '_')}.png"
        picture.parent.mkdir(parents=True, exist_ok=True)
        histograms.plot(picture, name, found)
        print(f"  wrote {picture}")
    return 0


def command_gaps(args):
    from . import gaps

    own = kit.get(args.kit)
    supplies, temperatures = parse_supplies(args.vdd or own.grid_supplies), parse_temperatures(args.temps)
    own.corner(args.process, supplies[0], temperatures[0]).name
    unnamed = dict(own.unnamed)
    found = gaps.shipped_headers(args.root or own.root(), own.process_words(), unnamed)
    gaps.report(found, args.library or own.library, args.process, supplies, temperatures, kit_name=own.name,
                unnamed=unnamed)
    return 0


def command_char(args):
    cells = read_cell_list(args.cells)
    corners = [parse_corner(text, args.kit) for text in args.corner]
    out = Path(args.out)
    # extracted netlists come from make extract, one CELL.spice each
    netlist = str(out / "extracted" / "{cell}.spice") if args.netlist == "extracted" else None
    runner = Runner(out, workers=args.jobs, kit_name=args.kit)
    for corner in corners:
        start = time.monotonic()
        before = dict(runner.stats)
        cells_before = {cell: dict(counts) for cell, counts in runner.by_cell.items()}
        cpu_before = _cpu_seconds()
        setup = make_setup(corner, netlist)
        models, proofs = characterise(setup, runner, cells, log=lambda text: print(text, flush=True))
        folder = out / args.netlist / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        slews = models[0].facts.slews
        header = rewrite_header(setup.header, corner, slews, setup.ramp(1.0) / setup.units["time"])
        written, left_out = write_libraries(folder, header, models)
        groups = left_out_groups(models, args.netlist, corner.name)
        counts = {key: runner.stats[key] - before[key] for key in runner.stats}
        by_cell = {cell: {name: round(value - cells_before.get(cell, {}).get(name, 0), 1)
                          for name, value in runner.by_cell.get(cell, dict.fromkeys(CELL_COUNTS, 0)).items()}
                   for cell in cells}
        cpu = {key: round(value - cpu_before[key], 1) for key, value in _cpu_seconds().items()}
        summary = {
            "corner": corner.name,
            "grid_source": setup.grid_source.name,
            "header_source": setup.header_source.name,
            "step_divisor": setup.divisor,
            "ngspice": runner.version,
            "wall_seconds": round(time.monotonic() - start, 1),
            "runs": counts,
            "by_cell": by_cell,
            "cpu_seconds": cpu,
            "cells": {model.facts.name: {
                "arcs": {arc.arc.label: {
                    "grid": [len(arc.slews), len(arc.loads)], "refinement": arc.refinement,
                    "at_index_cap": arc.remaining, "worst_centre": arc.worst_centre, "covering": arc.covering}
                    for arc in model.arcs},
                "max_capacitance": model.max_capacitance,
                "input_capacitance": {pin: model.capacitance[pin] for pin in model.facts.inputs},
                "three_state_capacitance": {pin: model.capacitance[pin] for pin in model.facts.three_state},
                "leakage": leakage_record(model.leakage_figures, model.leakage_unsolved),
            } for model in models},
            "written": written,
            "left_out": left_out,
            "left_out_groups": groups,
            **proofs,
        }
        (folder / "char.json").write_text(json.dumps(summary, indent=1) + "\n")
        total = cpu["ngspice"] + cpu["python"]
        for cell, misses in left_out.items():
            row = f"CONFIGURATION:liberty:{cell}/{corner.name}/present"
            unsolved = [miss for miss in misses if "leakage" in miss]
            if unsolved:
                print(f"{corner.name}: {cell} left out of the library: the leakage of {len(unsolved)} states has "
                      f"no solution, first {unsolved[0]['leakage']}: {unsolved[0]['reason']}; list it as {row}")
                continue
            worst = max(misses, key=lambda miss: miss["bound_ratio"])
            print(f"{corner.name}: {cell} left out of the library: {worst['arc']} {worst['table']} at slew "
                  f"{worst['slew']:g}, load {worst['load']:g} misses by {worst['bound_ratio']:.2f} times the "
                  f"specification's 5% or 2 ps; list it as {row}")
        for cell, found in groups.items():
            for group in found:
                print(f"{corner.name}: {cell} {group['arc']} left out of the library, the rest of the cell written: "
                      f"{tristate.describe(group)}; list it as {group['row']}")
        print(f"{corner.name}: wrote {len(written)} cells to {folder} in {summary['wall_seconds']} s, "
              f"{counts['processes']} ngspice runs ({counts['cached']} cached)")
        print(f"{corner.name}: {counts['transients']} transients for {counts['points']} table points, "
              f"{total:.1f} CPU-seconds, {counts['points'] / total if total else 0:.1f} points a CPU-second, "
              f"{100 * cpu['python'] / total if total else 0:.1f}% of it outside ngspice")
    return 0


def write_libraries(folder, header, models):
    """One library file a cell; a cell with a miss past the specification's bound, or with a leakage
    state that no method solves, is left out."""
    written, left_out = [], {}
    for model in models:
        path = folder / f"{model.facts.name}.lib"
        if model.leakage_unsolved:
            left_out[model.facts.name] = [{"leakage": when, "reason": reason}
                                          for when, reason in model.leakage_unsolved.items()]
            path.unlink(missing_ok=True)
        elif model.past_bound:
            left_out[model.facts.name] = model.past_bound
            path.unlink(missing_ok=True)
        else:
            path.write_text(library_text(header, [model]))
            written.append(model.facts.name)
    return written, left_out


def left_out_groups(models, netlist, corner):
    """Each written cell's timing groups left out of the library, with why and the pending row that names them."""
    found = {}
    for model in models:
        if model.past_bound or model.leakage_unsolved:
            continue            # the whole cell is left out
        for arc in model.left_out_groups:
            found.setdefault(model.facts.name, []).append({
                "arc": arc.arc.label, "related_pin": arc.arc.related_pin, "pin": arc.arc.pin,
                "timing_type": arc.arc.timing_type, **arc.left_out,
                "row": group_key(netlist, model.facts.name, corner, arc.arc)})
    return found


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"ngspice": children.ru_utime + children.ru_stime, "python": own.ru_utime + own.ru_stime}


def command_merge(args):
    files = args.files
    groups = {}
    if args.record:
        try:
            record = json.loads(Path(args.record).read_text())
            left_out, corner = record["left_out"], record["corner"]
            groups = {cell: [(group["pin"], group["related_pin"], group["timing_type"]) for group in found]
                      for cell, found in record["left_out_groups"].items()}
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise MergeError(f"cannot read left-out cells and groups from {args.record}: {error}") from None
        if args.pending:
            if not args.configuration:
                raise MergeError("--pending needs --configuration, the sign-off configurations that read the library")
            try:
                rows = read_rows(args.pending)
            except PendingError as error:
                raise MergeError(str(error)) from None
            cells = [Path(path).name.removesuffix(".lib") for path in files]
            left_out = list(left_out) + pending_cells(rows, args.configuration, corner, cells)
        files = [path for path in files if Path(path).name.removesuffix(".lib") not in left_out]
    elif args.pending:
        raise MergeError("--pending needs --record, which names the corner")
    text = merge(files, groups)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    stripped = sum(len(found) for cell, found in groups.items()
                   if any(Path(path).name.removesuffix(".lib") == cell for path in files))
    print(f"merged {len(files)} files into {args.output}" +
          (f", {stripped} timing groups left out as the record names them" if stripped else ""))
    return 0


def command_leak(args):
    from .studies import leak

    temps = parse_temperatures(args.temps)
    setup = make_setup(Corner(args.process, args.vdd, temps[0], args.kit))
    cell = setup.facts(args.cell)
    runner = Runner(Path(args.build), workers=args.jobs, kit_name=args.kit)
    start = time.monotonic()
    report = leak.leak_study(setup, runner, cell, temps)
    out = Path(args.out)
    files = [*leak.write_csv(report, out), leak.plot(report, out)]
    print(leak.table(report))
    print(f"\nwrote {', '.join(str(path) for path in files)} in {time.monotonic() - start:.1f} s, "
          f"{runner.stats['processes']} ngspice runs ({runner.stats['cached']} cached)")
    for (temp, when), node, (terminals, delivered) in report.kcl_misses:
        print(f"KCL miss: {node} of {when} at {temp:g} C, terminals {terminals:.4e} A, source {delivered:.4e} A")
    failed = [f"{len(report.kcl_misses)} KCL misses"] if report.kcl_misses else []
    unconfirmed = [crossing for crossing in report.crossings if not crossing.confirmed]
    if unconfirmed:
        failed.append(f"{len(unconfirmed)} crossovers not confirmed")
    return _verdict(f"leak study of {args.cell}", failed)


def command_mc(args):
    from .studies import mc

    _default_kit_only(args, "the Monte Carlo study")
    mc.check_samples(args.samples)
    temps = parse_temperatures(args.temps)
    if args.variation not in mc.VARIATIONS:
        raise MonteCarloError(f"variation {args.variation!r} is not one of {', '.join(mc.VARIATIONS)}")
    against = [args.signoff_config, args.signoff_row, args.signoff_state]
    if any(against) and not all(against):
        raise MonteCarloError("--signoff-config, --signoff-row and --signoff-state go together")
    if any(against) and args.variation != "mismatch":
        raise MonteCarloError("signoff's Monte Carlo is mismatch only, so it is compared with --variation mismatch")
    setup = make_setup(Corner(args.process, args.vdd, temps[0]))
    cell = setup.facts(args.cell)
    if any(against):
        mc.check_when(args.signoff_state)
        signoff_count, signoff_temp, signoff_vdd = mc.signoff_row(args.signoff_config, args.signoff_row)
        if signoff_temp not in temps or abs(signoff_vdd - args.vdd) > 1e-9:
            raise MonteCarloError(f"row {args.signoff_row} is at {signoff_temp:g} C and {signoff_vdd:g} V, which "
                                  f"this run does not simulate")
        report_path = Path(args.build) / "signoff" / Path(args.signoff_config).stem / "report.json"
        signoff_u = mc.signoff_figure(report_path, args.signoff_row)
    print(f"seed {args.seed}")
    runner = Runner(Path(args.build), workers=args.jobs)
    start = time.monotonic()
    report = mc.run(setup, runner, cell, args.samples, args.seed, temps, args.variation)
    if args.variation == "process":
        report.comparisons.append(mc.check_threshold(setup, runner, cell, report))
    if any(against):
        spread = mc.spread_of(report, args.signoff_state, signoff_temp)
        report.comparisons.append(mc.compare_with_signoff(spread, signoff_u, signoff_count))
    for line in mc.table_lines(report):
        print(line)
    for comparison in report.comparisons:
        print(comparison.text)
    out = Path(args.out)
    files = [*mc.write_csv(report, out), mc.plot(report, out)]
    ran = runner.stats["processes"]
    print(f"wrote {', '.join(str(path) for path in files)} in {time.monotonic() - start:.1f} s, {ran} ngspice runs "
          f"({runner.stats['cached']} cached)" + (f", {runner.stats['seconds'] / ran:.2f} s a run" if ran else ""))
    failed = [comparison.text for comparison in report.comparisons if not comparison.passed]
    return _verdict(f"Monte Carlo of {args.cell}", failed)


def _default_kit_only(args, study):
    # the sg13g2 runs of the studies follow in a later issue (signoff/pending, knit:unbuilt:sg13g2_studies)
    if args.kit != kit.DEFAULT:
        raise kit.KitError(f"{study} runs on {kit.DEFAULT} only so far, not on {args.kit}")


def _verdict(study, failed):
    """1 with one error line where a study found a failure, else 0."""
    if failed:
        print(f"knit-corners: error: {study}: {'; '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def command_inversion(args):
    from .studies import inversion

    _default_kit_only(args, "the inversion study")
    supplies, temperatures = parse_supplies(args.vdd), parse_temperatures(args.temps)
    cells = read_cell_list(args.cells)
    runner = Runner(Path(args.build), workers=args.jobs)
    start = time.monotonic()
    Corner(args.process, supplies[0], temperatures[0]).name       # a process without models fails here
    edges, flips = inversion.study(runner, cells, supplies, temperatures, process=args.process)
    unit = make_setup(Corner(args.process, supplies[0], temperatures[0])).units["time"]
    for line in inversion.table_lines(edges, flips, supplies, temperatures, unit):
        print(line)
    out = Path(args.out)
    inversion.write_csv(out, edges, flips, supplies, temperatures, unit)
    inversion.plot(out / "inversion.png", edges, supplies, temperatures, unit)
    confirmed = [flip for flip in flips if flip.confirmed]
    unconfirmed = [flip for flip in flips if flip.supply is not None and not flip.confirmed]
    for vdd in supplies:
        faster = sum(inversion.sign(edge.delays[(vdd, temperatures[0])], edge.delays[(vdd, temperatures[-1])]) < 0
                     for edge in edges)
        print(f"{vdd:g} V: {faster} of {len(edges)} arc edges faster when hot")
    print(f"{len(confirmed)} flips confirmed, {len(unconfirmed)} unconfirmed, of {len(edges)} arc edges; wrote "
          f"{out / 'delays.csv'}, {out / 'flips.csv'} and {out / 'inversion.png'} in {time.monotonic() - start:.1f} s, "
          f"{runner.stats['processes']} ngspice runs ({runner.stats['cached']} cached)")
    failed = [f"{len(unconfirmed)} flips not confirmed"] if unconfirmed else []
    if len(confirmed) < args.least_flips:
        failed.append(f"{len(confirmed)} confirmed flips, fewer than the {args.least_flips} asked")
    return _verdict("inversion study", failed)


def command_vth(args):
    from .studies import vth

    _default_kit_only(args, "the vth study")
    devices = [word.strip() for word in args.devices.split(",") if word.strip()]
    unknown = [device for device in devices if device not in vth.DEVICES]
    if unknown:
        reasons = [vth.ABSENT.get(device, "not a device of this study") for device in unknown]
        raise vth.VthError(f"{unknown[0]}: {reasons[0]} (devices: {', '.join(vth.DEVICES)})")
    training, held_out = parse_temperatures(args.training), parse_temperatures(args.held_out)
    runner = Runner(Path(args.build), workers=args.jobs)
    start = time.monotonic()
    results = vth.measure_devices(runner, devices, training, held_out)
    fits = {result.device: result.fit for result in results}
    states = vth.measure_leakage(runner, fits, training, held_out)
    for line in vth.table_lines(results, states):
        print(line)
    out = Path(args.out)
    vth.write_csv(out, results, states)
    vth.plot(out / "vth.png", results, states, fits)
    print(f"wrote {out / 'thresholds.csv'}, {out / 'inv_8_leakage.csv'} and {out / 'vth.png'} in "
          f"{time.monotonic() - start:.1f} s, {runner.stats['processes']} ngspice runs ({runner.stats['cached']} cached)")
    failed = [f"{result.device} slope ratio {result.ratio:.2f}" for result in results if not result.slope_agrees]
    failed += [f"{result.device} at {vth.LAW_CHECK_C:g} C, law {result.law * 1000:.2f} mV against the "
               f"constant-current threshold {result.direct * 1000:.2f} mV, "
               f"{(result.law - result.direct) * 1000:+.2f} mV, past {vth.LAW_CHECK_BOUND * 1000:g} mV"
               for result in results if not result.law_agrees]
    misses = [(state, temp) for state in states for temp, share in state.misses.items() if share > 1]
    failed += [f"inv_8 {state.when} at {temp:g} C, {state.misses[temp]:.2f} times the bound" for state, temp in misses]
    worst = max(((state, temp) for state in states for temp in state.misses), key=lambda entry: entry[0].misses[entry[1]])
    print(f"fit playback: {'FAIL' if misses else 'pass'}, worst inv_8 {worst[0].when} at {worst[1]:g} C, "
          f"{worst[0].misses[worst[1]]:.3f} of {vth.PLAYBACK_PERCENT:g}% or {vth.PLAYBACK_FLOOR * 1e12:g} pA")
    return _verdict("vth study", failed)


def command_leakage_check(args):
    from .checks import leakage as leakage_check

    runner = Runner(Path(args.build), workers=args.jobs, kit_name=args.kit)
    netlist = str(Path(args.build) / "extracted" / "{cell}.spice") if args.netlist == "extracted" else None
    misses = leakage_check.check(runner, args.files, netlist)
    return 1 if misses else 0


def command_standin_check(args):
    from .checks import standin

    if args.own_points and (args.report or args.record):
        raise StandInError("--own-points reads no report and writes no record")
    name, _, _ = standin.read_configuration(args.configuration)
    runner = Runner(Path(args.build), workers=args.jobs, kit_name=args.kit)
    if args.own_points:
        return 0 if standin.own_points_check(runner, args.configuration, args.pending, args.own_points) else 1
    report = args.report or f"build/signoff/{name}/report.json"
    record = args.record or str(Path(args.build) / "standin" / f"{name}.json")
    return 0 if standin.run(runner, args.configuration, args.pending, report, record) else 1


def command_disable_check(args):
    from .checks import disable

    runner = Runner(Path(args.build), workers=args.jobs, kit_name=args.kit)
    record = args.record or str(Path(args.build) / "disable" / "check.json")
    return 0 if disable.run(runner, args.configurations, args.pending, record, only=args.corner) else 1


def command_paths(args):
    from .checks import paths

    runner = Runner(Path(args.build), workers=args.jobs, kit_name=args.kit)
    record = args.record or str(Path(args.build) / "paths" / "check.json")
    out = str(Path(args.build) / "paths")
    return 0 if paths.run(runner, args.configurations, args.chains, args.script, out, record, only=args.corner) else 1


def command_mapping(args):
    from .checks import mapping

    record = args.record or str(Path(args.build) / "mapping" / "check.json")
    scripts = {"map": args.map_script, "equiv": args.equiv_script, "sta": args.sta_script}
    return 0 if mapping.run(args.configurations, args.design, args.top, scripts, str(Path(args.build) / "mapping"),
                            record) else 1


def command_grid_config(args):
    from . import release

    dropped = {}
    for corner in args.corners:
        if not release.library_path(args.libraries, corner).is_file():
            dropped[corner] = release.char_failure(Path(args.logs) / f"{corner}.log")
    dropped.update(release.read_dropped(args.dropped))
    cells = read_cell_list(args.cells)
    Path(args.output).write_text(release.configuration_text(args.corners, args.libraries, args.include, cells, dropped,
                                                            args.extracted))
    name = Path(args.output).stem
    built = [corner for corner in args.corners if corner not in dropped]
    groups = release.group_rows(args.records, built)
    release.update_pending(args.pending, name, dropped, groups, args.corners)
    print(f"{args.output}: {len(built)} of {len(args.corners)} corners with a library")
    for row in release.pending_rows(name, dropped) + groups:
        print(f"  {row}")
    return 0


def command_grid_release(args):
    from . import release

    name = Path(args.configuration).stem
    configured = release.configured_corners(args.configuration)
    report = release.read_report(args.report)
    missed = release.uncovered_failures(report, configured, args.pending, name)
    if missed:
        dropped = {**release.read_dropped(args.dropped), **missed}
        Path(args.dropped).parent.mkdir(parents=True, exist_ok=True)
        Path(args.dropped).write_text(json.dumps(dropped, indent=1) + "\n")
        for corner, why in missed.items():
            print(f"{corner}: dropped for the next round: {why}")
        return 3
    release.release(args.report, configured, args.libraries, args.out)
    return 0


def command_grid_drop_disable(args):
    from . import release

    missed = release.disable_misses(args.record, args.configuration)
    dropped = release.read_dropped(args.dropped)
    added = {corner: why for corner, why in missed.items() if corner not in dropped}
    if not added:
        print(f"{args.record}: no corner of {args.configuration} that is not dropped already has a miss, so the "
              f"disable check failed for another reason")
        return 1
    Path(args.dropped).parent.mkdir(parents=True, exist_ok=True)
    Path(args.dropped).write_text(json.dumps({**dropped, **added}, indent=1) + "\n")
    for corner, why in added.items():
        print(f"{corner}: dropped for the next round: {why}")
    return 3


def parser():
    top = argparse.ArgumentParser(prog="knit-corners", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    ports = commands.add_parser("extract-ports", help="extracted CELL.spice files put in the kit's port order")
    ports.add_argument("files", nargs="+")
    ports.set_defaults(run=command_extract_ports)

    histogram = commands.add_parser("histograms", help="per-cell error histograms against the kit's tables")
    histogram.add_argument("files", nargs="+", help="signoff's models/reference.CORNER.csv files")
    histogram.add_argument("--out", default="build/histograms", help="folder for the plots")
    histogram.set_defaults(run=command_histograms)

    gap = commands.add_parser("gaps", help="the kit's shipped corners, and the grid points one library lacks")
    gap.add_argument("--process", default="tt", help="process of the grid (default tt)")
    gap.add_argument("--vdd", help="supplies of the grid in V (default: the kit's, 1.2,1.4,1.6,1.8 on sky130hd "
                                   "and 1.08,1.2,1.32,1.5 on ihp-sg13g2)")
    gap.add_argument("--temps", default="-40,25,85,125", help="temperatures of the grid in C (default -40,25,85,125)")
    gap.add_argument("--library", help="library whose missing points are listed (default: the kit's standard cells)")
    gap.add_argument("--root", help="the kit's folder (default $PDK_ROOT/sky130A or $PDK_ROOT/ihp-sg13g2)")
    gap.set_defaults(run=command_gaps)

    grid_config = commands.add_parser("grid-config", help="the grid's sign-off configuration from the libraries "
                                                          "that exist")
    grid_config.add_argument("corners", nargs="+", help="corner names, e.g. tt_n40C_1v20")
    grid_config.add_argument("--libraries", default="build/kit/lib", help="folder of the merged libraries")
    grid_config.add_argument("--logs", default="build/grid", help="folder of each corner's char and merge log")
    grid_config.add_argument("--dropped", default="build/grid/dropped.json",
                             help="corners dropped for a failed item in an earlier round")
    grid_config.add_argument("--records", default="build/kit", help="folder of each corner's char.json, whose "
                                                                      "left-out timing groups get rows")
    grid_config.add_argument("--cells", default="cells.txt")
    grid_config.add_argument("--include", default="signoff/sky130hd.limits.toml", help="the locked limits")
    grid_config.add_argument("--pending", default="signoff/pending")
    grid_config.add_argument("--extracted", help="the extracted netlists that signoff simulates, as "
                                                 "build/extracted/{cell}.spice")
    grid_config.add_argument("-o", "--output", default="signoff/sky130hd_grid.toml")
    grid_config.set_defaults(run=command_grid_config)

    drop_disable = commands.add_parser("grid-drop-disable", help="each corner where the disable check missed, "
                                                                  "dropped for the next round")
    drop_disable.add_argument("--record", required=True, help="the disable check's record")
    drop_disable.add_argument("--configuration", required=True, help="the configuration as the record names it")
    drop_disable.add_argument("--dropped", required=True, help="the grid's dropped corners")
    drop_disable.set_defaults(run=command_grid_drop_disable)

    grid_release = commands.add_parser("grid-release", help="each corner's library released where its own items "
                                                            "passed")
    grid_release.add_argument("--configuration", default="signoff/sky130hd_grid.toml")
    grid_release.add_argument("--report", default="build/signoff/sky130hd_grid/report.json")
    grid_release.add_argument("--pending", default="signoff/pending")
    grid_release.add_argument("--dropped", default="build/grid/dropped.json")
    grid_release.add_argument("--libraries", default="build/kit/lib", help="folder of the merged libraries")
    grid_release.add_argument("--out", default="build/kit/release")
    grid_release.set_defaults(run=command_grid_release)

    char = commands.add_parser("char", help="characterise cells at corners")
    char.add_argument("--corner", action="append", required=True, help="PROCESS:VDDV:TEMPC, e.g. tt:1.40V:-40C")
    char.add_argument("--cells", required=True, help="file with one cell name a line")
    char.add_argument("--out", default="build", help="build folder")
    char.add_argument("--netlist", choices=("kit", "extracted"), default="kit")
    char.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: nproc)")
    char.set_defaults(run=command_char)

    merged = commands.add_parser("merge", help="merge per-cell Liberty files of one corner")
    merged.add_argument("files", nargs="+")
    merged.add_argument("-o", "--output", required=True)
    merged.add_argument("--record", help="char.json of the corner; its left-out cells are not merged")
    merged.add_argument("--pending", help="the pending list; cells that it leaves out of the corner are not merged")
    merged.add_argument("--configuration", action="append", default=[],
                        help="a sign-off configuration that reads the library, whose pending rows count")
    merged.set_defaults(run=command_merge)

    leak = commands.add_parser("leak", help="leakage of every input state over temperature, and crossovers")
    leak.add_argument("--cell", required=True)
    leak.add_argument("--temps", required=True, help="FIRST:LAST:STEP or T1,T2,... in C, e.g. -40:125:5")
    leak.add_argument("--vdd", type=float, default=1.8, help="supply in V (default 1.8)")
    leak.add_argument("--process", default="tt", help="process corner (default tt)")
    leak.add_argument("--out", default="build/leak", help="folder for the CSV files and the plot")
    leak.add_argument("--build", default="build", help="build folder that holds the ngspice cache")
    leak.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: nproc)")
    leak.set_defaults(run=command_leak)

    carlo = commands.add_parser("mc", help="Monte Carlo leakage uncertainty of every input state")
    carlo.add_argument("--cell", required=True)
    carlo.add_argument("--samples", type=int, required=True, help="50 to 200")
    carlo.add_argument("--seed", type=int, required=True)
    carlo.add_argument("--temps", required=True, help="T1,T2,... in C, e.g. 25,110")
    carlo.add_argument("--vdd", type=float, default=1.8, help="supply in V (default 1.8)")
    carlo.add_argument("--process", default="tt", help="process corner (default tt)")
    carlo.add_argument("--variation", default="both", help="process, mismatch or both (default both)")
    carlo.add_argument("--signoff-config", help="signoff configuration with a mismatch row to compare against")
    carlo.add_argument("--signoff-row", help="its [[spec]] row, a sigma/mean of one state")
    carlo.add_argument("--signoff-state", help="that state as a when string, e.g. '!A&!B&!C&D_N'")
    carlo.add_argument("--out", default="build/mc", help="folder for the CSV files and the plot")
    carlo.add_argument("--build", default="build", help="build folder that holds the ngspice cache")
    carlo.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: nproc)")
    carlo.set_defaults(run=command_mc)

    inverting = commands.add_parser("inversion", help="the sign of each arc's delay change with temperature, "
                                                      "and the supply where it flips")
    inverting.add_argument("--vdd", default="1.2,1.4,1.6,1.8", help="supplies in V (default 1.2,1.4,1.6,1.8)")
    inverting.add_argument("--temps", default="-40,25,85,125", help="temperatures in C (default -40,25,85,125)")
    inverting.add_argument("--cells", default="cells.txt", help="file with one cell name a line")
    inverting.add_argument("--process", default="tt", help="process corner (default tt)")
    inverting.add_argument("--out", default="build/inversion", help="folder for the CSV files and the plot")
    inverting.add_argument("--least-flips", type=int, default=0, help="fail with fewer confirmed flips than this")
    inverting.add_argument("--build", default="build", help="build folder that holds the ngspice cache")
    inverting.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: nproc)")
    inverting.set_defaults(run=command_inversion)

    threshold = commands.add_parser("vth", help="threshold against temperature, the linear law's fit, and inv_8 "
                                                "leakage played back at held-out temperatures")
    threshold.add_argument("--devices", default="nfet_01v8,nfet_01v8_lvt,pfet_01v8,pfet_01v8_lvt,pfet_01v8_hvt")
    threshold.add_argument("--training", default="-40,0,25,50,75,85,125", help="temperatures the fits read, in C")
    threshold.add_argument("--held-out", default="95,105,115", help="temperatures no fit reads, in C")
    threshold.add_argument("--out", default="build/vth", help="folder for the CSV files and the plot")
    threshold.add_argument("--build", default="build", help="build folder that holds the ngspice cache")
    threshold.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: nproc)")
    threshold.set_defaults(run=command_vth)

    checked = commands.add_parser("leakage-check", help="every leakage_power group against the leak deck")
    checked.add_argument("files", nargs="+", help="Liberty files, or char.json files that name those char wrote")
    checked.add_argument("--netlist", choices=("kit", "extracted"), default="kit",
                         help="the netlists that char read: the kit's, or BUILD/extracted/CELL.spice")
    checked.add_argument("--build", default="build", help="build folder that holds the ngspice cache")
    checked.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: nproc)")
    checked.set_defaults(run=command_leakage_check)

    standing = commands.add_parser("standin-check", help="the tables under 'tool:' arcs rows against direct runs")
    standing.add_argument("configuration", help="signoff configuration, e.g. signoff/sky130hd.toml")
    standing.add_argument("--pending", default="signoff/pending", help="the pending list")
    standing.add_argument("--report", help="signoff's report.json (default: build/signoff/NAME/report.json)")
    standing.add_argument("--record", help="where the result goes (default: BUILD/standin/NAME.json)")
    standing.add_argument("--own-points", metavar="CORNER",
                          help="one corner's tables at their own points only, with no report and no record")
    standing.add_argument("--build", default="build", help="build folder that holds the ngspice cache")
    standing.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: nproc)")
    standing.set_defaults(run=command_standin_check)

    disabling = commands.add_parser("disable-check", help="the disable tables against direct runs at unseen slews")
    disabling.add_argument("configurations", nargs="+", help="signoff configurations, e.g. signoff/sky130hd.toml")
    disabling.add_argument("--pending", default="signoff/pending", help="the pending list")
    disabling.add_argument("--record", help="where the result goes (default: BUILD/disable/check.json)")
    disabling.add_argument("--corner", help="one corner of the configurations only, e.g. tt_025C_1v80")
    disabling.add_argument("--build", default="build", help="build folder that holds the ngspice cache")
    disabling.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: nproc)")
    disabling.set_defaults(run=command_disable_check)

    timing = commands.add_parser("paths", help="whole chains timed by OpenSTA against the same chains in ngspice")
    timing.add_argument("configurations", nargs="+", help="signoff configurations, e.g. signoff/sky130hd.toml")
    timing.add_argument("--chains", default="tests/cases/paths.toml", help="the chains to time")
    timing.add_argument("--script", default="sta/path.tcl", help="the OpenSTA script that times one chain")
    timing.add_argument("--record", help="where the result goes (default: BUILD/paths/check.json)")
    timing.add_argument("--corner", help="one corner of the configurations only, e.g. tt_025C_1v80")
    timing.add_argument("--build", default="build", help="build folder that holds the ngspice cache")
    timing.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: nproc)")
    timing.set_defaults(run=command_paths)

    mapped = commands.add_parser("mapping", help="a small design mapped onto each library by Yosys and timed")
    mapped.add_argument("configurations", nargs="+", help="signoff configurations, e.g. signoff/sky130hd.toml")
    mapped.add_argument("--design", default="tests/cases/map_small.v", help="the RTL to map")
    mapped.add_argument("--top", default="map_small", help="its top module")
    mapped.add_argument("--map-script", default="synth/map.tcl", help="the Yosys script that maps")
    mapped.add_argument("--equiv-script", default="synth/equiv.tcl", help="the Yosys script that proves equivalence")
    mapped.add_argument("--sta-script", default="sta/map.tcl", help="the OpenSTA script")
    mapped.add_argument("--record", help="where the result goes (default: BUILD/mapping/check.json)")
    mapped.add_argument("--build", default="build", help="build folder")
    mapped.set_defaults(run=command_mapping)

    for command in commands.choices.values():
        command.add_argument("--kit", default=kit.DEFAULT, help=f"the kit: {', '.join(kit.KITS)} "
                                                                f"(default {kit.DEFAULT})")
    return top


def _negative_values(argv):
    # argparse takes "-40:125:5" and "tt:1.40V:-40C"-style values for options; join them to their flag
    joined = []
    for word in argv:
        if joined and joined[-1].startswith("--") and "=" not in joined[-1] and word[:1] == "-" \
                and len(word) > 1 and (word[1].isdigit() or word[1] == "."):
            joined[-1] = f"{joined[-1]}={word}"
        else:
            joined.append(word)
    return joined


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(_negative_values(argv))
    try:
        kit.get(args.kit)
        return args.run(args)
    except (CornerError, CharacterisationError, SimulationError, HeaderError, MergeError, kit.KitError,
            FunctionError, LeakageError, StandInError, DisableCheckError, GapsError, ReleaseError, InversionError,
            VthError, MonteCarloError, ExtractionError, HistogramError, PathError, MappingError, OSError) as error:
        print(f"knit-corners: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
