import json
import time
from pathlib import Path

import numpy

from vemta import models, parameters, spice
from vemta.devices import FIGURES, MEASURED, POLARITIES, UNITS, pair_figures
from vemta.pelgrom import COEFFICIENTS, FitError, drawn_length, fit, pooled, predict, sigma_and_error

# a temperature slope is judged only where it stands this many standard errors clear
SIGNIFICANCE = 4.0
RATIO_LIMITS = (0.5, 2.0)
# the fit recovers every stated coefficient of the known-answer case this closely
KNOWN_ANSWER_TOLERANCE = 0.01
# the pmos length sigma against its hand calculation, tight enough to catch a factor of 2
LENGTH_LIMITS = (0.8, 1.25)


def within(ratio):
    return RATIO_LIMITS[0] <= ratio <= RATIO_LIMITS[1]


def two_point(sigma_low, sigma_high, size_low, size_high, floor_low=0.0, floor_high=0.0):
    # with the drawn-length part taken out, 1/sigma^2 is linear in the size at fixed other size
    if sigma_low <= floor_low or sigma_high <= floor_high:
        raise FitError("the drawn-length term alone exceeds a measured sigma")
    y_low, y_high = 1 / (sigma_low ** 2 - floor_low ** 2), 1 / (sigma_high ** 2 - floor_high ** 2)
    slope = (y_high - y_low) / (size_high - size_low)
    if slope <= 0:
        raise FitError(f"1/sigma^2 does not rise from size {size_low} to {size_high}")
    return y_low / slope - size_low


def compare(fitted, hand):
    ratio = fitted / hand if hand != 0 else numpy.inf
    passed = numpy.sign(fitted) == numpy.sign(hand) and within(ratio)
    return {"fitted": fitted, "hand": hand, "ratio": float(ratio), "passed": bool(passed)}


def separation(entry):
    # abs(kparw - kparl) in standard errors of the difference, with the difference and that error
    coefficients, covariance = entry["coefficients"], numpy.asarray(entry["covariance"])
    difference = coefficients["kparw"] - coefficients["kparl"]
    spread = float(numpy.sqrt(covariance[1, 1] + covariance[2, 2] - 2 * covariance[1, 2]))
    return abs(difference) / spread, difference, spread


def two_point_score(sigma, error, widths, lengths, kpardl):
    """Two-point kparw and kparl of one figure at tref, with standard errors from the two sigmas' errors."""
    widths, lengths = numpy.asarray(widths), numpy.asarray(lengths)
    short = numpy.nonzero(numpy.isclose(lengths, lengths.min()))[0]
    wide = numpy.nonzero(numpy.isclose(widths, widths.max()))[0]
    if short.size < 2 or wide.size < 2:
        raise FitError("the grid needs two widths at the shortest length and two lengths at the widest width")
    pairs = {"kparw": (short[numpy.argmin(widths[short])], short[numpy.argmax(widths[short])], widths),
             "kparl": (wide[numpy.argmin(lengths[wide])], wide[numpy.argmax(lengths[wide])], lengths)}
    floor = drawn_length(kpardl, lengths)
    result = {}
    for name, (low, high, sizes) in pairs.items():
        def solve(sigma_low, sigma_high):
            return two_point(sigma_low, sigma_high, sizes[low], sizes[high], floor[low], floor[high])

        try:
            value = solve(sigma[low], sigma[high])
            # first-order error from the two independent sigmas
            step_low, step_high = 1e-4 * sigma[low], 1e-4 * sigma[high]
            slope_low = (solve(sigma[low] + step_low, sigma[high]) - value) / step_low
            slope_high = (solve(sigma[low], sigma[high] + step_high) - value) / step_high
            spread = float(numpy.hypot(slope_low * error[low], slope_high * error[high]))
            result[name] = {"value": float(value), "error": spread, "sizes": [float(sizes[low]), float(sizes[high])]}
        except FitError as problem:
            result[name] = {"value": None, "error": None, "reason": str(problem),
                            "sizes": [float(sizes[low]), float(sizes[high])]}
    return result


