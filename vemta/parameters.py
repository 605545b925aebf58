import numpy
from scipy.optimize import least_squares

from vemta.devices import POLARITIES
from vemta.pelgrom import FitError, length_sigma, pooled, predict, sigma_and_error

PARAMETERS = ("vth0", "beta", "length")
UNITS = {"vth0": "mV", "beta": "%", "length": "nm"}
# the figures whose sigmas carry the three parameters, and the measured arrays they come from
PROPAGATED = ("dVth", "dIdlin", "dIdsat")
MEASURED = {"dVth": "vth", "dIdlin": "ilinear", "dIdsat": "idsat"}
PELGROM = ("kpar", "kparw", "kparl", "tcm")
# a system whose scaled normal matrix is worse conditioned than this has no standard errors
CONDITION_LIMIT = 1e12


def sensitivities(sensitivity):
    """Central differences on the nominal devices, [T, P, G] per figure and parameter.

    Vth in mV, currents in % of their nominal value; the gate offset in mV, beta in %, the length in nm."""
    steps = {"vth0": 2e3 * float(sensitivity["offset_step"]), "beta": 2e2 * float(sensitivity["width_step"]),
             "length": 2e3 * float(sensitivity["length_step"])}
    variants = {"vth0": (1, 2), "beta": (3, 4), "length": (5, 6)}
    slopes = {}
    for figure in PROPAGATED:
        values = sensitivity[MEASURED[figure]]
        values = 1e3 * values if figure == "dVth" else 100 * numpy.log(values)
        for name in PARAMETERS:
            up, down = variants[name]
            slopes[(figure, name)] = (values[..., up] - values[..., down]) / steps[name]
    return slopes


def unpack(vector):
    vth0, beta = (dict(zip(PELGROM, vector[start:start + 4]), kpardl=0.0) for start in (0, 4))
    return {"vth0": vth0, "beta": beta, "length": {"sigma": vector[8], "tcm": vector[9]}}


def parameter_sigmas(entries, width, length, temperature, tref):
    """sigma of the gate offset (mV), beta (%) and the drawn length (nm) of one device."""
    drawn = length_sigma(entries["length"], temperature, tref)
    return {"vth0": predict(entries["vth0"], width, length, temperature, tref),
            "beta": predict(entries["beta"], width, length, temperature, tref),
            "length": drawn * numpy.ones_like(numpy.asarray(width, float))}


def device_sigma(slopes, sigmas):
    """sigma of each figure of one device, [figure] -> array, from the slopes and the parameter sigmas."""
    return {figure: numpy.sqrt(sum((slopes[(figure, name)] * sigmas[name]) ** 2 for name in PARAMETERS))
            for figure in PROPAGATED}


def start_points(sigma, widths, lengths):
    area = numpy.sqrt(widths * lengths)
    vth0 = float(numpy.median(sigma["dVth"] * area))
    return [[vth0, 0.0, 0.0, 0.0, beta, 0.0, 0.0, 0.0, drawn, 0.0]
            for beta in (0.3, 1.0) for drawn in (0.5, 2.0, 5.0)]


