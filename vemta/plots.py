import json
from dataclasses import dataclass
from pathlib import Path

import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from matplotlib.ticker import FormatStrFormatter, LogLocator, MaxNLocator, NullFormatter

from vemta.devices import FIGURES, POLARITIES, UNITS
from vemta.pelgrom import COEFFICIENTS, FitError, predict

SIZE = (6.0, 4.0)
DPI = 100
LENGTH_WIDTH = 10.0
# temperatures at one geometry are spread this factor apart in x, so that their points do not hide each other
DODGE = 1.04
# coldest to hottest
PALETTE = ("tab:blue", "tab:green", "tab:orange", "tab:purple", "tab:red", "tab:brown", "tab:pink", "tab:olive")
ERROR_LIMIT = 50.0


class PlotError(Exception):
    pass


@dataclass
class Run:
    widths: numpy.ndarray
    lengths: numpy.ndarray
    temperatures: numpy.ndarray
    fit_geometries: int
    held_temperatures: numpy.ndarray
    tref: float
    coefficients: dict
    sigma: dict
    error: dict
    predicted: dict
    label: str

    @property
    def held_geometries(self):
        return numpy.arange(self.widths.size) >= self.fit_geometries

    @property
    def colours(self):
        rank = numpy.argsort(numpy.argsort(self.temperatures))
        return [PALETTE[r % len(PALETTE)] for r in rank]


def field(result, source, *keys):
    value = result
    for key in keys:
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise PlotError(f"{source}: lacks {' / '.join(map(str, keys))}") from None
    return value


def numbers(value, source, name, shape=None):
    try:
        array = numpy.asarray(value, float)
    except (TypeError, ValueError):
        raise PlotError(f"{source}: {name} is not a table of numbers") from None
    if shape is not None and array.shape != shape:
        raise PlotError(f"{source}: {name} has shape {array.shape}, expected {shape}")
    if not numpy.all(numpy.isfinite(array)):
        raise PlotError(f"{source}: {name} holds a value that is not finite")
    return array


def run_label(result, source):
    profile = field(result, source, "meta", "profile")
    samples = field(result, source, "meta", "samples")
    seeds = field(result, source, "meta", "seeds")
    if isinstance(seeds, list) and len(seeds) == 2:
        seeds = f"{seeds[0]} to {seeds[1]}"
    elif isinstance(seeds, list):
        seeds = ", ".join(map(str, seeds))
    return f"run: {profile} profile, {samples} samples, seeds {seeds}"


def load(result_path):
    source = Path(result_path)
    if not source.is_file():
        raise PlotError(f"{source}: no such result file")
    try:
        result = json.loads(source.read_bytes())
    except ValueError as error:
        raise PlotError(f"{source}: not JSON ({error})") from None
    if not isinstance(result, dict):
        raise PlotError(f"{source}: not a result object")

    # grid
    widths = numbers(field(result, source, "meta", "widths"), source, "meta / widths")
    lengths = numbers(field(result, source, "meta", "lengths"), source, "meta / lengths")
    temperatures = numbers(field(result, source, "meta", "temperatures"), source, "meta / temperatures")
    fit_geometries = field(result, source, "meta", "fit_geometries")
    if widths.ndim != 1 or widths.size == 0 or widths.shape != lengths.shape:
        raise PlotError(f"{source}: meta / widths and meta / lengths are not two lists of one length")
    if numpy.any(widths <= 0) or numpy.any(lengths <= 0):
        raise PlotError(f"{source}: a width or length is zero or negative")
    if temperatures.ndim != 1 or temperatures.size == 0:
        raise PlotError(f"{source}: meta / temperatures is not a list of temperatures")
    if not isinstance(fit_geometries, int) or not 1 <= fit_geometries <= widths.size:
        raise PlotError(f"{source}: meta / fit_geometries is not a count of the geometries")
    if not numpy.any(numpy.isclose(widths, LENGTH_WIDTH)):
        raise PlotError(f"{source}: no geometry at W = {LENGTH_WIDTH:g} um for the length plot")

    # held-out temperatures, as the proof and cold rows name them
    proof, cold = field(result, source, "proof", "rows"), field(result, source, "cold")
    rows = proof + cold if isinstance(proof, list) and isinstance(cold, list) else []
    held = [row.get("temperature") if isinstance(row, dict) else None for row in rows]
    if not rows or None in held:
        raise PlotError(f"{source}: lacks the held-out temperatures of proof / rows and cold")
    held = numpy.unique(numbers(held, source, "held-out temperatures"))
    if not numpy.all(numpy.isin(held, temperatures)):
        raise PlotError(f"{source}: a held-out temperature is not among meta / temperatures")
    if numpy.all(numpy.isin(temperatures, held)):
        raise PlotError(f"{source}: every temperature is held out, none was fitted")

    # measured sigmas
    shape = (temperatures.size, len(POLARITIES), widths.size)
    sigma, error = {}, {}
    for figure in FIGURES:
        sigma[figure] = numbers(field(result, source, "sigmas", figure, 0), source, f"sigmas / {figure}", shape)
        error[figure] = numbers(field(result, source, "sigmas", figure, 1), source, f"sigmas / {figure} errors",
                                shape)
        if numpy.any(sigma[figure] <= 0):
            raise PlotError(f"{source}: a {figure} sigma is zero or negative")
        if numpy.any(error[figure] < 0):
            raise PlotError(f"{source}: a {figure} sigma error is negative")

    # model
    tref = float(numbers(field(result, source, "model", "tref"), source, "model / tref", ()))
    coefficients, predicted = {}, {}
    for polarity in POLARITIES:
        for figure in FIGURES:
            key = f"{polarity} {figure}"
            values = {name: float(numbers(field(result, source, "entries", key, "coefficients", name), source,
                                          f"entries / {key} / {name}", ())) for name in COEFFICIENTS}
            try:
                predicted[(polarity, figure)] = predict(values, widths[None, :], lengths[None, :],
                                                        temperatures[:, None], tref)
            except FitError as failure:
                raise PlotError(f"{source}: {key}: {failure}") from None
            coefficients[(polarity, figure)] = values

    return Run(widths, lengths, temperatures, fit_geometries, held, tref, coefficients, sigma, error, predicted,
               run_label(result, source))


