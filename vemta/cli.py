import argparse
import json
import os
import sys
import time
from pathlib import Path

from vemta import config as configuration
from vemta import devices, spice
from vemta.cells import CellError
from vemta.characterize import HeaderError
from vemta.kit import Kit, KitError
from vemta.measure import MeasurementError
from vemta.liberty import LibertyError
from vemta.mismatch import RewriteError
from vemta.pelgrom import FitError
from vemta.sigma import SigmaError
from vemta.transistors import TransistorError
from vemta.plots import PlotError
from vemta.proof import ProofError
from vemta.report import ReportError


def jobs_default():
    return max(1, len(os.sched_getaffinity(0)))


def manifest_path(build, profile):
    return Path(build) / "runs" / profile / "manifest.json"


def update_manifest(build, profile, stage, entry):
    path = manifest_path(build, profile)
    manifest = json.loads(path.read_text()) if path.is_file() else {"profile": profile, "stages": {}}
    # a profile built in parts keeps the runs of every cell and corner that its earlier invocations measured
    earlier = manifest["stages"].get(stage)
    if isinstance(earlier, dict) and isinstance(earlier.get("runs"), dict) and isinstance(entry.get("runs"), dict):
        entry = {**entry, "runs": {**earlier["runs"], **entry["runs"]}}
    manifest["stages"][stage] = entry
    spice.write_atomic(path, json.dumps(manifest, indent=1))
    return manifest


def chosen_profile(arguments, config):
    return configuration.profile(config, arguments.profile, seed=arguments.seed)


def command_devices(arguments, config):
    kit = Kit(config)
    profile = chosen_profile(arguments, config)
    started = time.monotonic()
    meta = devices.run(config, kit, profile, arguments.build, arguments.jobs)
    meta["wall_seconds"] = time.monotonic() - started
    update_manifest(arguments.build, profile.name, "devices", {**meta, "configuration": config})
    for line in meta["sections_loaded"]:
        print(f"sections loaded: {line}")
    print(f"devices: {meta['runs']} decks ({meta['simulated']} simulated, {meta['cached']} cached), "
          f"{meta['core_seconds']:.0f} core-s")
    return 0


def command_fit(arguments, config):
    from vemta import fitting

    profile = chosen_profile(arguments, config)
    result = fitting.run(config, arguments.build)
    update_manifest(arguments.build, profile.name, "fit", {"core_seconds": result["fit_core_seconds"],
                                                           "proof_worst": result["proof"]["worst"],
                                                           "proof_passed": result["proof"]["passed"]})
    failures = fitting.failures(result)
    print(fitting.summary(result))
    for line in failures:
        print(f"FAIL {line}")
    return 1 if failures else 0


def command_inject(arguments, config):
    from vemta import inject

    kit = Kit(config)
    profile = chosen_profile(arguments, config)
    result = inject.run(config, kit, profile, arguments.build, arguments.jobs)
    update_manifest(arguments.build, profile.name, "inject", {key: value for key, value in result.items() if key != "rows"})
    worst = max(result["rows"], key=lambda row: abs(row["error"]))
    print(f"inject: the model's own Monte Carlo at the held-out geometry, worst error {worst['error']:+.1%} "
          f"+/- {worst['error_se']:.1%} ({worst['polarity']} {worst['figure']} at {worst['temperature']:g} C)")
    return 0


def command_report(arguments, config):
    from vemta import plots, report

    profile = chosen_profile(arguments, config)
    path = arguments.report or Path(arguments.build) / "report" / "devices.md"
    report.devices(config, arguments.build, profile.name, path)
    written = plots.plot(Path(arguments.build) / "fit" / "result.json", Path(arguments.build) / "report")
    print(f"report: {path} and {len(written)} plots in {Path(arguments.build) / 'report'}")
    fragments = config["profile"][profile.name].get("fragments")
    selected = chosen(arguments)
    if fragments and arguments.library:
        for corner in configuration.profile_selection(config, profile.name, None, selected["corners"] or None,
                                                      whole=True)[1]:
            library_path = Path(fragments) / f"{corner.name}.md"
            result = report.library(config, arguments.build, profile.name, corner.name, library_path,
                                    arguments.signoff)
            print(f"report: {library_path} ({len(result['cells'])} cells, whole library about "
                  f"{result['whole'] / 3600:.0f} core-hours)")
    elif fragments and (selected["cells"] or selected["corners"]):
        cells, corners, _ = configuration.profile_selection(config, profile.name, **selected)
        for corner in corners:
            for cell in cells:
                fragment_path = Path(fragments) / corner.name / f"{cell}.md"
                total = report.fragment(config, arguments.build, profile.name, corner.name, cell, fragment_path)
                print(f"report: {fragment_path} ({total:.0f} core-s)")
    elif "sigma" in configuration.stages(config, profile.name, list(STAGES)) and not fragments:
        sigma_path = arguments.sigma_report or Path(arguments.build) / "report" / "sigma.md"
        report.sigma(config, arguments.build, profile.name, sigma_path)
        print(f"report: {sigma_path}")
    return 0


