import inspect
import json
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy

from vemta import raw, spice

POLARITIES = ("nmos", "pmos")
FIGURES = ("dVth", "dIdlin", "dIdsat", "dIoff")
UNITS = {"dVth": "mV", "dIdlin": "%", "dIdsat": "%", "dIoff": "%"}
# the raw currents and Vth of each device, as measure() returns them
MEASURED = ("vth", "ilinear", "idsat", "ioff")


class MeasurementError(Exception):
    pass


@dataclass
class Layout:
    widths: list
    lengths: list
    temperatures: list
    pairs: int
    vdd: float
    vds_linear: float
    step: float
    criterion: float
    fit_geometries: int

    @property
    def devices(self):
        return 2 * self.pairs


def layout(config):
    devices = config["devices"]
    geometries = [tuple(map(float, entry)) for entry in devices["grid"]] + [tuple(map(float, devices["held_out"]))]
    for width, length in geometries:
        if width <= 0 or length <= 0:
            raise ValueError(f"geometry W={width} L={length} is not positive")
    temperatures = [float(t) for t in devices["fit_temperatures"] + devices["held_out_temperatures"]]
    return Layout([g[0] for g in geometries], [g[1] for g in geometries], temperatures,
                  int(devices["pairs"]), float(devices["vdd"]), float(devices["vds_linear"]),
                  float(devices["sweep_step"]), float(devices["criterion"]), len(devices["grid"]))


def ammeter(polarity, geometry, device):
    return f"v{polarity[0]}{geometry}_{device}"


# finite-difference steps of the sensitivity deck: gate offset (V), relative width and length change (um)
OFFSET_STEP = 0.01
WIDTH_STEP = 0.02
LENGTH_STEP = 0.002
SENSITIVITY_SWEEP_STEP = 0.001
VARIANTS = (("base", 0.0, 0.0, 0.0), ("offset_up", OFFSET_STEP, 0.0, 0.0), ("offset_down", -OFFSET_STEP, 0.0, 0.0),
            ("width_up", 0.0, WIDTH_STEP, 0.0), ("width_down", 0.0, -WIDTH_STEP, 0.0),
            ("length_up", 0.0, 0.0, LENGTH_STEP), ("length_down", 0.0, 0.0, -LENGTH_STEP))


def offset_device(polarity, node, width, length, model, offset, relative_width, length_change=0.0):
    # the inner gate sits offset below the outer one for an nmos and above it for a pmos,
    # so a positive offset raises abs(Vth) of either
    gate, source = ("gn", "0") if polarity == "nmos" else ("gp", "vdd")
    value = offset if polarity == "nmos" else -offset
    return [f"x{node} {node} gate_{node} {source} {source} {model} w={width * (1 + relative_width):.9g}u "
            f"l={length + length_change:.9g}u",
            f"voffset_{node} {gate} gate_{node} dc {value:.9g}",
            f"v{node} {'dn' if polarity == 'nmos' else 'dp'} {node} 0"]


def sensitivity_deck(config, kit, seed, raw_name="out.raw"):
    plan = layout(config)
    models = {"nmos": config["devices"]["nmos"], "pmos": config["devices"]["pmos"]}
    lines, saves = [], []
    for index, (width, length) in enumerate(zip(plan.widths, plan.lengths)):
        for variant, (_, offset, relative_width, length_change) in enumerate(VARIANTS):
            for polarity in POLARITIES:
                node = f"{polarity[0]}{index}_{variant}"
                lines += offset_device(polarity, node, width, length, models[polarity], offset, relative_width,
                                       length_change)
                saves.append(f"i(v{node})")
    template = resources.files("vemta.decks").joinpath("pairs.sp").read_text()
    return template.format(
        sample="sensitivity", seed=seed, library=kit.library_line(kit.nominal), vdd=plan.vdd,
        vds_linear=plan.vds_linear, step=SENSITIVITY_SWEEP_STEP, devices="\n".join(lines),
        saves=" ".join(saves), temperatures=" ".join(f"{t:g}" for t in plan.temperatures), raw=raw_name)


