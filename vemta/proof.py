import functools
import inspect
import json
import math
import os
import time
from pathlib import Path

import numpy

from vemta import characterize, config as configuration, liberty, measure, raw, spice
from vemta.inverter import swept_capacitance
from vemta.measure import MeasurementError

CONSTRAINED = "constrained_pin_transition"
RELATED = "related_pin_transition"

# judged points: the interval of each axis (None for the middle one) and the fraction of the way through it,
# constrained axis first. The fractions differ so that no point lies on a diagonal of its cell
POINTS = {"first": ((0, 0.35), (0, 0.6)), "between": ((None, 0.55), (None, 0.45)), "last": ((-1, 0.65), (-1, 0.4))}
# the power point: the middle interval of the delay grid's slews and loads, clear of the midpoints that its
# refinement adds
POWER_POINT = ((None, 0.3), (None, 0.7))

# small-signal capacitance: one AC point at every DC level of the pin
FREQUENCY = 1e6
SWEEP_STEP = 0.002
# a leakage state is settled once its supply power at the end of the window lies within this of that at its
# middle; each window is ten times the last
SETTLED = 0.005
WINDOWS = (1e3, 1e4, 1e5, 1e6)


class ProofError(Exception):
    pass


def settings(config):
    return configuration.proof_bounds(config)


def selection(config, profile_name):
    """The judged points and tables of a profile: every one unless the profile names some."""
    entry = config["profile"][profile_name].get("proof", {})
    if not isinstance(entry, dict):
        raise configuration.ConfigError(f"profile '{profile_name}': proof must be a table")
    points = entry.get("points", list(POINTS))
    if not isinstance(points, list) or not points or not all(isinstance(point, str) and point in POINTS
                                                             for point in points):
        raise configuration.ConfigError(f"profile '{profile_name}': proof points must be some of {', '.join(POINTS)}")
    found = {"points": points}
    for key, length, text in (("tables", 4, "[pin, related pin, timing type, table]"), ("capacitance", None, "pin"),
                              ("leakage", None, "condition"), ("power", 3, "[pin, related pin, table]"),
                              ("inputs", 2, "[pin, condition]")):
        value = entry.get(key)
        if value is None:
            found[key] = None
            continue
        if not isinstance(value, list) or not all(isinstance(item, str) if length is None else
                                                  isinstance(item, list) and len(item) == length
                                                  and all(isinstance(part, str) for part in item) for item in value):
            raise configuration.ConfigError(f"profile '{profile_name}': proof {key} must be a list of {text}")
        found[key] = [item if length is None else tuple(item) for item in value]
    found["cases"] = cases_of(entry.get("cases", []), profile_name)
    profile = config["profile"][profile_name]
    for case in found["cases"]:
        if case["cell"] not in profile.get("cells", []) or case["corner"] not in profile.get("corners", []):
            raise configuration.ConfigError(f"profile '{profile_name}': proof case of {case['cell']} at "
                                            f"{case['corner']} names a cell or corner that the profile does not hold")
    return found


def cases_of(value, profile_name):
    """Single points of single tables, judged beside the profile's own: a constraint or pulse-width table as
    [pin, related pin, timing type, table] at [constrained, related transition], an internal-power table as
    [pin, related pin, table] at [input transition, output load], each at one corner and cell."""
    what = f"profile '{profile_name}': proof cases"
    if not isinstance(value, list):
        raise configuration.ConfigError(f"{what} must be a list of tables")
    cases = []
    for case in value:
        if not isinstance(case, dict) or set(case) != {"corner", "cell", "table", "point"}:
            raise configuration.ConfigError(f"{what}: each case holds corner, cell, table and point, not {case}")
        table, point = case["table"], case["point"]
        if (not isinstance(table, list) or len(table) not in (3, 4) or not all(isinstance(part, str) for part in table)
                or (len(table) == 3 and table[2] not in ("rise_power", "fall_power"))):
            raise configuration.ConfigError(f"{what}: table {table} is neither [pin, related pin, timing type, table] "
                                            f"nor [pin, related pin, rise_power or fall_power]")
        if (not isinstance(point, list) or len(point) != 2
                or not all(isinstance(number, (int, float)) and number > 0 for number in point)):
            raise configuration.ConfigError(f"{what}: point {point} is not two transitions or a transition and a "
                                            f"load above 0")
        if not isinstance(case["corner"], str) or not isinstance(case["cell"], str):
            raise configuration.ConfigError(f"{what}: corner and cell must be names")
        cases.append({"corner": case["corner"], "cell": case["cell"], "table": tuple(table),
                      "point": (float(point[0]), float(point[1]))})
    return cases


def case_name(case):
    return f"case {case['point'][0]:g}/{case['point'][1]:g}"


# judging

def bound_of(reference, relative, floor):
    return max(relative * abs(reference), floor)


def judge(written, reference, relative, floor):
    for value, what in ((written, "written"), (reference, "reference")):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ProofError(f"the {what} value is {value}, not a number")
    written, reference = float(written), float(reference)
    bound = bound_of(reference, relative, floor)
    difference = written - reference
    if bound > 0:
        share = abs(difference) / bound
    else:
        share = 0.0 if difference == 0 else math.inf
    return {"written": written, "reference": reference, "difference": difference, "bound": bound,
            "share": share, "passed": bool(abs(difference) <= bound)}


def worst(comparisons):
    """The comparison furthest past its bound, or nearest it where none misses; the first of equal ones. A
    comparison that failed for another reason (a leakage state still drifting) ranks above every pass."""
    if not comparisons:
        raise ProofError("no comparison to choose the worst from")
    return max(comparisons, key=lambda comparison: (not comparison["passed"], comparison["share"]))


def point_on(axis, where, what):
    interval, fraction = where
    if len(axis) < 2:
        raise ProofError(f"{what}: the axis ({', '.join(f'{value:g}' for value in axis)}) has no interval")
    count = len(axis) - 1
    index = (count - 1) // 2 if interval is None else interval % count
    return axis[index] + fraction * (axis[index + 1] - axis[index])