def command_study(arguments, config):
    from vemta import report

    runs = report.seed_study(arguments.builds, arguments.report or "reports/seed-study.md")
    print(f"study: {len(runs)} runs, the known-answer case passed in {sum(run['known_answer'] for run in runs)}, "
          f"the planted swap caught in {sum(run['caught'] for run in runs)}, the fit passed every gate in "
          f"{sum(not run['failures'] for run in runs)}")
    return 0


def command_liberty(arguments, config):
    from vemta import assemble, liberty, proof
    from vemta import sigma as sigma_stage

    kit = Kit(config)
    profile = configuration.profile(config, arguments.profile)
    entry = config["profile"][profile.name]
    cells, corners, _ = configuration.profile_selection(config, profile.name, **chosen(arguments))
    sigma = Path(arguments.build) / "sigma" if "sigma" in entry.get("stages", []) else None
    fragments = entry.get("fragments")
    written = []
    for corner in corners:
        record = {**config["corners"][corner.name], "name": corner.name}
        # a fragmented profile writes each cell apart and assembles the corner from every fragment it holds
        parts = [(Path(fragments) / corner.name / f"{cell}.lib", [cell]) for cell in cells] if fragments else \
            [(Path(arguments.build) / "lib" / profile.name / f"{corner.name}.lib", cells)]
        for output, part in parts:
            liberty.write(record, part, Path(arguments.build) / "characterize", kit.root, output, profile.name,
                          valid_temperatures=corner.valid_temperatures, sigma=sigma)
            written.append(str(output))
            print(f"liberty: {output} ({len(part)} cells{', with ocv sigma tables' if sigma else ''})")
            # a new fragment has not been proven yet, so the figures of the old one go
            if fragments:
                output.with_suffix(".proof.json").unlink(missing_ok=True)
            # the audit reads a fragment's transistor shares and left-out tables from the summary beside it
            if fragments and sigma:
                shares = output.with_suffix(".sigma.json")
                spice.write_atomic(shares, sigma_stage.compact(sigma_stage.summary(sigma / corner.name
                                                                                   / f"{part[0]}.json")) + "\n")
                written.append(str(shares))
        if fragments:
            library = Path(fragments) / f"{corner.name}.lib"
            found = sorted((Path(fragments) / corner.name).glob("*.lib"))
            assemble.assemble(found, library, omit=proof.omissions(proof.read_figures(Path(fragments) / corner.name)))
            written.append(str(library))
            print(f"liberty: {library} assembled from {len(found)} fragments")
    update_manifest(arguments.build, profile.name, "liberty", {"cells": cells, "corners": [corner.name for corner in corners],
                                                               "libraries": written, "sigma": str(sigma) if sigma else None})
    return 0


def command_verify(arguments, config):
    from vemta import verify

    profile = configuration.profile(config, arguments.profile)
    try:
        result = verify.run(config, profile.name, arguments.build, **chosen(arguments))
    except (verify.VerifyError, LibertyError) as error:
        print(f"ERROR sigma gate: {error}")
        # a failed read leaves no earlier result behind
        spice.write_atomic(Path(arguments.build) / "verify" / profile.name / "sigma.json",
                           json.dumps({"profile": profile.name, "passed": False, "error": str(error)}, indent=1))
        return 2
    worst = result["worst"]
    update_manifest(arguments.build, profile.name, "verify", {
        "sigma": {"passed": result["passed"], "comparisons": len(result["comparisons"]), "failures": result["failures"],
                  "missed": sum(not comparison["passed"] for comparison in result["comparisons"]),
                  "worst": worst, "corners": result["corners"],
                  "result": str(Path(arguments.build) / "verify" / profile.name / "sigma.json")}})
    return 0 if result["passed"] else 1