def measure_sensitivity(raw_path, task):
    plan = Layout(**task["layout"])
    plots = raw.read(raw_path)
    if len(plots) != 2 * len(plan.temperatures):
        raise MeasurementError(f"{raw_path}: {len(plots)} plots, expected {2 * len(plan.temperatures)}")
    shape = (len(plan.temperatures), len(POLARITIES), len(plan.widths), len(VARIANTS))
    vth, ilinear, idsat = numpy.empty(shape), numpy.empty(shape), numpy.empty(shape)
    for t, temperature in enumerate(plan.temperatures):
        sweep, corners = plots[2 * t], plots[2 * t + 1]
        gate = sweep.data["v(v-sweep)"]
        for p, polarity in enumerate(POLARITIES):
            for g, (width, length) in enumerate(zip(plan.widths, plan.lengths)):
                for v, name in enumerate(VARIANTS):
                    vector = f"i(v{polarity[0]}{g}_{v})"
                    try:
                        vth[t, p, g, v] = threshold(gate, numpy.abs(sweep.data[vector]), plan.criterion * width / length)
                    except MeasurementError as error:
                        raise MeasurementError(f"{polarity} W={width} L={length} {name[0]} at {temperature:g} C: "
                                               f"{error}") from error
                    ilinear[t, p, g, v] = abs(sweep.data[vector][-1])
                    idsat[t, p, g, v] = abs(corners.data[vector][1])
    return {"vth": vth, "ilinear": ilinear, "idsat": idsat}


def pair_lines(plan, models):
    lines, saves = [], []
    for index, (width, length) in enumerate(zip(plan.widths, plan.lengths)):
        for device in range(plan.devices):
            for polarity in POLARITIES:
                name = ammeter(polarity, index, device)
                node = f"{polarity[0]}{index}_{device}"
                if polarity == "nmos":
                    lines.append(f"x{node} {node} gn 0 0 {models[polarity]} w={width}u l={length}u")
                    lines.append(f"{name} dn {node} 0")
                else:
                    lines.append(f"x{node} {node} gp vdd vdd {models[polarity]} w={width}u l={length}u")
                    lines.append(f"{name} dp {node} 0")
                saves.append(f"i({name})")
    return lines, saves


def deck(config, kit, section, sample, seed, raw_name="out.raw"):
    plan = layout(config)
    models = {"nmos": config["devices"]["nmos"], "pmos": config["devices"]["pmos"]}
    lines, saves = pair_lines(plan, models)
    template = resources.files("vemta.decks").joinpath("pairs.sp").read_text()
    return template.format(
        sample=sample, seed=seed, library=kit.library_line(section), vdd=plan.vdd,
        vds_linear=plan.vds_linear, step=plan.step, devices="\n".join(lines), saves=" ".join(saves),
        temperatures=" ".join(f"{t:g}" for t in plan.temperatures), raw=raw_name)


def threshold(gate, current, target):
    above = numpy.nonzero(current >= target)[0]
    if above.size == 0:
        raise MeasurementError(f"current never reaches {target:.3g} A in the sweep up to {gate[-1]:.3g} V")
    index = above[0]
    if index == 0:
        raise MeasurementError(f"current {current[0]:.3g} A already exceeds {target:.3g} A at {gate[0]:.3g} V")
    low, high = current[index - 1], current[index]
    if low <= 0:
        raise MeasurementError(f"current {low:.3g} A below the crossing is not positive")
    fraction = (numpy.log(target) - numpy.log(low)) / (numpy.log(high) - numpy.log(low))
    return gate[index - 1] + fraction * (gate[index] - gate[index - 1])


def measure(raw_path, task):
    plan = Layout(**task["layout"])
    plots = raw.read(raw_path)
    expected = 2 * len(plan.temperatures)
    if len(plots) != expected:
        raise MeasurementError(f"{raw_path}: {len(plots)} plots, expected {expected}")
    points = int(round(plan.vdd / plan.step)) + 1
    shape = (len(plan.temperatures), len(POLARITIES), len(plan.widths), plan.devices)
    vth, idsat, ioff, ilinear = (numpy.empty(shape) for _ in range(4))
    for t, temperature in enumerate(plan.temperatures):
        sweep, corners = plots[2 * t], plots[2 * t + 1]
        gate = sweep.data.get("v(v-sweep)")
        if gate is None or gate.size != points:
            raise MeasurementError(f"sweep at {temperature:g} C has no gate vector of {points} points")
        if corners.data["v(v-sweep)"].size != 2:
            raise MeasurementError(f"bias plot at {temperature:g} C does not hold two points")
        for p, polarity in enumerate(POLARITIES):
            for g, (width, length) in enumerate(zip(plan.widths, plan.lengths)):
                target = plan.criterion * width / length
                for d in range(plan.devices):
                    vector = f"i({ammeter(polarity, g, d)})"
                    try:
                        vth[t, p, g, d] = threshold(gate, numpy.abs(sweep.data[vector]), target)
                    except (MeasurementError, KeyError) as error:
                        raise MeasurementError(f"{polarity} W={width} L={length} device {d} at "
                                               f"{temperature:g} C: {error}") from error
                    ilinear[t, p, g, d] = abs(sweep.data[vector][-1])
                    current = numpy.abs(corners.data[vector])
                    ioff[t, p, g, d], idsat[t, p, g, d] = current[0], current[1]
    return {"vth": vth, "idsat": idsat, "ioff": ioff, "ilinear": ilinear}