def judged_points(constrained, related, names):
    return {name: (point_on(constrained, POINTS[name][0], "constrained transition"),
                   point_on(related, POINTS[name][1], "related transition")) for name in names}


# written tables

TRANSITIONS = (CONSTRAINED, RELATED)
POWER_AXES = ("input_transition_time", "total_output_net_capacitance")


def open_library(path):
    path = Path(path)
    try:
        library = liberty.read_library(path)
        scales = {"time": liberty.unit_scale(library, "time_unit") / 1e-9,
                  "capacitance": liberty.unit_scale(library, "capacitive_load_unit") / 1e-12,
                  "leakage": liberty.unit_scale(library, "leakage_power_unit") / 1e-12,
                  # internal power is in capacitive_load_unit times voltage_unit squared
                  "energy": liberty.unit_scale(library, "capacitive_load_unit")
                  * liberty.unit_scale(library, "voltage_unit") ** 2 / 1e-12}
    except (OSError, liberty.LibertyError, TypeError, ValueError, AttributeError) as error:
        raise ProofError(f"{path}: {error}") from error
    templates = {group.names[0]: group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.groups(kind)}
    cells = {group.names[0]: group for group in library.groups("cell")}
    return {"path": str(path), "scales": scales, "templates": templates, "cells": cells}


def cell_group(library, cell, what):
    group = library["cells"].get(cell)
    if group is None:
        raise ProofError(f"{what}: the library holds no cell {cell}")
    return group


def pin_group(library, cell, pin, what):
    found = [group for group in cell_group(library, cell, what).groups("pin") if group.names[0] == pin]
    if len(found) != 1:
        raise ProofError(f"{what}: {'no' if not found else len(found)} pin groups {pin}")
    return found[0]


def read_values(library, table, variables, scale, what):
    """A table as {variable: index} and its values, each index scaled as its variable, the values by scale."""
    what = f"{what}, line {table.line}"
    template = table.names[0] if table.names else None
    if template == "scalar":
        try:
            values = [value for row in table.complex("values") or [] for value in liberty.numbers(row, f"{what} values")]
        except liberty.LibertyError as error:
            raise ProofError(str(error)) from error
        if len(values) != 1:
            raise ProofError(f"{what}: a scalar table holds {len(values)} values")
        return {"variables": [], "indices": [], "values": [[values[0] * scale]], "what": what}
    if template not in library["templates"]:
        raise ProofError(f"{what}: template {template} is not in the library")
    axis_scales = {CONSTRAINED: library["scales"]["time"], RELATED: library["scales"]["time"],
                   POWER_AXES[0]: library["scales"]["time"], POWER_AXES[1]: library["scales"]["capacitance"]}
    try:
        axes = liberty.template_axes(library["templates"][template], what)
        indices = {}
        for k, (variable, values) in enumerate(axes, 1):
            own = table.complex(f"index_{k}")
            values = [value for item in own for value in liberty.numbers(item, f"{what} index_{k}")] if own \
                else list(values)
            if variable not in variables:
                raise ProofError(f"{what}: variable_{k} is {variable}, none of {', '.join(variables)}")
            if any(b <= a for a, b in zip(values, values[1:])):
                raise ProofError(f"{what}: index_{k} does not rise")
            indices[variable] = [value * axis_scales[variable] for value in values]
        rows = [liberty.numbers(row, f"{what} values") for row in table.complex("values") or []]
    except liberty.LibertyError as error:
        raise ProofError(str(error)) from error
    shape = [len(values) for values in indices.values()]
    if len(shape) == 1:
        rows = [[value] for row in rows for value in row] if len(rows) == 1 else rows
        shape.append(1)
    if not rows or len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise ProofError(f"{what}: {len(rows)} rows of {', '.join(str(len(row)) for row in rows) or 'no'} values, and "
                         f"its indices give {' x '.join(str(count) for count in shape)}")
    return {"variables": list(indices), "indices": list(indices.values()),
            "values": [[value * scale for value in row] for row in rows], "what": what}


def written_table(library, cell, address):
    """A constraint or pulse-width table in ns, as OpenSTA reads it."""
    pin, related, timing_type, name = address
    what = f"{library['path']}: {cell} {related}->{pin} {timing_type} {name}"
    found = []
    for timing in pin_group(library, cell, pin, what).groups("timing"):
        if ((timing.simple("related_pin") or "").strip('"').split() == [related]
                and (timing.simple("timing_type") or "").strip('"') == timing_type):
            found += timing.groups(name)
    if len(found) != 1:
        raise ProofError(f"{what}: {'no' if not found else len(found)} tables, and the proof judges one")
    return read_values(library, found[0], TRANSITIONS, library["scales"]["time"], what)


def power_table(library, cell, pin, related, name, when=None):
    """An internal-power table of a pin in pJ, found by its related pin or by its condition."""
    what = f"{library['path']}: {cell} {pin} internal_power {name}" + (f" related to {related}" if related else "") \
        + (f" when {when}" if when else "")
    found = []
    for group in pin_group(library, cell, pin, what).groups("internal_power"):
        if related is not None and (group.simple("related_pin") or "").strip('"').split() != [related]:
            continue
        if when is not None and (group.simple("when") or "").strip('"') != when:
            continue
        found += group.groups(name)
    if len(found) != 1:
        raise ProofError(f"{what}: {'no' if not found else len(found)} tables, and the proof judges one")
    return read_values(library, found[0], POWER_AXES, library["scales"]["energy"], what)


def written_number(group, attribute, scale, what):
    text = group.simple(attribute)
    if text is None:
        raise ProofError(f"{what}: no {attribute}")
    try:
        (value,) = liberty.numbers(text, f"{what} {attribute}")
    except (liberty.LibertyError, ValueError) as error:
        raise ProofError(f"{what}: {attribute} is not one number ({text})") from error
    return value * scale


