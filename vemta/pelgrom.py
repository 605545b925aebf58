import json
import os
import time
from pathlib import Path

import numpy
from scipy.optimize import least_squares

from vemta.devices import FIGURES, POLARITIES, UNITS, pair_figures

COEFFICIENTS = ("kpar", "kparw", "kparl", "tcm", "kpardl")
# a swap or a temperature slope is judged only where it stands this many standard errors clear
SIGNIFICANCE = 4.0
RATIO_LIMITS = (0.5, 2.0)


class FitError(Exception):
    pass


def predict(coefficients, width, length, temperature, tref=27.0):
    kpar, kparw, kparl, tcm, kpardl = (coefficients[name] for name in COEFFICIENTS)
    length = numpy.asarray(length, float)
    area = (numpy.asarray(width) + kparw) * (length + kparl)
    if numpy.any(area <= 0):
        raise FitError(f"W + kparw or L + kparl is not positive (kparw {kparw:.4g}, kparl {kparl:.4g})")
    pelgrom = (kpar + tcm * (numpy.asarray(temperature) - tref)) ** 2 / area
    return numpy.sqrt(pelgrom + drawn_length(kpardl, length) ** 2)


def drawn_length(kpardl, length):
    # the kit draws each device's L with an absolute sigma, which no width averages out
    return kpardl / numpy.asarray(length, float) ** 2


def sigma_and_error(values, axis=-1):
    count = values.shape[axis]
    if count < 4:
        raise FitError(f"{count} pairs are too few for a standard deviation and its error")
    centred = values - values.mean(axis=axis, keepdims=True)
    variance = (centred ** 2).sum(axis=axis) / (count - 1)
    fourth = (centred ** 4).mean(axis=axis)
    spread = numpy.maximum(fourth - variance ** 2 * (count - 3) / (count - 1), 0.0) / count
    sigma = numpy.sqrt(variance)
    return sigma, numpy.sqrt(spread) / (2 * sigma)


def pooled(figure):
    # samples and pairs pooled: [S, T, P, G, D] -> [T, P, G, S * D]
    samples, temperatures, polarities, geometries, pairs = figure.shape
    return figure.transpose(1, 2, 3, 0, 4).reshape(temperatures, polarities, geometries, samples * pairs)


def fit(sigma, error, widths, lengths, temperatures, tref):
    sigma, error = numpy.asarray(sigma, float), numpy.asarray(error, float)
    widths, lengths, temperatures = (numpy.asarray(x, float) for x in (widths, lengths, temperatures))
    if not numpy.all(numpy.isfinite(sigma)) or numpy.any(sigma <= 0) or numpy.any(error <= 0):
        raise FitError("a sigma or its error is missing, zero or negative")
    lower = [0.0, -widths.min() + 1e-4, -lengths.min() + 1e-4, -numpy.inf, 0.0]

    def residual(vector):
        coefficients = dict(zip(COEFFICIENTS, vector))
        return (predict(coefficients, widths, lengths, temperatures, tref) - sigma) / error

    start = [float(numpy.median(sigma * numpy.sqrt(widths * lengths))), 0.0, 0.0, 0.0,
             float(0.1 * numpy.min(sigma * lengths ** 2))]
    result = least_squares(residual, start, bounds=(lower, numpy.inf), x_scale="jac", max_nfev=2000)
    if not result.success:
        raise FitError(f"least squares did not converge: {result.message}")
    freedom = sigma.size - len(COEFFICIENTS)
    chi2 = float(numpy.sum(result.fun ** 2))
    scale = max(1.0, chi2 / freedom)
    try:
        covariance = numpy.linalg.inv(result.jac.T @ result.jac) * scale
    except numpy.linalg.LinAlgError as error:
        raise FitError("the fit's Jacobian is singular, so its coefficients have no standard error") from error
    errors = numpy.sqrt(numpy.diag(covariance))
    return {"coefficients": dict(zip(COEFFICIENTS, map(float, result.x))),
            "errors": dict(zip(COEFFICIENTS, map(float, errors))),
            "covariance": covariance.tolist(), "chi2_per_dof": chi2 / freedom,
            "at_bound": [name for name, value, bound in zip(COEFFICIENTS, result.x, lower)
                         if numpy.isfinite(bound) and abs(value - bound) < 1e-3]}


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


def width_length_check(entries, sigma_at_tref, widths, lengths):
    widths, lengths = numpy.asarray(widths), numpy.asarray(lengths)
    short = numpy.nonzero(numpy.isclose(lengths, lengths.min()))[0]
    wide = numpy.nonzero(numpy.isclose(widths, widths.max()))[0]
    if short.size < 2 or wide.size < 2:
        raise FitError("the grid needs two widths at the shortest length and two lengths at the widest width")
    narrow, broad = short[numpy.argmin(widths[short])], short[numpy.argmax(widths[short])]
    stubby, long = wide[numpy.argmin(lengths[wide])], wide[numpy.argmax(lengths[wide])]

    separations = {}
    for key, entry in entries.items():
        coefficients, covariance = entry["coefficients"], numpy.asarray(entry["covariance"])
        difference = coefficients["kparw"] - coefficients["kparl"]
        spread = numpy.sqrt(covariance[1, 1] + covariance[2, 2] - 2 * covariance[1, 2])
        separations[key] = (abs(difference) / spread, difference, spread)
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

    from vemta import parameters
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
    temporary = out / f".model.json.{os.getpid()}"
    temporary.write_text(json.dumps(model, indent=1))
    os.replace(temporary, out / "model.json")
    from vemta import models
    models.write_include(model, out / "mismatch.lib")
    result = {"meta": meta, "entries": {f"{k[0]} {k[1]}": v for k, v in entries.items()},
              "parameters": model_parameters,
              "proof": proof, "cold": cold_rows, "tcm": tcm_rows, "swap": swap, "model": model,
              "sigmas": {figure: [s.tolist(), e.tolist()] for figure, (s, e) in sigmas.items()},
              "fit_core_seconds": time.process_time() - started}
    temporary = out / f".result.json.{os.getpid()}"
    temporary.write_text(json.dumps(result, indent=1, default=float))
    os.replace(temporary, out / "result.json")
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
