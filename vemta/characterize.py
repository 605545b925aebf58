import functools
import importlib
import inspect
import json
import os
import re
import sys
import time
from importlib import resources
from pathlib import Path

import numpy

from vemta import cells, config as configuration, liberty, measure, raw, spice
from vemta.measure import MeasurementError, NoCrossing
from vemta.search import AtLowEnd, SecantSearch

# edge times and ramps are in ns, loads in pF, energies in pJ, leakage in pW

# ramp of the edges that only set up a state
FAST = 0.02
# an output and the supply current settle within this time after the input edge ends, plus the per-pF term
SETTLE = 1.2
SETTLE_PER_PF = 30.0
# clock low time that lets the master take D before the next measured edge; a delay measured 0.6 ns after
# a state change still moved by 1 ps, which shifts a 10 % push-out boundary by 3 ps
CLOCK_LOW = 1.0
# the first clock edge comes this long after the reset is released, and measured edges start at START
PREPARE = 0.5
START = 3.0
# rounds of grid refinement between the shipped indices
REFINE_DEPTH = 3
CONSTRAINT_DEPTH = 2
# search windows run on after the test edge until the output has settled
SEARCH_TAIL = 1.2
SEARCH_AFTER_CLOCK = 1.1
SEARCH_AFTER_DATA = 0.5
# with this largest step sg13g2_dfrbpq_2's hold delay jittered by 0.2 ps from one offset to the next, which at a
# slope of 0.23 ps a picosecond near the 10 % push-out moved its hold by 2 ps; 0.01 ns left it smooth
SEARCH_STEP = 0.02
# search intervals reach this far beyond half the mean ramp on either side
SEARCH_EARLY = 0.4
SEARCH_LATE = 0.8
PULSE_LONGEST = 1.5
INPUT_HOLD = 5.0
# an energy window starts and ends on a quiet supply: over QUIET_SPAN before each end the supply current strays
# from its level at that end by no more than QUIET_SHARE of the window's energy, or QUIET_FLOOR (J)
QUIET_SPAN = 0.5
QUIET_SHARE = 0.005
QUIET_FLOOR = 1e-18


class HeaderError(Exception):
    pass


# shipped Liberty header

def read_header(path):
    path = Path(path)
    try:
        text = liberty.header_text(path)
    except liberty.LibertyError as error:
        raise HeaderError(str(error)) from error
    return parse_header(text, path.name)


def parse_header(head, name="header"):
    """Thresholds, slew derate and the delay, constraint and passive-power grids of a shipped header."""
    try:
        library = liberty.parse_header(head, name)
        liberty.check_header(library, name)
        scales = {unit: liberty.unit_scale(library, unit)
                  for unit in ("time_unit", "capacitive_load_unit", "leakage_power_unit")}
        thresholds = {key: liberty.numbers(library.simple(attribute), f"{name}: {attribute}")[0]
                      for key, attribute in liberty.THRESHOLDS.items()}
        derate = library.simple("slew_derate_from_library")
        derate = 1.0 if derate is None else liberty.numbers(derate, f"{name}: slew_derate_from_library")[0]
        templates = [(group.kind, group.names[0], liberty.template_axes(group, name))
                     for kind in ("lu_table_template", "power_lut_template") for group in library.groups(kind)]
    except liberty.LibertyError as error:
        raise HeaderError(str(error)) from error
    for edge in ("rise", "fall"):
        if not thresholds[f"slew_lower_{edge}"] < thresholds[f"slew_upper_{edge}"]:
            raise HeaderError(f"{name}: slew thresholds of {edge} are not in order")
    # the decks and the JSON are written in ns, pF and pW
    for unit, wanted in (("time_unit", 1e-9), ("capacitive_load_unit", 1e-12), ("leakage_power_unit", 1e-12)):
        if abs(scales[unit] / wanted - 1) > 1e-9:
            raise HeaderError(f"{name}: {unit} is not the 1ns, 1pf and 1pW that the characteriser writes")

    def template(variables, kind="lu_table_template"):
        for found_kind, template_name, axes in templates:
            if found_kind == kind and tuple(variable for variable, _ in axes) == variables:
                return template_name, [list(values) for _, values in axes]
        raise HeaderError(f"{name}: no {kind} over {' and '.join(variables)}")

    return {"thresholds": thresholds, "derate": derate, "delay": template(liberty.DELAY),
            "constraint": template(liberty.CONSTRAINT), "passive": template(liberty.INPUT_POWER, "power_lut_template"),
            "library": library.names[0]}


# stimulus and deck text

def ramp(slew, thresholds, derate, edge="rise"):
    swing = (thresholds[f"slew_upper_{edge}"] - thresholds[f"slew_lower_{edge}"]) / 100.0
    return slew * derate / swing


def settle(load):
    return SETTLE + QUIET_SPAN + SETTLE_PER_PF * load


# gear integration with a tight truncation error limit (trtol 0.15) sets the step on the edges; against a
# 1 ps fixed step it kept delays within 0.5 ps and slews within 0.4 ps or 0.2 %, with this largest step.
# Trapezoidal integration leaves a drifting supply current of tens of nA once the cell is quiet, so every
# deck that integrates the supply uses gear. The searches only decide pass or fail and keep the cheaper
# trapezoidal rule with a fixed largest step.
ARC_STEP = 0.04
ACCURATE = ".option method=gear trtol=0.15 chgtol=1e-16"


def waveform(pin, edges, vdd):
    levels, times = edges
    if not times:
        return f"dc {{{pin}_l0*{vdd}}}"
    words = [f"0 {{{pin}_l0*{vdd}}}"]
    for k in range(len(times)):
        words.append(f"{{{pin}_t{k}*1e-9}} {{{pin}_l{k}*{vdd}}}")
        words.append(f"{{({pin}_t{k}+{pin}_r{k})*1e-9}} {{{pin}_l{k + 1}*{vdd}}}")
    return "pwl(" + " ".join(words) + ")"


def point_parameters(point):
    values = {}
    for pin, (levels, times) in point["pins"].items():
        if len(levels) != len(times) + 1:
            raise ValueError(f"{pin}: {len(levels)} levels for {len(times)} edges")
        end = 0.0
        for k, (start, length) in enumerate(times):
            if start <= end or length <= 0:
                raise ValueError(f"{pin}: edge {k} at {start:.6g} ns overlaps the one before (ends {end:.6g} ns)")
            values[f"{pin}_t{k}"] = start
            values[f"{pin}_r{k}"] = length
            end = start + length
        if end >= point["stop"]:
            raise ValueError(f"{pin}: last edge ends at {end:.6g} ns, after the window ({point['stop']:.6g} ns)")
        for k, level in enumerate(levels):
            values[f"{pin}_l{k}"] = level
    for pin, load in point.get("loads", {}).items():
        values[f"c_{pin}"] = load
    return values


def number(value):
    return f"{value:.10g}"


@functools.cache
def deck_template(name):
    return resources.files("vemta.decks").joinpath(name).read_text()