def written_leakage(library, cell):
    """Each state's leakage by its condition, and the cell's, in pW."""
    what = f"{library['path']}: {cell} leakage"
    group = cell_group(library, cell, what)
    scale = library["scales"]["leakage"]
    states = {}
    for entry in group.groups("leakage_power"):
        when = (entry.simple("when") or "").strip('"')
        if not when or when in states:
            raise ProofError(f"{what}: a leakage_power group {'without a condition' if not when else 'given twice'}"
                             f"{'' if not when else ' (' + when + ')'}")
        states[when] = written_number(entry, "value", scale, f"{what} {when}")
    return states, written_number(group, "cell_leakage_power", scale, what)


def lookup(table, at):
    """The table at a point given by variable, interpolated and extrapolated linearly on each axis, as OpenSTA
    does; an axis of one index holds its value."""
    if not table["indices"]:
        return table["values"][0][0]
    first = table["indices"][0]
    second = table["indices"][1] if len(table["indices"]) > 1 else [0.0]
    x = at[table["variables"][0]]
    y = at[table["variables"][1]] if len(table["variables"]) > 1 else 0.0
    return liberty.interpolate(first, second, table["values"], x, y)


# direct searches

def search_processes(kit, cell, corner, header, build, stage_settings, relative_resolution, points, addresses):
    """The plan's own constraint and pulse searches at each judged point, at a finer resolution and largest time
    step.

    The plan is given a constraint grid of the one point, so every search is its own seed, searched over its
    whole interval after a deck that checks both ends."""
    fine = {**stage_settings, "resolution": stage_settings["resolution"] / relative_resolution}
    processes, entries = {}, {}
    for point, (constrained, related) in points.items():
        head = {**header, "constraint": (header["constraint"][0], [[constrained], [related]])}
        stage = characterize.Stage(kit, cell, corner, head, build)
        plan = characterize.plan_class(cell)(cell, head)
        # at the stage's 10 ps step the hold of sg13g2_dfrbp_1 at low_1p08V_m40C, (0.25, 0.8) ns, read 16.7 ps,
        # and 18.8 to 18.9 ps at 2.5, 2 and 1 ps
        plan.search_step = stage_settings["search_step"] / relative_resolution
        made = plan.processes(stage, fine)
        for address, process, keys in plan.proof_entries():
            if addresses is not None and address not in addresses:
                continue
            if process not in made:
                raise ProofError(f"{cell.name}: the plan has no search process {process}")
            entries.setdefault(address, {})[point] = (process, keys)
            processes[f"{cell.name}: {point}: {process}"] = made[process]
    return processes, entries, fine["resolution"]


def judge_searches(library, cell, entries, finished, points, bounds):
    rows = []
    for address, by_point in entries.items():
        table = written_table(library, cell, address)
        for point, (process, keys) in by_point.items():
            tables = finished[f"{cell}: {point}: {process}"]["tables"]
            values = [value for key in keys for row in tables[key] for value in row]
            if not values:
                raise ProofError(f"{table['what']}: the search at {point} gave no value")
            constrained, related = points[point]
            check_off_grid(table, {CONSTRAINED: constrained, RELATED: related})
            row = {"cell": cell, "pin": address[0], "related_pin": address[1], "timing_type": address[2],
                   "table": address[3], "point": point, "constrained": round(constrained, 6),
                   "searches": len(values),
                   **judge(lookup(table, {CONSTRAINED: constrained, RELATED: related}), max(values), bounds["bound"],
                           bounds["floor"])}
            if RELATED in table["variables"]:
                row["related"] = round(related, 6)
            rows.append(row)
    return rows


# second runs of capacitance, leakage and power

@functools.cache
def measurement_version():
    functions = (read_plots, vector, swept_capacitance, measure_sweep, measure_settled)
    # the sweep's charge is the inverter check's own
    return spice.digest(*(inspect.getsource(function) for function in functions))


def read_plots(raw_path, count):
    plots = raw.read(raw_path)
    if len(plots) != count:
        raise MeasurementError(f"{len(plots)} plots where {count} were expected")
    return plots


def vector(data, name):
    if name not in data:
        raise MeasurementError(f"the run saved no {name}")
    return data[name]


def measure_sweep(raw_path, task):
    """Capacitance of the pin over the sweep, and whether the outputs kept the state's levels at both ends."""
    levels = task["levels"]
    plots = read_plots(raw_path, len(levels) + 2)
    capacitance = []
    for level, plot in zip(levels, plots):
        frequency = vector(plot.data, "frequency")
        if frequency.size != 1 or abs(frequency[0].real / task["frequency"] - 1) > 1e-6:
            raise MeasurementError(f"the plot at {level:g} V is not one AC point at {task['frequency']:g} Hz")
        current = vector(plot.data, f"i(v{task['pin']})")[0]
        capacitance.append(-current.imag / (2 * math.pi * frequency[0].real) * 1e12)
    vdd = task["vdd"]
    kept = True
    for plot in plots[len(levels):]:
        for output, level in task["outputs"].items():
            value = float(numpy.real(vector(plot.data, f"v({output})")[0]))
            kept = kept and abs(value - level * vdd) <= 0.1 * vdd
    return {"values": numpy.array([[swept_capacitance(levels, capacitance, vdd), 1.0 if kept else 0.0,
                                    max(capacitance)]])}


