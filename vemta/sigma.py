import inspect
import json
import math
import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy

from vemta import characterize, config as configuration, mismatch, spice
from vemta.inject import SEED_OFFSET
from vemta.models import SCALE
from vemta.pelgrom import length_sigma, predict

# values of one clock-arc point come as delay, slew and energy of each edge; these name the delay and slew
QUANTITIES = {"cell": 0, "transition": 1}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PARAMETERS = ("vth0", "beta", "length")
UNITS = {"vth0": "V", "beta": "1", "length": "m"}
APPLIED = {"vth0": "a DC source in series with the gate", "beta": "a width factor, w' = w (1 + dbeta/beta)",
           "length": "a length change, l' = l + dL"}


class SigmaError(Exception):
    pass


# table layout

def subgrid(values, what):
    """The first, last and two inner values of an axis."""
    count = len(values)
    if count < 4:
        raise SigmaError(f"{what} has {count} indices; the LVF grid takes four")
    return [values[0], values[round((count - 1) / 3)], values[round(2 * (count - 1) / 3)], values[-1]]


def check_points(points, index_1, index_2, what):
    """Judged points lie strictly inside the tables and on no index of either axis."""
    for slew, load in points:
        for value, axis, name in ((slew, index_1, "slew"), (load, index_2, "load")):
            if not axis[0] < value < axis[-1]:
                raise SigmaError(f"{what}: judged {name} {value:g} lies outside {axis[0]:g} to {axis[-1]:g}")
            if any(abs(value - index) <= 1e-9 for index in axis):
                raise SigmaError(f"{what}: judged {name} {value:g} is an index of the table")


# the fitted model at each instance

def instance_sigmas(model, transistors, temperature):
    """sigma of the gate offset (V), of dbeta/beta and of the length change (m) of each instance.

    The first two are taken at the instance's own W and L, the third is one value a polarity."""
    rows = []
    for transistor in transistors:
        entry = model["parameters"].get(transistor.polarity)
        if entry is None:
            raise SigmaError(f"the model has no {transistor.polarity} parameters")
        missing = [name for name in PARAMETERS if name not in entry]
        if missing:
            raise SigmaError(f"the model has no {transistor.polarity} {' or '.join(missing)} entry: "
                             "run 'vemta fit' again")
        width, length = transistor.width * 1e6, transistor.length * 1e6
        values = []
        for name in PARAMETERS:
            if name == "length":
                sigma = float(length_sigma(entry[name], temperature, model["tref"])) * SCALE[name]
            else:
                sigma = float(predict(entry[name], width, length, temperature, model["tref"])) * SCALE[name]
            if not numpy.isfinite(sigma) or sigma <= 0:
                raise SigmaError(f"{transistor.name}: the model gives sigma {name} {sigma} at W {width:g} um, "
                                 f"L {length:g} um, {temperature:g} C")
            values.append(sigma)
        rows.append(values)
    return numpy.array(rows)


def load_model(build):
    path = Path(build) / "fit" / "model.json"
    if not path.is_file():
        raise SigmaError(f"{path} is missing: run 'vemta fit' first")
    try:
        model = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SigmaError(f"{path}: not JSON ({error})") from error
    for key in ("tref", "parameters", "profile", "samples", "seeds"):
        if key not in model:
            raise SigmaError(f"{path}: no {key}")
    return model


# decks

