import csv
import json
from pathlib import Path

import numpy

from vemta import fitting, spice
from vemta.devices import FIGURES, POLARITIES, SENSITIVITY_SWEEP_STEP, UNITS
from vemta.parameters import UNITS as PARAMETER_UNITS


REMAKE = {"ci": "the committed copy is rewritten by `make ci-report`", "full": "it is rewritten by `make full`"}
NAMES = {"vth0": "VTH0", "beta": "beta", "length": "sigma_L"}
# the runs of a seed study agree in these, and a planted copy's run also in its seeds
SAME_RUN = ("profile", "samples", "widths", "lengths", "fit_geometries", "temperatures", "pairs")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def estimate(value, error):
    return f"{value:.4g} +/- {error:.2g}"


def spoken(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def geometry(width, length):
    return f"{width:g}/{length:g}"


def coefficient_table(entries):
    rows = []
    for key, entry in entries.items():
        polarity, figure = key.split()
        c, e = entry["coefficients"], entry["errors"]
        rows.append([polarity, figure, UNITS[figure],
                     *(estimate(c[n], e[n]) for n in ("kpar", "kparw", "kparl", "tcm", "kpardl")),
                     f"{entry['chi2_per_dof']:.1f}", ", ".join(entry["at_bound"]) or "none"])
    return table(["polarity", "figure", "unit", "kpar (unit um)", "kparw (um)", "kparl (um)", "TCM (unit um/K)",
                  "kpardl (unit um^2)", "chi2/dof", "at a bound"], rows)


def parameter_tables(entries, tref):
    pelgrom_rows, length_rows = [], []
    for polarity, entry in entries.items():
        c, e = entry["coefficients"], entry["errors"]
        bound = {name: [item.split()[1] for item in entry["at_bound"] if item.split()[0] == name]
                 for name in ("vth0", "beta", "length")}
        for name in ("vth0", "beta"):
            pelgrom_rows.append([polarity, NAMES[name], PARAMETER_UNITS[name],
                                 *(estimate(c[name][key], e[name][key]) for key in ("kpar", "kparw", "kparl", "tcm")),
                                 f"{entry['chi2_per_dof']:.2f}", ", ".join(bound[name]) or "none"])
        length_rows.append([polarity, estimate(c["length"]["sigma"], e["length"]["sigma"]),
                            estimate(c["length"]["tcm"], e["length"]["tcm"]), f"{entry['chi2_per_dof']:.2f}",
                            ", ".join(bound["length"]) or "none"])
    return (table(["polarity", "parameter", "unit", "kpar (unit um)", "kparw (um)", "kparl (um)", "TCM (unit um/K)",
                   "chi2/dof", "at a bound"], pelgrom_rows),
            table(["polarity", f"sigma_L at {tref:g} C (nm)", "TCM (nm/K)", "chi2/dof", "at a bound"], length_rows))


def propagation_geometries(result, tref):
    # the fit geometries used and left out, and why: a width hook that runs backwards shows as a negative slope
    meta, model_parameters = result["meta"], result["parameters"]
    count = meta["fit_geometries"]
    grid = list(zip(meta["widths"][:count], meta["lengths"][:count]))
    used = [g for g, size in enumerate(grid)
            if any(numpy.allclose(size, entry) for entry in model_parameters["geometries"])]
    text = (f"The propagation uses {len(used)} of the {count} fit geometries (W/L "
            f"{spoken(geometry(*grid[g]) for g in used)} um).")
    slope = numpy.array(model_parameters["slopes"]["dIdlin beta"])[meta["temperatures"].index(tref)]
    span = " to ".join(dict.fromkeys(f"{value:+.2f}" for value in (slope[:, used].min(), slope[:, used].max())))
    for g in (g for g in range(count) if g not in used):
        text += f" {geometry(*grid[g])} um stays out (vemta.toml [devices] propagation_exclude)"
        if numpy.all(slope[:, g] >= 0):
            text += ", with its reason in the comment there."
            continue
        moves = spoken(f"{slope[p, g]:+.2f} % ({polarity})" for p, polarity in enumerate(POLARITIES))
        text += (f". There a +1 % width change moves Idlin by {moves} at {tref:g} C, against {span} % at the "
                 "geometries used, so the width hook runs backwards. The geometry stays in the direct fits, and no "
                 f"cell device is narrower than the held-out {meta['widths'][-1]:g} um.")
    return text


def length_row(result):
    check, meta = result["length_check"], result["meta"]
    t = meta["temperatures"].index(check["temperature"])
    p = POLARITIES.index(check["polarity"])
    g = next(g for g in range(meta["fit_geometries"])
             if numpy.isclose(meta["widths"][g], check["width"]) and numpy.isclose(meta["lengths"][g], check["length"]))
    single = result["sigmas"]["dIdlin"][0][t][p][g] / numpy.sqrt(2)
    slope = result["parameters"]["slopes"]["dIdlin length"][t][p][g]
    return [check["polarity"], geometry(check["width"], check["length"]), f"{check['temperature']:g}",
            f"{single:.4g}", f"{slope:+.3f}", f"{check['hand']:.3g}", f"{check['fitted']:.3g}",
            f"{check['ratio']:.2f}", "pass" if check["passed"] else "FAIL"]


def failed_coefficients(rows):
    # grouped by the coefficients missed, for instance "kparw and kparl of nmos dVth, beta and pmos dVth"
    missed = {}
    for row in rows:
        if not row["passed"]:
            missed.setdefault(row["where"], []).append(row["coefficient"])
    groups = {}
    for where, names in missed.items():
        polarity, name = where.split()
        groups.setdefault(spoken(names), {}).setdefault(polarity, []).append(name)
    return "; ".join(f"{names} of " + spoken(f"{polarity} {', '.join(items)}" for polarity, items in places.items())
                     for names, places in groups.items())


def two_point_value(point):
    if point["value"] is None:
        return f"none ({point['reason']})"
    return estimate(point["value"], point["error"])


def score_table(score):
    rows = [[key, estimate(*item["fitted"]["kparw"]), estimate(*item["fitted"]["kparl"]), f"{item['separation']:.1f}",
             two_point_value(item["two_point"]["kparw"]), two_point_value(item["two_point"]["kparl"])]
            for key, item in score.items()]
    return table(["figure", "kparw fitted (um)", "kparl fitted (um)", "separation", "kparw two-point (um)",
                  "kparl two-point (um)"], rows)


def held_out_table(rows):
    rows = [[r["polarity"], r["figure"], f"{r['predicted']:.4g}", f"{r['measured']:.4g}",
             f"{r['error']:+.1%} +/- {r['error_se']:.1%}"] for r in rows]
    return table(["polarity", "figure", "predicted sigma", "measured sigma", "error"], rows)


def temperature_relations(build, meta, tref, vdd):
    with numpy.load(Path(build) / "devices" / "nominal.npz") as archive:
        vth, ilinear = archive["vth"], archive["ilinear"]
    temperatures = numpy.array(meta["temperatures"])
    fit = [i for i, t in enumerate(temperatures) if 27 <= t <= 125]
    kelvin = temperatures[fit] + 273.15
    reference = list(temperatures).index(tref)
    rows = []
    for p, polarity in enumerate(POLARITIES):
        for g, (width, length) in enumerate(zip(meta["widths"], meta["lengths"])):
            threshold = vth[fit, p, g, 0]
            kappa = -numpy.polyfit(temperatures[fit], threshold, 1)[0]
            mobility = ilinear[fit, p, g, 0] / (vdd - threshold)
            m = -numpy.polyfit(numpy.log(kelvin), numpy.log(mobility), 1)[0]
            overdrive = vdd - vth[reference, p, g, 0]
            rows.append({"polarity": polarity, "width": width, "length": length, "kappa": kappa, "m": m,
                         "vth": float(vth[reference, p, g, 0]),
                         "dIdsat": -kappa / overdrive, "dIoff": -1.0 / (tref + 273.15)})
    return rows


def load(path, command):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing: run 'vemta {command}' first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error


class ReportError(Exception):
    pass


def devices(config, build, profile, path):
    result = load(Path(build) / "fit" / "result.json", "fit")
    injected = load(Path(build) / "inject" / "result.json", "inject")
    meta, proof, forward, model = result["meta"], result["proof"], result["forward"], result["model"]
    settings = config["devices"]
    tref = model["tref"]
    fit_temperatures = spoken(f"{t:g}" for t in settings["fit_temperatures"])
    relations = temperature_relations(build, meta, tref, float(settings["vdd"]))
    with numpy.load(Path(build) / "devices" / "sensitivity.npz") as archive:
        steps = {name: float(archive[f"{name}_step"]) for name in ("offset", "width", "length")}
    held = (meta["widths"][-1], meta["lengths"][-1])
    include = Path(build) / "fit" / "mismatch.lib"
    out = []
    out.append("# Device mismatch against temperature\n")
    out.append(f"Generated by `vemta report` (vemta/report.py) from the `{profile}` profile run: "
               f"{meta['samples']} samples of {meta['pairs']} pairs a geometry and polarity, seeds "
               f"{meta['seeds'][0]} to {meta['seeds'][1]}, {meta.get('ngspice', 'ngspice')} on the kit's "
               f"`{meta['section']}` section. Do not edit it by hand; {REMAKE.get(profile, f'rerun `vemta run --profile {profile}`')}.\n")

    out.append("## Sections used\n")
    out.append("\n".join(f"- {line}" for line in meta["sections_loaded"]) + "\n")

    out.append("## Fitted coefficients\n")
    out.append(f"The four figures are dVth, dIdlin, dIdsat and dIoff of each pair, where Idlin is abs(Id) at "
               f"abs(Vgs) = {float(settings['vdd']):g} V and abs(Vds) = {1e3 * float(settings['vds_linear']):g} mV, "
               f"the last point of the Vth sweep. sigma(W, L, T)^2 = (kpar + TCM (T - {tref:g} C))^2 / "
               "((W + kparw)(L + kparl)) + (kpardl / L^2)^2 for the pair difference, W and L in um, fitted at "
               f"{fit_temperatures} C on the {meta['fit_geometries']} grid geometries with weights from the standard "
               "error of each sigma. The first term is the Pelgrom term of the paper. The second carries the kit's "
               "draw of each device's drawn length, whose absolute sigma no width averages out. Each value is followed "
               "by its standard error, scaled by sqrt(chi2/dof) where that exceeds 1.\n")
    out.append(coefficient_table(result["entries"]) + "\n")

    out.append("## Model parameters\n")
    model_parameters = result["parameters"]
    out.append("The model that the cells use gives each transistor three mismatch parameters: a gate offset VTH0 "
               "(mV), a current factor beta (%) and a change of the drawn length (nm). sigma_VTH0 and sigma_beta of "
               "one device follow kpar / sqrt((W + kparw)(L + kparl)) with a TCM, and sigma_L(T) = sigma_L + "
               f"TCM (T - {tref:g} C) is one value a polarity for every W and L, as the kit draws it. The ten "
               "coefficients of a polarity come from one joint fit to the single-device sigmas (pair sigma / "
               "sqrt(2)) of Vth, Idlin and Idsat at every geometry used and at "
               f"{fit_temperatures} C, by backward propagation of variance: sigma_F^2 = (S_F,VTH0 sigma_VTH0)^2 + "
               "(S_F,beta sigma_beta)^2 + (S_F,L sigma_L)^2. The sensitivities S are simulated on the nominal devices "
               f"at each geometry and temperature by central differences of a gate offset of "
               f"+/-{1e3 * steps['offset']:g} mV, a width change of +/-{1e2 * steps['width']:g} % and a length change "
               f"of +/-{1e3 * steps['length']:g} nm, with a {1e3 * SENSITIVITY_SWEEP_STEP:g} mV sweep. kpar and "
               "sigma_L are bounded at zero, so no variance is negative, and a coefficient at its bound is listed. "
               "Standard errors are scaled as above, and chi2/dof is that of the polarity's joint fit.\n")
    pelgrom_table, length_table = parameter_tables(model_parameters["entries"], tref)
    out.append(pelgrom_table + "\n")
    out.append(length_table + "\n")
    out.append(propagation_geometries(result, tref) + "\n")
    out.append("The kit's sg13_lv_nmos and sg13_lv_pmos take no delvto or factuo from the instance line, so the "
               "approach that runs applies VTH0 as a DC source in series with each gate lead, beta as a width change "
               "w' = w (1 + dbeta/beta) and the length as a length change l' = l + dL. The fitted model is written "
               f"as the ngspice include `{include}`.\n")

    out.append("## Temperature relations of the nominal devices\n")
    out.append(f"Vth(T) = Vth(T0) - kappa (T - T0) and mu(T) = mu(T0) (T/T0)^-m on the `{meta['nominal_section']}` "
               "devices, from 27 to 125 C, with mu taken from the linear-region current at Vgs = VDD divided by "
               "VDD - Vth. The expected relative slope of sigma(dIdsat) is -kappa / (VDD - Vth), from the "
               "gate overdrive, and that of sigma(dIoff) is -1/T in kelvin, from the subthreshold swing. The fitted "
               "relative slope is TCM / kpar.\n")
    rows = []
    fitted = {key: entry["coefficients"]["tcm"] / entry["coefficients"]["kpar"] for key, entry in result["entries"].items()}
    for row in relations:
        if (row["width"], row["length"]) not in (held, (10.0, 1.0)):
            continue
        p = row["polarity"]
        rows.append([p, geometry(row["width"], row["length"]), f"{row['vth']:.3f}", f"{1e3 * row['kappa']:.3f}",
                     f"{row['m']:.2f}", f"{1e3 * row['dIdsat']:+.2f}", f"{1e3 * fitted[p + ' dIdsat']:+.2f}",
                     f"{1e3 * row['dIoff']:+.2f}", f"{1e3 * fitted[p + ' dIoff']:+.2f}"])
    out.append(table(["polarity", "W/L (um)", "Vth at 27 C (V)", "kappa (mV/K)", "m",
                      "dIdsat expected (1e-3/K)", "dIdsat fitted (1e-3/K)",
                      "dIoff expected (1e-3/K)", "dIoff fitted (1e-3/K)"], rows) + "\n")

    out.append("## Hand calculations\n")
    out.append("The slope (sigma(125 C) - sigma(27 C)) / 98 K that the written coefficients give is compared with the "
               "same slope of the paired samples, which are the same devices at both temperatures, at the fit "
               "geometry where the paired slope stands most standard errors (jackknife over samples) from zero. "
               f"It fails on a wrong sign or a ratio outside {fitting.RATIO_LIMITS[0]:g} to "
               f"{fitting.RATIO_LIMITS[1]:g}. A figure whose fitted TCM is not "
               f"{fitting.SIGNIFICANCE:g} standard errors from zero is not judged, and at least one figure must be "
               "judged.\n")
    rows = []
    for key, row in result["tcm"].items():
        where = geometry(*row["geometry"])
        if row["judged"]:
            rows.append([key, where, estimate(row["slope"], row["slope_error"]), f"{row['fitted']:.4g}",
                         f"{row['ratio']:.2f}", "pass" if row["passed"] else "FAIL"])
        else:
            rows.append([key, where, estimate(row["slope"], row["slope_error"]), "", "",
                         "not judged: " + row["reason"]])
    out.append(table(["figure", "W/L (um)", "paired slope (unit/K)", "fitted slope (unit/K)", "ratio", "result"], rows) + "\n")
    check = result["length_check"]
    out.append(f"The length sigma is calculated by hand on the {check['polarity']} device at "
               f"W/L {geometry(check['width'], check['length'])} um and {check['temperature']:g} C, the widest "
               "at the shortest length used, where the drawn length carries most of the spread of Idlin. The "
               "gate-offset and beta parts of the fitted model are taken out of the measured single-device "
               "sigma of Idlin, and the rest is divided by the length sensitivity of Idlin there: sigma_L = "
               "sqrt(sigma_Idlin^2 - (S_VTH0 sigma_VTH0)^2 - (S_beta sigma_beta)^2) / abs(S_L). The fitted sigma_L "
               f"must lie within {fitting.LENGTH_LIMITS[0]:g} to {fitting.LENGTH_LIMITS[1]:g} times that, close enough "
               "to catch a factor of 2.\n")
    out.append(table(["polarity", "W/L (um)", "T (C)", "sigma(Idlin) of one device (%)", "S_L (%/nm)",
                      "sigma_L by hand (nm)", "sigma_L fitted (nm)", "ratio", "result"], [length_row(result)]) + "\n")

    known = result["known_answer"]
    rows = known["rows"]
    passed = sum(row["passed"] for row in rows)
    worst = max(rows, key=lambda row: abs(row["ratio"] - 1))
    out.append("## Known-answer case\n")
    out.append(f"`{known['case']}`, written by its generator `{known['generator']}`, holds noise-free sigma tables "
               "on the fit's own grid and temperatures: the pair sigmas of the four figures from stated Pelgrom "
               "coefficients, and the single-device sigmas of Vth, Idlin and Idsat from stated parameter "
               "coefficients through stated sensitivities. Its kparw and kparl differ by far more than their "
               "standard errors, so a fit that exchanges the two fails on value at every seed. The fit code must "
               f"recover every stated coefficient within {known['tolerance']:.0%}, and a miss fails `vemta fit`.\n")
    out.append(f"{passed} of {len(rows)} coefficients were recovered within {known['tolerance']:.0%}. The worst "
               f"ratio of recovered to stated is {worst['ratio']:.6f} ({worst['coefficient']} of {worst['where']}), "
               f"{abs(worst['ratio'] - 1):.1e} from 1."
               + (f" Missed: {failed_coefficients(rows)}." if passed < len(rows) else "") + "\n")
    separations = known["separations"]
    out.append("Separation of kparw and kparl in the case, abs(kparw - kparl) over the standard error of the "
               "difference:\n")
    out.append(table(["figure", *POLARITIES],
                     [[figure, *(f"{separations[f'{polarity} {figure}']:.1f}" for polarity in POLARITIES)]
                      for figure in FIGURES]) + "\n")

    score = result["score"]
    sizes = next(iter(score.values()))["two_point"]
    out.append("## Two-point score of kparw and kparl\n")
    out.append(f"Each figure's fitted kparw and kparl stand beside their two-point solutions at {tref:g} C, with the "
               "kpardl term taken out: kparw from the widths "
               f"{spoken(f'{size:g}' for size in sizes['kparw']['sizes'])} um at the shortest length and kparl from "
               f"the lengths {spoken(f'{size:g}' for size in sizes['kparl']['sizes'])} um at the widest width. The "
               "separation is abs(kparw - kparl) over the standard error of the difference. The score gates nothing, "
               "because the kit's width and length terms lie within sampling noise of each other, so at other base "
               "seeds a check on it was either not judged or failed a correct fit. The known-answer case above "
               "catches a swap of the two.\n")
    out.append(score_table(score) + "\n")

    out.append("## Proof at the held-out geometry\n")
    out.append(f"W = {held[0]:g} um, L = {held[1]:g} um was never fitted, nor were 100 C and -40 C. The direct "
               "Pelgrom and TCM fit of each figure predicts its pair sigma there, and the held-out pairs of the same "
               "Monte Carlo measure it. The error is predicted / measured - 1, with the standard error of the Monte "
               f"Carlo sigma. The bound is {proof['bound']:.0%} on the worst of the {len(proof['rows'])} errors at "
               f"{proof['rows'][0]['temperature']:g} C.\n")
    for title, rows in ((f"{proof['rows'][0]['temperature']:g} C", proof["rows"]), ("-40 C, reported", result["cold"])):
        out.append(f"{title}:\n")
        out.append(held_out_table(rows) + "\n")
    verdict = "passes" if proof["passed"] else "FAILS"
    out.append(f"Worst error at the proof temperature: {proof['worst']:.1%} +/- {proof['worst_se']:.1%} "
               f"({proof['worst_row']}); the proof {verdict}.\n")

    out.append("## Forward prediction of the applied model\n")
    out.append("The proof judges the direct fits of the figures, not the model that the cells use. That model is "
               f"judged at the same geometry and temperatures: its three parameter sigmas at W = {held[0]:g} um, "
               f"L = {held[1]:g} um, through the sensitivities simulated there, predict the pair sigma "
               "sqrt(2) sqrt(sum (S_F,P sigma_P)^2) of dVth, dIdlin and dIdsat. The bound is that of the proof, "
               f"{forward['bound']:.0%} on the worst of the {len(forward['rows'])} errors at "
               f"{forward['rows'][0]['temperature']:g} C, and a miss fails `vemta fit`.\n")
    for title, rows in ((f"{forward['rows'][0]['temperature']:g} C", forward["rows"]),
                        ("-40 C, reported", result["forward_cold"])):
        out.append(f"{title}:\n")
        out.append(held_out_table(rows) + "\n")
    verdict = "passes" if forward["passed"] else "FAILS"
    out.append(f"Worst error at {forward['rows'][0]['temperature']:g} C: {forward['worst']:.1%} +/- "
               f"{forward['worst_se']:.1%} ({forward['worst_row']}); the forward prediction {verdict}.\n")

    out.append("## The model's own Monte Carlo\n")
    out.append(f"The held-out pairs ({injected['pairs']} a polarity, W = {held[0]:g} um, L = {held[1]:g} um) are run through "
               f"the netlist rewriter on the kit's nominal devices with `{include}`: a gate-lead source, a width "
               "factor and a length change per transistor, each drawn from a Gaussian truncated at 3 sigma "
               f"({injected['samples']} samples, seeds {injected['seed_range'][0]} to {injected['seed_range'][1]}). "
               f"A truncated draw realizes {injected['truncated_sigma']:.4f} of its sigma, so the error is "
               f"model / ({injected['truncated_sigma']:.4f} kit) - 1, against the kit's mismatch section in the "
               "device run above. A miss above 15 % is listed in `signoff/pending`.\n")
    rows = [[r["polarity"], r["figure"], f"{r['temperature']:g}", f"{r['model']:.4g}", f"{r['kit']:.4g}",
             f"{r['error']:+.1%} +/- {r['error_se']:.1%}", "miss" if abs(r["error"]) > 0.15 else ""]
            for r in injected["rows"]]
    out.append(table(["polarity", "figure", "T (C)", "model sigma", "kit sigma", "error", ""], rows) + "\n")

    out.append("## Cost\n")
    budget = meta.get("budget_core_seconds")
    rows = [["devices", f"{meta['samples']} sample decks, the nominal and the sensitivity deck",
             f"{meta['core_seconds']:.0f}", f"{meta['core_seconds_per_run']:.1f}",
             f"{budget:g}" if budget else "none set",
             ("over" if budget and meta["core_seconds"] > budget else "within") if budget else ""],
            ["fit", "figure and parameter fits, known-answer case, hand calculations, proof, forward prediction",
             f"{result['fit_core_seconds']:.1f}", "", "none set", ""],
            ["inject", f"{injected['samples']} decks", f"{injected['core_seconds']:.0f}",
             f"{injected['core_seconds'] / injected['samples']:.2f}", "none set", ""]]
    rows += characterize_cost(config, build, profile)
    out.append(table(["stage", "work", "core-seconds", "per deck", "budget", ""], rows) + "\n")
    out.append("Core-seconds are the ngspice processes' user and system time, summed over the runs that made "
               "the cache, the nominal and sensitivity decks included. The devices row's per-deck figure is the mean "
               "of the sample decks. The fit's are its own processor time.\n")

    path = Path(path)
    spice.write_atomic(path, "\n".join(out))


def characterize_cost(config, build, profile):
    # the nominal stage's row of the cost table, for a profile that runs it
    if "characterize" not in config["profile"][profile].get("stages", []):
        return []
    manifest = load(Path(build) / "runs" / profile / "manifest.json", "characterize")
    stage = manifest.get("stages", {}).get("characterize")
    if stage is None:
        raise ReportError(f"the {profile} run's manifest has no characterize stage: run 'vemta characterize' first")
    budget = stage.get("budget_core_seconds")
    decks = sum(run["decks"] for run in stage["runs"].values())
    runs = ", ".join(f"{key.split('/')[1]} at {key.split('/')[0]}" for key in stage["runs"])
    return [["characterize", f"{decks} decks ({runs})", f"{stage['core_seconds']:.0f}",
             f"{stage['core_seconds'] / decks:.2f}", f"{budget:g}" if budget else "none set",
             ("over" if budget and stage["core_seconds"] > budget else "within") if budget else ""]]


def study_run(build):
    """The correct fit of one build and the fit of the planted kparw and kparl swap on the same devices."""
    build = Path(build)
    clean = load(build / "fit" / "result.json", "fit")
    path = build / "swap" / "fit" / "result.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing: the study needs the fit of the planted kparw and kparl swap on the "
                          f"devices of {build} (make seed-study)")
    swap = load(path, "fit")
    if any(swap["meta"].get(key) != clean["meta"].get(key) for key in (*SAME_RUN, "seeds")):
        raise ReportError(f"{path}: its device run is not that of {build / 'fit' / 'result.json'}")
    return clean, swap