def sweep_task(stage, plan, pin, info, voltages):
    cell, corner = stage.cell, stage.corner
    vdd = corner.vdd
    count = round(vdd / SWEEP_STEP)
    levels = [vdd * k / count for k in range(count + 1)]
    steps = []
    for level in levels:
        steps += [f"alter v{pin} dc={characterize.number(level)}",
                  f"ac lin 1 {characterize.number(FREQUENCY)} {characterize.number(FREQUENCY)}", "write out.raw",
                  "destroy all"]
    for level in (0.0, vdd):
        steps += [f"alter v{pin} dc={characterize.number(level)}", "op", "write out.raw", "destroy all"]
    others = {name: level for name, level in info["inputs"].items() if name != pin}
    held = characterize.held_nodes(voltages, vdd)
    state = " ".join(f"{name.upper()}={level}" for name, level in {**others, **info["levels"]}.items())
    text = characterize.deck_template("cell_admittance_state.sp").format(
        title=f"{cell.name} {corner.name} admittance of {pin.upper()} with {state}", section=corner.section,
        temperature=characterize.number(corner.temperature), subcircuit=cell.subcircuit.strip(),
        vdd=characterize.number(vdd), pin=pin,
        sources="\n".join(f"v{name} {name} 0 dc {characterize.number(level * vdd)}" for name, level in others.items()),
        connections=" ".join(port.lower() for port in cell.ports), cell=cell.name,
        nodeset=" ".join(f"v({node})={value:.6f}" for node, value in held.items()),
        outputs=" ".join(f"v({output})" for output in info["levels"]), steps="\n".join(steps))
    key = spice.digest(text, stage.version, measurement_version())
    return {"key": key, "deck": text, "label": f"{cell.name} {corner.name} admittance of {pin.upper()} with {state}",
            "cache": str(stage.cache / f"{key}.npz"), "kind": "sweep", "measure": (__name__, "measure_sweep"),
            "points": [{"info": {"label": state}}], "levels": levels, "pin": pin, "outputs": info["levels"],
            "frequency": FREQUENCY, "vdd": vdd, "state": state}


def state_voltages(stage, plan):
    """Every net of the cell in each leakage state, from the transient that sets it, as the leakage stage does."""
    points = [plan.leakage(state) for state in plan.leakage_states()]
    nodes = list(plan.outputs) + [f"xcell.{net}" for net in stage.cell.internal_nets]
    (result,) = yield [stage.task("states", "state", points, saves=[f"v({node})" for node in nodes], nodes=nodes)]
    return [(point["info"], dict(zip(nodes, row))) for point, row in zip(points, result["values"])]


def capacitance_process(stage, plan, pins=None):
    """The swept capacitance of each input in each state of the other pins and the stored level."""
    states = yield from state_voltages(stage, plan)
    tasks = []
    for pin in stage.cell.inputs:
        if pins is not None and pin not in pins:
            continue
        seen = set()
        for info, voltages in states:
            node = pin.lower()
            key = tuple(sorted((name, level) for name, level in {**info["inputs"], **info["levels"]}.items()
                               if name != node))
            if key not in seen:
                seen.add(key)
                tasks.append((pin, sweep_task(stage, plan, node, info, voltages)))
    results = yield [task for _, task in tasks]
    measured = measured_states(plan)
    return [{"pin": pin, "state": task["state"], "value": float(result["values"][0][0]),
             "kept": bool(result["values"][0][1]), "peak": float(result["values"][0][2]),
             "measured": pin in measured and levels_of(task["state"].replace(" ", "&"), "=") == measured[pin]}
            for (pin, task), result in zip(tasks, results)]


def levels_of(text, assign=None):
    """Pin levels of a condition (!CLK&D) or of a state (CLK=0&D=1)."""
    levels = {}
    for term in text.split("&"):
        if assign:
            name, _, level = term.partition(assign)
            levels[name.strip().upper()] = int(level)
        else:
            term = term.strip()
            levels[term.lstrip("!").upper()] = 0 if term.startswith("!") else 1
    return levels


def measured_states(plan):
    """The state of each pin in which the characterisation measured its capacitance: the first condition of its
    own power group."""
    found = {}
    for pin, when, _ in plan.proof_inputs():
        found.setdefault(pin, levels_of(when))
    return found


def measure_settled(raw_path, task):
    """Power that every source delivers at the end of the window and at its middle, in pW."""
    vdd = task["vdd"]
    rows = []
    for number_, (plot, point) in enumerate(zip(read_plots(raw_path, len(task["points"])), task["points"])):
        data, info = plot.data, point["info"]
        try:
            characterize.check_levels(data, info, vdd)
            time_axis = vector(data, "time")
            stop = time_axis[-1]
            power = -vdd * vector(data, "i(vvdd)")
            for pin, level in info["inputs"].items():
                power = power - level * vdd * vector(data, f"i(v{pin})")
            rows.append([float(power[-1]) * 1e12, characterize.level_at(time_axis, power, 0.5 * stop) * 1e12])
        except MeasurementError as error:
            raise MeasurementError(f"point {number_} ({info['label']}): {error}") from error
    return {"values": numpy.array(rows, dtype=float)}


def settled(end, middle):
    return bool(abs(end - middle) <= SETTLED * abs(end))


def leakage_process(stage, plan, wanted=None):
    """Each state held by a transient over windows of 1 us up to 1 ms, until its supply power has settled."""
    states = [state for state in plan.leakage_states()
              if wanted is None or plan.leakage(state)["info"]["when"] in wanted]
    pending, found = list(range(len(states))), {}
    for window in WINDOWS:
        points = []
        for k in pending:
            point = plan.leakage(states[k])
            points.append({**point, "stop": window, "step": window / 2000, "info": {**point["info"], "stop": window}})
        saves = sorted({f"i(v{pin})" for point in points for pin in point["info"]["inputs"]})
        (result,) = yield [stage.task(f"leakage settled over {window:g} ns", "settled", points, saves=saves,
                                      measure=(__name__, "measure_settled"), version=measurement_version())]
        still = []
        for k, point, (end, middle) in zip(pending, points, result["values"]):
            found[k] = {"when": point["info"]["when"], "value": float(end), "middle": float(middle), "window": window,
                        "settled": settled(end, middle)}
            if not found[k]["settled"]:
                still.append(k)
        pending = still
        if not pending:
            break
    return [found[k] for k in range(len(states))]