class Decks:
    """Clock-arc decks of one cell and corner: the rewritten cell for the sensitivities, the plain one for samples."""

    def __init__(self, cell, corner, header, build, version):
        self.cell, self.corner, self.header = cell, corner, header
        self.plan = characterize.plan_class(cell)(cell, header)
        self.rewritten, self.transistors = mismatch.rewrite(cell.subcircuit)
        if not self.transistors:
            raise SigmaError(f"{cell.name}: the netlist holds no transistor of the kit's models")
        self.saves = [f"v({port.lower()})" for port in cell.inputs + cell.outputs] + ["i(vvdd)"]
        self.build = Path(build)
        self.version = version

    def points(self, pairs):
        return [self.plan.lvf_point(slew, load) for slew, load in pairs]

    def task(self, folder, label, text, points):
        key = spice.digest(text, self.version)
        return {"key": key, "deck": text, "label": label, "cache": str(self.build / "cache" / folder / f"{key}.npz"),
                "kind": "edges", "points": points, "thresholds": self.header["thresholds"],
                "derate": self.header["derate"], "vdd": self.corner.vdd}

    def perturbed(self, name, pairs, values=None):
        """The rewritten cell with the given dvth (V), wfac and dlen (m) of some instances, at every point."""
        text = self.rewritten
        for transistor, (dvth, wfac, dlen) in (values or {}).items():
            default = f".param {transistor.dvth}=0 {transistor.wfac}=1 {transistor.dlen}=0"
            if default not in text:
                raise SigmaError(f"{self.cell.name}: no default line for {transistor.name} in the rewritten netlist")
            text = text.replace(default, f".param {transistor.dvth}={dvth:.9g} {transistor.wfac}={wfac:.9g} "
                                         f"{transistor.dlen}={dlen:.9g}")
        cell = replace(self.cell, subcircuit=text)
        points = self.points(pairs)
        title = f"{self.cell.name} {self.corner.name} sensitivity {name}"
        deck = characterize.deck_text(cell, self.corner, title, points, self.saves, characterize.ACCURATE)
        return self.task("sigma", title, deck, points)

    def sample(self, section, sample, seed, pairs):
        corner = replace(self.corner, section=section)
        points = self.points(pairs)
        title = f"{self.cell.name} {self.corner.name} sample {sample} seed {seed}"
        options = f"{characterize.ACCURATE}\n.option seed={seed}"
        deck = characterize.deck_text(self.cell, corner, title, points, self.saves, options)
        return self.task("montecarlo", title, deck, points)

    def model_sample(self, sample, seed, pairs, sigmas):
        # rows of the draw: gate offset, beta and length, each in transistor order
        draws = mismatch.draw(3 * len(self.transistors), seed).reshape(3, len(self.transistors))
        values = {transistor: (sigma[0] * offset, 1.0 + sigma[1] * current, sigma[2] * change)
                  for transistor, sigma, offset, current, change
                  in zip(self.transistors, sigmas, draws[0], draws[1], draws[2])}
        task = self.perturbed(f"model sample {sample} seed {seed}", pairs, values)
        task["cache"] = str(self.build / "cache" / "model_montecarlo" / f"{task['key']}.npz")
        return task


# sensitivity model

def contributions(perturbed, nominal, step):
    """Variance that one parameter adds, from a one-sided step of `step` sigma."""
    return ((perturbed - nominal) / step) ** 2


def retained(screening, share, judged):
    """Perturbations that carry `share` of a screening point's variance, summed over the judged columns."""
    kept = set()
    names = list(screening)
    stacked = numpy.stack([screening[name][:, judged].sum(axis=1) for name in names])
    for point in range(stacked.shape[1]):
        values = stacked[:, point]
        total = values.sum()
        if total <= 0:
            continue
        order = numpy.argsort(-values, kind="stable")
        count = int(numpy.searchsorted(numpy.cumsum(values[order]), share * total)) + 1
        kept |= {names[k] for k in order[:count]}
    return [name for name in names if name in kept]