def seed_study(builds, path):
    runs = [study_run(build) for build in builds]
    if not runs:
        raise ReportError("the seed study needs at least one run")
    first = runs[0][0]["meta"]
    figures = list(runs[0][0]["score"])
    for build, (result, _) in zip(builds, runs):
        meta = result["meta"]
        if any(meta.get(key) != first.get(key) for key in SAME_RUN):
            raise ReportError(f"{build}: its profile, samples, grid, temperatures or pairs differ from {builds[0]}")
        if list(result["score"]) != figures:
            raise ReportError(f"{build}: its score holds other figures than {builds[0]}")

    rows, summary = [], []
    for result, swap in runs:
        meta, known, proof, forward = result["meta"], result["known_answer"], result["proof"], result["forward"]
        caught = not swap["known_answer"]["passed"]
        failures = fitting.failures(result)
        key, best = max(((key, item["separation"]) for key, item in result["score"].items()), key=lambda item: item[1])
        rows.append([f"{meta['seeds'][0]}", f"{meta['samples']}",
                     "pass" if known["passed"] else "FAIL: " + failed_coefficients(known["rows"]),
                     "caught: " + failed_coefficients(swap["known_answer"]["rows"]) if caught else "not caught",
                     f"{best:.1f} ({key})", f"{proof['worst']:.1%} ({proof['worst_row']})",
                     f"{forward['worst']:.1%} ({forward['worst_row']})", "; ".join(failures) or "none"])
        summary.append({"seed": meta["seeds"][0], "known_answer": known["passed"], "caught": caught,
                        "failures": failures})
    out = ["# Known-answer case and kparw and kparl score at several base seeds\n",
           f"Generated by `vemta study` (vemta/report.py) from {len(runs)} runs of the `{first['profile']}` profile "
           "that differ only in their base seed. Do not edit it by hand; rerun `make seed-study`.\n",
           "Each run's device figures are fitted twice: by the package as it stands, and by a copy with the kparw "
           "and kparl swap of `tests/faults/kparw_kparl_swap.patch` planted, on the same figures. The study shows "
           "whether the known-answer case passes the correct fit and catches the swap at every seed, how far apart "
           "kparw and kparl of the kit's own data lie, and how the proof and the forward prediction of the applied "
           "model move with the seed. It gates nothing: the rows stand whatever they show, and `vemta fit` judges "
           "each run on its own.\n",
           "The swap counts as caught where the known-answer case fails on the planted copy, and the coefficients "
           "that it missed are named. The separation is abs(kparw - kparl) of the kit's data over the standard "
           "error of the difference, from the fit's covariance scaled by sqrt(chi2/dof) where that exceeds 1. The "
           "verdict is that of `vemta fit` on the correct fit: its FAIL lines, or none.\n",
           table(["base seed", "samples", "known-answer case", "planted swap", "largest separation",
                  "proof worst error", "forward worst error", "fit verdict"], rows) + "\n",
           "Separation of every figure:\n",
           table(["base seed", *figures], [[f"{result['meta']['seeds'][0]}",
                                             *(f"{result['score'][key]['separation']:.1f}" for key in figures)]
                                            for result, _ in runs]) + "\n"]
    spice.write_atomic(Path(path), "\n".join(out))
    return summary