def power_process(stage, plan, slew, load, passive_slew, arcs=None, inputs=None):
    """One direct transient of the arcs that carry LVF at (slew, load), one of each other arc in each of its side
    states, and one of each passive input at a slew."""
    found = {"arcs": None, "side_arcs": [], "inputs": []}
    tasks = []
    if arcs is None or arcs:
        tasks.append(stage.task(f"power at {slew:g} ns, {load:g} pF", "edges", [plan.lvf_point(slew, load)]))
    sides = [entry for entry in plan.proof_power_arcs()
             if arcs is None or any((pin, entry[0], table) in arcs for pin, table, _ in entry[3])]
    for related, builder, states, _ in sides:
        tasks += [stage.task(f"{related} arc power at {slew:g} ns, {load:g} pF"
                             + ("" if state is None else f" from {characterize.state_label(state)}"), "edges",
                             [builder(state, slew, load)]) for state in states]
    chosen = [entry for entry in plan.proof_inputs() if inputs is None or entry[:2] in inputs]
    tasks += [stage.task(f"{pin} alone at {passive_slew:g} ns for power", "input", [builder(passive_slew)])
              for pin, when, builder in chosen]
    results = yield tasks
    if arcs is None or arcs:
        found["arcs"] = [float(value) for value in results.pop(0)["values"][0]]
    for related, _, states, tables in sides:
        rows = [[float(value) for value in results.pop(0)["values"][0]] for _ in states]
        found["side_arcs"].append({"related_pin": related, "tables": tables, "rows": rows,
                                   "states": [None if state is None else characterize.state_label(state)
                                              for state in states]})
    for (pin, when, _), result in zip(chosen, results):
        row = result["values"][0]
        found["inputs"].append({"pin": pin, "when": when, "rise_power": float(row[1]), "fall_power": float(row[3]),
                                "rise_charge": float(row[0]), "fall_charge": float(row[2])})
    return found


# judging the second runs

# kinds whose miss fails the proof; the capacitance of a pin in the states it was not measured in is a spread
GATING = ("constraint", "pulse width", "capacitance", "leakage", "power")

def on_grid(axis, value):
    return any(abs(value - index) <= 1e-9 * max(1.0, abs(index)) for index in axis)


def check_off_grid(table, at):
    for variable, axis in zip(table["variables"], table["indices"]):
        if len(axis) > 1 and on_grid(axis, at[variable]):
            raise ProofError(f"{table['what']}: the judged {variable} {at[variable]:g} is an index of the table")


def judge_capacitance(library, cell, sweeps, bounds):
    """Each pin's rise and fall capacitance against the sweep in the state that the characterisation measured it
    in (kind capacitance), and against every other state that keeps the outputs (kind capacitance state). A pin
    with no such state (an inverter's input) is judged in every state, with its output switching. One Liberty
    capacitance cannot follow a pin whose load moves with the state, so the other states are a spread that is
    reported and listed, and only the measured state gates."""
    rows = []
    scale = library["scales"]["capacitance"]
    pins = {}
    for sweep in sweeps:
        pins.setdefault(sweep["pin"], []).append(sweep)
    for pin, found in pins.items():
        what = f"{library['path']}: {cell} pin {pin}"
        group = pin_group(library, cell, pin, what)
        kept = [sweep for sweep in found if sweep["kept"]]
        # the characterisation's own transient showed the outputs held in the measured state, where an operating
        # point without that history may land on the other level of a latch
        gating = [sweep for sweep in found if sweep["measured"]] if kept else found
        if not gating:
            raise ProofError(f"{what}: no sweep in the state that the characterisation measured the pin in")
        judged = gating + [sweep for sweep in kept if not any(sweep is other for other in gating)]
        for attribute in ("rise_capacitance", "fall_capacitance"):
            written = written_number(group, attribute, scale, what)
            for sweep in judged:
                kind = "capacitance" if any(sweep is other for other in gating) else "capacitance state"
                rows.append({"cell": cell, "kind": kind, "pin": pin, "table": attribute,
                             "state": sweep["state"], "switching": not sweep["kept"],
                             **judge(written, sweep["value"], bounds["bound"], 0.0)})
    return rows


def judge_leakage(library, cell, states, bounds):
    rows = []
    written, whole = written_leakage(library, cell)
    for state in states:
        if state["when"] not in written:
            raise ProofError(f"{library['path']}: {cell} has no leakage_power when {state['when']}")
        row = {"cell": cell, "kind": "leakage", "pin": "", "table": "leakage_power", "state": state["when"],
               "window": state["window"], "settled": state["settled"],
               **judge(written[state["when"]], state["value"], bounds["bound"], 0.0)}
        # a state still drifting at the end of the longest window proves nothing
        row["passed"] = row["passed"] and state["settled"]
        rows.append(row)
    if states and {state["when"] for state in states} == set(written):
        mean = sum(state["value"] for state in states) / len(states)
        rows.append({"cell": cell, "kind": "leakage", "pin": "", "table": "cell_leakage_power", "state": "mean",
                     "settled": all(state["settled"] for state in states),
                     **judge(whole, mean, bounds["bound"], 0.0)})
        rows[-1]["passed"] = rows[-1]["passed"] and rows[-1]["settled"]
    return rows


def judge_power(library, cell, plan, found, slew, load, passive_slew, bounds, arcs=None):
    rows = []
    at = {POWER_AXES[0]: slew, POWER_AXES[1]: load}
    if found["arcs"] is not None:
        for (related, pin, name), column in plan.lvf_columns().items():
            if name not in ("cell_rise", "cell_fall"):
                continue
            table_name = name.replace("cell_", "") + "_power"
            if arcs is not None and (pin, related, table_name) not in arcs:
                continue
            table = power_table(library, cell, pin, related, table_name)
            check_off_grid(table, at)
            rows.append({"cell": cell, "kind": "power", "pin": pin, "related_pin": related, "table": table_name,
                         "slew": round(slew, 6), "load": round(load, 6),
                         **judge(lookup(table, at), found["arcs"][column + 2], bounds["bound"], 0.0)})
    for arc in found.get("side_arcs", []):
        for pin, table_name, column in arc["tables"]:
            if arcs is not None and (pin, arc["related_pin"], table_name) not in arcs:
                continue
            table = power_table(library, cell, pin, arc["related_pin"], table_name)
            check_off_grid(table, at)
            # the written table holds the side state of the longest delay, and so does the direct run
            slowest = max(range(len(arc["rows"])), key=lambda k: arc["rows"][k][column])
            rows.append({"cell": cell, "kind": "power", "pin": pin, "related_pin": arc["related_pin"],
                         "table": table_name, "slew": round(slew, 6), "load": round(load, 6),
                         "side_state": arc["states"][slowest],
                         **judge(lookup(table, at), arc["rows"][slowest][column + 2], bounds["bound"], 0.0)})
    for entry in found["inputs"]:
        for name in ("rise_power", "fall_power"):
            table = power_table(library, cell, entry["pin"], None, name, when=entry["when"])
            check_off_grid(table, {POWER_AXES[0]: passive_slew})
            rows.append({"cell": cell, "kind": "power", "pin": entry["pin"], "state": entry["when"], "table": name,
                         "slew": round(passive_slew, 6),
                         **judge(lookup(table, {POWER_AXES[0]: passive_slew}), entry[name], bounds["bound"], 0.0)})
    return rows