def sensitivity(decks, grid, groups, model, step, share, kit, work, jobs):
    """Sensitivity sigma of every clock-arc quantity at the grid and the judged points.

    The first group of judged points shares the grid's decks, and each further group runs in decks of its own."""
    index_1, index_2 = grid
    fastest, slowest = (index_1[0], index_2[0]), (index_1[-1], index_2[-1])
    screen_points = [fastest, slowest]
    others = [(slew, load) for slew in index_1 for load in index_2 if (slew, load) not in screen_points]
    others += [tuple(point) for point in groups[0]]
    sigmas = instance_sigmas(model, decks.transistors, decks.corner.temperature)
    parameters = {}
    for transistor, (vth, beta, length) in zip(decks.transistors, sigmas):
        parameters[f"{transistor.name} vth0"] = (transistor, "vth0", (step * vth, 1.0, 0.0), vth)
        parameters[f"{transistor.name} beta"] = (transistor, "beta", (0.0, 1.0 + step * beta, 0.0), beta)
        parameters[f"{transistor.name} length"] = (transistor, "length", (0.0, 1.0, step * length), length)
    cost = {"core_seconds": 0.0, "decks": 0, "simulated": 0}

    def run(stage, tasks):
        results, counts = spice.run_all(stage, tasks, kit, characterize.measure_any, work, jobs)
        cost["core_seconds"] += sum(float(result["core_seconds"]) for result in results)
        cost["decks"] += len(tasks)
        cost["simulated"] += counts["simulated"]
        return [result["values"] for result in results]

    # screening at the fastest and slowest grid points
    names = list(parameters)
    tasks = [decks.perturbed("nominal", screen_points)]
    tasks += [decks.perturbed(name, screen_points, {transistor: change})
              for name, (transistor, _, change, _) in parameters.items()]
    results = run(f"sigma screening {decks.cell.name}", tasks)
    nominal_screen = results[0]
    screening = {name: contributions(values, nominal_screen, step) for name, values in zip(names, results[1:])}
    # delays and slews of every edge; the third value of each edge is its energy
    judged = [column for column in range(nominal_screen.shape[1]) if column % 3 != 2]
    kept = retained(screening, share, judged)
    dropped = [name for name in names if name not in kept]
    left = sum(screening[name] for name in dropped) if dropped else numpy.zeros_like(nominal_screen)

    # the retained perturbations at every other point
    sets = [others] + [[tuple(point) for point in group] for group in groups[1:]]
    tasks = []
    for points in sets:
        tasks.append(decks.perturbed("nominal", points))
        tasks += [decks.perturbed(name, points, {parameters[name][0]: parameters[name][2]}) for name in kept]
    results = run(f"sigma grid {decks.cell.name}", tasks)
    width = len(kept) + 1
    parts = [results[k * width:(k + 1) * width] for k in range(len(sets))]
    nominal_rest = numpy.concatenate([part[0] for part in parts])

    points = screen_points + [point for group in sets for point in group]
    nominal = numpy.concatenate([nominal_screen, nominal_rest])
    variance = {}
    for k, name in enumerate(kept):
        values = numpy.concatenate([part[k + 1] for part in parts])
        variance[name] = numpy.concatenate([screening[name], contributions(values, nominal_rest, step)])
    total = sum(variance.values()) if kept else numpy.zeros_like(nominal)
    return {"points": points, "nominal": nominal, "sigma": numpy.sqrt(total), "variance": variance,
            "left": left, "kept": kept, "dropped": dropped, "screening": screening,
            "parameters": {name: {"transistor": transistor.name, "polarity": transistor.polarity,
                                  "parameter": kind, "w_um": round(transistor.width * 1e6, 6),
                                  "l_um": round(transistor.length * 1e6, 6), "sigma": sigma, "unit": UNITS[kind]}
                           for name, (transistor, kind, _, sigma) in parameters.items()},
            "cost": cost}


def sampled(label, tasks, groups, samples, kit, work, jobs):
    """Values [sample, point, column] of decks given group by group, each group one deck a sample."""
    results, counts = spice.run_all(label, tasks, kit, characterize.measure_any, work, jobs)
    parts = [numpy.stack([result["values"] for result in results[k * samples:(k + 1) * samples]])
             for k in range(len(groups))]
    core_seconds = sum(float(result["core_seconds"]) for result in results)
    return numpy.concatenate(parts, axis=1), {"core_seconds": core_seconds, "decks": len(tasks),
                                              "simulated": counts["simulated"]}


def montecarlo(decks, section, samples, seed, groups, kit, work, jobs, label="sigma samples"):
    # a sample keeps its seed in every group, so each judged point sees the same devices
    tasks = [decks.sample(section, sample, seed + sample, group) for group in groups for sample in range(samples)]
    return sampled(f"{label} {decks.cell.name}", tasks, groups, samples, kit, work, jobs)