def propagate(sigma, error, slopes, widths, lengths, temperatures, tref):
    """Parameter model of one polarity from the single-device sigmas of the propagated figures.

    sigma, error and slopes hold one flat array a figure (or figure and parameter) over the points used.
    The ten coefficients are fitted jointly; the Pelgrom kpar and the length sigma are bounded at zero."""
    widths, lengths, temperatures = (numpy.asarray(x, float) for x in (widths, lengths, temperatures))
    for figure in PROPAGATED:
        values, spread = numpy.asarray(sigma[figure], float), numpy.asarray(error[figure], float)
        if values.shape != widths.shape or spread.shape != widths.shape:
            raise FitError(f"{figure}: {values.size} sigmas for {widths.size} points")
        if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0) or numpy.any(spread <= 0):
            raise FitError(f"{figure}: a sigma or its error is missing, zero or negative")
    margin = 1e-4
    lower = numpy.array([0.0, -widths.min() + margin, -lengths.min() + margin, -numpy.inf] * 2 + [0.0, -numpy.inf])

    def residual(vector):
        predicted = device_sigma(slopes, parameter_sigmas(unpack(vector), widths, lengths, temperatures, tref))
        return numpy.concatenate([(predicted[figure] - sigma[figure]) / error[figure] for figure in PROPAGATED])

    best = None
    for start in start_points(sigma, widths, lengths):
        try:
            result = least_squares(residual, start, bounds=(lower, numpy.inf), x_scale="jac", max_nfev=5000)
        except FitError:
            continue
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("the joint parameter fit converged from no start point")

    freedom = best.fun.size - best.x.size
    if freedom <= 0:
        raise FitError(f"{best.fun.size} sigmas are too few for {best.x.size} coefficients")
    chi2 = float(numpy.sum(best.fun ** 2))
    normal = best.jac.T @ best.jac
    scale = numpy.sqrt(numpy.diag(normal))
    if numpy.any(scale == 0):
        names = [name for name, value in zip(names_of(), scale) if value == 0]
        raise FitError(f"the parameter system is singular: no figure moves with {', '.join(names)}")
    scaled = normal / numpy.outer(scale, scale)
    if numpy.linalg.cond(scaled) > CONDITION_LIMIT:
        raise FitError("the parameter system is singular: the sensitivities cannot tell the parameters apart")
    covariance = numpy.linalg.inv(scaled) / numpy.outer(scale, scale) * max(1.0, chi2 / freedom)
    errors = numpy.sqrt(numpy.diag(covariance))
    entries, spreads = unpack(best.x), unpack(errors)
    at_bound = [name for name, value, bound in zip(names_of(), best.x, lower)
                if numpy.isfinite(bound) and abs(value - bound) < 1e-6 * max(1.0, abs(bound))]
    return {"coefficients": {name: {key: float(value) for key, value in entries[name].items()} for name in PARAMETERS},
            "errors": {name: {key: float(value) for key, value in spreads[name].items() if key != "kpardl"}
                       for name in PARAMETERS},
            "covariance": covariance.tolist(), "chi2_per_dof": chi2 / freedom, "at_bound": at_bound,
            "points": int(widths.size)}


def names_of():
    return [f"{name} {key}" for name in ("vth0", "beta") for key in PELGROM] + ["length sigma", "length tcm"]


def single_device(pairs):
    """Pair values [S, T, P, G, D] -> single-device sigma and its error, [T, P, G] each."""
    sigma, error = sigma_and_error(pooled(pairs))
    return sigma / numpy.sqrt(2), error / numpy.sqrt(2)


def run(pairs, sensitivity, widths, lengths, temperatures, used, fit_index, tref):
    """The parameter model of both polarities; `used` lists the geometry indices that enter the propagation."""
    slopes = sensitivities(sensitivity)
    measured = {figure: single_device(pairs[figure]) for figure in PROPAGATED}
    grid_t = numpy.repeat(numpy.array(temperatures)[fit_index], len(used))
    grid_w = numpy.tile(numpy.asarray(widths)[used], len(fit_index))
    grid_l = numpy.tile(numpy.asarray(lengths)[used], len(fit_index))
    entries = {}
    for p, polarity in enumerate(POLARITIES):
        def pick(array):
            return numpy.asarray(array)[fit_index][:, p][:, used].ravel()

        entries[polarity] = propagate({figure: pick(measured[figure][0]) for figure in PROPAGATED},
                                      {figure: pick(measured[figure][1]) for figure in PROPAGATED},
                                      {key: pick(value) for key, value in slopes.items()},
                                      grid_w, grid_l, grid_t, tref)
    return {"slopes": {f"{figure} {name}": value.tolist() for (figure, name), value in slopes.items()},
            "geometries": [[float(widths[g]), float(lengths[g])] for g in used],
            "entries": entries}


def forward(entries, slopes, width, length, temperature, tref, index):
    """Pair sigma of each propagated figure predicted by the applied model at one geometry and temperature.

    slopes as sensitivities() gives them, index the (T, P, G) point whose slopes apply."""
    sigmas = parameter_sigmas(entries, width, length, temperature, tref)
    point = {key: value[index] for key, value in slopes.items()}
    return {figure: float(numpy.sqrt(2) * value) for figure, value in device_sigma(point, sigmas).items()}


def length_hand(sigma_idlin, slopes, entries, width, length, temperature, tref):
    """Length sigma (nm) from one device's Idlin sigma, with the gate-offset and beta parts of the model taken out.

    slopes: the three Idlin slopes at that point."""
    sigmas = parameter_sigmas(entries, width, length, temperature, tref)
    rest = (slopes["vth0"] * sigmas["vth0"]) ** 2 + (slopes["beta"] * sigmas["beta"]) ** 2
    remainder = sigma_idlin ** 2 - rest
    if remainder <= 0:
        raise FitError(f"the gate offset and beta alone exceed sigma(Idlin) {sigma_idlin:.3g} % at W {width:g} um, "
                       f"L {length:g} um")
    return float(numpy.sqrt(remainder) / abs(slopes["length"]))