def library_paths(config, profile_name, build, corner, cells):
    fragments = config["profile"][profile_name].get("fragments")
    if fragments:
        return {cell: Path(fragments) / corner / f"{cell}.lib" for cell in cells}
    path = Path(build) / "lib" / profile_name / f"{corner}.lib"
    return dict.fromkeys(cells, path)


def kind_of(process):
    part = process.split(": ")[-1]
    if part in ("capacitance", "leakage", "power"):
        return part
    return "pulse width" if part.startswith("pulse") else "constraint"


def run(config, kit, profile_name, build, jobs, chosen_cells=None, chosen_corners=None):
    stage_settings = dict(configuration.characterize_settings(config))
    stage_settings["search_step"] = configuration.search_step(config, profile_name, characterize.SEARCH_STEP)
    bounds = settings(config)
    stage_settings.update(proof_bound=bounds["bound"], proof_floor=bounds["floor"])
    chosen = selection(config, profile_name)
    cell_names, corners, _ = configuration.profile_selection(config, profile_name, chosen_cells, chosen_corners)
    build = Path(build)
    cells = {name: characterize.find_cell(kit, stage_settings, name) for name in cell_names}
    results = []
    for corner in corners:
        kit.check_section(corner.section)
        header = characterize.read_header(kit.root / stage_settings["liberty"].format(header=corner.header))
        _, (constrained, related) = header["constraint"]
        _, (slews, loads) = header["delay"]
        _, (passive,) = header["passive"]
        points = judged_points(constrained, related, chosen["points"])
        slew = point_on(slews, POWER_POINT[0], "delay slews")
        load = point_on(loads, POWER_POINT[1], "delay loads")
        passive_slew = point_on(passive, POWER_POINT[0], "passive slews")
        paths = library_paths(config, profile_name, build, corner.name, cell_names)
        libraries = {path: open_library(path) for path in set(paths.values())}
        processes, entries, plans, cell_points = {}, {}, {}, {}
        cases = [case for case in chosen["cases"] if case["corner"] == corner.name and case["cell"] in cells]
        for name, cell in cells.items():
            made, entries[name], resolution = search_processes(kit, cell, corner, header, build, stage_settings,
                                                               bounds["refine"], points, chosen["tables"])
            processes.update(made)
            cell_points[name] = dict(points)
            stage = characterize.Stage(kit, cell, corner, header, build)
            plan = plans[name] = characterize.plan_class(cell)(cell, header)
            for case in cases:
                if case["cell"] != name:
                    continue
                if len(case["table"]) == 4:
                    point = {case_name(case): case["point"]}
                    made, found, _ = search_processes(kit, cell, corner, header, build, stage_settings,
                                                      bounds["refine"], point, [case["table"]])
                    if not found:
                        raise ProofError(f"{name}: case {case['table']} names no constraint or pulse-width table "
                                         f"of the plan")
                    processes.update(made)
                    cell_points[name].update(point)
                    for address, by_point in found.items():
                        entries[name].setdefault(address, {}).update(by_point)
                else:
                    processes[f"{name}: {case_name(case)}: power"] = power_process(
                        stage, plan, *case["point"], passive_slew, [case["table"]], [])
            if chosen["capacitance"] is None or any(pin in cell.inputs for pin in chosen["capacitance"]):
                processes[f"{name}: capacitance"] = capacitance_process(stage, plan, chosen["capacitance"])
            if chosen["leakage"] is None or chosen["leakage"]:
                processes[f"{name}: leakage"] = leakage_process(stage, plan, chosen["leakage"])
            if chosen["power"] != [] or chosen["inputs"] != []:
                processes[f"{name}: power"] = power_process(stage, plan, slew, load, passive_slew, chosen["power"],
                                                            chosen["inputs"])
        load_before = os.getloadavg()[0]
        started = time.monotonic()
        finished, cost = characterize.drive(processes, kit, build / "work" / "proof", jobs)
        load_after = os.getloadavg()[0]
        rows = []
        for name in cells:
            library = libraries[paths[name]]
            rows += [{"kind": "constraint" if row["timing_type"] != "min_pulse_width" else "pulse width", **row}
                     for row in judge_searches(library, name, entries[name], finished, cell_points[name], bounds)]
            if f"{name}: capacitance" in finished:
                rows += judge_capacitance(library, name, finished[f"{name}: capacitance"], bounds)
            if f"{name}: leakage" in finished:
                rows += judge_leakage(library, name, finished[f"{name}: leakage"], bounds)
            if f"{name}: power" in finished:
                rows += judge_power(library, name, plans[name], finished[f"{name}: power"], slew, load,
                                    passive_slew, bounds, chosen["power"])
            for case in cases:
                if case["cell"] == name and len(case["table"]) == 3:
                    found = judge_power(library, name, plans[name], finished[f"{name}: {case_name(case)}: power"],
                                        *case["point"], passive_slew, bounds, [case["table"]])
                    if not found:
                        raise ProofError(f"{name}: case {case['table']} names no power table of an arc")
                    rows += [{**row, "point": case_name(case)} for row in found]
        each, simulated = {}, {}
        for process, entry in cost["processes"].items():
            cell = process.split(": ")[0]
            kind = kind_of(process)
            each.setdefault(cell, {}).setdefault(kind, 0.0)
            each[cell][kind] = round(each[cell][kind] + entry["core_seconds"], 1)
            simulated[cell] = round(simulated.get(cell, 0.0) + entry["simulated_core_seconds"], 1)
        result = {"profile": profile_name, "corner": corner.name, "cells": cell_names,
                  "libraries": {name: str(path) for name, path in paths.items()},
                  "points": {name: [round(value, 6) for value in point] for name, point in points.items()},
                  "cases": [{**case, "table": list(case["table"]), "point": list(case["point"])} for case in cases],
                  "power_point": [round(slew, 6), round(load, 6), round(passive_slew, 6)],
                  "bound": bounds["bound"], "floor": bounds["floor"], "resolution": resolution,
                  "stage_resolution": stage_settings["resolution"], "comparisons": rows,
                  "passed": bool(rows) and all(row["passed"] for row in rows if row["kind"] in GATING),
                  "cost": {"core_seconds": round(cost["core_seconds"], 1),
                           "simulated_core_seconds": round(cost["simulated_core_seconds"], 1),
                           "decks": cost["decks"], "simulated": cost["simulated"], "cells": each,
                           "cells_simulated": simulated,
                           "wall_seconds": round(time.monotonic() - started, 1), "jobs": jobs,
                           "load": [round(load_before, 2), round(load_after, 2)]},
                  "ngspice": spice.version(), "kit": kit.name}
        spice.write_atomic(build / "proof" / profile_name / f"{corner.name}.json", json.dumps(result, indent=1))
        results.append(result)
    return results