def model_montecarlo(decks, model, samples, seed, groups, kit, work, jobs):
    sigmas = instance_sigmas(model, decks.transistors, decks.corner.temperature)
    tasks = [decks.model_sample(sample, seed + sample, group, sigmas) for group in groups for sample in range(samples)]
    return sampled(f"model samples {decks.cell.name}", tasks, groups, samples, kit, work, jobs)


def spread(values):
    """Mean and sample standard deviation over the first axis."""
    if values.shape[0] < 4:
        raise SigmaError(f"{values.shape[0]} samples are too few for a standard deviation")
    return values.mean(axis=0), values.std(axis=0, ddof=1)


# the record

def table(values, where, index_1, index_2):
    return [[round(float(values[where[(slew, load)]]), 7) for load in index_2] for slew in index_1]


def shares(variance, point, column, total, count=5):
    ranked = sorted(((float(values[point, column]), name) for name, values in variance.items()), reverse=True)
    return [{"parameter": name, "share": round(value / total, 4)} for value, name in ranked[:count] if total > 0]


def transistor_shares(variance, parameters, point, column, count=3):
    """The transistors that carry most of one point's variance, each with the sum of its perturbations' shares."""
    totals = {}
    for name, values in variance.items():
        transistor = parameters[name]["transistor"]
        totals[transistor] = totals.get(transistor, 0.0) + float(values[point, column])
    whole = sum(totals.values())
    if whole <= 0:
        return []
    ranked = sorted(totals.items(), key=lambda item: (-item[1], item[0]))
    return [[name, round(value / whole, 4)] for name, value in ranked[:count]]


def record(decks, arcs, grid, result, samples, model_values, settings, profile, paths):
    index_1, index_2 = grid
    points = result["points"]
    where = {point: k for k, point in enumerate(points)}
    found = decks.plan.lvf_columns()
    total = result["sigma"] ** 2
    out_arcs, contributors = [], []
    omitted = []
    for arc in arcs:
        pin = arc["pin"]
        entry = {"related_pin": arc["related_pin"], "pin": pin, "timing_type": arc["timing_type"],
                 "index_1": index_1, "index_2": index_2, "mean": {}, "top": {}}
        for name in TABLES:
            column = found[(arc["related_pin"], pin, name)]
            reason = settings["omit"].get((decks.cell.name, decks.corner.name, arc["related_pin"], pin, name))
            sigma_table = table(result["sigma"][:, column], where, index_1, index_2)
            if reason:
                omitted.append({"related_pin": arc["related_pin"], "pin": pin, "table": name, "reason": reason,
                                "sensitivity_sigma": sigma_table})
            else:
                entry[f"ocv_sigma_{name}"] = sigma_table
            entry["mean"][name] = table(result["nominal"][:, column], where, index_1, index_2)
            entry["top"][name] = [[transistor_shares(result["variance"], result["parameters"], where[(slew, load)], column)
                                   for load in index_2] for slew in index_1]
            for k, label in enumerate(("fastest", "slowest")):
                point = points[k]
                left = float(result["left"][k, column])
                whole = total[k, column] + left
                contributors.append({"related_pin": arc["related_pin"], "pin": pin, "table": name, "point": label,
                                     "slew": point[0], "load": point[1],
                                     "sigma": round(float(result["sigma"][k, column]), 7),
                                     "left_out": round(math.sqrt(left), 7),
                                     "left_share": round(left / whole, 4) if whole > 0 else 0.0,
                                     "top": shares(result["variance"], k, column, whole)})
        out_arcs.append(entry)

    judged = settings["points"]
    montecarlo = None
    if samples is not None:
        montecarlo = {"section": settings["section"], "samples": int(samples.shape[0]), "seeds": settings["seeds"],
                      "points": judged, "decks": [len(group) for group in settings.get("groups", [judged])],
                      "arcs": sampled_arcs(samples, arcs, found)}

    sensitivity_at_judged = []
    for arc in arcs:
        entry = {"related_pin": arc["related_pin"], "pin": arc["pin"]}
        for name in TABLES:
            column = found[(arc["related_pin"], arc["pin"], name)]
            entry[name] = [round(float(result["sigma"][where[tuple(point)], column]), 7) for point in judged]
        sensitivity_at_judged.append(entry)

    model_check = None
    if model_values is not None:
        model_check = {"samples": int(model_values.shape[0]), "seeds": settings["model_seeds"],
                       "truncated_sigma": mismatch.TRUNCATED_SIGMA, "points": judged,
                       "arcs": sampled_arcs(model_values, arcs, found)}

    return {"cell": decks.cell.name, "corner": decks.corner.describe(), "run": profile, "manifest": paths["manifest"],
            "unit": "ns", "netlist": str(decks.cell.netlist), "model": paths["model"],
            "method": {"step_sigma": settings["step"], "retain": settings["retain"],
                       "parameters": {name: {"unit": UNITS[name], "applied": APPLIED[name]} for name in PARAMETERS},
                       "perturbations": len(result["parameters"]), "retained": result["kept"],
                       "left_out": "the perturbations not retained are left out of every table, and their summed "
                                   "variance at the two screening points is reported beside it"},
            "arcs": out_arcs, "omitted": omitted, "montecarlo": montecarlo, "sensitivity_at_judged": sensitivity_at_judged,
            "model_montecarlo": model_check, "contributors": contributors, "parameters": result["parameters"]}