def relative_errors(run):
    # predicted / measured - 1, [temperature, geometry] for each polarity and figure
    return {(polarity, figure): run.predicted[(polarity, figure)] / run.sigma[figure][:, p] - 1
            for p, polarity in enumerate(POLARITIES) for figure in FIGURES}


def sigma_label(figure):
    return f"σ({figure}) ({UNITS[figure]})"


def temperature_label(run, temperature):
    return f"{temperature:g} C" + (" held out" if temperature in run.held_temperatures else "")


def log_axes(axes):
    axes.set_xscale("log")
    axes.set_yscale("log")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
        axis.set_major_formatter(FormatStrFormatter("%g"))
        axis.set_minor_formatter(NullFormatter())


def pelgrom_figure(run, polarity, figure):
    p = POLARITIES.index(polarity)
    drawing = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    axes = drawing.add_subplot()
    inverse_root_area = 1 / numpy.sqrt(run.widths * run.lengths)
    rank = numpy.argsort(numpy.argsort(run.temperatures))

    # measured and model, one colour a temperature
    for t, (temperature, colour) in enumerate(zip(run.temperatures, run.colours)):
        held = temperature in run.held_temperatures
        x = inverse_root_area * DODGE ** (rank[t] - (run.temperatures.size - 1) / 2)
        axes.errorbar(x, run.sigma[figure][t, p], run.error[figure][t, p], fmt="o", markersize=4,
                      color=colour, markerfacecolor="white" if held else colour, elinewidth=0.8, capsize=2,
                      label=temperature_label(run, temperature))
        axes.plot(x, run.predicted[(polarity, figure)][t], "_", markersize=9, markeredgewidth=1.4, color=colour)

    # held-out geometry
    held = run.held_geometries
    for g in numpy.flatnonzero(held):
        axes.plot(inverse_root_area[g], numpy.median(run.sigma[figure][:, p, g]), "o", markersize=14,
                  markerfacecolor="none", markeredgecolor="black")
    handles, labels = axes.get_legend_handles_labels()
    handles.append(Line2D([], [], linestyle="none", marker="_", markersize=11, markeredgewidth=1.4, color="0.3"))
    labels.append("model")
    if held.any():
        handles.append(Line2D([], [], linestyle="none", marker="o", markersize=10, markerfacecolor="none",
                              markeredgecolor="black"))
        labels.append("held-out " + ", ".join(f"W {w:g} L {l:g} µm" for w, l in zip(run.widths[held],
                                                                                     run.lengths[held])))
    axes.legend(handles, labels, fontsize=7, loc="upper left")

    log_axes(axes)
    axes.set_xlabel("1/√(W L) (1/µm), temperatures offset in x")
    axes.set_ylabel(sigma_label(figure))
    axes.set_title(f"{polarity} {figure} against area", fontsize=10)
    return drawing


