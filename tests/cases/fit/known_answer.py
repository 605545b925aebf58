"""Writes known_answer.json: noise-free sigma tables on the fit's own grid from the coefficients stated below.

Run from the repository root: python tests/cases/fit/known_answer.py. The sigmas are written out from the
published forms here, not through vemta, so that a fault in vemta's form cannot reach the case."""
import json
import math
import tomllib
from pathlib import Path

OUTPUT = Path(__file__).with_name("known_answer.json")
RELATIVE_ERROR = 0.016

# pair sigma = sqrt((kpar + tcm (T - tref))^2 / ((W + kparw)(L + kparl)) + (kpardl / L^2)^2); kparw and kparl
# are set far apart so that a swap of the two cannot pass
FIGURES = {
    "nmos": {"dVth": (5.5, 0.20, -0.04, 0.006, 0.030), "dIdlin": (1.6, 0.30, 0.05, 0.003, 0.020),
             "dIdsat": (1.2, 0.25, -0.03, -0.002, 0.015), "dIoff": (40.0, 0.40, -0.05, -0.090, 0.200)},
    "pmos": {"dVth": (3.2, 0.18, -0.05, -0.005, 0.020), "dIdlin": (1.1, 0.35, 0.04, 0.002, 0.025),
             "dIdsat": (0.9, 0.22, -0.02, 0.003, 0.012), "dIoff": (30.0, 0.45, -0.06, -0.060, 0.150)},
}
COEFFICIENTS = ("kpar", "kparw", "kparl", "tcm", "kpardl")

# one device: sigma_P = (kpar + tcm (T - tref)) / sqrt((W + kparw)(L + kparl)) for the gate offset (mV) and
# beta (%), and sigma_L = sigma + tcm (T - tref) for the drawn length (nm)
PARAMETERS = {
    "nmos": {"vth0": (3.9, 0.15, -0.03, 0.004), "beta": (0.7, 0.25, 0.06, 0.0015), "length": (2.1, 0.002)},
    "pmos": {"vth0": (2.3, 0.12, -0.04, -0.003), "beta": (0.6, 0.30, 0.05, 0.0012), "length": (1.9, -0.0015)},
}


def pelgrom(kpar, kparw, kparl, tcm, width, length, temperature, tref, kpardl=0.0):
    core = (kpar + tcm * (temperature - tref)) ** 2 / ((width + kparw) * (length + kparl))
    return math.sqrt(core + (kpardl / length ** 2) ** 2)


def slopes(polarity, width, length, temperature):
    """Sensitivities of Vth (mV) and the currents (%) to the gate offset (mV), beta (%) and the length (nm)."""
    sign = 1.0 if polarity == "nmos" else 0.8
    short = 0.13 / length
    warm = 1 + 0.002 * (temperature - 27)
    return {
        "dVth vth0": 1.0, "dVth beta": -0.02 - 0.01 / width, "dVth length": -1.3 * sign * short ** 2 * warm,
        "dIdlin vth0": -0.16 * warm, "dIdlin beta": 1.0, "dIdlin length": -0.55 * sign * short,
        "dIdsat vth0": -0.26 * warm, "dIdsat beta": 0.95 - 0.02 / width, "dIdsat length": -0.18 * short * warm,
    }


def main():
    config = tomllib.loads(Path("vemta.toml").read_text())["devices"]
    grid = config["grid"]
    temperatures = [float(t) for t in config["fit_temperatures"]]
    tref = float(config["tref"])
    case = {"generator": "tests/cases/fit/known_answer.py", "note": "generated; do not edit",
            "tref": tref, "temperatures": temperatures,
            "widths": [float(w) for w, _ in grid], "lengths": [float(l) for _, l in grid],
            "relative_error": RELATIVE_ERROR, "figures": {}, "parameters": {}}
    for polarity in ("nmos", "pmos"):
        case["figures"][polarity] = {}
        for figure, values in FIGURES[polarity].items():
            kpar, kparw, kparl, tcm, kpardl = values
            table = [[pelgrom(kpar, kparw, kparl, tcm, w, l, t, tref, kpardl) for w, l in grid] for t in temperatures]
            case["figures"][polarity][figure] = {"coefficients": dict(zip(COEFFICIENTS, values)), "sigma": table}

        stated = PARAMETERS[polarity]
        coefficients = {name: dict(zip(("kpar", "kparw", "kparl", "tcm"), stated[name])) for name in ("vth0", "beta")}
        coefficients["length"] = dict(zip(("sigma", "tcm"), stated["length"]))
        sigma = {figure: [] for figure in ("dVth", "dIdlin", "dIdsat")}
        slope_tables = {}
        for t in temperatures:
            rows = {figure: [] for figure in sigma}
            slope_rows = {}
            for w, l in grid:
                parts = {"vth0": pelgrom(*stated["vth0"], w, l, t, tref), "beta": pelgrom(*stated["beta"], w, l, t, tref),
                         "length": abs(stated["length"][0] + stated["length"][1] * (t - tref))}
                point = slopes(polarity, w, l, t)
                for figure in rows:
                    rows[figure].append(math.sqrt(sum((point[f"{figure} {name}"] * value) ** 2
                                                      for name, value in parts.items())))
                for key, value in point.items():
                    slope_rows.setdefault(key, []).append(value)
            for figure in sigma:
                sigma[figure].append(rows[figure])
            for key, values in slope_rows.items():
                slope_tables.setdefault(key, []).append(values)
        case["parameters"][polarity] = {"coefficients": coefficients, "sigma": sigma, "slopes": slope_tables}
    OUTPUT.write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    main()