def deck_text(cell, corner, title, points, saves, options):
    first = point_parameters(points[0])
    shape = {pin: len(times) for pin, (levels, times) in points[0]["pins"].items()}
    steps = []
    for point in points:
        if {pin: len(times) for pin, (levels, times) in point["pins"].items()} != shape:
            raise ValueError(f"{title}: points of one deck must share their edge count")
        values = point_parameters(point)
        if set(values) != set(first):
            raise ValueError(f"{title}: points of one deck must share their parameters")
        steps += [f"alterparam {name}={number(value)}" for name, value in values.items()]
        steps += ["reset", f"tran {number(point['step'])}n {number(point['stop'])}n", "write out.raw", "destroy all"]

    nodes = {port: port.lower() for port in cell.ports}
    sources = [f"v{pin} {pin} 0 {waveform(pin, edges, corner.vdd)}" for pin, edges in points[0]["pins"].items()]
    loads = [f"c{pin} {pin} 0 {{c_{pin}*1e-12}}" for pin in points[0].get("loads", {})]
    template = deck_template("cell_transient.sp")
    return template.format(
        title=title, section=corner.section, temperature=number(corner.temperature), options=options,
        subcircuit=cell.subcircuit.strip(), parameters=" ".join(f"{name}={number(value)}" for name, value in first.items()),
        vdd=number(corner.vdd), sources="\n".join(sources), connections=" ".join(nodes[port] for port in cell.ports),
        cell=cell.name, loads="\n".join(loads), saves=" ".join(saves), steps="\n".join(steps))


# measurements on one point's plot

def level_at(time, wave, moment):
    return float(numpy.interp(moment, time, wave))


def check_start(time, wave, moment, rising, vdd, what):
    value = level_at(time, wave, moment)
    if (rising and value > 0.1 * vdd) or (not rising and value < 0.9 * vdd):
        raise MeasurementError(f"{what} is at {value:.3g} V when its edge should start, not at the "
                               f"{'low' if rising else 'high'} rail")


def edge_delay(data, edge, fractions, vdd):
    time = data["time"]
    edge_in = "rise" if edge["input_rising"] else "fall"
    edge_out = "rise" if edge["output_rising"] else "fall"
    start, stop = edge["start"], edge["stop"]
    check_start(time, data[f"v({edge['output']})"], start, edge["output_rising"], vdd, edge["output"])
    try:
        moment_in = measure.crossing(time, data[f"v({edge['input']})"], fractions[f"input_{edge_in}"] * vdd,
                                     edge["input_rising"], start, stop)
    except NoCrossing as error:
        raise MeasurementError(f"input {edge['input']}: {error}") from None
    moment_out = measure.crossing(time, data[f"v({edge['output']})"], fractions[f"output_{edge_out}"] * vdd,
                                  edge["output_rising"], start, stop)
    return moment_in, moment_out


def measure_edge(data, edge, fractions, derate, vdd):
    time = data["time"]
    moment_in, moment_out = edge_delay(data, edge, fractions, vdd)
    edge_out = "rise" if edge["output_rising"] else "fall"
    slew = measure.transition(time, data[f"v({edge['output']})"], fractions[f"slew_lower_{edge_out}"] * vdd,
                              fractions[f"slew_upper_{edge_out}"] * vdd, edge["output_rising"], edge["start"],
                              edge["stop"]) / derate
    energy = supply_energy(data, edge["start"], edge["stop"], vdd, moment_out)
    for output, load in edge.get("loads", {}).items():
        wave = data[f"v({output})"]
        charged = level_at(time, wave, edge["stop"]) - level_at(time, wave, edge["start"])
        energy -= load * 1e-12 * vdd * max(charged, 0.0)
    return [(moment_out - moment_in) * 1e9, slew * 1e9, energy * 1e12]


def supply_energy(data, start, stop, vdd, moment):
    """Supply energy over the window less the leakage. The quiet current at the start is the leakage until
    moment, where the state changes, and the quiet current at the end is the leakage after it. An end where the
    supply is not quiet fails the measurement."""
    time, current = data["time"], -data["i(vvdd)"]
    before, after = level_at(time, current, start), level_at(time, current, stop)
    if not start <= moment <= stop:
        raise MeasurementError(f"the state changes at {moment * 1e9:.4g} ns, outside the energy window "
                               f"({start * 1e9:.4g} to {stop * 1e9:.4g} ns)")
    leakage = before * (moment - start) + after * (stop - moment)
    energy = vdd * (measure.integral(time, current, start, stop) - leakage)
    limit = max(QUIET_SHARE * abs(energy), QUIET_FLOOR)
    span = QUIET_SPAN * 1e-9
    for name, end, level in (("start", start, before), ("end", stop, after)):
        stray = vdd * measure.integral(time, numpy.abs(current - level), end - span, end)
        if stray > limit:
            raise MeasurementError(f"the supply is not quiet at the energy window's {name} ({end * 1e9:.4g} ns): "
                                   f"over the {QUIET_SPAN:g} ns before it the current strays from its level by "
                                   f"{stray * 1e15:.3g} fJ, against {limit * 1e15:.3g} fJ")
    return energy


def measure_search(data, edge, fractions, vdd):
    """Whether the output did what the search's test expects, and its delay."""
    time = data["time"]
    output = data[f"v({edge['output']})"]
    final = level_at(time, output, edge["stop"])
    if edge.get("forbid"):
        check_start(time, output, edge["start"], edge["output_rising"], vdd, edge["output"])
        try:
            measure.crossing(time, output, 0.5 * vdd, edge["output_rising"], edge["start"], edge["stop"])
            return [0.0, numpy.nan]
        except NoCrossing:
            held = final < 0.1 * vdd if edge["output_rising"] else final > 0.9 * vdd
            return [1.0 if held else 0.0, numpy.nan]
    try:
        moment_in, moment_out = edge_delay(data, edge, fractions, vdd)
    except NoCrossing:
        return [0.0, numpy.nan]
    settled = final > 0.9 * vdd if edge["output_rising"] else final < 0.1 * vdd
    return [1.0 if settled else 0.0, (moment_out - moment_in) * 1e9]


def measure_input(data, info, vdd):
    time = data["time"]
    values = []
    for name in ("rise", "fall"):
        start, stop = info[name]
        for output in info["outputs"]:
            wave = data[f"v({output})"]
            if numpy.ptp(wave[(time >= start * 1e-9) & (time <= stop * 1e-9)]) > 0.1 * vdd:
                raise MeasurementError(f"output {output} switched while {info['pin']} {name}s alone")
        charge = -measure.integral(time, data[f"i(v{info['pin']})"], start * 1e-9, stop * 1e-9)
        # with the outputs held, the state changes where the pin crosses half the supply
        moment = measure.crossing(time, data[f"v({info['pin']})"], 0.5 * vdd, name == "rise", start * 1e-9,
                                  stop * 1e-9)
        values += [abs(charge) / vdd * 1e12, supply_energy(data, start * 1e-9, stop * 1e-9, vdd, moment) * 1e12]
    return values