def sigma_section(build, corner, cell, comparisons):
    """The sigma of one cell and corner: both methods at the judged points, the gate, the variance and the means."""
    out = []
    record = load(Path(build) / "sigma" / corner / f"{cell}.json", "sigma")
    carlo, method = record["montecarlo"], record["method"]
    out.append(f"## {cell} at {corner}\n")
    out.append(f"The sensitivity model steps each of the {method['perturbations']} parameters (VTH0, beta and the "
               f"drawn length of every transistor instance) by {method['step_sigma']:g} sigma of the fitted model "
               f"({record['model']}) on the nominal cell. The kit's cards take no mismatch parameter from the "
               "instance line, so VTH0 is applied as a DC source in each gate lead, beta as a width factor and the "
               "length as a length change l' = l + dL. "
               f"{len(method['retained'])} of them carry {method['retain']:.1%} of the variance, summed over the "
               "delays and slews of every edge of the LVF arcs, at the fastest or the slowest grid point and run on "
               "the whole grid; "
               f"{method['left_out']}. The kit's Monte Carlo ran "
               f"{carlo['samples']} samples of `{carlo['section']}` (seeds {carlo['seeds'][0]} to "
               f"{carlo['seeds'][1]}), {sample_decks(carlo.get('decks', [len(carlo['points'])]))}. With no mismatch the "
               f"rewritten cell differs from the nominal tables by {record['nominal_difference']['worst_ps']:+.2f} ps "
               f"at most ({record['nominal_difference']['where']}).\n")

    # both methods and the gate at the judged points
    rows = []
    direct = {(item["related_pin"], item["pin"]): item for item in record["sensitivity_at_judged"]}
    for item in comparisons:
        if item["cell"] != cell or item.get("corner", corner) != corner:
            continue
        related, pin = item["arc"].split("->")
        point = item["point"]
        at = [list(map(float, judged)) for judged in carlo["points"]].index([float(v) for v in point])
        sensitivity = direct[(related, pin)][item["table"].removeprefix("ocv_sigma_")][at] * 1e3
        rows.append([item["arc"], item["table"], f"{point[0]:g}, {point[1]:g}", f"{sensitivity:.3f}",
                     f"{item['lib_ps']:.3f}", f"{item['mc_ps']:.3f}", f"{item['error']:+.1%} +/- {item['error_se']:.1%}",
                     f"{item['bound_ps']:.2f}", f"{item['miss_chance']:.2g}", "pass" if item["passed"] else "FAIL"])
    out.append("At the judged points (slew ns, load pF), which no table holds:\n")
    out.append(table(["arc", "table", "point", "sensitivity at the point", "Liberty, interpolated",
                      "kit Monte Carlo", "error", "bound", "chance of a miss", "gate"], rows) + "\n")
    out.append("The Liberty value is the written ocv table read back and interpolated; the sensitivity value "
               "is the same model simulated at the point itself. The chance of a miss is that of sampling alone, "
               "if the Liberty value were the true sigma.\n")
    if record.get("omitted"):
        rows = []
        for item in record["omitted"]:
            key = (item["related_pin"], item["pin"])
            names = [item["table"]] if "table" in item else ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
            kit_arc = next(arc for arc in carlo["arcs"] if (arc["related_pin"], arc["pin"]) == key)
            for name in names:
                for k, point in enumerate(carlo["points"]):
                    model_sigma, kit_sigma = direct[key][name][k], kit_arc[name]["sigma"][k]
                    rows.append([f"{key[0]}->{key[1]}", f"ocv_sigma_{name}", f"{point[0]:g}, {point[1]:g}",
                                 f"{model_sigma * 1e3:.3f}", f"{kit_sigma * 1e3:.3f}",
                                 f"{model_sigma / kit_sigma - 1:+.1%} +/- "
                                 f"{model_sigma / kit_sigma / (2 * (carlo['samples'] - 1)) ** 0.5:.1%}"])
        out.append("Left out of the library, because the model missed the gate there (`[[sigma.omit]]` in "
                   "vemta.toml); each stands on signoff/pending:\n")
        out.append(table(["arc", "table", "point", "sensitivity at the point", "kit Monte Carlo", "error"], rows) + "\n")
    if record.get("model_montecarlo"):
        own = record["model_montecarlo"]
        rows = []
        for item in own["arcs"]:
            kit_item = next(arc for arc in carlo["arcs"] if (arc["related_pin"], arc["pin"]) == (item["related_pin"], item["pin"]))
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for k, point in enumerate(own["points"]):
                    model_sigma = item[name]["sigma"][k] / own["truncated_sigma"]
                    rows.append([f"{item['related_pin']}->{item['pin']}", name, f"{point[0]:g}, {point[1]:g}",
                                 f"{model_sigma * 1e3:.3f}", f"{kit_item[name]['sigma'][k] * 1e3:.3f}",
                                 f"{model_sigma / kit_item[name]['sigma'][k] - 1:+.1%}"])
        out.append(f"The model's own Monte Carlo through the rewriter ({own['samples']} samples, seeds "
                   f"{own['seeds'][0]} to {own['seeds'][1]}, draws truncated at 3 sigma and divided by "
                   f"{own['truncated_sigma']:.4f}), a second check that gates nothing:\n")
        out.append(table(["arc", "table", "point", "model Monte Carlo", "kit Monte Carlo", "difference"], rows) + "\n")

    # the transistors behind the variance
    rows = []
    for item in record["contributors"]:
        top = ", ".join(f"{share['parameter']} {share['share']:.0%}" for share in item["top"][:3])
        rows.append([f"{item['related_pin']}->{item['pin']}", item["table"], item["point"],
                     f"{item['sigma'] * 1e3:.3f}", top, f"{item['left_out'] * 1e3:.3f} ({item['left_share']:.2%})"])
    out.append("Largest shares of the variance at the fastest and the slowest grid point, and the sigma that the "
               "parameters left out carry there (share of the variance):\n")
    out.append(table(["arc", "table", "point", "sigma", "largest shares", "left out"], rows) + "\n")
    out.append(f"Retained parameters: {', '.join(method['retained'])}.\n")

    # mean and sigma over mean at the LVF points
    for arc in record["arcs"]:
        for name in ("cell_rise", "cell_fall"):
            means, sigmas = arc["mean"][name], arc.get(f"ocv_sigma_{name}")
            if sigmas is None:
                rows = [[f"{slew:g}", *(f"{means[i][j] * 1e3:.1f}" for j in range(len(arc["index_2"])))]
                        for i, slew in enumerate(arc["index_1"])]
                out.append(f"{arc['related_pin']} to {arc['pin']} {name}, mean at the LVF points (its sigma is left "
                           f"out of the library), {arc['related_pin']} slew (ns) down, load (pF) across:\n")
                out.append(table(["slew", *(f"{load:g}" for load in arc["index_2"])], rows) + "\n")
                continue
            rows = [[f"{slew:g}", *(f"{means[i][j] * 1e3:.1f} ({sigmas[i][j] / means[i][j]:.2%})"
                                    for j in range(len(arc["index_2"])))]
                    for i, slew in enumerate(arc["index_1"])]
            out.append(f"{arc['related_pin']} to {arc['pin']} {name}, mean (sigma/mean) at the LVF points, "
                       f"{arc['related_pin']} slew (ns) down, load (pF) across:\n")
            out.append(table(["slew", *(f"{load:g}" for load in arc["index_2"])], rows) + "\n")
    return out