def pair_figures(vth, ilinear, idsat, ioff):
    first, second = slice(0, None, 2), slice(1, None, 2)

    def relative(values):
        a, b = values[..., first], values[..., second]
        return 100.0 * (a - b) / (0.5 * (a + b))

    return {"dVth": 1e3 * (vth[..., first] - vth[..., second]), "dIdlin": relative(ilinear),
            "dIdsat": relative(idsat), "dIoff": relative(ioff)}


def measurement_version():
    return spice.digest(inspect.getsource(measure), inspect.getsource(threshold), inspect.getsource(raw))


def run(config, kit, profile, build, jobs, section=None):
    section = section or kit.mismatch
    plan = layout(config)
    build = Path(build)
    version = measurement_version()
    tasks = []
    for sample in range(profile.samples):
        seed = profile.seed + sample
        text = deck(config, kit, section, sample, seed)
        key = spice.digest(text, version)
        tasks.append({"key": key, "deck": text, "label": f"sample {sample} (seed {seed})",
                      "cache": str(build / "cache" / "devices" / f"{key}.npz"),
                      "layout": plan.__dict__})
    text = deck(config, kit, kit.nominal, "nominal", profile.seed)
    key = spice.digest(text, version)
    tasks.append({"key": key, "deck": text, "label": "nominal devices", "layout": plan.__dict__,
                  "cache": str(build / "cache" / "devices" / f"{key}.npz")})
    results, counts = spice.run_all("devices", tasks, kit, measure, build / "work" / "devices", jobs)
    nominal, results = results[-1], results[:-1]

    text = sensitivity_deck(config, kit, profile.seed)
    key = spice.digest(text, inspect.getsource(measure_sensitivity), inspect.getsource(threshold), inspect.getsource(raw))
    sensitivity_task = {"key": key, "deck": text, "label": "sensitivities", "layout": plan.__dict__,
                        "cache": str(build / "cache" / "devices" / f"{key}.npz")}
    (sensitivity,), sensitivity_counts = spice.run_all("sensitivities", [sensitivity_task], kit, measure_sensitivity,
                                                        build / "work" / "devices", jobs)

    stacked = {name: numpy.stack([result[name] for result in results]) for name in MEASURED}
    core_seconds = numpy.array([float(result["core_seconds"]) for result in results])
    out = build / "devices"
    out.mkdir(parents=True, exist_ok=True)
    spice.save_atomic(out / "figures.npz", stacked)
    spice.save_atomic(out / "nominal.npz", {name: nominal[name] for name in MEASURED})
    spice.save_atomic(out / "sensitivity.npz", {"vth": sensitivity["vth"], "ilinear": sensitivity["ilinear"],
                                                 "idsat": sensitivity["idsat"],
                                                 "offset_step": numpy.array(OFFSET_STEP),
                                                 "width_step": numpy.array(WIDTH_STEP),
                                                 "length_step": numpy.array(LENGTH_STEP)})
    meta = {
        "profile": profile.name, "samples": profile.samples,
        "seeds": [profile.seed, profile.seed + profile.samples - 1],
        "section": section, "nominal_section": kit.nominal,
        "sections_loaded": kit.describe(tasks[0]["deck"]) + kit.describe(tasks[-1]["deck"]),
        "widths": plan.widths, "lengths": plan.lengths, "fit_geometries": plan.fit_geometries,
        "temperatures": plan.temperatures, "pairs": plan.pairs,
        "kit": kit.name, "ngspice": spice.version(), "budget_core_seconds": profile.budget_devices,
        "core_seconds": float(core_seconds.sum() + float(nominal["core_seconds"]) + float(sensitivity["core_seconds"])),
        "sensitivity_core_seconds": float(sensitivity["core_seconds"]), "core_seconds_per_run": float(core_seconds.mean()),
        **counts,
    }
    spice.write_atomic(out / "devices.json", json.dumps(meta, indent=1))
    return meta