def check_levels(data, info, vdd, moment=None):
    for output, level in info["levels"].items():
        wave = data[f"v({output})"]
        value = float(wave[-1]) if moment is None else level_at(data["time"], wave, moment)
        if abs(value - level * vdd) > 0.1 * vdd:
            raise MeasurementError(f"state {info['when']}: {output} is at {value:.3g} V")


def measure_state(data, info, vdd, nodes):
    """Every net of the cell at the end of the transient that set the state."""
    stop = info["stop"] * 1e-9
    check_levels(data, info, vdd, stop)
    return [level_at(data["time"], data[f"v({node})"], stop) for node in nodes]


def measure_leakage(data, info, vdd):
    """Power that every source delivers at the operating point, in pW."""
    check_levels(data, info, vdd)
    power = sum(-level * float(data[f"i({source})"][0]) for source, level in info["sources"].items())
    return [power * 1e12]


def scaled(edge):
    return {**edge, "start": edge["start"] * 1e-9, "stop": edge["stop"] * 1e-9}


def measure_task(raw_path, task):
    plots = raw.read(raw_path)
    points = task["points"]
    if len(plots) != len(points):
        raise MeasurementError(f"{len(plots)} plots for {len(points)} points")
    fractions = {key: value / 100.0 for key, value in task["thresholds"].items()}
    vdd = task["vdd"]
    rows = []
    for number_, (plot, point) in enumerate(zip(plots, points)):
        data = plot.data
        info = point["info"]
        try:
            if task["kind"] == "edges":
                row = []
                for edge in info["edges"]:
                    row += measure_edge(data, scaled(edge), fractions, task["derate"], vdd)
            elif task["kind"] == "search":
                row = measure_search(data, scaled(info["edge"]), fractions, vdd)
            elif task["kind"] == "input":
                row = measure_input(data, info, vdd)
            elif task["kind"] == "state":
                row = measure_state(data, info, vdd, task["nodes"])
            elif task["kind"] == "leakage":
                row = measure_leakage(data, info, vdd)
            else:
                raise MeasurementError(f"unknown measurement {task['kind']}")
        except MeasurementError as error:
            raise MeasurementError(f"point {number_} ({info.get('label', '')}): {error}") from error
        rows.append(row)
    return {"values": numpy.array(rows, dtype=float)}


def measurement_version():
    functions = (measure_task, measure_edge, edge_delay, check_start, supply_energy, measure_search, measure_input,
                 check_levels, measure_state, measure_leakage, level_at, scaled)
    return spice.digest(*(inspect.getsource(function) for function in functions), inspect.getsource(measure),
                        inspect.getsource(raw))


def edge_timing(kind, data_ramp, clock_ramp, offset, after_clock=SEARCH_AFTER_CLOCK):
    """Starts of the clock and data edges of a constraint point, and the end of its window.

    Setup and recovery: offset is how long the data edge's midpoint leads the clock's; hold and removal: how long
    it trails."""
    if kind in ("setup", "recovery"):
        clock_mid = START + max(clock_ramp / 2, offset + data_ramp / 2)
        data_mid = clock_mid - offset
    else:
        clock_mid = START + max(clock_ramp / 2, data_ramp / 2 - offset)
        data_mid = clock_mid + offset
    clock_start = clock_mid - clock_ramp / 2
    data_start = data_mid - data_ramp / 2
    stop = max(clock_mid + after_clock, clock_start + clock_ramp + 0.01, data_start + data_ramp + SEARCH_AFTER_DATA)
    return clock_start, data_start, stop


# searches

def search_interval(flop, edge, constrained, related):
    # half the mean of the two ramps on either side of the midpoints, and a margin beyond
    reach = 0.25 * (flop.ramp(constrained, edge) + flop.ramp(related, "rise"))
    return -reach - SEARCH_EARLY, reach + SEARCH_LATE


def passes(row, reference, pushout, forbid):
    settled, delay = row
    if not settled:
        return False
    if forbid or reference is None:
        return True
    return bool(delay <= (1.0 + pushout) * reference)


def pushout_of(row, reference, forbid):
    """Delay over the reference, less one, or None where the output did not settle or only has to hold."""
    settled, delay = row
    if forbid or reference is None or not settled or not numpy.isfinite(delay):
        return None
    return float(delay / reference - 1.0)


def measure_bracket(raw_path, task):
    rows = measure_task(raw_path, {**task, "kind": "search"})["values"]
    count = len(rows) // 2
    for k in range(count):
        low, high = rows[k], rows[count + k]
        label = task["points"][count + k]["info"]["label"]
        if not passes(high, None, task["pushout"], task["forbid"]):
            raise MeasurementError(f"search not bracketed: the test fails at the high end ({label})")
        reference = None if task["forbid"] else high[1]
        if passes(low, reference, task["pushout"], task["forbid"]) and not task.get("floor"):
            raise MeasurementError(f"search not bracketed: the test passes at the low end "
                                   f"({task['points'][k]['info']['label']})")
    return {"values": rows}


def measure_any(raw_path, task):
    if task["kind"] == "bracket":
        return measure_bracket(raw_path, task)
    return measure_task(raw_path, task)


def measure_planned(raw_path, task):
    # a task may name a plan's own measurement as (module, function). The plan puts that module's source into
    # the task's key, so the shared measurement version and every cached deck stay as they are
    if "measure" in task:
        module, name = task["measure"]
        return getattr(importlib.import_module(module), name)(raw_path, task)
    return measure_any(raw_path, task)


class Stage:
    def __init__(self, kit, cell, corner, header, build):
        self.kit = kit
        self.cell = cell
        self.corner = corner
        self.header = header
        self.cache = Path(build) / "cache" / "characterize"
        self.version = spice.digest(measurement_version(), inspect.getsource(measure_bracket),
                                    inspect.getsource(passes))
        nodes = [f"v({port.lower()})" for port in cell.inputs + cell.outputs]
        self.saves = nodes + ["i(vvdd)"]

    def task(self, name, kind, points, saves=(), **extra):
        saves = list(self.saves) + list(saves)
        if kind == "input":
            saves.append(f"i(v{points[0]['info']['pin']})")
        options = "" if kind in ("search", "bracket") else ACCURATE
        text = deck_text(self.cell, self.corner, f"{self.cell.name} {self.corner.name} {name}", points, saves, options)
        key = spice.digest(text, self.version, json.dumps(extra, sort_keys=True))
        return {"key": key, "deck": text, "label": f"{self.cell.name} {self.corner.name} {name}",
                "cache": str(self.cache / f"{key}.npz"), "kind": kind, "points": points,
                "thresholds": self.header["thresholds"], "derate": self.header["derate"],
                "vdd": self.corner.vdd, **extra}


def simulate_points(stage, name, builder, keys, values, label=None):
    """Simulate the points not yet in values, one deck a state, and store their rows."""
    missing = [key for key in dict.fromkeys(keys) if key not in values]
    if not missing:
        return
    groups = {}
    for key in missing:
        groups.setdefault(key[0], []).append(key)
    label = label or state_label
    tasks = [stage.task(f"{name} {label(state)}".strip(), "edges", [builder(*key) for key in group])
             for state, group in groups.items()]
    results = yield tasks
    for group, result in zip(groups.values(), results):
        for key, row in zip(group, result["values"]):
            values[key] = row