# summary

def describe(row):
    where = row.get("point") or row.get("state") or ""
    arc = f"{row['related_pin']}->{row['pin']}" if row.get("related_pin") else row["pin"]
    name = " ".join(part for part in (row["cell"], arc, row.get("timing_type", ""), row["table"], where) if part)
    if row["kind"] in ("constraint", "pulse width"):
        values = (f"written {row['written'] * 1e3:.1f} ps, direct {row['reference'] * 1e3:.1f} ps, "
                  f"{row['difference'] * 1e3:+.1f} ps against {row['bound'] * 1e3:.1f} ps")
    elif row["reference"]:
        values = (f"written {row['written']:.5g}, direct {row['reference']:.5g}, "
                  f"{row['difference'] / row['reference']:+.2%} against {row['bound'] / abs(row['reference']):.0%}")
    else:
        values = f"written {row['written']:.5g}, direct 0"
    return f"{name}: {values}" + ("" if row.get("settled", True) else ", not settled")


def failures(result):
    return [describe(row) for row in result["comparisons"] if not row["passed"] and row["kind"] in GATING]


def spread(result):
    return [describe(row) for row in result["comparisons"] if not row["passed"] and row["kind"] not in GATING]


def summary(result):
    rows = [row for row in result["comparisons"] if row["kind"] in GATING]
    missed = sum(not row["passed"] for row in rows)
    text = f"proof: {result['corner']}: {len(rows) - missed} of {len(rows)} figures within their bound"
    if rows:
        text += f"; nearest its bound or furthest past it: {describe(worst(rows))}"
    others = [row for row in result["comparisons"] if row["kind"] not in GATING]
    if others:
        text += (f"; capacitance in the states it was not measured in: {sum(row['passed'] for row in others)} of "
                 f"{len(others)} within {result['bound']:.0%}")
    cost = result["cost"]
    return text + (f"; {cost['core_seconds']:.0f} core-s on {cost['jobs']} jobs at a load average of "
                   f"{cost['load'][0]:.1f} to {cost['load'][1]:.1f}")


# committed figures and report of a fragmented profile

KINDS = ("constraint", "pulse width", "capacitance", "capacitance state", "leakage", "power")


def address_of(row):
    """What the assembled library leaves out for a comparison that missed, or None where nothing can go."""
    if row["kind"] in ("constraint", "pulse width"):
        return {"group": "timing", "pin": row["pin"], "related_pin": row["related_pin"],
                "timing_type": row["timing_type"], "table": row["table"]}
    if row["kind"] == "power":
        address = {"group": "internal_power", "pin": row["pin"], "table": row["table"]}
        address.update({"related_pin": row["related_pin"]} if row.get("related_pin") else {"when": row["state"]})
        return address
    if row["kind"] == "leakage" and row["table"] == "leakage_power":
        return {"group": "leakage_power", "when": row["state"]}
    return None


def cell_figures(result, cell, source):
    rows = [row for row in result["comparisons"] if row["cell"] == cell]
    counts, worst_rows = {}, {}
    for kind in KINDS:
        judged = [row for row in rows if row["kind"] == kind]
        if judged:
            counts[kind] = {"judged": len(judged), "passed": sum(row["passed"] for row in judged)}
            worst_rows[kind] = worst(judged)
    left, kept, spread_rows = [], [], []
    for row in rows:
        if row["passed"]:
            continue
        if row["kind"] not in GATING:
            spread_rows.append({"pin": row["pin"], "table": row["table"], "state": row["state"],
                                "figure": describe(row)})
            continue
        address = address_of(row)
        if address is None:
            kept.append({"kind": row["kind"], "pin": row["pin"], "table": row["table"], "figure": describe(row)})
            continue
        # one table goes once, however many of its points missed
        same = next((entry for entry in left if entry["address"] == address), None)
        if same is None:
            left.append({"address": address, "figures": [describe(row)]})
        else:
            same["figures"].append(describe(row))
    cost = result["cost"]
    return {"generated": f"by vemta proof (vemta/proof.py) from the direct runs of the {result['profile']} profile in "
                         f"{source}",
            "cell": cell, "corner": result["corner"], "profile": result["profile"], "library": result["libraries"][cell],
            "bound": result["bound"], "floor": result["floor"], "resolution": result["resolution"],
            "stage_resolution": result["stage_resolution"], "points": result["points"],
            "power_point": result["power_point"],
            "cases": [case for case in result.get("cases", []) if case["cell"] == cell],
            "counts": counts, "worst": worst_rows, "left_out": left,
            "kept": kept, "spread": spread_rows, "cost": cost["cells"].get(cell, {}),
            "simulated": cost.get("cells_simulated", {}).get(cell, 0.0), "jobs": cost["jobs"], "load": cost["load"]}


