import json
import math
import os
import sys
from pathlib import Path

import numpy

from vemta import config as configuration
from vemta import raw
from vemta.devices import FIGURES, POLARITIES, MeasurementError, pair_figures, threshold
from vemta.pelgrom import FitError, predict

# the bench deck holds ten pairs a polarity at the held-out geometry of vemta.toml
SETTINGS = configuration.load("vemta.toml")["devices"]
WIDTH, LENGTH = (float(size) for size in SETTINGS["held_out"])
DEVICES = 20
CRITERION = float(SETTINGS["criterion"])
STEP = float(SETTINGS["sweep_step"])
RAW_NAME = "pairs.raw"
MODEL = "build/fit/model.json"


class RatioError(Exception):
    pass


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise RatioError("SIGNOFF_TEMP is not set")
    try:
        value = float(text)
    except ValueError:
        raise RatioError(f"SIGNOFF_TEMP {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RatioError(f"SIGNOFF_TEMP {text!r} is not a finite number")
    return value


def load_model(path):
    try:
        model = json.loads(Path(path).read_text())
    except OSError as error:
        raise RatioError(f"cannot read the model {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise RatioError(f"the model {path} is not JSON: {error}") from None
    if not isinstance(model, dict) or "tref" not in model or not isinstance(model.get("figures"), dict):
        raise RatioError(f"the model {path} has no tref or no figures")
    return model


def measure(path):
    plots = raw.read(path)
    if len(plots) != 2:
        raise MeasurementError(f"{path}: {len(plots)} plots, expected the gate sweep and the bias points")
    sweep, bias = plots

    # gate vectors
    gate = sweep.data.get("v(v-sweep)")
    if gate is None or gate.size < 3 or gate[0] != 0 or not numpy.allclose(numpy.diff(gate), STEP):
        raise MeasurementError(f"{path}: the first plot is no gate sweep from 0 V in {STEP * 1e3:g} mV steps")
    corners = bias.data.get("v(v-sweep)")
    if corners is None or corners.size != 2 or corners[0] != 0 or not numpy.isclose(corners[1], gate[-1]):
        raise MeasurementError(f"{path}: the second plot does not hold the gate at 0 V and {gate[-1]:g} V")

    # devices
    target = CRITERION * WIDTH / LENGTH
    figures = {}
    for polarity in POLARITIES:
        vth, ilinear, idsat, ioff = (numpy.empty(DEVICES) for _ in range(4))
        for d in range(DEVICES):
            vector = f"i(v{polarity[0]}{d})"
            if vector not in sweep.data or vector not in bias.data:
                raise MeasurementError(f"{path}: no vector {vector}")
            try:
                vth[d] = threshold(gate, numpy.abs(sweep.data[vector]), target)
            except MeasurementError as error:
                raise MeasurementError(f"{polarity} device {d}, Vth: {error}") from None
            ilinear[d] = abs(sweep.data[vector][-1])
            ioff[d], idsat[d] = numpy.abs(bias.data[vector])
        figures[polarity] = pair_figures(vth, ilinear, idsat, ioff)
        for figure, values in figures[polarity].items():
            if not numpy.all(numpy.isfinite(values)):
                raise MeasurementError(f"{path}: {polarity} {figure} is not finite for every pair")
    return figures


def mean_squares(figures, model, celsius):
    values = {}
    for polarity in POLARITIES:
        for figure in FIGURES:
            try:
                coefficients = model["figures"][polarity][figure]
                sigma = float(predict(coefficients, WIDTH, LENGTH, celsius, float(model["tref"])))
            except (KeyError, TypeError, ValueError, FitError) as error:
                raise RatioError(f"the model has no usable {polarity} {figure} ({type(error).__name__}: {error})") from None
            if not sigma > 0 or not math.isfinite(sigma):
                raise RatioError(f"the model predicts sigma {sigma:g} for {polarity} {figure} at {celsius:g} C")
            values[f"ms_{figure.lower()}_{polarity}"] = float(numpy.mean((figures[polarity][figure] / sigma) ** 2))
    return values


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["--model"] and len(arguments) == 2:
        model_path = arguments[1]
    elif not arguments:
        model_path = MODEL
    else:
        sys.exit("usage: python -m benches.pair_ratio [--model MODEL.json]")
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise RatioError("SIGNOFF_DIR is not set")
        celsius = temperature()
        model = load_model(model_path)
        values = mean_squares(measure(Path(folder) / RAW_NAME), model, celsius)
    except (RatioError, MeasurementError, FitError, raw.RawError) as error:
        sys.exit(f"pair_ratio: {error}")

    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