def width_length_score(entries, sigma_at_tref, error_at_tref, widths, lengths):
    # gates nothing: on the kit's data kparw and kparl lie within sampling noise of each other
    rows = {}
    for key, entry in entries.items():
        coefficients, errors = entry["coefficients"], entry["errors"]
        rows[f"{key[0]} {key[1]}"] = {
            "fitted": {name: [coefficients[name], errors[name]] for name in ("kparw", "kparl")},
            "separation": separation(entry)[0],
            "two_point": two_point_score(sigma_at_tref[key], error_at_tref[key], widths, lengths,
                                         coefficients["kpardl"])}
    return rows


def jackknife_slope(pairs_low, pairs_high, span):
    # pairs_*: [S, D] pair values of one geometry at two temperatures, the same devices
    samples = pairs_low.shape[0]
    if samples < 3:
        raise FitError("the paired slope needs at least three samples")
    full = (sigma_and_error(pairs_high.reshape(-1), 0)[0] - sigma_and_error(pairs_low.reshape(-1), 0)[0]) / span
    keep = ~numpy.eye(samples, dtype=bool)
    estimates = numpy.empty(samples)
    for leave in range(samples):
        low, high = pairs_low[keep[leave]].reshape(-1), pairs_high[keep[leave]].reshape(-1)
        estimates[leave] = (high.std(ddof=1) - low.std(ddof=1)) / span
    error = numpy.sqrt((samples - 1) / samples * numpy.sum((estimates - estimates.mean()) ** 2))
    return float(full), float(error)


def documented_slope(coefficients, width, length, low, high, tref):
    # written out from the published form, not through predict, so that the written coefficients are judged
    c = coefficients
    area = (width + c["kparw"]) * (length + c["kparl"])
    floor = (c["kpardl"] / length ** 2) ** 2
    sigma = [numpy.sqrt((c["kpar"] + c["tcm"] * (t - tref)) ** 2 / area + floor) for t in (low, high)]
    return float((sigma[1] - sigma[0]) / (high - low))


def tcm_check(entry, pairs, widths, lengths, index_low, index_high, temperatures, tref):
    coefficients, errors = entry["coefficients"], entry["errors"]
    low, high = temperatures[index_low], temperatures[index_high]
    score = abs(coefficients["tcm"]) / errors["tcm"] if errors["tcm"] > 0 else 0.0
    slopes = [jackknife_slope(pairs[:, index_low, g], pairs[:, index_high, g], high - low) for g in range(len(widths))]
    scores = [abs(slope) / error if error > 0 else 0.0 for slope, error in slopes]
    best = int(numpy.argmax(scores))
    slope, error = slopes[best]
    result = {"geometry": [float(widths[best]), float(lengths[best])], "slope": slope, "slope_error": error,
              "tcm_score": score}
    if score < SIGNIFICANCE:
        result.update(judged=False, passed=None,
                      reason=f"the fitted TCM is {score:.1f} standard errors from zero")
        return result
    result.update(judged=True, **compare(documented_slope(coefficients, widths[best], lengths[best], low, high, tref),
                                         slope))
    return result


def held_out_row(polarity, figure, temperature, predicted, measured, measured_error):
    return {"polarity": polarity, "figure": figure, "temperature": temperature, "predicted": predicted,
            "measured": measured, "error": predicted / measured - 1,
            "error_se": predicted / measured * measured_error / measured}


def propagation_geometries(settings, widths, lengths, fit_count):
    # the width hook runs backwards at the minimum width, so such geometries stay out of the propagation
    excluded = [tuple(map(float, entry)) for entry in settings.get("propagation_exclude", [])]
    for width, length in excluded:
        if not any(numpy.isclose(width, w) and numpy.isclose(length, l)
                   for w, l in zip(widths[:fit_count], lengths[:fit_count])):
            raise FitError(f"propagation_exclude names W {width:g} um, L {length:g} um, which is not on the grid")
    return [g for g in range(fit_count)
            if not any(numpy.isclose(widths[g], w) and numpy.isclose(lengths[g], l) for w, l in excluded)]