def command_proof(arguments, config):
    from vemta import assemble, proof

    kit = Kit(config)
    profile = configuration.profile(config, arguments.profile)
    selected = chosen(arguments)
    results = proof.run(config, kit, profile.name, arguments.build, arguments.jobs, selected["cells"],
                        selected["corners"])
    fragments = config["profile"][profile.name].get("fragments")
    for result in results:
        path = Path(arguments.build) / "proof" / profile.name / f"{result['corner']}.json"
        print(proof.summary(result))
        print(f"proof: wrote {path}")
        for line in proof.spread(result):
            print(f"spread: {line}")
        if not fragments:
            for line in proof.failures(result):
                print(f"FAIL {line}")
            continue
        # a fragmented library leaves out what missed, and its report and figures are committed beside it
        folder = Path(fragments) / result["corner"]
        for cell in result["cells"]:
            figures = proof.cell_figures(result, cell, arguments.build)
            spice.write_atomic(folder / f"{cell}.proof.json", json.dumps(figures, indent=1) + "\n")
        figures = proof.read_figures(folder)
        library = Path(fragments) / f"{result['corner']}.lib"
        assemble.assemble(sorted(folder.glob("*.lib")), library, omit=proof.omissions(figures))
        report_path = Path(fragments) / f"{result['corner']}.proof.md"
        spice.write_atomic(report_path, proof.report(result["corner"], figures, str(library)))
        print(f"proof: {report_path}, and {library} assembled without the tables that missed")
        for line in proof.failures(result):
            print(f"left out or listed: {line}")
    update_manifest(arguments.build, profile.name, "proof", {
        "corners": {result["corner"]: {"passed": result["passed"], "comparisons": len(result["comparisons"]),
                                       "missed": sum(not row["passed"] for row in result["comparisons"]),
                                       "cost": result["cost"]} for result in results}})
    return 0 if fragments or all(result["passed"] for result in results) else 1


def command_audit(arguments, config):
    from vemta import audit

    settings = audit.settings(config)
    result = audit.audit(arguments.libraries or settings["libraries"], settings["corners"], settings["cells"],
                         settings["limit"], settings["swaps"], arguments.transistors or settings["transistors"])
    report, figures = audit.write(result, arguments.report or settings["report"])
    print(f"audit: {report} and {figures}")
    print(result["message"])
    return 0 if result["outcome"] == "clean" else 1


def command_transistors(arguments, config):
    from vemta import audit, transistors

    entry = config["profile"].get(arguments.profile)
    if entry is None or not entry.get("cells"):
        raise configuration.ConfigError(f"profile '{arguments.profile}' lists no cells")
    output = arguments.output or audit.settings(config)["transistors"]
    listed = transistors.write(entry["cells"], configuration.characterize_settings(config)["netlist"], output)
    print(f"transistors: {output} ({len(listed)} cells, {sum(len(cell) for cell in listed.values())} transistors)")
    return 0


def command_characterize(arguments, config):
    from vemta import characterize

    kit = Kit(config)
    manifest = manifest_path(arguments.build, arguments.profile)
    selected = chosen(arguments)
    result = characterize.run(config, kit, arguments.profile, arguments.build, arguments.jobs, manifest,
                              selected["cells"], selected["corners"])
    update_manifest(arguments.build, arguments.profile, "characterize", result)
    for corner in result["corners"]:
        if corner["extrapolated"]:
            print(f"characterize: {corner['name']} at {corner['temperature']:g} C is model extrapolation")
    for path in result["written"]:
        print(f"characterize: wrote {path}")
    budget = result["budget_core_seconds"]
    print(f"characterize: {result['core_seconds']:.0f} core-s ({result['simulated_core_seconds']:.0f} simulated in this "
          f"run), {result['wall_seconds']:.0f} s on {result['jobs']} jobs"
          + (f", budget {budget:.0f} core-s" if budget else ""))
    for line in result["failures"]:
        print(f"FAIL {line}")
    return 1 if result["failures"] else 0


def command_power(arguments, config):
    """The arcs, input pins and leakage of built fragments again, and their timing-arc, internal-power and pin
    capacitance tables written into each fragment, whose constraint, pulse-width, ocv sigma and leakage tables
    stay."""
    return rebuild_fragments(arguments, config, "arcs")


def command_constraints(arguments, config):
    """The whole characterisation of built fragments again, and their constraint and pulse-width groups written
    into each fragment, whose other tables stay."""
    return rebuild_fragments(arguments, config, "checks")


