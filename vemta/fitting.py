import json
import time
from pathlib import Path

import numpy

from vemta import models, parameters, spice
from vemta.devices import FIGURES, POLARITIES, UNITS, pair_figures
from vemta.pelgrom import FitError, drawn_length, fit, pooled, predict, sigma_and_error

# a swap or a temperature slope is judged only where it stands this many standard errors clear
SIGNIFICANCE = 4.0
RATIO_LIMITS = (0.5, 2.0)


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


def width_length_check(entries, sigma_at_tref, widths, lengths):
    widths, lengths = numpy.asarray(widths), numpy.asarray(lengths)
    short = numpy.nonzero(numpy.isclose(lengths, lengths.min()))[0]
    wide = numpy.nonzero(numpy.isclose(widths, widths.max()))[0]
    if short.size < 2 or wide.size < 2:
        raise FitError("the grid needs two widths at the shortest length and two lengths at the widest width")
    narrow, broad = short[numpy.argmin(widths[short])], short[numpy.argmax(widths[short])]
    stubby, long = wide[numpy.argmin(lengths[wide])], wide[numpy.argmax(lengths[wide])]

    separations = {key: separation(entry) for key, entry in entries.items()}
    best = max(separations, key=lambda key: separations[key][0])
    score, difference, spread = separations[best]
    result = {"separations": {f"{k[0]} {k[1]}": v[0] for k, v in separations.items()},
              "figure": f"{best[0]} {best[1]}", "difference": difference, "difference_error": spread}
    if score < SIGNIFICANCE:
        result.update(judged=False, passed=None,
                      reason=f"kparw and kparl differ by at most {score:.1f} standard errors on every figure")
        return result
    sigma = sigma_at_tref[best]
    coefficients = entries[best]["coefficients"]
    floor = drawn_length(coefficients["kpardl"], lengths)
    width_hand = two_point(sigma[narrow], sigma[broad], widths[narrow], widths[broad], floor[narrow], floor[broad])
    length_hand = two_point(sigma[stubby], sigma[long], lengths[stubby], lengths[long], floor[stubby], floor[long])
    result.update(judged=True, widths=[float(widths[narrow]), float(widths[broad])],
                  lengths=[float(lengths[stubby]), float(lengths[long])],
                  kparw=compare(coefficients["kparw"], width_hand), kparl=compare(coefficients["kparl"], length_hand))
    result["passed"] = result["kparw"]["passed"] and result["kparl"]["passed"]
    return result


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
        measured = {name: archive[name] for name in ("vth", "idsat", "ioff")}
    temperatures = [float(t) for t in meta["temperatures"]]
    widths, lengths = numpy.array(meta["widths"]), numpy.array(meta["lengths"])
    fit_count, tref = meta["fit_geometries"], float(settings["tref"])
    fit_index = [temperatures.index(float(t)) for t in settings["fit_temperatures"]]
    held_index = {float(t): temperatures.index(float(t)) for t in settings["held_out_temperatures"]}
    proof_temperature = float(settings["proof_temperature"])
    bound = float(settings["proof_bound"])
    held = fit_count

    pairs = pair_figures(**measured)
    entries, sigma_at_tref, proof_rows, cold_rows, tcm_rows = {}, {}, [], [], {}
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
            for temperature, rows in ((proof_temperature, proof_rows),
                                      *[(t, cold_rows) for t in held_index if t != proof_temperature]):
                t = held_index[temperature]
                predicted = float(predict(entry["coefficients"], widths[held], lengths[held], temperature, tref))
                measured_sigma, measured_error = float(sigma[t, p, held]), float(error[t, p, held])
                rows.append({"polarity": polarity, "figure": figure, "temperature": temperature,
                             "predicted": predicted, "measured": measured_sigma,
                             "error": predicted / measured_sigma - 1,
                             "error_se": predicted / measured_sigma * measured_error / measured_sigma})
            tcm_rows[f"{polarity} {figure}"] = tcm_check(
                entry, pairs[figure][:, :, p, :fit_count], widths[:fit_count],
                lengths[:fit_count], temperatures.index(min(settings["fit_temperatures"])),
                temperatures.index(max(settings["fit_temperatures"])), temperatures, tref)

    proof = judge_proof(proof_rows, bound)
    swap = width_length_check(entries, sigma_at_tref, widths[:fit_count], lengths[:fit_count])

    sensitivity_path = build / "devices" / "sensitivity.npz"
    if not sensitivity_path.is_file():
        raise FitError(f"{sensitivity_path} is missing: run 'vemta devices' first")
    with numpy.load(sensitivity_path) as archive:
        sensitivity = {name: archive[name] for name in archive.files}
    model_parameters = parameters.run(pairs, sensitivity, widths, lengths, temperatures, fit_count, fit_index, tref)
    model = {"tref": tref, "form": "sqrt((kpar + tcm (T - tref))^2 / ((W + kparw) (L + kparl)) + (kpardl / L^2)^2), "
                                   "W and L in um",
             "profile": meta["profile"], "samples": meta["samples"], "seeds": meta["seeds"],
             "figures": {polarity: {figure: {**entries[(polarity, figure)]["coefficients"],
                                             "unit": UNITS[figure]} for figure in FIGURES}
                         for polarity in POLARITIES},
             "parameters": {polarity: {name: {**model_parameters["entries"][f"{polarity} {name}"]["coefficients"],
                                              "unit": parameters.UNITS[name]} for name in parameters.PARAMETERS}
                            for polarity in POLARITIES}}
    out = build / "fit"
    out.mkdir(parents=True, exist_ok=True)
    spice.write_atomic(out / "model.json", json.dumps(model, indent=1))
    models.write_include(model, out / "mismatch.lib")
    result = {"meta": meta, "entries": {f"{k[0]} {k[1]}": v for k, v in entries.items()},
              "parameters": model_parameters,
              "proof": proof, "cold": cold_rows, "tcm": tcm_rows, "swap": swap, "model": model,
              "sigmas": {figure: [s.tolist(), e.tolist()] for figure, (s, e) in sigmas.items()},
              "fit_core_seconds": time.process_time() - started}
    spice.write_atomic(out / "result.json", json.dumps(result, indent=1, default=float))
    return result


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
    swap = result["swap"]
    if swap["judged"]:
        for name in ("kparw", "kparl"):
            row = swap[name]
            if not row["passed"]:
                lines.append(f"{name} hand calculation {swap['figure']}: fitted {row['fitted']:.4g} against "
                             f"two-point {row['hand']:.4g} (ratio {row['ratio']:.2f})")
    return lines


def summary(result):
    proof = result["proof"]
    return (f"proof at the held-out geometry: worst error {proof['worst']:.1%} +/- {proof['worst_se']:.1%} "
            f"({proof['worst_row']}), bound {proof['bound']:.0%}")