def length_check(model_parameters, slopes, measured_idlin, widths, lengths, used, t, temperature, tref):
    # pmos at the widest of the shortest devices, where the drawn length carries most of Idlin's spread
    p = POLARITIES.index("pmos")
    shortest = [g for g in used if numpy.isclose(lengths[g], min(lengths[k] for k in used))]
    g = max(shortest, key=lambda k: widths[k])
    entries = model_parameters["entries"]["pmos"]["coefficients"]
    hand = parameters.length_hand(float(measured_idlin[t, p, g]),
                                  {name: float(slopes[("dIdlin", name)][t, p, g]) for name in parameters.PARAMETERS},
                                  entries, float(widths[g]), float(lengths[g]), temperature, tref)
    fitted = float(parameters.parameter_sigmas(entries, widths[g], lengths[g], temperature, tref)["length"])
    ratio = fitted / hand
    return {"polarity": "pmos", "width": float(widths[g]), "length": float(lengths[g]), "temperature": temperature,
            "fitted": fitted, "hand": hand, "ratio": ratio,
            "passed": LENGTH_LIMITS[0] <= ratio <= LENGTH_LIMITS[1]}


def run(config, build):
    started = time.process_time()
    build = Path(build)
    settings = config["devices"]
    meta_path, figures_path = build / "devices" / "devices.json", build / "devices" / "figures.npz"
    for path in (meta_path, figures_path):
        if not path.is_file():
            raise FitError(f"{path} is missing: run 'vemta devices' first")
    meta = json.loads(meta_path.read_text())
    with numpy.load(figures_path) as archive:
        missing = [name for name in MEASURED if name not in archive.files]
        if missing:
            raise FitError(f"{figures_path} holds no {', '.join(missing)}: run 'vemta devices' again")
        measured = {name: archive[name] for name in MEASURED}
    temperatures = [float(t) for t in meta["temperatures"]]
    widths, lengths = numpy.array(meta["widths"]), numpy.array(meta["lengths"])
    fit_count, tref = meta["fit_geometries"], float(settings["tref"])
    fit_index = [temperatures.index(float(t)) for t in settings["fit_temperatures"]]
    held_index = {float(t): temperatures.index(float(t)) for t in settings["held_out_temperatures"]}
    proof_temperature = float(settings["proof_temperature"])
    bound = float(settings["proof_bound"])
    held = fit_count
    used = propagation_geometries(settings, widths, lengths, fit_count)

    known = known_answer(settings, widths[:fit_count], lengths[:fit_count], used)

    pairs = pair_figures(**measured)
    entries, sigma_at_tref, error_at_tref, proof_rows, cold_rows, tcm_rows = {}, {}, {}, [], [], {}
    sigmas = {}
    for figure in FIGURES:
        sigma, error = sigma_and_error(pooled(pairs[figure]))
        sigmas[figure] = (sigma, error)
        for p, polarity in enumerate(POLARITIES):
            key = (polarity, figure)
            grid_t = numpy.array(temperatures)[fit_index]
            s = sigma[fit_index][:, p, :fit_count]
            e = error[fit_index][:, p, :fit_count]
            entry = fit(s.ravel(), e.ravel(), numpy.tile(widths[:fit_count], len(fit_index)),
                        numpy.tile(lengths[:fit_count], len(fit_index)),
                        numpy.repeat(grid_t, fit_count), tref)
            entries[key] = entry
            sigma_at_tref[key] = sigma[temperatures.index(tref), p, :fit_count]
            error_at_tref[key] = error[temperatures.index(tref), p, :fit_count]
            for temperature, rows in ((proof_temperature, proof_rows),
                                      *[(t, cold_rows) for t in held_index if t != proof_temperature]):
                t = held_index[temperature]
                predicted = float(predict(entry["coefficients"], widths[held], lengths[held], temperature, tref))
                rows.append(held_out_row(polarity, figure, temperature, predicted, float(sigma[t, p, held]),
                                         float(error[t, p, held])))
            tcm_rows[f"{polarity} {figure}"] = tcm_check(
                entry, pairs[figure][:, :, p, :fit_count], widths[:fit_count],
                lengths[:fit_count], temperatures.index(min(settings["fit_temperatures"])),
                temperatures.index(max(settings["fit_temperatures"])), temperatures, tref)

    proof = judge_proof(proof_rows, bound)
    score = width_length_score(entries, sigma_at_tref, error_at_tref, widths[:fit_count], lengths[:fit_count])

    # the applied model: three hooks from Vth, Idlin and Idsat, judged forward at the held-out geometry
    sensitivity_path = build / "devices" / "sensitivity.npz"
    if not sensitivity_path.is_file():
        raise FitError(f"{sensitivity_path} is missing: run 'vemta devices' first")
    with numpy.load(sensitivity_path) as archive:
        sensitivity = {name: archive[name] for name in archive.files}
    if "length_step" not in sensitivity or "ilinear" not in sensitivity:
        raise FitError(f"{sensitivity_path} has no length steps or no Idlin: run 'vemta devices' again")
    model_parameters = parameters.run(pairs, sensitivity, widths, lengths, temperatures, used, fit_index, tref)
    slopes = parameters.sensitivities(sensitivity)
    forward_rows, forward_cold = [], []
    for p, polarity in enumerate(POLARITIES):
        coefficients = model_parameters["entries"][polarity]["coefficients"]
        for temperature, rows in ((proof_temperature, forward_rows),
                                  *[(t, forward_cold) for t in held_index if t != proof_temperature]):
            t = held_index[temperature]
            predicted = parameters.forward(coefficients, slopes, widths[held], lengths[held], temperature, tref,
                                           (t, p, held))
            for figure in parameters.PROPAGATED:
                sigma, error = sigmas[figure]
                rows.append(held_out_row(polarity, figure, temperature, predicted[figure], float(sigma[t, p, held]),
                                         float(error[t, p, held])))
    forward = judge_proof(forward_rows, bound)
    t_ref = temperatures.index(tref)
    length = length_check(model_parameters, slopes, sigmas["dIdlin"][0] / numpy.sqrt(2), widths, lengths, used,
                          t_ref, tref, tref)

    model = {"tref": tref, "form": "sqrt((kpar + tcm (T - tref))^2 / ((W + kparw) (L + kparl)) + (kpardl / L^2)^2), "
                                   "W and L in um",
             "length_form": "abs(sigma + tcm (T - tref)), nm, the same for every W and L",
             "hooks": "gate offset as a DC source in the gate lead, beta as a width change, the drawn length "
                      "as a length change",
             "profile": meta["profile"], "samples": meta["samples"], "seeds": meta["seeds"],
             "figures": {polarity: {figure: {**entries[(polarity, figure)]["coefficients"],
                                             "unit": UNITS[figure]} for figure in FIGURES}
                         for polarity in POLARITIES},
             "parameters": {polarity: {name: {**model_parameters["entries"][polarity]["coefficients"][name],
                                              "unit": parameters.UNITS[name]} for name in parameters.PARAMETERS}
                            for polarity in POLARITIES},
             "parameter_errors": {polarity: model_parameters["entries"][polarity]["errors"] for polarity in POLARITIES}}
    out = build / "fit"
    out.mkdir(parents=True, exist_ok=True)
    spice.write_atomic(out / "model.json", json.dumps(model, indent=1))
    models.write_include(model, out / "mismatch.lib")
    result = {"meta": meta, "entries": {f"{k[0]} {k[1]}": v for k, v in entries.items()},
              "parameters": model_parameters, "forward": forward, "forward_cold": forward_cold,
              "length_check": length, "known_answer": known,
              "proof": proof, "cold": cold_rows, "tcm": tcm_rows, "score": score, "model": model,
              "sigmas": {figure: [s.tolist(), e.tolist()] for figure, (s, e) in sigmas.items()},
              "fit_core_seconds": time.process_time() - started}
    spice.write_atomic(out / "result.json", json.dumps(result, indent=1, default=float))
    return result