def sigma(config, build, profile, path):
    """Both sigma methods at the judged points, the gate's errors, the retained transistors and the cost."""
    build = Path(build)
    entry = config["profile"][profile]
    manifest = load(build / "runs" / profile / "manifest.json", "sigma")
    stage = manifest.get("stages", {}).get("sigma")
    if stage is None:
        raise ReportError(f"the {profile} run's manifest has no sigma stage: run 'vemta sigma' first")
    gate = load(build / "verify" / profile / "sigma.json", "verify")
    comparisons = gate.get("comparisons")
    if not comparisons:
        raise ReportError(f"{build / 'verify' / profile / 'sigma.json'} holds no comparison")
    out = ["# Sigma of the LVF arcs\n",
           f"Generated by `vemta report` (vemta/report.py) from the `{profile}` profile run "
           f"(build/runs/{profile}/manifest.json), {REMAKE.get(profile, 'rerun vemta report to renew it')}. "
           "Times are in ps.\n"]
    for key in stage["runs"]:
        corner, cell = key.split("/")
        out += sigma_section(build, corner, cell, comparisons)

    # cost
    budget = stage.get("budget_core_seconds") or {}
    rows = []
    for part, work in (("sensitivity", "screening and the retained parameters on the grid and the judged points"),
                       ("montecarlo", "kit samples at the judged points"),
                       ("model_montecarlo", "the model's own samples")):
        seconds = stage["core_seconds"].get(part, 0.0)
        if not seconds and not budget.get(part):
            continue
        decks = sum(run[part]["decks"] for run in stage["runs"].values() if part in run)
        limit = budget.get(part)
        rows.append([part.replace("_", " "), work, f"{decks}", f"{seconds:.0f}", f"{limit:g}" if limit else "none set",
                     ("over" if limit and seconds > limit else "within") if limit else ""])
    out.append("## Cost\n")
    out.append(table(["stage", "work", "decks", "core-seconds", "budget", ""], rows) + "\n")
    out.append("Core-seconds are the ngspice processes' user and system time, summed over the runs that made the "
               "cache, so a run that finds its decks in the cache reports the cost of the runs that simulated them.\n")
    spice.write_atomic(Path(path), "\n".join(out))