def sampled_arcs(values, arcs, found):
    """Mean and sigma of every table of each arc at the judged points, from samples [sample, point, column]."""
    mean, sigma = spread(values)
    out = []
    for arc in arcs:
        entry = {"related_pin": arc["related_pin"], "pin": arc["pin"]}
        for name in TABLES:
            column = found[(arc["related_pin"], arc["pin"], name)]
            entry[name] = {"mean": [round(float(value), 7) for value in mean[:, column]],
                           "sigma": [round(float(value), 7) for value in sigma[:, column]]}
        out.append(entry)
    return out


def nominal_difference(arcs, characterized):
    """The rewritten cell with no mismatch against the nominal tables, at every LVF point.

    Returns the worst difference and where it lies; a difference past 5 % and 2 ps, the nominal bound, fails."""
    worst = (0.0, None)
    for arc in arcs:
        key = (arc["related_pin"], arc["pin"], arc["timing_type"])
        table_arc = next((item for item in characterized
                          if (item.get("related_pin"), item.get("pin"), item.get("timing_type")) == key), None)
        if table_arc is None:
            raise SigmaError(f"{key[0]} to {key[1]}: no nominal table to compare the rewritten cell with")
        for name, rows in arc["mean"].items():
            for i, slew in enumerate(arc["index_1"]):
                for j, load in enumerate(arc["index_2"]):
                    nominal = table_arc[name][table_arc["index_1"].index(slew)][table_arc["index_2"].index(load)]
                    difference = rows[i][j] - nominal
                    where = f"{key[0]} to {key[1]} {name} at {slew:g} ns, {load:g} pF"
                    if abs(difference) > abs(worst[0]):
                        worst = (difference, where)
                    if abs(difference) > max(0.05 * abs(nominal), 0.002):
                        raise SigmaError(f"{where}: the rewritten cell gives {rows[i][j] * 1e3:.2f} ps and the nominal "
                                         f"table {nominal * 1e3:.2f} ps, past 5 % and 2 ps")
    return {"worst_ps": round(worst[0] * 1e3, 4), "where": worst[1]}


# stage

def lvf_arcs(plan, data):
    """The arcs of the characterisation that the cell's plan gives LVF tables."""
    arcs = plan.lvf_arcs(data)
    if not arcs:
        raise SigmaError(f"{data['cell']}: the characterisation holds none of the arcs that carry LVF")
    columns = plan.lvf_columns()
    for arc in arcs:
        if not any((arc["related_pin"], arc["pin"], name) in columns for name in TABLES):
            raise SigmaError(f"{data['cell']}: {arc['related_pin']} to {arc['pin']} has no column in the LVF decks")
    return arcs