def length_figure(run, figure):
    drawing = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    panels = drawing.subplots(1, len(POLARITIES), sharey=True)
    wide = numpy.flatnonzero(numpy.isclose(run.widths, LENGTH_WIDTH))
    wide = wide[numpy.argsort(run.lengths[wide])]
    lengths = run.lengths[wide]
    smooth = numpy.geomspace(lengths.min(), lengths.max(), 60)

    for p, (polarity, axes) in enumerate(zip(POLARITIES, panels)):
        for t, (temperature, colour) in enumerate(zip(run.temperatures, run.colours)):
            if temperature in run.held_temperatures:
                continue
            axes.errorbar(lengths, run.sigma[figure][t, p, wide], run.error[figure][t, p, wide], fmt="o",
                          markersize=4, color=colour, elinewidth=0.8, capsize=2, label=f"{temperature:g} C")
            model = predict(run.coefficients[(polarity, figure)], LENGTH_WIDTH, smooth, temperature, run.tref)
            axes.plot(smooth, model, "-", linewidth=1, color=colour)
        log_axes(axes)
        axes.set_xlabel("L (µm)")
        axes.set_title(polarity, fontsize=10)
    panels[0].set_ylabel(sigma_label(figure))
    handles, labels = panels[0].get_legend_handles_labels()
    handles.append(Line2D([], [], color="0.3", linewidth=1))
    labels.append("model")
    panels[0].legend(handles, labels, fontsize=7, loc="upper right")
    drawing.suptitle(f"{figure} against L at W = {LENGTH_WIDTH:g} µm", fontsize=10)
    return drawing


def categories(run):
    # [temperature, geometry] masks: fitted, each held-out temperature, held-out geometry
    shape = (run.temperatures.size, run.widths.size)
    held_geometry = numpy.broadcast_to(run.held_geometries[None, :], shape)
    held_temperature = numpy.isin(run.temperatures, run.held_temperatures)[:, None]
    result = [("fitted", "0.65", ~held_temperature & ~held_geometry)]
    for t, (temperature, colour) in enumerate(zip(run.temperatures, run.colours)):
        if temperature in run.held_temperatures:
            mask = numpy.zeros(shape, bool)
            mask[t] = ~run.held_geometries
            result.append((f"{temperature:g} C", colour, mask))
    result.append(("held-out geometry", "black", held_geometry))
    return result


def errors_figure(run, errors):
    drawing = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    panels = drawing.subplots(len(POLARITIES), len(FIGURES))
    groups = categories(run)
    colours = [colour for _, colour, _ in groups]

    for p, polarity in enumerate(POLARITIES):
        for f, figure in enumerate(FIGURES):
            axes = panels[p, f]
            percent = 100 * errors[(polarity, figure)]

            # far outliers go into the end bins, counted in the corner
            clipped = numpy.clip(percent, -ERROR_LIMIT, ERROR_LIMIT)
            middle, half = (clipped.max() + clipped.min()) / 2, max(numpy.ptp(clipped) / 2, 1.0) * 1.05
            edges = numpy.linspace(middle - half, middle + half, 14)
            axes.hist([clipped[mask] for _, _, mask in groups], bins=edges, stacked=True, color=colours)
            outside = int(numpy.sum(numpy.abs(percent) > ERROR_LIMIT))
            if outside:
                worst = percent.flat[numpy.argmax(numpy.abs(percent))]
                axes.text(0.97, 0.95, f"{outside} beyond ±{ERROR_LIMIT:g}%\nworst {worst:+.0f}%",
                          transform=axes.transAxes, ha="right", va="top", fontsize=6)

            axes.axvline(0, color="0.3", linewidth=0.6)
            axes.set_title(f"{polarity} {figure}", fontsize=8)
            axes.tick_params(labelsize=7)
            axes.yaxis.set_major_locator(MaxNLocator(integer=True))
            if p == len(POLARITIES) - 1:
                axes.set_xlabel("model / measured - 1 (%)", fontsize=7)
            if f == 0:
                axes.set_ylabel("count", fontsize=7)

    handles = [Line2D([], [], linestyle="none", marker="s", markersize=7, color=colour) for colour in colours]
    labels = [f"{name} ({int(mask.sum())})" for name, _, mask in groups]
    drawing.legend(handles, labels, fontsize=7, loc="outside upper center", ncols=len(groups))
    return drawing


def save(drawing, run, path):
    drawing.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    drawing.text(0.995, 0.003, run.label, ha="right", va="bottom", fontsize=6, color="0.4")
    FigureCanvasAgg(drawing)
    drawing.savefig(path, dpi=DPI)
    return path


def plot(result_path, out_folder):
    run = load(result_path)
    errors = relative_errors(run)
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)

    written = []
    for figure in FIGURES:
        for polarity in POLARITIES:
            written.append(save(pelgrom_figure(run, polarity, figure), run,
                                out / f"pelgrom_{figure.lower()}_{polarity}.png"))
    for figure in FIGURES:
        written.append(save(length_figure(run, figure), run, out / f"length_{figure.lower()}.png"))
    written.append(save(errors_figure(run, errors), run, out / "errors.png"))
    return written