def rebuild_fragments(arguments, config, part):
    from vemta import assemble, characterize, liberty, proof, report

    command, folder_name, what, writer = {
        "arcs": ("power", "power", "timing-arc, internal-power and pin capacitance tables", report.power),
        "checks": ("constraints", "constraints", "constraint and pulse-width tables", report.constraints)}[part]
    kit = Kit(config)
    profile = configuration.profile(config, arguments.profile)
    fragments = config["profile"][profile.name].get("fragments")
    if not fragments:
        raise configuration.ConfigError(f"profile '{profile.name}' writes no fragments, so vemta {command} has none "
                                        f"to rebuild; the whole library comes from vemta characterize and liberty")
    manifest = manifest_path(arguments.build, profile.name)
    cells, corners, _ = configuration.profile_selection(config, profile.name, **chosen(arguments))
    missing = [str(Path(fragments) / corner.name / f"{cell}.lib") for corner in corners for cell in cells
               if not (Path(fragments) / corner.name / f"{cell}.lib").is_file()]
    if missing:
        raise LibertyError(f"no fragment to rebuild: {', '.join(missing)}")
    energy_only = part == "arcs"
    result = characterize.run(config, kit, profile.name, arguments.build, arguments.jobs, manifest, cells,
                              [corner.name for corner in corners], energy_only=energy_only)
    update_manifest(arguments.build, profile.name, "power" if energy_only else "characterize", result)
    for line in result["failures"]:
        print(f"FAIL {line}")
    # a cell whose own check failed keeps its old tables, and the report says so
    failed = {}
    for line in result["failures"]:
        failed.setdefault(tuple(line.split(":")[0].split(" ")[:2]), []).append(line)
    if failed and energy_only:
        return 1
    characterized = Path(arguments.build) / ("power" if energy_only else "characterize")
    rebuilt = Path(arguments.build) / folder_name
    for corner in corners:
        record = {**config["corners"][corner.name], "name": corner.name}
        folder = Path(fragments) / corner.name
        figures, seconds, simulated = {}, {}, {}
        for cell in cells:
            if (cell, corner.name) in failed:
                figures[cell] = failed[(cell, corner.name)]
                print(f"{command}: {cell} at {corner.name} keeps its old {what}, since its own check failed")
                continue
            output = rebuilt / corner.name / f"{cell}.lib"
            liberty.write(record, [cell], characterized, kit.root, output, profile.name,
                          valid_temperatures=corner.valid_temperatures)
            note = f"{what} from vemta {command}, profile {profile.name} ({manifest})"
            figures[cell] = assemble.rebuild_fragment(folder / f"{cell}.lib", output, folder / f"{cell}.lib", note,
                                                      part=part)
            # the rebuilt tables have not been proven yet
            (folder / f"{cell}.proof.json").unlink(missing_ok=True)
        for cell in cells:
            seconds[cell] = result["runs"][f"{corner.name}/{cell}"]["core_seconds"]
            simulated[cell] = result["runs"][f"{corner.name}/{cell}"]["simulated_core_seconds"]
        run = {"jobs": result["jobs"], "load": result["runs"][f"{corner.name}/{cells[0]}"]["load"],
               "wall_seconds": round(result["wall_seconds"], 1), "manifest": str(manifest), "core_seconds": seconds,
               "simulated": simulated}
        path = Path(fragments) / f"{corner.name}.{command}.md"
        spice.write_atomic(path, writer(corner.name, figures, run))
        print(f"{command}: {path}")
        library = Path(fragments) / f"{corner.name}.lib"
        found = sorted(folder.glob("*.lib"))
        assemble.assemble(found, library, omit=proof.omissions(proof.read_figures(folder)))
        print(f"{command}: {library} assembled from {len(found)} fragments; make proof judges the rebuilt tables")
    return 0


def command_sigma(arguments, config):
    from vemta import sigma

    kit = Kit(config)
    manifest = manifest_path(arguments.build, arguments.profile)
    result = sigma.run(config, kit, arguments.profile, arguments.build, arguments.jobs, manifest, **chosen(arguments))
    update_manifest(arguments.build, arguments.profile, "sigma", result)
    for path in result["written"]:
        print(f"sigma: wrote {path}")
    for part, seconds in result["core_seconds"].items():
        budget = result["budget_core_seconds"].get(part)
        if seconds or budget:
            print(f"sigma: {part.replace('_', ' ')} {seconds:.0f} core-s" + (f", budget {budget:.0f}" if budget else ""))
    return 0


STAGES = {"devices": command_devices, "fit": command_fit, "inject": command_inject,
          "characterize": command_characterize, "sigma": command_sigma, "liberty": command_liberty,
          "proof": command_proof, "verify": command_verify,
          "report": command_report}


def command_run(arguments, config):
    names = configuration.stages(config, arguments.profile, list(STAGES))
    for name in names:
        status = STAGES[name](arguments, config)
        if status:
            return status
    return 0