def read_figures(folder):
    found = {}
    for path in sorted(Path(folder).glob("*.proof.json")):
        try:
            figures = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ProofError(f"{path}: cannot be read ({error})") from error
        missing = [key for key in ("cell", "corner", "counts", "worst", "left_out", "kept", "spread", "cost")
                   if key not in figures]
        if missing:
            raise ProofError(f"{path}: no {', '.join(missing)}")
        found[figures["cell"]] = figures
    return found


def omissions(figures):
    return {cell: [entry["address"] for entry in found["left_out"]] for cell, found in figures.items()}


def report(corner, figures, library):
    lines = [f"# Proof of {library} off the grid", "",
             f"Generated by `vemta proof` (vemta/proof.py) from the figures in the `*.proof.json` files beside the "
             f"fragments of {library}.", ""]
    if not figures:
        raise ProofError(f"{corner}: no proof figures to report")
    first = next(iter(figures.values()))
    points = ", ".join(f"{name} ({values[0]:g} ns, {values[1]:g} ns)" for name, values in first["points"].items())
    lines += [f"Every constraint and pulse-width table of every cell is read back from its fragment and interpolated "
              f"as OpenSTA does, at points that no table holds: {points} (constrained and related transition). Each "
              f"is judged against the cell's own search at that point, with the characterisation's pass criterion and "
              f"a resolution of {first['resolution'] * 1e3:g} ps against the stage's {first['stage_resolution'] * 1e3:g} ps, "
              f"and a largest time step finer by the same factor. "
              f"Each pin capacitance is judged against the charge of its small-signal capacitance over a DC sweep of "
              f"the pin in every state of the other pins that keeps the outputs, each leakage state against the "
              f"supply power at the end of a transient held in that state until it settles, and each internal-power "
              f"table at {first['power_point'][0]:g} ns, {first['power_point'][1]:g} pF (passive tables at "
              f"{first['power_point'][2]:g} ns) against a direct transient there. The bound is "
              f"{first['bound']:.0%} of the direct run's value or {first['floor'] * 1e3:g} ps, whichever is larger; "
              f"capacitance, leakage and power have no floor.", ""]
    cases = [(cell, case) for cell, entry in figures.items() for case in entry.get("cases", [])]
    if cases:
        lines += ["Beside these points, single cases are judged where a direct run outside the proof missed a table "
                  "(vemta.toml, [[profile.full.proof.cases]]):", ""]
        lines += [f"- {cell} {' '.join(case['table'])} at {case['point'][0]:g} ns, {case['point'][1]:g} "
                  f"{'pF' if len(case['table']) == 3 else 'ns'}" for cell, case in cases]
        lines.append("")
    lines += ["| cell | kind | judged | within bound | nearest its bound or furthest past it | share of bound |",
              "|---|---|---|---|---|---|"]
    for cell, entry in figures.items():
        for kind, count in entry["counts"].items():
            row = entry["worst"][kind]
            lines.append(f"| {cell} | {kind} | {count['judged']} | {count['passed']} | {describe(row)} | "
                         f"{row['share']:.2f} |")
    lines.append("")
    left = [(cell, item) for cell, entry in figures.items() for item in entry["left_out"]]
    kept = [(cell, item) for cell, entry in figures.items() for item in entry["kept"]]
    spread_rows = [(cell, item) for cell, entry in figures.items() for item in entry["spread"]]
    if left:
        lines += [f"{len(left)} tables miss their bound and are left out of {library}, each with its measured "
                  f"error at every judged point that missed:", ""]
        lines += [f"- {'; '.join(item['figures'])}" for cell, item in left]
        lines.append("")
    if kept:
        lines += [f"{len(kept)} figures miss their bound and cannot be left out, so they stay in {library} and stand "
                  f"on signoff/pending:", ""]
        lines += [f"- {item['figure']}" for cell, item in kept]
        lines.append("")
    if not left and not kept:
        lines += ["Every judged figure lies within its bound.", ""]
    if spread_rows:
        lines += [f"A Liberty pin holds one capacitance, measured in one state. In {len(spread_rows)} other states "
                  f"that keep the outputs the pin's capacitance lies more than {first['bound']:.0%} from it; they "
                  f"gate nothing and stand on signoff/pending:", ""]
        lines += [f"- {item['figure']}" for cell, item in spread_rows]
        lines.append("")
    lines += ["## Cost", "", "| cell | " + " | ".join(GATING) + " | total |", "|---|" + "---|" * (len(GATING) + 1)]
    for cell, entry in figures.items():
        cost = entry["cost"]
        lines.append(f"| {cell} | " + " | ".join(f"{cost.get(kind, 0):.0f}" for kind in GATING)
                     + f" | {sum(cost.values()):.0f} |")
    # cells of one corner may come from separate runs, each with its own jobs and load
    runs = {}
    for cell, entry in figures.items():
        run = runs.setdefault((entry["jobs"], tuple(entry["load"])), {"cells": [], "fresh": 0.0})
        run["cells"].append(cell)
        run["fresh"] += entry.get("simulated", 0.0)
    total = sum(sum(entry["cost"].values()) for entry in figures.values())
    text = f"Core-seconds as each deck measured them when it ran. Of the {total:.0f} core-s, "
    if len(runs) == 1:
        ((jobs, load), run), = runs.items()
        text += (f"{run['fresh']:.0f} ran in the last run, on {jobs} jobs at a load average of {load[0]:.1f} to "
                 f"{load[1]:.1f}, counting the run's own simulations, and the rest came from the cache of earlier "
                 f"runs, at the loads that those saw.")
    else:
        text += ("the last run of each cell ran these: " + "; ".join(
            f"{run['fresh']:.0f} in the run of {', '.join(run['cells'])}, on {jobs} jobs at a load average of "
            f"{load[0]:.1f} to {load[1]:.1f}, counting the run's own simulations"
            for (jobs, load), run in sorted(runs.items()))
            + ". The rest came from the cache of earlier runs, at the loads that those saw.")
    lines += ["", text, ""]
    return "\n".join(lines)