def lvf_grid(arc, settings, cell):
    """The slew and load axes of a cell's LVF tables, from its first LVF arc's delay table."""
    what = f"{cell} {arc['related_pin']}"
    index_1 = list(arc["index_1"]) if settings["lvf_slews"] == "whole" else subgrid(arc["index_1"], f"{what} slew axis")
    index_2 = list(arc["index_2"]) if cell in settings["whole_loads"] else subgrid(arc["index_2"], f"{what} load axis")
    return index_1, index_2


def settings_for(config, profile_name):
    entry = config["profile"].get(profile_name)
    if entry is None:
        raise configuration.ConfigError(f"unknown profile '{profile_name}'")
    common = config.get("sigma")
    if common is None:
        raise configuration.ConfigError("section [sigma] is missing")
    settings = {"step": float(common.get("step", 0)), "retain": float(common.get("retain", 0))}
    if not 0 < settings["step"] <= 1:
        raise configuration.ConfigError("[sigma] step must lie above 0 and at most 1 sigma")
    if not 0.9 <= settings["retain"] < 1:
        raise configuration.ConfigError("[sigma] retain must lie from 0.9 to below 1")
    for key in ("sigma_samples", "sigma_seed"):
        if not isinstance(entry.get(key), int) or entry[key] < (4 if key == "sigma_samples" else 0):
            raise configuration.ConfigError(f"profile '{profile_name}': {key} must be an integer"
                                            + (" of at least 4" if key == "sigma_samples" else ""))
    groups = []
    for key in ("sigma_points", "sigma_peak_points"):
        points = entry.get(key)
        if key == "sigma_peak_points" and points is None:
            continue
        if (not isinstance(points, list) or not points
                or not all(isinstance(point, list) and len(point) == 2
                           and all(isinstance(v, (int, float)) and not isinstance(v, bool) and v > 0 for v in point)
                           for point in points)):
            raise configuration.ConfigError(f"profile '{profile_name}': {key} must be a list of [slew ns, load pF]")
        groups.append([[float(v) for v in point] for point in points])
    judged = [tuple(point) for group in groups for point in group]
    if len(set(judged)) != len(judged):
        raise configuration.ConfigError(f"profile '{profile_name}': a judged point is given twice")
    model_samples = entry.get("model_samples", 0)
    if not isinstance(model_samples, int) or model_samples < 0 or 0 < model_samples < 4:
        raise configuration.ConfigError(f"profile '{profile_name}': model_samples must be 0 or at least 4")
    model_corners = entry.get("model_corners")
    if model_samples and (not isinstance(model_corners, list) or not model_corners
                          or not all(isinstance(name, str) for name in model_corners)):
        raise configuration.ConfigError(f"profile '{profile_name}': model_samples needs model_corners, "
                                        "a list of the corners where the model's own samples run")
    unknown = [name for name in model_corners or [] if name not in configuration.corners(config)]
    if unknown:
        raise configuration.ConfigError(f"profile '{profile_name}': model_corners names no corner {', '.join(unknown)}")
    # an omission holds for the profile whose run measured the miss
    omit = {}
    for item in common.get("omit", []):
        key = tuple(item.get(name) for name in ("cell", "corner", "related_pin", "pin", "table"))
        if not all(isinstance(value, str) and value for value in key) or key[4] not in TABLES:
            raise configuration.ConfigError(f"[[sigma.omit]] needs cell, corner, related_pin, pin and a table of "
                                            f"{', '.join(TABLES)}: {item}")
        if not isinstance(item.get("reason"), str) or not item["reason"].strip():
            raise configuration.ConfigError(f"[[sigma.omit]] {'/'.join(key)} gives no reason")
        if item.get("profile") not in config["profile"]:
            raise configuration.ConfigError(f"[[sigma.omit]] {'/'.join(key)} names no profile of vemta.toml")
        if item["profile"] == profile_name:
            omit[key] = item["reason"]
    # the LVF slew axis: four of the delay table's slews, or all of them ("whole")
    lvf_slews = entry.get("lvf_slews", "four")
    if lvf_slews not in ("four", "whole"):
        raise configuration.ConfigError(f"profile '{profile_name}': lvf_slews must be \"four\" or \"whole\"")
    # cells whose LVF load axis takes every load of the delay table
    whole_loads = entry.get("lvf_whole_loads", [])
    if not isinstance(whole_loads, list) or not all(isinstance(name, str) for name in whole_loads):
        raise configuration.ConfigError(f"profile '{profile_name}': lvf_whole_loads must be a list of cells")
    strangers = [name for name in whole_loads if name not in entry.get("cells", [])]
    if strangers:
        raise configuration.ConfigError(f"profile '{profile_name}': lvf_whole_loads names {', '.join(strangers)}, "
                                        "which the profile does not build")
    settings.update(samples=entry["sigma_samples"], seed=entry["sigma_seed"], omit=omit, lvf_slews=lvf_slews,
                    whole_loads=list(whole_loads),
                    points=[point for group in groups for point in group], groups=groups, model_samples=model_samples,
                    model_corners=list(model_corners or []),
                    budget={"sensitivity": entry.get("budget_sensitivity"),
                            "montecarlo": entry.get("budget_montecarlo")})
    return settings