def sample_decks(groups):
    if len(groups) == 1:
        return "one deck a sample holding every judged point"
    counts = " and ".join(str(count) for count in groups)
    return (f"{len(groups)} decks a sample, which hold {counts} of the judged points and run with the sample's seed, "
            "so each judged point sees the same draw of the devices. Every corner of the profile takes the same "
            "seeds, so a sample of one mismatch section is the same draw at every temperature")


def fragment(config, build, profile, corner, cell, path):
    """The short report beside one cell's Liberty fragment: its run, nominal tables, sigma and cost."""
    build = Path(build)
    manifest = load(build / "runs" / profile / "manifest.json", "characterize")
    stages = manifest.get("stages", {})
    key = f"{corner}/{cell}"
    missing = [name for name in ("characterize", "sigma") if key not in stages.get(name, {}).get("runs", {})]
    if missing:
        raise ReportError(f"the {profile} run's manifest holds no {' or '.join(missing)} run of {cell} at {corner}")
    gate = load(build / "verify" / profile / "sigma.json", "verify")
    comparisons = [item for item in gate.get("comparisons", []) if (item["cell"], item.get("corner")) == (cell, corner)]
    if not comparisons:
        raise ReportError(f"{build / 'verify' / profile / 'sigma.json'} holds no comparison of {cell} at {corner}")
    nominal = load(build / "characterize" / corner / f"{cell}.json", "characterize")
    out = [f"# {cell} at {corner}\n",
           f"Generated by `vemta report` (vemta/report.py) from the `{profile}` profile run of this fragment "
           f"({build / 'runs' / profile / 'manifest.json'}), beside `{cell}.lib`, which `vemta liberty` wrote from "
           "the same run. Times are in ps.\n",
           f"The nominal tables hold {len(nominal['arcs'])} timing arcs, {len(nominal['constraints'])} constraint "
           f"groups and {len(nominal['min_pulse_width'])} pulse widths, measured on `{Path(nominal['netlist']).name}` "
           f"(parasitics {nominal['parasitics']}).\n"]
    out += [f"- {note}" for note in nominal.get("notes", [])]
    out.append("")
    out += sigma_section(build, corner, cell, comparisons)[1:]

    # cost of the cell and corner
    sigma_run = stages["sigma"]["runs"][key]
    parts = [("characterize", stages["characterize"]["runs"][key]["core_seconds"]),
             *((name, sigma_run[name]["core_seconds"]) for name in ("sensitivity", "montecarlo", "model_montecarlo")
               if name in sigma_run)]
    total = sum(seconds for _, seconds in parts)
    rows = [[name.replace("_", " "), f"{seconds:.0f}"] for name, seconds in parts]
    rows.append(["total", f"{total:.0f}"])
    out.append("## Cost\n")
    out.append(table(["stage", "core-seconds"], rows) + "\n")
    spice.write_atomic(Path(path), "\n".join(out))
    return total