# the known-answer case

def case_array(case, path, *keys, shape=None):
    value = case
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise FitError(f"{path}: no {'/'.join(keys)}")
        value = value[key]
    try:
        array = numpy.asarray(value, float)
    except (TypeError, ValueError):
        raise FitError(f"{path}: {'/'.join(keys)} is not a table of numbers") from None
    if shape is not None and array.shape != shape:
        raise FitError(f"{path}: {'/'.join(keys)} has shape {array.shape}, expected {shape}")
    if not numpy.all(numpy.isfinite(array)):
        raise FitError(f"{path}: {'/'.join(keys)} holds a value that is not finite")
    return array


def recovered(stated, fitted, where, rows):
    for name, value in stated.items():
        if name == "unit":
            continue
        if name not in fitted:
            raise FitError(f"the fit gives no {name} for {where}")
        if not isinstance(value, (int, float)) or value == 0:
            raise FitError(f"the known-answer case states {name} of {where} as {value!r}; it needs a nonzero number")
        ratio = fitted[name] / value
        rows.append({"where": where, "coefficient": name, "stated": float(value), "recovered": float(fitted[name]),
                     "ratio": float(ratio), "passed": abs(ratio - 1) <= KNOWN_ANSWER_TOLERANCE})


def known_answer(settings, widths, lengths, used):
    if not settings.get("known_answer"):
        raise FitError("[devices] known_answer names no known-answer case")
    path = Path(settings["known_answer"])
    try:
        case = json.loads(path.read_text())
    except OSError as error:
        raise FitError(f"cannot read the known-answer case {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FitError(f"the known-answer case {path} is not JSON: {error}") from None
    temperatures = case_array(case, path, "temperatures")
    tref = float(case_array(case, path, "tref"))
    for name, value, expected in (("widths", case_array(case, path, "widths"), widths),
                                  ("lengths", case_array(case, path, "lengths"), lengths),
                                  ("temperatures", temperatures, settings["fit_temperatures"]),
                                  ("tref", tref, settings["tref"])):
        if numpy.shape(value) != numpy.shape(expected) or not numpy.allclose(value, expected):
            raise FitError(f"{path}: its {name} are not the fit's own; write the case again with its generator")
    shape = (len(temperatures), len(widths))
    grid_w, grid_l = numpy.tile(widths, len(temperatures)), numpy.tile(lengths, len(temperatures))
    grid_t = numpy.repeat(temperatures, len(widths))
    relative = float(case_array(case, path, "relative_error"))
    rows, separations = [], {}
    for polarity in POLARITIES:
        for figure in FIGURES:
            sigma = case_array(case, path, "figures", polarity, figure, "sigma", shape=shape)
            stated = case.get("figures", {}).get(polarity, {}).get(figure, {}).get("coefficients")
            if not isinstance(stated, dict) or set(stated) != set(COEFFICIENTS):
                raise FitError(f"{path}: figures/{polarity}/{figure} states no coefficients {', '.join(COEFFICIENTS)}")
            entry = fit(sigma.ravel(), relative * sigma.ravel(), grid_w, grid_l, grid_t, tref)
            recovered(stated, entry["coefficients"], f"{polarity} {figure}", rows)
            separations[f"{polarity} {figure}"] = separation(entry)[0]

        stated = case.get("parameters", {}).get(polarity, {}).get("coefficients")
        if not isinstance(stated, dict) or set(stated) != set(parameters.PARAMETERS):
            raise FitError(f"{path}: parameters/{polarity} states no coefficients of {', '.join(parameters.PARAMETERS)}")
        picked = numpy.ravel([[t * len(widths) + g for g in used] for t in range(len(temperatures))])
        sigma = {figure: case_array(case, path, "parameters", polarity, "sigma", figure, shape=shape).ravel()[picked]
                 for figure in parameters.PROPAGATED}
        slopes = {(figure, name): case_array(case, path, "parameters", polarity, "slopes", f"{figure} {name}",
                                             shape=shape).ravel()[picked]
                  for figure in parameters.PROPAGATED for name in parameters.PARAMETERS}
        entry = parameters.propagate(sigma, {figure: relative * values for figure, values in sigma.items()}, slopes,
                                     grid_w[picked], grid_l[picked], grid_t[picked], tref)
        for name in parameters.PARAMETERS:
            recovered(stated[name], entry["coefficients"][name], f"{polarity} {name}", rows)
    return {"case": str(path), "generator": case.get("generator"), "tolerance": KNOWN_ANSWER_TOLERANCE,
            "rows": rows, "separations": separations, "passed": all(row["passed"] for row in rows)}


def judge_proof(rows, bound):
    if not rows:
        raise FitError("the proof has no rows")
    worst = max(rows, key=lambda row: abs(row["error"]))
    return {"rows": rows, "bound": bound, "worst": abs(worst["error"]), "worst_se": worst["error_se"],
            "worst_row": f"{worst['polarity']} {worst['figure']}", "passed": abs(worst["error"]) <= bound}


def failures(result):
    lines = []
    proof = result["proof"]
    if not proof["passed"]:
        lines.append(f"proof: worst error {proof['worst']:.1%} ({proof['worst_row']}) exceeds {proof['bound']:.0%}")
    if not any(row["judged"] for row in result["tcm"].values()):
        lines.append("TCM hand calculation: no figure has a fitted TCM four standard errors from zero")
    for key, row in result["tcm"].items():
        if row["judged"] and not row["passed"]:
            lines.append(f"TCM hand calculation {key}: fitted {row['fitted']:.4g} against paired slope "
                         f"{row['hand']:.4g} (ratio {row['ratio']:.2f})")
    forward = result["forward"]
    if not forward["passed"]:
        lines.append(f"forward prediction of the applied model: worst error {forward['worst']:.1%} "
                     f"({forward['worst_row']}) exceeds {forward['bound']:.0%}")
    for row in result["known_answer"]["rows"]:
        if not row["passed"]:
            lines.append(f"known-answer {row['coefficient']} of {row['where']}: recovered {row['recovered']:.5g} "
                         f"against stated {row['stated']:.5g} (ratio {row['ratio']:.4f})")
    length = result["length_check"]
    if not length["passed"]:
        lines.append(f"length hand calculation pmos W {length['width']:g} um, L {length['length']:g} um: fitted "
                     f"{length['fitted']:.3g} nm against {length['hand']:.3g} nm (ratio {length['ratio']:.2f})")
    return lines


def summary(result):
    proof, forward = result["proof"], result["forward"]
    known = result["known_answer"]
    return "\n".join([
        f"proof at the held-out geometry: worst error {proof['worst']:.1%} +/- {proof['worst_se']:.1%} "
        f"({proof['worst_row']}), bound {proof['bound']:.0%}",
        f"forward prediction of the applied model there: worst error {forward['worst']:.1%} +/- "
        f"{forward['worst_se']:.1%} ({forward['worst_row']}), bound {forward['bound']:.0%}",
        f"known-answer case: {sum(row['passed'] for row in known['rows'])} of {len(known['rows'])} coefficients "
        f"recovered within {known['tolerance']:.0%}"])