def run(config, kit, profile_name, build, jobs, manifest, cells=None, corners=None):
    build = Path(build)
    started = time.monotonic()
    settings = settings_for(config, profile_name)
    character = configuration.characterize_settings(config)
    cell_names, corners, _ = configuration.profile_selection(config, profile_name, cells, corners)
    model = load_model(build)
    version = spice.digest(characterize.measurement_version(), inspect.getsource(characterize.measure_any))
    work = build / "work" / "sigma"
    written, costs = [], {}
    for corner in corners:
        if corner.mismatch is None:
            raise configuration.ConfigError(f"corner {corner.name} names no mismatch section")
        kit.check_section(corner.mismatch)
        header = characterize.read_header(kit.root / character["liberty"].format(header=corner.header))
        for name in cell_names:
            source = build / "characterize" / corner.name / f"{name}.json"
            if not source.is_file():
                raise SigmaError(f"{source} is missing: run 'vemta characterize' first")
            data = json.loads(source.read_text())
            cell = characterize.find_cell(kit, character, name)
            decks = Decks(cell, corner, header, build, version)
            arcs = lvf_arcs(decks.plan, data)
            index_1, index_2 = lvf_grid(arcs[0], settings, name)
            for arc in arcs:
                check_points(settings["points"], arc["index_1"], arc["index_2"], f"{name} {arc['related_pin']} to {arc['pin']}")
                check_points(settings["points"], index_1, index_2, f"{name} LVF grid")

            sys.stderr.write(f"sigma: {name} {corner.name}, {len(decks.transistors)} transistors\n")
            load_before = os.getloadavg()[0]
            result = sensitivity(decks, (index_1, index_2), settings["groups"], model, settings["step"],
                                 settings["retain"], kit, work, jobs)
            seeds = [settings["seed"], settings["seed"] + settings["samples"] - 1]
            samples, sample_cost = montecarlo(decks, corner.mismatch, settings["samples"], settings["seed"],
                                              settings["groups"], kit, work, jobs)
            model_values, model_cost = None, None
            model_seed = settings["seed"] + SEED_OFFSET
            if settings["model_samples"] and corner.name in settings["model_corners"]:
                model_values, model_cost = model_montecarlo(decks, model, settings["model_samples"], model_seed,
                                                            settings["groups"], kit, work, jobs)
            entry = record(decks, arcs, (index_1, index_2), result, samples, model_values,
                           {**settings, "section": corner.mismatch, "seeds": seeds,
                            "model_seeds": [model_seed, model_seed + settings["model_samples"] - 1]},
                           profile_name, {"manifest": str(manifest),
                                          "model": f"{build / 'fit' / 'model.json'} ({model['profile']} profile, "
                                                   f"{model['samples']} samples, seeds {model['seeds'][0]} to "
                                                   f"{model['seeds'][1]})"})
            entry["nominal_difference"] = nominal_difference(entry["arcs"], data["arcs"])
            entry["core_seconds"] = {"sensitivity": round(result["cost"]["core_seconds"], 1),
                                     "montecarlo": round(sample_cost["core_seconds"], 1),
                                     **({"model_montecarlo": round(model_cost["core_seconds"], 1)} if model_cost else {})}
            entry["notes"] = characterize.corner_notes(corner)
            if settings["model_samples"] and model_cost is None:
                entry["notes"].append(f"the model's own Monte Carlo runs at {', '.join(settings['model_corners'])} "
                                      "only, as a second check that gates nothing")
            path = build / "sigma" / corner.name / f"{name}.json"
            spice.write_atomic(path, json.dumps(entry, indent=1))
            written.append(str(path))
            costs[f"{corner.name}/{name}"] = {"sensitivity": result["cost"], "montecarlo": sample_cost,
                                             **({"model_montecarlo": model_cost} if model_cost else {}),
                                             "retained": len(result["kept"]),
                                             "load": [round(load_before, 2), round(os.getloadavg()[0], 2)],
                                             "perturbations": len(result["parameters"])}
    totals = {part: sum(cost[part]["core_seconds"] for cost in costs.values() if part in cost)
              for part in ("sensitivity", "montecarlo", "model_montecarlo")}
    return {"written": written, "core_seconds": totals, "budget_core_seconds": settings["budget"],
            "wall_seconds": time.monotonic() - started, "jobs": jobs, "runs": costs, "samples": settings["samples"],
            "seed": settings["seed"], "points": settings["points"], "kit": kit.name, "ngspice": spice.version()}