def state_label(state):
    if state is None:
        return ""
    if isinstance(state, str):
        return state
    return "CLK={} D={}".format(*state)


def combine(values, states, slew, load, edges):
    """Per edge, the row of the side state with the longest delay."""
    row = []
    for edge in range(edges):
        candidates = [values[(state, slew, load)][3 * edge:3 * edge + 3] for state in states]
        row += list(max(candidates, key=lambda candidate: candidate[0]))
    return row


def midpoint_misses(left, middle, right, refine, floor):
    """The worst relative miss of linear interpolation at the midpoint over the delays and slews of every edge."""
    worst = 0.0
    flagged = False
    for quantity in range(len(middle)):
        if quantity % 3 == 2:
            continue
        expected = 0.5 * (left[quantity] + right[quantity])
        miss = abs(middle[quantity] - expected)
        relative = miss / abs(middle[quantity])
        worst = max(worst, relative)
        if relative > refine and miss > floor:
            flagged = True
    return flagged, worst


def table_process(stage, name, builder, states, slews, loads, edges, settings, label=None):
    values = {}

    # screening of side states at the grid corners
    if len(states) > 1:
        corners = [(state, slew, load) for state in states for slew in (slews[0], slews[-1])
                   for load in (loads[0], loads[-1])]
        yield from simulate_points(stage, f"{name} screening", builder, corners, values, label)
        chosen = set()
        for slew in (slews[0], slews[-1]):
            for load in (loads[0], loads[-1]):
                for edge in range(edges):
                    delays = {state: values[(state, slew, load)][3 * edge] for state in states}
                    slowest = max(delays.values())
                    chosen |= {state for state, delay in delays.items() if delay >= slowest * (1 - 0.005)}
        states = [state for state in states if state in chosen]

    yield from simulate_points(stage, name, builder,
                               [(state, slew, load) for state in states for slew in slews for load in loads], values,
                               label)

    # probes between the grid points on the first, middle and last row and column; an interval that misses
    # gets its midpoint, and the new halves are probed in turn
    rows = sorted({loads[0], loads[len(loads) // 2], loads[-1]})
    columns = sorted({slews[0], slews[len(slews) // 2], slews[-1]})
    index_1, index_2 = list(slews), list(loads)
    probed = set()
    worst = {"slew": 0.0, "load": 0.0}
    for depth in range(REFINE_DEPTH):
        probes = []
        for axis, axis_values, others in (("slew", index_1, rows), ("load", index_2, columns)):
            for left, right in zip(axis_values, axis_values[1:]):
                if (axis, left, right) not in probed:
                    probed.add((axis, left, right))
                    probes += [(axis, left, right, other) for other in others]
        if not probes:
            break
        points = [(0.5 * (left + right), other) if axis == "slew" else (other, 0.5 * (left + right))
                  for axis, left, right, other in probes]
        yield from simulate_points(stage, f"{name} probes {depth}", builder,
                                   [(state, *point) for state in states for point in points], values, label)
        added = {"slew": set(), "load": set()}
        for (axis, left, right, other), point in zip(probes, points):
            ends = [(left, other), (right, other)] if axis == "slew" else [(other, left), (other, right)]
            flagged, miss = midpoint_misses(combine(values, states, *ends[0], edges),
                                            combine(values, states, *point, edges),
                                            combine(values, states, *ends[1], edges),
                                            settings["refine"], settings["refine_floor"])
            if depth == 0:
                worst[axis] = max(worst[axis], miss)
            if flagged:
                added[axis].add(0.5 * (left + right))
        index_1 = sorted(set(index_1) | added["slew"])
        index_2 = sorted(set(index_2) | added["load"])

    yield from simulate_points(stage, f"{name} added points", builder,
                               [(state, slew, load) for state in states for slew in index_1 for load in index_2], values,
                               label)
    table = numpy.array([[combine(values, states, slew, load, edges) for load in index_2] for slew in index_1])
    return {"index_1": index_1, "index_2": index_2, "table": table, "states": states, "probe_miss": worst,
            "added": {"slew": [round(value, 9) for value in sorted(set(index_1) - set(slews))],
                      "load": [round(value, 9) for value in sorted(set(index_2) - set(loads))]}}


def search_process(stage, name, builder, grid, bracket, settings, forbid=False, seeds=None, coordinates=None,
                   floor=False, predict=None):
    """A search at every grid point, one deck a round holding the probes of the unfinished points.

    With floor, a test that passes at the low end of its interval takes that end as its result. With predict, a
    function of a point's coordinates, and no seeds, every point starts at its prediction.

    The seed points are searched over their whole interval. The others start at the value interpolated
    between the seeds, simulated beside the far end, and search the whole interval from there; its ends are
    checked, in a deck that fails with its log, only where a search ends beside one. Each point's reference is
    the delay at the far end of its own interval."""
    resolution = settings["resolution"]
    pushout = settings["pushout"]
    full = [bracket(*point) for point in grid]
    first = list(range(len(grid))) if seeds is None else list(seeds)
    rest = [k for k in range(len(grid)) if k not in first]
    references = [None] * len(grid)
    searches = {}
    transients = [0] * len(grid)

    def checked(indices, lows, highs, label):
        points = [builder(*grid[k], lows[k]) for k in indices] + [builder(*grid[k], highs[k]) for k in indices]
        extra = {"floor": True} if floor else {}
        (result,) = yield [stage.task(f"{name} {label}", "bracket", points, pushout=pushout, forbid=forbid, **extra)]
        rows = result["values"]
        for n, k in enumerate(indices):
            transients[k] += 2
            if references[k] is None and not forbid:
                references[k] = rows[len(indices) + n][1]
            low_row, high_row = rows[n], rows[len(indices) + n]
            if floor and passes(low_row, references[k], pushout, forbid):
                searches[k] = AtLowEnd(lows[k])
                continue
            searches[k] = SecantSearch(lows[k], highs[k], resolution, pushout, f"{name} {grid[k]}")
            searches[k].bracket(passes(low_row, references[k], pushout, forbid), passes(high_row, None, pushout, forbid),
                                pushout_of(low_row, references[k], forbid),
                                pushout_of(high_row, references[k], forbid))

    rounds = 0
    if first:
        yield from checked(first, {k: full[k][0] for k in first}, {k: full[k][1] for k in first}, "bracket")
        rounds = yield from bisect(stage, name, builder, grid, searches, references, pushout, forbid)

    if rest:
        slopes = dict.fromkeys(rest)
        if first:
            predicted = interpolate({coordinates[k]: searches[k].result for k in first},
                                    [coordinates[k] for k in rest])
            # the seeds' slopes of the log push-out at their limits, interpolated, stand in where a point has
            # only one probe with a push-out
            gradients = {coordinates[k]: searches[k].gradient() for k in first}
            if all(gradient is not None and gradient < 0 for gradient in gradients.values()):
                slopes = dict(zip(rest, interpolate(gradients, [coordinates[k] for k in rest])))
            found = [searches[k].result for k in first]
        else:
            if predict is None:
                raise ValueError(f"{name}: points with neither seeds nor a prediction to start from")
            predicted = [predict(*coordinates[k]) for k in rest]
            found = predicted
        starts = {k: min(max(value, full[k][0] + resolution), full[k][1] - resolution)
                  for k, value in zip(rest, predicted)}
        step = max(0.03, 0.1 * (max(found) - min(found)))

        # every point takes the delay at its own far end as its reference: near a 10 % push-out the delay of
        # sg13g2_dfrbpq_2's hold moved by only 0.23 ps a picosecond of offset, so a reference 1 ps off, shared
        # from another constrained slew, moved the hold by 4 ps
        extra = [] if forbid else list(rest)
        points = [builder(*grid[k], full[k][1]) for k in extra] + [builder(*grid[k], starts[k]) for k in rest]
        (result,) = yield [stage.task(f"{name} start", "search", points)]
        rows = list(result["values"])
        broken = []
        for k in extra:
            row = rows.pop(0)
            transients[k] += 1
            if passes(row, None, pushout, forbid):
                references[k] = row[1]
            else:
                broken.append(k)
        if broken:
            # the far end fails, so the whole interval is checked again in a deck that keeps its log
            yield from checked(broken, {k: full[k][0] for k in broken}, {k: full[k][1] for k in broken},
                               "whole interval")
        # the whole interval is taken as bracketed, and an end that the search ends beside is checked below
        for k, row in zip(rest, rows):
            if k in broken:
                transients[k] += 1
                continue
            searches[k] = SecantSearch(*full[k], resolution, pushout, f"{name} {grid[k]}", slopes[k], step)
            searches[k].bracket(False, True, None, None if forbid else 0.0)
            searches[k].update(starts[k], passes(row, references[k], pushout, forbid),
                               pushout_of(row, references[k], forbid))
        rounds += 1 + (yield from bisect(stage, name, builder, grid, searches, references, pushout, forbid))
        unchecked = [k for k in rest if k not in broken and (searches[k].low == full[k][0]
                                                              or (forbid and searches[k].high == full[k][1]))]
        if unchecked:
            # a deck that fails with its log where the whole interval does not bracket the test
            found = {k: searches[k] for k in unchecked}
            yield from checked(unchecked, {k: full[k][0] for k in unchecked}, {k: full[k][1] for k in unchecked},
                               "interval ends")
            searches.update(found)

    for k, search in searches.items():
        transients[k] += search.probes
    return {"values": [searches[k].result for k in range(len(grid))], "references": references, "rounds": rounds,
            "transients": transients, "secants": [searches[k].secants for k in range(len(grid))]}


def together(generators):
    """Drive processes in step: each round hands over the decks of every live one, and each gets its own results."""
    live, pending, values = {}, {}, {}
    for k, generator in enumerate(generators):
        try:
            pending[k] = next(generator)
            live[k] = generator
        except StopIteration as stop:
            values[k] = stop.value
    while live:
        keys = list(live)
        results = yield [task for k in keys for task in pending[k]]
        at = 0
        for k in keys:
            count = len(pending[k])
            try:
                pending[k] = live[k].send(results[at:at + count])
            except StopIteration as stop:
                values[k] = stop.value
                del live[k]
            at += count
    return [values[k] for k in range(len(generators))]


def interval_misses(probes, written, share, relative, floor):
    """The midpoints where a written table, the greatest of its searches, misses linear interpolation between its
    neighbours by more than share of the bound (relative of the probe's value or floor, whichever is larger)."""
    added = {"index_1": set(), "index_2": set()}
    worst = 0.0
    for axis, middle, ends in probes:
        for keys in written.values():
            value = max(middle[key] for key in keys)
            expected = 0.5 * (max(ends[0][key] for key in keys) + max(ends[1][key] for key in keys))
            share_used = abs(value - expected) / max(relative * abs(value), floor)
            worst = max(worst, share_used)
            if share_used > share:
                added[axis[0]].add(axis[1])
    return added, worst


def constraint_process(stage, searches, written, constrained, related, settings, floor=False):
    """The searches of one constraint or pulse-width group over a grid that they share, refined where it bends.

    searches maps a key to (name, point(c, r), builder(*point, value), bracket(*point), forbid); written maps
    each written table to the keys whose greatest value it holds. The base grid is searched from its corners,
    as search_process does. Then the midpoint of every interval of each axis is searched on every row or column
    of the other, and an axis gains a midpoint where a written table misses linear interpolation there by more
    than refine_share of the proof's bound. In the next round the new halves are probed on every line, and the
    intervals of the new lines as well, for CONSTRAINT_DEPTH rounds; what the last round adds is not probed
    again. Points after the base grid start from the table interpolated around them."""
    index_1, index_2 = list(constrained), list(related)
    found = {key: {} for key in searches}
    transients, secants = {key: [] for key in searches}, {key: [] for key in searches}
    rounds, added, probed, worst = 0, {"index_1": [], "index_2": []}, set(), 0.0
    relative, floor_value, share = settings["proof_bound"], settings["proof_floor"], settings["refine_share"]
    if not 0 < share <= 1:
        raise MeasurementError(f"refine_share {share} must lie above 0 and at most 1")
    first_key = next(iter(searches))

    def search(points, label, seeds, table):
        # a grid of one row or column has no corners, so a pulse's points are each searched whole
        predictions = dict.fromkeys(searches)
        if table is not None and not floor:
            predictions = {key: functools.partial(liberty.interpolate, table[0], table[1], table[2][key])
                           for key in searches}
        elif seeds == []:
            seeds = None
        generators = [search_process(stage, f"{name}{label}", builder, [point(c, r) for c, r in points], bracket,
                                     settings, forbid=forbid, seeds=seeds, coordinates=points, floor=floor,
                                     predict=predictions[key])
                      for key, (name, point, builder, bracket, forbid) in searches.items()]
        results = yield from together(generators)
        for key, result in zip(searches, results):
            found[key].update(zip(points, result["values"]))
            transients[key] += result["transients"]
            secants[key] += result["secants"]
        return max(result["rounds"] for result in results)

    def current():
        return (list(index_1), list(index_2),
                {key: [[found[key][(c, r)] for r in index_2] for c in index_1] for key in searches})

    points = [(c, r) for c in index_1 for r in index_2]
    seeds = None
    if len(index_1) > 1 and len(index_2) > 1:
        seeds = [k for k, (c, r) in enumerate(points) if c in (index_1[0], index_1[-1]) and r in (index_2[0], index_2[-1])]
    rounds += yield from search(points, "", seeds, None)

    for depth in range(CONSTRAINT_DEPTH):
        # every line: probed on the first, middle and last alone, a bend of sg13g2_dfrbp_2's hold at
        # low_1p08V_m40C went unseen and read 5.2 ps off the table
        probes = []
        for name, axis, lines in (("index_1", index_1, index_2), ("index_2", index_2, index_1)):
            for left, right in zip(axis, axis[1:]):
                middle = round(0.5 * (left + right), 9)
                for line in lines:
                    if (name, left, right, line) in probed:
                        continue
                    probed.add((name, left, right, line))
                    at = (middle, line) if name == "index_1" else (line, middle)
                    ends = [(left, line), (right, line)] if name == "index_1" else [(line, left), (line, right)]
                    probes.append(((name, middle), at, ends))
        if not probes:
            break
        missing = list(dict.fromkeys(at for _, at, _ in probes if at not in found[first_key]))
        if missing:
            rounds += yield from search(missing, f" probes {depth}", [], current())
        more, miss = interval_misses([(axis, {key: found[key][at] for key in searches},
                                       [{key: found[key][end] for key in searches} for end in ends])
                                      for axis, at, ends in probes], written, share, relative, floor_value)
        worst = max(worst, miss)
        if not more["index_1"] and not more["index_2"]:
            break
        table = current()
        added["index_1"] += sorted(more["index_1"])
        added["index_2"] += sorted(more["index_2"])
        index_1 = sorted(set(index_1) | more["index_1"])
        index_2 = sorted(set(index_2) | more["index_2"])
        missing = [(c, r) for c in index_1 for r in index_2 if (c, r) not in found[first_key]]
        if missing:
            rounds += yield from search(missing, f" added {depth}", [], table)

    tables = {key: [[found[key][(c, r)] for r in index_2] for c in index_1] for key in searches}
    return {"index_1": index_1, "index_2": index_2, "tables": tables,
            "written": {name: numpy.max([tables[key] for key in keys], axis=0).tolist() for name, keys in written.items()},
            "transients": [count for key in searches for count in transients[key]],
            "secants": [count for key in searches for count in secants[key]], "rounds": rounds, "added": added,
            "probe_miss": worst}


def bisect(stage, name, builder, grid, searches, references, pushout, forbid):
    """Probe every unfinished search once a round, in one deck."""
    rounds = 0
    while not all(search.done for search in searches.values()):
        active = [k for k, search in searches.items() if not search.done]
        probes = {k: searches[k].probe() for k in active}
        (result,) = yield [stage.task(f"{name} round {rounds}", "search",
                                      [builder(*grid[k], probes[k]) for k in active])]
        for k, row in zip(active, result["values"]):
            searches[k].update(probes[k], passes(row, references[k], pushout, forbid),
                               pushout_of(row, references[k], forbid))
        rounds += 1
    return rounds


def interpolate(corners, points):
    """Bilinear interpolation between the four corner values of a grid."""
    xs = sorted({x for x, _ in corners})
    ys = sorted({y for _, y in corners})
    if len(xs) != 2 or len(ys) != 2 or len(corners) != 4:
        raise ValueError("interpolation needs the four corners of the grid")
    values = []
    for x, y in points:
        u = (x - xs[0]) / (xs[1] - xs[0])
        v = (y - ys[0]) / (ys[1] - ys[0])
        values.append((1 - u) * (1 - v) * corners[(xs[0], ys[0])] + u * (1 - v) * corners[(xs[1], ys[0])]
                      + (1 - u) * v * corners[(xs[0], ys[1])] + u * v * corners[(xs[1], ys[1])])
    return values


def leakage_process(stage, flop, states):
    """A transient sets each state; an operating point started from its nets gives the leakage.

    A weakly held node settles over microseconds (in one state the supply current still fell from 3.5 to
    3.2 nW between 200 ns and 1 us), so no affordable transient window reaches the static value."""
    points = [flop.leakage(state) for state in states]
    nodes = [output for output in flop.outputs] + [f"xcell.{net}" for net in stage.cell.internal_nets]
    (result,) = yield [stage.task("states", "state", points, saves=[f"v({node})" for node in nodes], nodes=nodes)]
    tasks = [leakage_task(stage, point["info"], dict(zip(nodes, row))) for point, row in zip(points, result["values"])]
    results = yield tasks
    return numpy.array([result["values"][0] for result in results])


def held_nodes(voltages, vdd):
    """The nets that the state left at a logic level, within a tenth of the supply of a rail.

    A net between the rails is the inside of an off stack. Held there in the operating point's first pass it can
    send the iteration to a latch's metastable point: sg13g2_dfrbp_1 at 1.08 V, 125 C, holding 0.75 V on two
    such nets, came out with its slave latch at 0.54 V and 37 uA from the supply, where the operating point
    started from the logic levels alone keeps Q."""
    return {node: value for node, value in voltages.items() if min(abs(value), abs(value - vdd)) <= 0.1 * vdd}


def leakage_task(stage, info, voltages):
    vdd = stage.corner.vdd
    cell = stage.cell
    voltages = held_nodes(voltages, vdd)
    sources = {"vvdd": vdd, **{f"v{pin}": level * vdd for pin, level in info["inputs"].items()}}
    template = deck_template("cell_leakage.sp")
    text = template.format(
        title=f"{cell.name} {stage.corner.name} leakage {info['when']}", section=stage.corner.section,
        temperature=number(stage.corner.temperature), subcircuit=cell.subcircuit.strip(), vdd=number(vdd),
        sources="\n".join(f"v{pin} {pin} 0 dc {number(level * vdd)}" for pin, level in info["inputs"].items()),
        connections=" ".join(port.lower() for port in cell.ports), cell=cell.name,
        nodeset=" ".join(f"v({node})={value:.6f}" for node, value in voltages.items()),
        saves=" ".join([f"i({source})" for source in sources] + [f"v({output})" for output in info["levels"]]))
    key = spice.digest(text, stage.version)
    return {"key": key, "deck": text, "label": f"{cell.name} {stage.corner.name} leakage {info['when']}",
            "cache": str(stage.cache / f"{key}.npz"), "kind": "leakage",
            "points": [{"info": {**info, "sources": sources, "label": info["when"]}}],
            "thresholds": stage.header["thresholds"], "derate": stage.header["derate"], "vdd": vdd}


def single_process(stage, name, kind, points):
    (result,) = yield [stage.task(name, kind, points)]
    return result["values"]


def drive(processes, kit, work, jobs):
    """Run the processes in rounds: every live process hands over its next decks, and all of them run together.

    The cost is given in all and for each process."""
    finished, live = {}, {}
    fields = ("core_seconds", "simulated_core_seconds", "decks", "simulated", "cached")
    cost = dict.fromkeys(fields, 0)
    each = {name: dict.fromkeys(fields, 0) for name in processes}
    started = time.monotonic()

    def advance(name, results=None):
        generator = processes[name]
        try:
            live[name] = next(generator) if results is None else generator.send(results)
        except StopIteration as stop:
            live.pop(name, None)
            finished[name] = stop.value
            sys.stderr.write(f"characterize: {name} done, {time.monotonic() - started:.0f} s\n")

    for name in processes:
        advance(name)
    rounds = 0
    while live:
        rounds += 1
        names = list(live)
        tasks = [task for name in names for task in live[name]]
        fresh = [not Path(task["cache"]).is_file() for task in tasks]
        results, _ = spice.run_all(f"characterize round {rounds}", tasks, kit, measure_planned, work, jobs)
        at = 0
        for name in names:
            count = len(live[name])
            for simulated, result in zip(fresh[at:at + count], results[at:at + count]):
                seconds = float(result["core_seconds"])
                for target in (cost, each[name]):
                    target["decks"] += 1
                    target["simulated" if simulated else "cached"] += 1
                    target["core_seconds"] += seconds
                    target["simulated_core_seconds"] += seconds if simulated else 0.0
            advance(name, results[at:at + count])
            at += count
    cost["processes"] = each
    return finished, cost


# kit cells

def kit_paths(kit, settings):
    return kit.root / settings["kit_netlist"], kit.root / settings["kit_verilog"]


def find_cell(kit, settings, name):
    netlist, verilog = kit_paths(kit, settings)
    return cells.find(name, netlist, verilog, settings["netlist"].format(cell=name))


# record entries

def table_list(array):
    return [[round(float(value), 6) for value in row] for row in array]


def clock_entries(clock, outputs, related="CLK"):
    """Arcs and internal power of the rising clock to each output, from the two-edge clock table.

    The first clock edge stores a 1, the second a 0; each edge measures every output in turn."""
    arcs, power_arcs = [], []
    count = len(outputs)
    table = clock["table"]
    for n, output in enumerate(outputs):
        pin = output.upper()
        first, second = slice(3 * n, 3 * n + 3), slice(3 * (count + n), 3 * (count + n) + 3)
        rise, fall = (first, second) if output == "q" else (second, first)
        arcs.append({"related_pin": related, "pin": pin, "timing_type": "rising_edge", "timing_sense": "non_unate",
                     "index_1": clock["index_1"], "index_2": clock["index_2"],
                     "cell_rise": table_list(table[:, :, rise][:, :, 0]),
                     "rise_transition": table_list(table[:, :, rise][:, :, 1]),
                     "cell_fall": table_list(table[:, :, fall][:, :, 0]),
                     "fall_transition": table_list(table[:, :, fall][:, :, 1])})
        power_arcs.append({"pin": pin, "related_pin": related, "index_1": clock["index_1"], "index_2": clock["index_2"],
                           "rise_power": table_list(table[:, :, rise][:, :, 2]),
                           "fall_power": table_list(table[:, :, fall][:, :, 2])})
    return arcs, power_arcs


def input_entry(pin, rows, passive, when):
    """Capacitance and input power of one pin from its passive rows (charge and energy of each edge)."""
    capacitance = {"rise": round(float(rows[0][0]), 7), "fall": round(float(rows[0][2]), 7), "slew": passive[0]}
    power = {"pin": pin, "index_1": passive, "rise_power": [round(float(row[1]), 7) for row in rows],
             "fall_power": [round(float(row[3]), 7) for row in rows], "when": when}
    return capacitance, power


def leakage_entry(plan, rows):
    """Leakage of each of the plan's states and their mean, in pW."""
    states = plan.leakage_states()
    return {"unit": "pW", "states": [{"when": plan.leakage(state)["info"]["when"], "value": round(float(row[0]), 3)}
                                     for state, row in zip(states, rows)],
            "cell": round(float(numpy.mean(rows[:, 0])), 3)}


def corner_notes(corner):
    if not corner.extrapolated:
        return []
    low, high = corner.valid_temperatures
    return [f"model extrapolation: {corner.temperature:g} C lies outside the models' {low:g} to {high:g} C"]


# characterisation plans by cell kind (cells.Cell.kind): module and class, imported when a cell needs them.
# A plan takes (cell, header) and gives processes, assemble, checks, and lvf_point, lvf_columns and lvf_arcs
# for vemta sigma
PLANS = {"reset_flop": ("vemta.resetflop", "ResetFlop"), "inverter": ("vemta.inverter", "Inverter"),
         "clock_gate": ("vemta.clockgate", "ClockGate"), "latch": ("vemta.latch", "Latch"),
         "scan_flop": ("vemta.scanflop", "ScanFlop")}


def plan_class(cell):
    entry = PLANS.get(cell.kind)
    if entry is None:
        raise cells.CellError(f"cell {cell.name}: no characterisation plan for its pins "
                              f"({', '.join(cell.inputs)} to {', '.join(cell.outputs)}) yet")
    module = importlib.import_module(entry[0])
    return getattr(module, entry[1])


def write_json(path, record):
    path = Path(path)
    spice.write_atomic(path, json.dumps(record, indent=1))


# the processes that measure energy, with the leakage states, which vemta power runs again on their own
ENERGY_PROCESSES = ("clk", "reset", "set", "gate", "data", "arcs", "leakage")


def carries_energy(process):
    return process in ENERGY_PROCESSES or process.startswith("input")


def run(config, kit, profile_name, build, jobs, manifest, chosen_cells=None, chosen_corners=None, energy_only=False):
    """Characterise the cells at the corners into build/characterize, or with energy_only the arcs, input pins and
    leakage alone into build/power."""
    settings = dict(configuration.characterize_settings(config))
    cell_names, corners, budget = configuration.profile_selection(config, profile_name, chosen_cells, chosen_corners)
    settings["search_step"] = configuration.search_step(config, profile_name, SEARCH_STEP)
    bounds = configuration.proof_bounds(config)
    settings.update(proof_bound=bounds["bound"], proof_floor=bounds["floor"])
    build = Path(build)
    started = time.monotonic()
    cells_found = {name: find_cell(kit, settings, name) for name in cell_names}
    for cell in cells_found.values():
        plan_class(cell)
    for corner in corners:
        kit.check_section(corner.section)

    written, costs, failures = [], {}, []
    for corner in corners:
        header = read_header(kit.root / settings["liberty"].format(header=corner.header))
        # every cell of the corner runs in the same rounds, so that short rounds of one cell's searches share
        # the cores with the others
        plans, processes = {}, {}
        for name, cell in cells_found.items():
            stage = Stage(kit, cell, corner, header, build)
            plan = plan_class(cell)(cell, header)
            plan.search_step = settings["search_step"]
            plans[name] = plan
            for process, generator in plan.processes(stage, settings).items():
                if not energy_only or carries_energy(process):
                    processes[f"{name}: {process}"] = generator
        load_before = os.getloadavg()[0]
        finished, total = drive(processes, kit, build / "work" / "characterize", jobs)
        load_after = os.getloadavg()[0]
        for name, cell in cells_found.items():
            plan = plans[name]
            prefix = f"{name}: "
            results = {key[len(prefix):]: value for key, value in finished.items() if key.startswith(prefix)}
            cost = {field: sum(entry[field] for key, entry in total["processes"].items() if key.startswith(prefix))
                    for field in ("core_seconds", "simulated_core_seconds", "decks", "simulated", "cached")}
            cost["load"] = [round(load_before, 2), round(load_after, 2)]
            record = plan.assemble(cell, corner, header, results, {**settings, "energy_only": energy_only},
                                   {"run": profile_name})
            if energy_only:
                record["energy_only"] = True
            else:
                record["checks"], failed = plan.checks(record, results, settings)
                failures += [f"{name} {corner.name}: {line}" for line in failed]
            record["core_seconds"] = round(cost["core_seconds"], 1)
            record["searches"] = {process: {"points": len(result["transients"]),
                                            "transients": int(sum(result["transients"])),
                                            "secant_probes": int(sum(result["secants"]))}
                                  for process, result in results.items()
                                  if isinstance(result, dict) and "transients" in result}
            record["manifest"] = str(manifest)
            path = build / ("power" if energy_only else "characterize") / corner.name / f"{name}.json"
            write_json(path, record)
            written.append(str(path))
            costs[f"{corner.name}/{name}"] = cost
    core_seconds = sum(cost["core_seconds"] for cost in costs.values())
    return {"written": written, "core_seconds": core_seconds, "failures": failures,
            "simulated_core_seconds": sum(cost["simulated_core_seconds"] for cost in costs.values()),
            "budget_core_seconds": budget, "wall_seconds": time.monotonic() - started, "jobs": jobs,
            "cells": cell_names, "corners": [corner.describe() for corner in corners], "runs": costs,
            "kit": kit.name, "ngspice": spice.version()}


# own checks where signoff compares only within a factor

CHECK_LEVELS = {("setup", "rise"): (0, 0, 1, True), ("setup", "fall"): (1, 1, 0, False),
                ("hold", "rise"): (1, 0, 1, False), ("hold", "fall"): (0, 1, 0, True)}


def check_task(stage, flop, kind, edge, constrained, related, load, offsets, task_kind, **extra):
    first, before, after, output_rising = CHECK_LEVELS[(kind, edge)]
    clock_ramp = flop.ramp(related, "rise")
    data_ramp = flop.ramp(constrained, edge)
    points, steps = [], []
    for offset in offsets:
        stop = 4.0 + abs(offset) + max(clock_ramp, data_ramp) + SEARCH_TAIL
        test = {"input": "clk", "input_rising": True, "output": "q", "output_rising": output_rising,
                "start": 4.0 - clock_ramp / 2, "stop": stop}
        points.append({"info": {"edge": test, "label": f"check {kind} {edge} offset {offset:.5f} ns"}})
        steps += [f"alterparam offset={number(offset)}", "reset", f"tran {number(flop.search_step)}n {number(stop)}n",
                  "write out.raw", "destroy all"]
    template = deck_template(flop.check_deck)
    cell = stage.cell
    text = template.format(
        title=f"{cell.name} {stage.corner.name} check of {kind} {edge} at {constrained:g}/{related:g} ns",
        section=stage.corner.section, temperature=number(stage.corner.temperature), subcircuit=cell.subcircuit.strip(),
        offset=number(offsets[0]), vdd=number(stage.corner.vdd), clock_ramp=number(clock_ramp),
        data_ramp=number(data_ramp), sign=1 if kind == "setup" else -1, first=first, before=before, after=after,
        connections=" ".join(port.lower() for port in cell.ports), cell=cell.name,
        loads="\n".join(f"c{output} {output} 0 {number(load)}p" for output in flop.outputs),
        steps="\n".join(steps))
    key = spice.digest(text, stage.version, json.dumps(extra, sort_keys=True))
    return {"key": key, "deck": text, "label": f"{cell.name} {stage.corner.name} check {kind} {edge}",
            "cache": str(stage.cache / f"{key}.npz"), "kind": task_kind, "points": points,
            "thresholds": stage.header["thresholds"], "derate": stage.header["derate"], "vdd": stage.corner.vdd,
            **extra}


def fine_search(build, interval, settings, forbid, label):
    """The search at a tenth of the stage's resolution, one deck a probe; build(offsets, kind, **extra) makes a deck."""
    resolution = settings["resolution"] / 10
    pushout = settings["pushout"]
    low, high = interval
    (result,) = yield [build([low, high], "bracket", pushout=pushout, forbid=forbid)]
    reference = None if forbid else result["values"][1][1]
    search = SecantSearch(low, high, resolution, pushout, label)
    low_row, high_row = result["values"]
    search.bracket(passes(low_row, reference, pushout, forbid), passes(high_row, None, pushout, forbid),
                   pushout_of(low_row, reference, forbid), pushout_of(high_row, reference, forbid))
    while not search.done:
        probe = search.probe()
        (result,) = yield [build([probe], "search")]
        row = result["values"][0]
        search.update(probe, passes(row, reference, pushout, forbid), pushout_of(row, reference, forbid))
    return search.result, resolution


def check_process(stage, flop, kind, edge, index, load, settings):
    """The same search in a deck of its own, at a tenth of the resolution."""
    _, (constrained_slews, related_slews) = stage.header["constraint"]
    constrained, related = constrained_slews[index[0]], related_slews[index[1]]

    def build(offsets, task_kind, **extra):
        return check_task(stage, flop, kind, edge, constrained, related, load, offsets, task_kind, **extra)

    value, resolution = yield from fine_search(build, search_interval(flop, edge, constrained, related), settings,
                                               False, f"check {kind} {edge}")
    return {"value": value, "resolution": resolution, "index": index, "slews": [constrained, related]}


def grid_position(entry, slews, what):
    """Row and column of the table at the fine check's slews, which a refined grid may have moved."""
    found = []
    for axis, value in zip(("index_1", "index_2"), slews):
        matches = [k for k, index in enumerate(entry[axis]) if abs(index - value) <= 1e-9 * max(1.0, abs(value))]
        if len(matches) != 1:
            raise MeasurementError(f"{what}: {value:g} ns is not an index of its {axis}")
        found.append(matches[0])
    return found


def compare_checks(record, results, settings, timing_types=(("setup", "setup_rising"), ("hold", "hold_rising")),
                   pin="D"):
    """Each fine search must land within 1.1 times the stage's resolution and 1 ps of the stage's own value.

    A fine search names the edge of the pin that it searched (rise unless it says)."""
    checks, failures = [], []
    bound = settings["resolution"] * 1.1 + 0.001
    for kind, timing_type in timing_types:
        fine = results[f"check_{kind}"]
        edge = fine.get("edge", "rise")
        other_edge = "fall" if edge == "rise" else "rise"
        what = f"{timing_type} {edge}_constraint of {pin}"
        entry = next((item for item in record["constraints"]
                      if item.get("timing_type") == timing_type and item.get("pin") == pin), None)
        if entry is None:
            checks.append({"what": what, "passed": False})
            failures.append(f"{what}: the record holds no such constraint to compare the fine search with")
            continue
        i, j = grid_position(entry, fine["slews"], what)
        coarse = entry[f"{edge}_constraint"][i][j]
        other = entry[f"{other_edge}_constraint"][i][j]
        difference = fine["value"] - coarse
        passed = abs(difference) <= bound
        checks.append({"what": f"{what} at index ({i}, {j})", "stage": coarse,
                       "fine": round(fine["value"], 6), "fine_resolution": fine["resolution"],
                       "difference": round(difference, 6), "bound": bound, "passed": passed,
                       "other_edge": other, "swap_visible": abs(other - fine["value"]) > bound})
        if not passed:
            failures.append(f"{what}: the stage found {coarse:.4f} ns, the fine search "
                            f"{fine['value']:.4f} ns, more than {bound * 1e3:.1f} ps apart")
    return checks, failures
