import json
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from vemta import raw

ROOT = Path(__file__).resolve().parent.parent
TARGET = 100e-9 * 0.42 / 0.13
GATE = numpy.arange(121) * 0.01

# sigma at 100 C: nmos dVth 2 mV, pmos dVth 1 mV, nmos dIdsat and pmos dIdlin 0.5 %, the rest 1 %
MODEL = {"tref": 25.0, "figures": {
    "nmos": {"dVth": {"kpar": 0.3, "kparw": 0.58, "kparl": -0.04, "tcm": 0.004, "kpardl": 0.0},
             "dIdlin": {"kpar": 0.3, "kparw": 0.58, "kparl": -0.04, "tcm": 0.0, "kpardl": 0.0},
             "dIdsat": {"kpar": 0.15, "kparw": 0.58, "kparl": -0.04, "tcm": 0.0, "kpardl": 0.0},
             "dIoff": {"kpar": 0.3, "kparw": 0.58, "kparl": -0.04, "tcm": 0.0, "kpardl": 0.0}},
    "pmos": {"dVth": {"kpar": 0.6, "kparw": 0.58, "kparl": -0.04, "tcm": -0.004, "kpardl": 0.0},
             "dIdlin": {"kpar": 0.15, "kparw": 0.58, "kparl": -0.04, "tcm": 0.0, "kpardl": 0.0},
             "dIdsat": {"kpar": 0.3, "kparw": 0.58, "kparl": -0.04, "tcm": 0.0, "kpardl": 0.0},
             "dIoff": {"kpar": 0.3, "kparw": 0.58, "kparl": -0.04, "tcm": 0.0, "kpardl": 0.0}}}}

# pair differences: dVth in mV, currents in %
PAIRS = {"nmos": {"dVth": [2, -4] * 5, "dIdlin": [2, -1] * 5, "dIdsat": [1] * 10, "dIoff": [0.5] * 10},
         "pmos": {"dVth": [3] * 10, "dIdlin": [-1.5] * 10, "dIdsat": [0.5] * 10, "dIoff": [2] * 10}}


def write_raw(path, plots):
    content = b""
    for data in plots:
        names = list(data)
        header = ["Title: synthetic pairs", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {len(data[names[0]])}", "Variables:"]
        header += [f"\t{i}\t{name}\t{'voltage' if name.startswith('v(') else 'current'}"
                   for i, name in enumerate(names)]
        header.append("Binary:")
        table = numpy.column_stack([data[name] for name in names]).astype("<f8")
        content += ("\n".join(header) + "\n").encode() + table.tobytes()
    path.write_bytes(content)


def synthetic(folder):
    sweep, bias = {"v(v-sweep)": GATE}, {"v(v-sweep)": numpy.array([0.0, 1.2])}
    for polarity, sign in (("nmos", 1.0), ("pmos", -1.0)):
        figures = PAIRS[polarity]
        for k in range(10):
            for side in (1, -1):
                d = 2 * k + (side < 0)
                vth = 0.4 + side * figures["dVth"][k] * 1e-3 / 2
                idlin = 50e-6 * (1 + side * figures["dIdlin"][k] / 200)
                idsat = 100e-6 * (1 + side * figures["dIdsat"][k] / 200)
                ioff = 1e-10 * (1 + side * figures["dIoff"][k] / 200)
                # exponential below threshold, so the log interpolation is exact, and Idlin at the last point,
                # apart from the pair's Vth
                current = TARGET * numpy.exp((GATE - vth) / 0.08)
                current[-1] = idlin
                sweep[f"i(v{polarity[0]}{d})"] = sign * current
                bias[f"i(v{polarity[0]}{d})"] = sign * numpy.array([ioff, idsat])
    write_raw(folder / "pairs.raw", [sweep, bias])


def run(folder, model=MODEL, temperature="100"):
    model_path = folder / "model.json"
    if model is not None:
        model_path.write_text(json.dumps(model))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, "-m", "benches.pair_ratio", "--model", str(model_path)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_hand_calculation(tmp_path):
    synthetic(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result)

    # (2/2)^2 and (4/2)^2 alternate; pmos (3/1)^2; nmos Idsat (1/0.5)^2
    assert set(values) == {f"ms_{figure}_{polarity}" for figure in ("dvth", "didlin", "didsat", "dioff")
                           for polarity in ("nmos", "pmos")}
    assert values["ms_dvth_nmos"] == pytest.approx(2.5, rel=1e-3)
    assert values["ms_dvth_pmos"] == pytest.approx(9.0, rel=1e-3)
    # Idlin from the last sweep point: (2/1)^2 and (1/1)^2 alternate; pmos (1.5/0.5)^2
    assert values["ms_didlin_nmos"] == pytest.approx(2.5, rel=1e-3)
    assert values["ms_didlin_pmos"] == pytest.approx(9.0, rel=1e-3)
    assert values["ms_didsat_nmos"] == pytest.approx(4.0, rel=1e-3)
    assert values["ms_dioff_nmos"] == pytest.approx(0.25, rel=1e-3)
    assert values["ms_didsat_pmos"] == pytest.approx(0.25, rel=1e-3)
    assert values["ms_dioff_pmos"] == pytest.approx(4.0, rel=1e-3)


def without_pmos_ioff():
    model = json.loads(json.dumps(MODEL))
    del model["figures"]["pmos"]["dIoff"]
    return model


def garble(folder):
    content = (folder / "pairs.raw").read_bytes()
    (folder / "pairs.raw").write_bytes(content[:-100])


def starve(folder):
    # pmos device 7 never reaches the Vth current
    plots = raw.read(folder / "pairs.raw")
    plots[0].data["i(vp7)"] = plots[0].data["i(vp7)"] * 1e-6
    write_raw(folder / "pairs.raw", [plot.data for plot in plots])


@pytest.mark.parametrize("damage, model, temperature, message", [
    (lambda folder: (folder / "pairs.raw").unlink(), MODEL, "100", "pairs.raw: cannot open"),
    (garble, MODEL, "100", "truncated"),
    (None, None, "100", "cannot read the model"),
    (None, without_pmos_ioff(), "100", "no usable pmos dIoff"),
    (starve, MODEL, "100", "pmos device 7, Vth: current never reaches"),
    (None, MODEL, None, "SIGNOFF_TEMP is not set"),
    (None, MODEL, "hot", "SIGNOFF_TEMP 'hot' is not a number"),
], ids=["missing raw", "garbled raw", "missing model", "missing figure", "unbracketed Vth",
        "missing temperature", "non-numeric temperature"])
def test_failure(tmp_path, damage, model, temperature, message):
    synthetic(tmp_path)
    if damage:
        damage(tmp_path)
    result = run(tmp_path, model, temperature)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