def signoff_figures(folder, corner, cells, shipped=True):
    """Each cell's median error against the kit's tables and its largest nominal error against ngspice, from
    signoff's last run on the assembled library (its report.json and reference CSV).

    A corner that the kit ships no library for has no kit median, and its medians are None."""
    folder = Path(folder)
    result = load(folder / "report.json", "signoff run signoff/lib.toml")
    try:
        items = [item for item in result["checks"]["arcs"]["items"]
                 if "table_ps" in item and item["name"].split("/")[1:2] == [corner]]
        median = result["figures"][f"kit_median_error_{corner}_extracted_pct"] if shipped else None
        verdict = result["verdict"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{folder / 'report.json'}: no arcs items, kit median of {corner} or verdict ({error})")
    errors = kit_errors(folder / "models" / f"reference.{corner}.csv") if shipped else {}
    # signoff gives ngspice's value in each side state that it simulated; the table is taken against the nearest
    worst = {}
    for item in items:
        cell = item["name"].split("/")[0]
        values = item["ngspice_ps"] if isinstance(item["ngspice_ps"], list) else [item["ngspice_ps"]]
        error = min((item["table_ps"] / value - 1 for value in values), key=abs)
        if cell not in worst or abs(error) > abs(worst[cell][0]):
            worst[cell] = (error, item["name"])
    figures = {}
    for cell in cells:
        if (shipped and cell not in errors) or cell not in worst:
            raise ReportError(f"signoff's run in {folder} judged no table of {cell} at {corner}")
        figures[cell] = {"kit_median": float(numpy.median(errors[cell])) if shipped else None, "ngspice": worst[cell]}
    return {"cells": figures, "median": median, "verdict": verdict}


def kit_errors(path):
    """Each cell's relative errors of delays and transitions against the kit's tables, from signoff's CSV."""
    if not path.is_file():
        raise ReportError(f"{path} is missing: run 'signoff run signoff/lib.toml' first")
    errors = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                if row["table"] in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    errors.setdefault(row["cell"], []).append(abs(float(row["own_ps"]) / float(row["kit_ps"]) - 1))
            except (KeyError, ValueError, ZeroDivisionError) as error:
                raise ReportError(f"{path}: a row cannot be read ({error}): {row}")
    return errors


def library(config, build, profile, corner, path, signoff):
    """The short report beside an assembled library: its cells, arcs, sigma gate and the cost of each part."""
    build = Path(build)
    entry = config["profile"][profile]
    fragments = Path(entry["fragments"]) / corner
    built = sorted(item.stem for item in fragments.glob("*.lib"))
    if not built:
        raise ReportError(f"{fragments} holds no fragment")
    missing = [cell for cell in entry["cells"] if cell not in built]
    gate = load(build / "verify" / profile / "sigma.json", "verify")
    judged = {item["cell"] for item in gate.get("comparisons", []) if item.get("corner") == corner}
    if unjudged := [cell for cell in built if cell not in judged]:
        raise ReportError(f"{build / 'verify' / profile / 'sigma.json'} holds no comparison of "
                          f"{', '.join(unjudged)} at {corner}: run 'vemta verify' on every fragment of the corner")

    shipped = bool(config.get("corners", {}).get(corner, {}).get("shipped"))
    judged_by_signoff = signoff_figures(signoff, corner, built, shipped)
    manifest_path = build / "runs" / profile / "manifest.json"
    stages = json.loads(manifest_path.read_text()).get("stages", {}) if manifest_path.is_file() else {}
    rows, cost_rows, totals, nominal_rows, spent, table_rows = [], [], [], [], [], []
    tables_written, tables_left = 0, 0
    for cell in built:
        nominal = load(build / "characterize" / corner / f"{cell}.json", "characterize")
        record = load(build / "sigma" / corner / f"{cell}.json", "sigma")
        comparisons = [item for item in gate["comparisons"] if (item["cell"], item.get("corner")) == (cell, corner)]
        written = sum(1 for arc in record["arcs"] for name in ("cell_rise", "cell_fall", "rise_transition",
                                                               "fall_transition") if f"ocv_sigma_{name}" in arc)
        tables_written, tables_left = tables_written + written, tables_left + len(record["omitted"])
        worst_item = max(comparisons, key=lambda item: abs(item["lib_ps"] - item["mc_ps"]) / item["bound_ps"])
        largest = max(comparisons, key=lambda item: abs(item["error"]))
        rows.append([cell, len(nominal["arcs"]), len(nominal["constraints"]), len(nominal["min_pulse_width"]),
                     ", ".join(f"{arc['related_pin']}->{arc['pin']}" for arc in record["arcs"]),
                     f"{written} of {written + len(record['omitted'])}",
                     f"{sum(item['passed'] for item in comparisons)} of {len(comparisons)}",
                     f"{largest['error']:+.1%} +/- {largest['error_se']:.1%}",
                     f"{abs(worst_item['lib_ps'] - worst_item['mc_ps']) / worst_item['bound_ps']:.2f}"])
        table_rows += lvf_table_rows(cell, record, comparisons)
        figures = judged_by_signoff["cells"][cell]
        nominal_rows.append([cell, f"{figures['kit_median']:.2%}" if shipped else "not compared",
                             f"{figures['ngspice'][0]:+.1%}",
                             figures["ngspice"][1].split("/", 2)[2]])
        parts = [nominal["core_seconds"]] + [record["core_seconds"].get(name, 0.0)
                                             for name in ("sensitivity", "montecarlo", "model_montecarlo")]
        totals.append(sum(parts))
        spent.append(parts[0] + parts[1])
        searches = nominal.get("searches", {})
        points = sum(item["points"] for item in searches.values())
        per_point = f"{sum(item['transients'] for item in searches.values()) / points:.1f}" if points else "none"
        cost_rows.append([cell, *(f"{value:.0f}" for value in parts), f"{sum(parts):.0f}", per_point])

    budget = entry.get("budget_corner")
    corners = entry["corners"]
    mean = sum(totals) / len(totals)
    whole = mean * len(entry["cells"]) * len(corners)
    both = sum(spent)
    if budget:
        verdict = (f"against the corner's budget of {budget:g}, " + ("within it" if both <= budget else
                                                                    f"{both - budget:.0f} over"))
    else:
        verdict = "with no budget set"
    cached = cached_decks(stages, corner, built)
    out = [f"# Library {corner}\n",
           f"Generated by `vemta report --library` (vemta/report.py) from the `{profile}` profile's records in "
           f"{build}, beside `{corner}.lib`, which `vemta liberty` assembled from the fragments in {fragments}. "
           "Times are in ps, costs in core-seconds as each stage measured them when its decks ran.\n",
           f"The library holds {len(built)} of the profile's {len(entry['cells'])} cells."
           + (f" Not built at this corner: {', '.join(missing)}." if missing else "") + "\n",
           "## Nominal tables\n",
           f"From signoff's last run on the assembled library ({signoff}), which ended "
           f"{judged_by_signoff['verdict']}: "
           + (f"the median error of each cell's delays and transitions against the kit's tables (signoff's figure for "
              f"the whole library is {judged_by_signoff['median']:.2f} %, bound 10 %), and " if shipped else
              "the kit ships no library at this corner, so no kit median is compared, and ")
           + "the largest difference of a table from ngspice among the points that signoff simulated at this corner, "
           "each taken against the nearest of ngspice's values over the side states that signoff ran.\n",
           table(["cell", "kit median", "largest against ngspice", "where"], nominal_rows) + "\n",
           "## Cells and the sigma gate\n",
           "Each LVF table is judged at the profile's judged points against the kit's Monte Carlo (bound 15 % or "
           "1 ps). The share of the bound is that of the comparison nearest its bound.\n",
           table(["cell", "timing arcs", "constraint groups", "pulse widths", "LVF arcs", "LVF tables written",
                  "gate passed", "largest error", "worst share of the bound"], rows) + "\n",
           f"{tables_written} of the {tables_written + tables_left} LVF tables are written. Each table left out "
           "stands in `[[sigma.omit]]` of vemta.toml and in signoff/pending with its measured error.\n",
           "Each table's comparison nearest its bound, with the error's standard error from the kit's samples:\n",
           table(["cell", "arc", "table", "written", "point (ns, pF)", "error", "share of the bound"], table_rows)
           + "\n",
           *misses_text(config, corner),
           *proof_text(fragments, corner),
           "## Cost\n",
           "A search point is one grid point of a constraint or one pulse width, and its transients include the "
           "checks of its interval's ends and its reference.\n",
           table(["cell", "characterize", "sensitivity", "kit Monte Carlo", "model Monte Carlo", "total",
                  "transients a search point"], cost_rows) + "\n",
           f"Characterisation and sensitivity of the {len(built)} cells took {both:.0f} core-s, {verdict}. "
           + run_load(stages, corner, built)
           + (f" {cached}" if cached else "")
           + f" The mean of all four parts is {mean:.0f} core-s a cell, and at that mean the whole library, "
           f"{len(entry['cells'])} cells at {len(corners)} corners, would take {whole / 3600:.0f} core-hours, "
           f"{whole / 3600 / 8:.1f} hours on 8 cores.\n"]
    spice.write_atomic(Path(path), "\n".join(out))
    return {"cells": built, "missing": missing, "mean": mean, "whole": whole, "characterize_sensitivity": both}


def proof_text(fragments, corner):
    """The off-grid proof of the corner's fragments, from the figures beside them, with its cost and load."""
    from vemta import proof

    try:
        figures = proof.read_figures(fragments)
    except proof.ProofError as error:
        raise ReportError(str(error)) from error
    if not figures:
        return ["## Off-grid proof\n", "No fragment of this corner has been proven off the grid yet.\n"]
    judged = sum(count["judged"] for entry in figures.values() for kind, count in entry["counts"].items()
                 if kind in proof.GATING)
    passed = sum(count["passed"] for entry in figures.values() for kind, count in entry["counts"].items()
                 if kind in proof.GATING)
    left = sum(len(entry["left_out"]) for entry in figures.values())
    cost = sum(sum(entry["cost"].values()) for entry in figures.values())
    fresh = sum(entry.get("simulated", 0.0) for entry in figures.values())
    runs = sorted({(entry["jobs"], tuple(entry["load"])) for entry in figures.values()})
    loads = "; ".join(f"{jobs} jobs at a load average of {load[0]:.1f} to {load[1]:.1f}" for jobs, load in runs)
    return ["## Off-grid proof\n",
            f"{passed} of the {judged} figures that the proof judged for {len(figures)} cells lie within their bound, "
            f"and {left} tables that missed are left out of the library (`{corner}.proof.md`). The proof took "
            f"{cost:.0f} core-s, of which {fresh:.0f} ran in its last run ({loads}, counting the run's own "
            f"simulations) and the rest came from the cache.\n"]


def misses_text(config, corner, pending="signoff/pending"):
    """The device model's misses that vemta.toml names for a corner, each with its row of the pending list."""
    names = config.get("corners", {}).get(corner, {}).get("model_misses", [])
    if not names:
        return []
    path = Path(pending)
    if not path.is_file():
        raise ReportError(f"{path} is missing, and corner {corner} names its rows")
    rows = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, text = line.partition(" ")
            rows[key] = text.strip()
    unknown = [name for name in names if name not in rows]
    if unknown:
        raise ReportError(f"corner {corner} names {', '.join(unknown)}, which {path} does not hold")
    temperature = config["corners"][corner]["temperature"]
    return [f"At {temperature:g} C, the edge of the fitted model's range, the device runs list these misses of the "
            "model whose parameter sigmas set every LVF table of this corner. The kit's Monte Carlo judges each "
            "table at the judged points above.\n",
            *(f"- {name}: {rows[name]}" for name in names), ""]


def lvf_table_rows(cell, record, comparisons):
    """A row a LVF table of one cell: written or left out, and its comparison nearest the bound."""
    omitted = {(item["related_pin"], item["pin"], item["table"]): item["reason"] for item in record["omitted"]}
    rows = []
    for arc in record["arcs"]:
        name = f"{arc['related_pin']}->{arc['pin']}"
        for quantity in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            reason = omitted.get((arc["related_pin"], arc["pin"], quantity))
            if reason:
                rows.append([cell, name, quantity, f"left out: {reason}", "", "", ""])
                continue
            if f"ocv_sigma_{quantity}" not in arc:
                raise ReportError(f"the sigma record of {cell} neither writes nor leaves out {name} {quantity}")
            found = [item for item in comparisons if (item["arc"], item["table"]) == (name, f"ocv_sigma_{quantity}")]
            if not found:
                raise ReportError(f"the sigma gate holds no comparison of {cell} {name} {quantity}")
            nearest = max(found, key=lambda item: abs(item["lib_ps"] - item["mc_ps"]) / item["bound_ps"])
            rows.append([cell, name, quantity, "yes", f"{nearest['point'][0]:g}, {nearest['point'][1]:g}",
                         f"{nearest['error']:+.1%} +/- {nearest['error_se']:.1%}",
                         f"{abs(nearest['lib_ps'] - nearest['mc_ps']) / nearest['bound_ps']:.2f}"])
    return rows


def run_load(stages, corner, cells):
    """The jobs and the machine's one-minute load average at the start and end of each stage's runs of the cells.

    The load counts the run's own simulations, about one a job."""
    parts = []
    for stage, label in (("characterize", "characterisation"), ("sigma", "sigma")):
        loads = [stages.get(stage, {}).get("runs", {}).get(f"{corner}/{cell}", {}).get("load") for cell in cells]
        if any(load is None for load in loads):
            parts.append(f"the load of {label} was not recorded")
            continue
        values = [value for load in loads for value in load]
        parts.append(f"{label} ran on {stages[stage].get('jobs')} jobs at a load average of {min(values):.1f} to "
                     f"{max(values):.1f}")
    text = "; ".join(parts)
    return text[0].upper() + text[1:] + ", which counts the run's own simulations, about one a job."


def cached_decks(stages, corner, cells):
    """A sentence on the decks that the run took from the cache, whose core-seconds are those of their first run."""
    parts = []
    for stage, names in (("characterize", (None,)), ("sigma", ("sensitivity", "montecarlo", "model_montecarlo"))):
        for name in names:
            decks = simulated = 0
            for cell in cells:
                entry = stages.get(stage, {}).get("runs", {}).get(f"{corner}/{cell}")
                if entry is None:
                    return ""
                entry = entry if name is None else entry.get(name)
                if entry is None:
                    continue
                decks += entry.get("decks", 0)
                simulated += entry.get("simulated", 0)
            if decks and simulated < decks:
                label = {None: "characterisation", "sensitivity": "sensitivity", "montecarlo": "the kit's Monte Carlo",
                         "model_montecarlo": "the model's Monte Carlo"}[name]
                parts.append(f"{decks - simulated} of the {decks} decks of {label}")
    if not parts:
        return ""
    return ("From the cache the run took " + " and ".join(parts) + ", whose core-seconds are those measured when "
            "they first ran.")



POWER_KINDS = (("delay", ("cell_rise", "cell_fall"), 1e3, "ps"),
               ("transition", ("rise_transition", "fall_transition"), 1e3, "ps"),
               ("internal power", ("rise_power", "fall_power"), 1e3, "fJ"),
               ("capacitance", ("capacitance", "rise_capacitance", "fall_capacitance"), 1e3, "fF"))


def power(corner, figures, run):
    """The report of vemta power at one corner: how far each fragment's rebuilt tables moved from the old ones."""
    out = [f"# Timing arcs and internal power at {corner}\n",
           f"Generated by `vemta power` (vemta/cli.py) from the run in {run['manifest']}. The arcs, input pins and "
           "leakage states of each fragment were characterised again, and its timing-arc, internal-power and pin "
           "capacitance tables were replaced by the new ones. Its constraint, pulse-width, ocv sigma and leakage "
           "tables stay as they were.\n",
           "Each cell's largest change at one grid point, against the old value there:\n"]
    rows = []
    for cell, changes in figures.items():
        row = [cell]
        for _, kinds, scale, unit in POWER_KINDS:
            found = [change for change in changes if change["table"] in kinds and change["change"] is not None]
            if not found:
                row.append("")
                continue
            worst = max(found, key=lambda change: abs(change["change"][0]))
            difference, old = worst["change"]
            share = f" ({difference / old:+.1%})" if old else ""
            arc = f"{worst['related_pin']}->{worst['pin']}" if worst["related_pin"] else worst["pin"]
            row.append(f"{difference * scale:+.2f} {unit}{share}, {arc} {worst['table']}"
                       + (f" when {worst['when']}" if worst["when"] else ""))
        moved = sum(change["change"] is None for change in changes)
        row += [str(moved), f"{run['core_seconds'][cell]:.0f}"]
        rows.append(row)
    out.append(table(["cell", *(kind for kind, _, _, _ in POWER_KINDS), "tables on a new index", "core-s"], rows)
               + "\n")
    out.append(f"The cells took {sum(run['core_seconds'].values()):.0f} core-s at this corner, each deck counted at "
               f"what it cost when it ran, and {sum(run['simulated'].values()):.0f} of them ran in the last run, "
               f"which took {run['wall_seconds']:.0f} s on {run['jobs']} jobs over every corner given to it, at a load "
               f"average of {run['load'][0]:g} before and {run['load'][1]:g} after. A table on a new index has no "
               "change at a grid point.\n")
    out.append(f"The library report lib/{corner}.md is not written again here, since the sigma records that it "
               "reads are not rebuilt. Its kit median and largest nominal errors are those of the old tables, and "
               "signoff's verdict on the rebuilt library is in lib/signoff-lib.txt.\n")
    return "\n".join(out)


def constraints(corner, figures, run):
    """The report of vemta constraints at one corner: each constraint and pulse-width table's grid, old and new."""
    out = [f"# Constraints and pulse widths at {corner}\n",
           f"Generated by `vemta constraints` (vemta/cli.py) from the run in {run['manifest']}. Each fragment was "
           "characterised again with its constraint and pulse-width grids refined where they bend, and those groups "
           "were put in place of the old ones. Its other tables stay as they were.\n"]
    rows, kept = [], []
    for cell, changes in figures.items():
        if changes and isinstance(changes[0], str):
            kept += changes
            continue
        for change in changes:
            old, new = ("x".join(str(count) for count in grid) for grid in change["grids"])
            moved = "" if change["change"] is None else f"{change['change'][0] * 1e3:+.1f} ps"
            rows.append([cell, f"{change['related_pin']}->{change['pin']}", change["table"], old, new, moved])
    out.append(table(["cell", "arc", "table", "old grid", "new grid", "largest change on the old grid"], rows) + "\n")
    if kept:
        out.append("A cell whose own check of the characterisation failed keeps its old constraint and pulse-width "
                   "tables, and stands on signoff/pending:\n")
        out += [f"- {line}" for line in kept]
        out.append("")
    out.append(f"The cells took {sum(run['core_seconds'].values()):.0f} core-s at this corner, each deck counted at "
               f"what it cost when it ran, and {sum(run['simulated'].values()):.0f} of them ran in the last run, "
               f"which took {run['wall_seconds']:.0f} s on {run['jobs']} jobs over every corner given to it, at a load "
               f"average of {run['load'][0]:g} before and {run['load'][1]:g} after.\n")
    return "\n".join(out)
