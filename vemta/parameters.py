import numpy

from vemta.devices import POLARITIES
from vemta.pelgrom import FitError, fit, pooled

PARAMETERS = ("vth0", "beta")
UNITS = {"vth0": "mV", "beta": "%"}


def sensitivities(vth, idsat, offset_step, width_step):
    # central differences on the nominal devices; variants are base, offset up and down, width up and down
    logarithm = numpy.log(idsat)
    return {"vth_offset": (vth[..., 1] - vth[..., 2]) / (2 * offset_step),
            "vth_width": (vth[..., 3] - vth[..., 4]) / (2 * width_step),
            "idsat_offset": 100 * (logarithm[..., 1] - logarithm[..., 2]) / (2 * offset_step),
            "idsat_width": 100 * (logarithm[..., 3] - logarithm[..., 4]) / (2 * width_step)}


def solve(threshold_variance, current_variance, slopes):
    # single-device variances: Var(Vth) = a^2 var(VTH0) + b^2 var(beta), and the same for Idsat
    a, b = slopes["vth_offset"] ** 2, slopes["vth_width"] ** 2
    c, d = slopes["idsat_offset"] ** 2, slopes["idsat_width"] ** 2
    determinant = a * d - b * c
    if numpy.any(numpy.abs(determinant) <= 1e-12 * numpy.abs(a * d)):
        raise FitError("the sensitivities of Vth and Idsat are not independent at some point")
    offset = (d * threshold_variance - b * current_variance) / determinant
    width = (a * current_variance - c * threshold_variance) / determinant
    return offset, width


def pair_variances(dvth, didsat):
    # pair values [T, P, G, N] -> single-device variances of Vth (V^2) and Idsat (%^2)
    return (dvth * 1e-3).var(axis=-1, ddof=1) / 2, didsat.var(axis=-1, ddof=1) / 2


def model_sigmas(dvth, didsat, slopes):
    # dvth, didsat: [S, T, P, G, D] pair values; returns sigma and jackknife error, [T, P, G] each
    offset, width = solve(*pair_variances(pooled(dvth), pooled(didsat)), slopes)
    # a point with no positive solution is no measurement of the model; it stays out, named
    valid = (offset > 0) & (width > 0)
    sigma = {"vth0": numpy.where(valid, 1e3 * numpy.sqrt(numpy.abs(offset)), numpy.nan),
             "beta": numpy.where(valid, 100 * numpy.sqrt(numpy.abs(width)), numpy.nan)}

    samples = dvth.shape[0]
    estimates = {name: [] for name in PARAMETERS}
    for leave in range(samples):
        keep = numpy.arange(samples) != leave
        low, high = solve(*pair_variances(pooled(dvth[keep]), pooled(didsat[keep])), slopes)
        estimates["vth0"].append(1e3 * numpy.sqrt(numpy.maximum(low, 0)))
        estimates["beta"].append(100 * numpy.sqrt(numpy.maximum(high, 0)))
    error = {}
    for name, values in estimates.items():
        values = numpy.array(values)
        spread = numpy.sqrt((samples - 1) / samples * ((values - values.mean(axis=0)) ** 2).sum(axis=0))
        error[name] = numpy.where(valid, spread, numpy.nan)
    return sigma, error, valid


def run(pairs, sensitivity, widths, lengths, temperatures, fit_count, fit_index, tref):
    slopes = sensitivities(sensitivity["vth"], sensitivity["idsat"], float(sensitivity["offset_step"]),
                           float(sensitivity["width_step"]))
    sigma, error, valid = model_sigmas(pairs["dVth"], pairs["dIdsat"], slopes)
    entries = {}
    grid_t = numpy.repeat(numpy.array(temperatures)[fit_index], fit_count)
    grid_w = numpy.tile(widths[:fit_count], len(fit_index))
    grid_l = numpy.tile(lengths[:fit_count], len(fit_index))
    for name in PARAMETERS:
        for p, polarity in enumerate(POLARITIES):
            s = sigma[name][fit_index][:, p, :fit_count].ravel()
            e = error[name][fit_index][:, p, :fit_count].ravel()
            usable = numpy.isfinite(s)
            if usable.sum() < 2 * 5:
                raise FitError(f"{polarity} {name}: only {usable.sum()} points with a positive solution")
            entries[(polarity, name)] = fit(s[usable], e[usable], grid_w[usable], grid_l[usable], grid_t[usable], tref)
    left_out = [{"temperature": float(temperatures[t]), "polarity": POLARITIES[p],
                 "width": float(widths[g]), "length": float(lengths[g])}
                for t, p, g in numpy.argwhere(~valid)]
    return {"slopes": {k: v.tolist() for k, v in slopes.items()},
            "sigmas": {name: [sigma[name].tolist(), error[name].tolist()] for name in PARAMETERS},
            "entries": {f"{k[0]} {k[1]}": v for k, v in entries.items()}, "left_out": left_out}
