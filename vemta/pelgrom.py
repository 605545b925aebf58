import numpy
from scipy.optimize import least_squares

COEFFICIENTS = ("kpar", "kparw", "kparl", "tcm", "kpardl")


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


def length_sigma(entry, temperature, tref=27.0):
    # the drawn-length sigma of one device (nm): one value a polarity, whatever W and L, with its own TCM
    return numpy.abs(entry["sigma"] + entry["tcm"] * (numpy.asarray(temperature, float) - tref))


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