# the summary beside a fragment

def compact(value, depth=0):
    """JSON with each object's keys on lines of their own and each list of plain values on one line."""
    pad, inner = " " * depth, " " * (depth + 1)
    if isinstance(value, dict) and value:
        return "{\n" + ",\n".join(f"{inner}{json.dumps(key)}: {compact(item, depth + 1)}"
                                   for key, item in value.items()) + f"\n{pad}}}"
    if isinstance(value, list) and any(isinstance(item, dict) for item in value):
        return "[\n" + ",\n".join(inner + compact(item, depth + 1) for item in value) + f"\n{pad}]"
    return json.dumps(value)


def summary(path):
    """What the audit needs of one sigma record: each LVF table's transistor shares at every grid point, the left-out
    tables with their reason and sensitivity sigma, and the kit's Monte Carlo at the judged points."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SigmaError(f"{path}: cannot be read ({error})") from error
    missing = [key for key in ("cell", "corner", "run", "manifest", "unit", "arcs", "omitted", "montecarlo")
               if key not in record]
    if missing:
        raise SigmaError(f"{path}: no {', '.join(missing)}: run 'vemta sigma' again")
    omitted = {(item["related_pin"], item["pin"], item["table"]): item for item in record["omitted"]}
    arcs = []
    for arc in record["arcs"]:
        if "top" not in arc:
            raise SigmaError(f"{path}: {arc['related_pin']} to {arc['pin']} holds no transistor shares: "
                             "run 'vemta sigma' again")
        tables = {}
        for name in TABLES:
            left = omitted.get((arc["related_pin"], arc["pin"], name))
            if left is None:
                if f"ocv_sigma_{name}" not in arc:
                    raise SigmaError(f"{path}: {arc['related_pin']} to {arc['pin']} has no {name} sigma")
                tables[name] = {"written": True, "top": arc["top"][name]}
            else:
                tables[name] = {"written": False, "reason": left["reason"], "sigma": left["sensitivity_sigma"],
                                "top": arc["top"][name]}
        arcs.append({"related_pin": arc["related_pin"], "pin": arc["pin"], "timing_type": arc["timing_type"],
                     "index_1": arc["index_1"], "index_2": arc["index_2"], "tables": tables})
    montecarlo = record["montecarlo"]
    if not montecarlo:
        raise SigmaError(f"{path}: no kit Monte Carlo")
    corner = record["corner"]
    return {"generated": f"by vemta liberty (vemta/sigma.py) from {path}", "cell": record["cell"],
            "corner": corner["name"], "vdd": corner["vdd"], "temperature": corner["temperature"],
            "run": record["run"], "manifest": record["manifest"], "unit": record["unit"], "arcs": arcs,
            "montecarlo": {key: montecarlo[key] for key in ("section", "samples", "seeds", "points", "arcs")}}