def selection(parser):
    parser.add_argument("--cells", help="comma-separated cells of the profile (default: all of them)")
    parser.add_argument("--corners", help="comma-separated corners of the profile (default: all of them)")


def chosen(arguments):
    cells, corners = getattr(arguments, "cells", None), getattr(arguments, "corners", None)
    return {"cells": cells.split(",") if cells else None, "corners": corners.split(",") if corners else None}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vemta")
    parser.add_argument("--config", default="vemta.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--jobs", type=int, default=jobs_default())
    commands = parser.add_subparsers(dest="command", required=True)
    for name, handler, text in (("devices", command_devices, "pair Monte Carlo on the kit's mismatch section"),
                                ("fit", command_fit, "Pelgrom and TCM fit, model parameters, hand calculations and proof"),
                                ("inject", command_inject, "the model's own Monte Carlo through the netlist rewriter"),
                                ("report", command_report, "the short report and the plots"),
                                ("liberty", command_liberty, "one Liberty library a corner from the characterised cells"),
                                ("run", command_run, "every stage in order")):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--profile", default="ci")
        sub.add_argument("--report", help="report path (default BUILD/report/devices.md)")
        sub.add_argument("--sigma-report", help="sigma report path (default BUILD/report/sigma.md)")
        sub.add_argument("--seed", type=int, help="base seed in place of the profile's own")
        sub.add_argument("--library", action="store_true",
                         help="report: the assembled library of each corner asked for, from every fragment")
        sub.add_argument("--signoff", default="build/signoff/lib",
                         help="report --library: the folder of signoff's last run on the assembled library")
        selection(sub)
        sub.set_defaults(handler=handler)
    study = commands.add_parser("study", help="the fit's gates and the planted swap at several base seeds")
    study.add_argument("builds", nargs="+", help="build folders of runs that differ only in their seed")
    study.add_argument("--report", help="report path (default reports/seed-study.md)")
    study.set_defaults(handler=command_study)

    # release 2 stages
    sub = commands.add_parser("characterize", help="nominal NLDM tables, constraints, capacitance, leakage and power")
    sub.add_argument("--profile", default="ci")
    selection(sub)
    sub.set_defaults(handler=command_characterize)
    sub = commands.add_parser("power", help="timing arcs, internal power and pin capacitance of built fragments, "
                                            "characterised again while their constraint and ocv tables stay")
    sub.add_argument("--profile", default="full")
    selection(sub)
    sub.set_defaults(handler=command_power)
    sub = commands.add_parser("constraints", help="constraint and pulse-width tables of built fragments, "
                                                  "characterised again on refined grids while their other tables stay")
    sub.add_argument("--profile", default="full")
    selection(sub)
    sub.set_defaults(handler=command_constraints)
    sub = commands.add_parser("sigma", help="LVF sigma by the sensitivity model and the kit's Monte Carlo")
    sub.add_argument("--profile", default="ci")
    selection(sub)
    sub.set_defaults(handler=command_sigma)
    sub = commands.add_parser("verify", help="the sigma gate: LVF tables of the written libraries against Monte Carlo")
    sub.add_argument("--profile", default="ci")
    selection(sub)
    sub.set_defaults(handler=command_verify)
    sub = commands.add_parser("proof", help="constraints, pulse widths, capacitance, leakage and power of the written "
                                            "libraries against direct runs off the grid")
    sub.add_argument("--profile", default="ci")
    selection(sub)
    sub.set_defaults(handler=command_proof)
    sub = commands.add_parser("audit", help="sigma/mean of the LVF tables in the assembled libraries against the limit")
    sub.add_argument("--libraries", help="folder of the assembled libraries and their fragments (default [audit] libraries)")
    sub.add_argument("--report", help="report path, its figures in the JSON of the same name (default [audit] report)")
    sub.add_argument("--transistors", help="the transistor list of the cells (default [audit] transistors)")
    sub.set_defaults(handler=command_audit)
    sub = commands.add_parser("transistors", help="each cell's transistors from its extracted netlist, for the audit")
    sub.add_argument("--profile", default="full")
    sub.add_argument("--output", help="the list (default [audit] transistors)")
    sub.set_defaults(handler=command_transistors)
    arguments = parser.parse_args(argv)
    try:
        config = configuration.load(arguments.config)
        return arguments.handler(arguments, config)
    except (configuration.ConfigError, KitError, LibertyError, spice.SimulationError, devices.MeasurementError,
            FitError, ReportError, PlotError, RewriteError, CellError, HeaderError,
            MeasurementError, SigmaError, TransistorError, ProofError) as error:
        print(f"vemta: {error}", file=sys.stderr)
        return 2
