import functools
import inspect
import math
import sys

import numpy

from vemta import measure, raw, spice
from vemta.characterize import (ARC_STEP, INPUT_HOLD, PREPARE, corner_notes, check_start, deck_template,
                                leakage_process, level_at, number, ramp, settle, table_list, table_process)
from vemta.measure import MeasurementError

# columns of an arc point: A rises and Y falls first, then A falls and Y rises
COLUMNS = {"cell_fall": 0, "fall_transition": 1, "fall_power": 2, "cell_rise": 3, "rise_transition": 4, "rise_power": 5}

# small-signal check of the input capacitance: one AC point at every DC level of A
FREQUENCY = 1e6
SWEEP_STEP = 0.002
# the swept charge and the transient's are the same quasi-static charge, so the bound only covers the
# transient's integration of a current sampled at the solver's steps
CAPACITANCE_BOUND = 0.02


@functools.cache
def measurement_version():
    return spice.digest(inspect.getsource(sys.modules[__name__]))


def vector(data, name):
    if name not in data:
        raise MeasurementError(f"the run saved no {name}")
    return data[name]


def read_plots(raw_path, task):
    plots = raw.read(raw_path)
    if len(plots) != len(task["points"]):
        raise MeasurementError(f"{len(plots)} plots for {len(task['points'])} points")
    return plots


# input charge while the output switches

def input_row(data, info, vdd):
    """Charge that the input's driver delivers over each edge, divided by VDD, in pF."""
    time = vector(data, "time")
    wave = vector(data, f"v({info['output']})")
    current = vector(data, f"i(v{info['pin']})")
    row = []
    for name, rising in (("rise", True), ("fall", False)):
        start, stop = (moment * 1e-9 for moment in info[name])
        check_start(time, wave, start, not rising, vdd, info["output"])
        end = level_at(time, wave, stop)
        if (rising and end > 0.1 * vdd) or (not rising and end < 0.9 * vdd):
            raise MeasurementError(f"{info['output']} is at {end:.3g} V at the end of the {name} window of "
                                   f"{info['pin']}, not at the {'low' if rising else 'high'} rail")
        charge = -measure.integral(time, current, start, stop)
        if not rising:
            charge = -charge
        if not charge > 0:
            raise MeasurementError(f"the driver of {info['pin']} delivered {charge:.3g} C over its {name}")
        row.append(charge / vdd * 1e12)
    return row


def measure_input(raw_path, task):
    rows = []
    for number_, (plot, point) in enumerate(zip(read_plots(raw_path, task), task["points"])):
        try:
            rows.append(input_row(plot.data, point["info"], task["vdd"]))
        except MeasurementError as error:
            raise MeasurementError(f"point {number_} ({point['info']['label']}): {error}") from error
    return {"values": numpy.array(rows, dtype=float)}


# small-signal input capacitance over a DC sweep

def admittance_row(data, task):
    """Input capacitance in pF from the imaginary part of the input current, and the gain to the output."""
    frequency = vector(data, "frequency")
    if frequency.size != 1 or abs(frequency[0].real / task["frequency"] - 1) > 1e-6:
        raise MeasurementError(f"the plot is not one AC point at {task['frequency']:g} Hz")
    current = vector(data, f"i(v{task['pin']})")[0]
    capacitance = -current.imag / (2 * math.pi * frequency[0].real) * 1e12
    if not math.isfinite(capacitance) or capacitance <= 0:
        raise MeasurementError(f"input capacitance of {capacitance:.4g} pF")
    return [capacitance, abs(vector(data, f"v({task['output']})")[0])]


def measure_admittance(raw_path, task):
    rows = []
    for number_, (plot, point) in enumerate(zip(read_plots(raw_path, task), task["points"])):
        try:
            rows.append(admittance_row(plot.data, task))
        except MeasurementError as error:
            raise MeasurementError(f"point {number_} ({point['info']['label']}): {error}") from error
    return {"values": numpy.array(rows, dtype=float)}


def swept_capacitance(levels, capacitance, vdd):
    """Charge over the sweep from rail to rail, by the trapezoidal rule, divided by VDD."""
    levels = numpy.asarray(levels, dtype=float)
    capacitance = numpy.asarray(capacitance, dtype=float)
    if levels.size < 2 or levels.size != capacitance.size:
        raise MeasurementError(f"{capacitance.size} capacitances for {levels.size} levels")
    if abs(levels[0]) > 1e-9 or abs(levels[-1] - vdd) > 1e-9 or numpy.any(numpy.diff(levels) <= 0):
        raise MeasurementError(f"the sweep runs from {levels[0]:g} to {levels[-1]:g} V, not from 0 to {vdd:g} V")
    if not numpy.all(numpy.isfinite(capacitance)):
        raise MeasurementError("a capacitance of the sweep is not a number")
    charge = float(numpy.sum(0.5 * (capacitance[1:] + capacitance[:-1]) * numpy.diff(levels)))
    if not charge > 0:
        raise MeasurementError(f"the sweep drew a charge of {charge:.4g} pC")
    return charge / vdd


def admittance_task(stage, plan):
    vdd = stage.corner.vdd
    cell = stage.cell
    count = round(vdd / SWEEP_STEP)
    levels = [vdd * k / count for k in range(count + 1)]
    steps = []
    for level in levels:
        steps += [f"alter v{plan.node} dc={number(level)}", f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}",
                  "write out.raw", "destroy all"]
    text = deck_template("cell_admittance.sp").format(
        title=f"{cell.name} {stage.corner.name} input admittance of {plan.input_pin}", section=stage.corner.section,
        temperature=number(stage.corner.temperature), subcircuit=cell.subcircuit.strip(), vdd=number(vdd),
        pin=plan.node, output=plan.output, connections=" ".join(port.lower() for port in cell.ports), cell=cell.name,
        steps="\n".join(steps))
    key = spice.digest(text, stage.version, measurement_version())
    return {"key": key, "deck": text, "label": f"{cell.name} {stage.corner.name} admittance of {plan.input_pin}",
            "cache": str(stage.cache / f"{key}.npz"), "kind": "admittance", "measure": (__name__, "measure_admittance"),
            "points": [{"info": {"level": level, "label": f"{plan.input_pin} at {level:.4g} V"}} for level in levels],
            "pin": plan.node, "output": plan.output, "frequency": FREQUENCY, "vdd": vdd}


def admittance_process(stage, plan):
    task = admittance_task(stage, plan)
    (result,) = yield [task]
    levels = [point["info"]["level"] for point in task["points"]]
    values = result["values"]
    return {"value": swept_capacitance(levels, values[:, 0], stage.corner.vdd), "frequency": FREQUENCY,
            "step": SWEEP_STEP, "levels": len(levels), "peak": float(numpy.max(values[:, 0])),
            "gain": float(numpy.max(values[:, 1]))}


def input_process(stage, plan, slew):
    task = stage.task(f"{plan.input_pin} alone", "inverter_input", [plan.input(slew)],
                      saves=[f"i(v{plan.node})"], measure=(__name__, "measure_input"), version=measurement_version())
    (result,) = yield [task]
    return result["values"]


def compare_capacitance(record, results, pin):
    """The table's rise and fall capacitance each against the small-signal sweep, within CAPACITANCE_BOUND."""
    checks, failures = [], []
    swept = results.get("check_capacitance", {}).get("value")
    entry = record.get("capacitance", {}).get(pin, {})
    if not isinstance(swept, (int, float)) or not math.isfinite(swept) or swept <= 0:
        return checks, [f"capacitance of {pin}: the small-signal sweep gave no value ({swept})"]
    for edge in ("rise", "fall"):
        value = entry.get(edge)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            failures.append(f"{edge} capacitance of {pin}: the record holds no value ({value})")
            continue
        difference = value / swept - 1
        passed = abs(difference) <= CAPACITANCE_BOUND
        checks.append({"what": f"{edge}_capacitance of {pin}", "stage": value, "swept": round(swept, 7),
                       "difference": round(difference, 5), "bound": CAPACITANCE_BOUND, "passed": passed,
                       "method": f"charge from the small-signal capacitance at {FREQUENCY:g} Hz over a DC sweep of "
                                 f"{pin} in {SWEEP_STEP * 1e3:g} mV steps, divided by VDD"})
        if not passed:
            failures.append(f"{edge} capacitance of {pin}: the table holds {value * 1e3:.4f} fF and the small-signal "
                            f"sweep {swept * 1e3:.4f} fF, {difference:+.2%} against {CAPACITANCE_BOUND:.0%}")
    return checks, failures


class Inverter:
    def __init__(self, cell, header):
        self.cell = cell
        self.thresholds = header["thresholds"]
        self.derate = header["derate"]
        (self.input_pin,), (self.output_pin,) = cell.inputs, cell.outputs
        self.node, self.output = self.input_pin.lower(), self.output_pin.lower()
        self.outputs = [self.output]

    def ramp(self, slew, edge):
        return ramp(slew, self.thresholds, self.derate, edge)

    def arc(self, slew, load):
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        # the output rests for another settling time before the second edge, so that it starts from the rail
        first = PREPARE
        first_end = first + rise + settle(load)
        second = first_end + settle(load)
        stop = second + fall + settle(load)
        loads = {self.output: load}
        edges = [{"input": self.node, "input_rising": True, "output": self.output, "output_rising": False,
                  "start": first, "stop": first_end, "loads": loads},
                 {"input": self.node, "input_rising": False, "output": self.output, "output_rising": True,
                  "start": second, "stop": stop, "loads": loads}]
        return {"pins": {self.node: ([0, 1, 0], [(first, rise), (second, fall)])}, "loads": loads, "stop": stop,
                "step": ARC_STEP, "info": {"edges": edges, "label": f"{self.input_pin} at {slew:g} ns, {load:g} pF"}}

    def input(self, slew):
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        middle = PREPARE + rise + INPUT_HOLD
        stop = middle + fall + INPUT_HOLD
        return {"pins": {self.node: ([0, 1, 0], [(PREPARE, rise), (middle, fall)])}, "stop": stop + 0.01,
                "step": ARC_STEP,
                "info": {"pin": self.node, "output": self.output, "rise": [PREPARE, middle], "fall": [middle, stop],
                         "label": f"{self.input_pin} at {slew:g} ns"}}

    def leakage(self, state):
        (level,) = state
        when = ("" if level else "!") + self.input_pin
        return {"pins": {self.node: ([level], [])}, "stop": 1.0, "step": 0.05,
                "info": {"stop": 1.0, "inputs": {self.node: level}, "levels": {self.output: 1 - level},
                         "when": when, "label": when}}

    def leakage_states(self):
        return [(1,), (0,)]

    # the plan's interface to the stage (characterize.run) and to vemta sigma

    def processes(self, stage, settings):
        _, (slews, loads) = stage.header["delay"]
        _, (passive,) = stage.header["passive"]
        return {"arcs": table_process(stage, f"{self.input_pin} arcs", lambda state, slew, load: self.arc(slew, load),
                                      [None], slews, loads, 2, settings),
                "input": input_process(stage, self, passive[0]),
                "leakage": leakage_process(stage, self, self.leakage_states()),
                "check_capacitance": admittance_process(stage, self)}

    def assemble(self, cell, corner, header, results, settings, paths):
        _, (passive,) = header["passive"]
        entry = results["arcs"]
        table = entry["table"]

        def column(name):
            return table_list(table[:, :, COLUMNS[name]])

        indices = {"index_1": entry["index_1"], "index_2": entry["index_2"]}
        arc = {"related_pin": self.input_pin, "pin": self.output_pin, "timing_type": "combinational",
               "timing_sense": "negative_unate", **indices,
               **{name: column(name) for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}
        power = {"pin": self.output_pin, "related_pin": self.input_pin, **indices,
                 "rise_power": column("rise_power"), "fall_power": column("fall_power")}

        rise, fall = results["input"][0]
        capacitance = {self.input_pin: {"rise": round(float(rise), 7), "fall": round(float(fall), 7),
                                        "slew": passive[0]}}
        states = self.leakage_states()
        rows = results["leakage"]
        leakage = {"unit": "pW", "states": [{"when": self.leakage(state)["info"]["when"], "value": round(float(row[0]), 3)}
                                            for state, row in zip(states, rows)],
                   "cell": round(float(numpy.mean(rows[:, 0])), 3)}
        notes = [f"{self.input_pin} arcs: midpoint probes missed linear interpolation by at most "
                 f"{entry['probe_miss']['slew']:.1%} on the slew axis and {entry['probe_miss']['load']:.1%} on the "
                 f"load axis; added slews {entry['added']['slew']}, loads {entry['added']['load']}"]

        record = {"cell": cell.name, "corner": corner.describe(), "netlist": str(cell.netlist),
                  "parasitics": settings["parasitics"], "run": paths["run"], "header": header["library"],
                  "thresholds": header["thresholds"], "arcs": [arc], "constraints": [], "min_pulse_width": [],
                  "capacitance": capacitance, "leakage": leakage,
                  "internal_power": {"unit": "pJ", "arcs": [power], "inputs": []},
                  "definitions": {
                      "capacitance": f"charge drawn from the driver of {self.input_pin} over one edge, while "
                                     f"{self.output_pin} switches rail to rail, divided by VDD, at the first "
                                     "passive index",
                      "energy": "supply energy over the edge's window, less the leakage and the charge that the "
                                "supply puts on the load"},
                  "notes": corner_notes(corner) + notes}
        return record

    def checks(self, record, results, settings):
        return compare_capacitance(record, results, self.input_pin)

    def proof_entries(self):
        return []

    def proof_power_arcs(self):
        # the one arc is an LVF arc, which the power proof takes from lvf_point
        return []

    def proof_inputs(self):
        # the input's energy goes into the arc's own tables, so no passive power group is written
        return []

    def lvf_point(self, slew, load):
        """One point of the A to Y arc: A rises (Y falls), then A falls (Y rises)."""
        return self.arc(slew, load)

    def lvf_columns(self):
        return {(self.input_pin, self.output_pin, name): COLUMNS[name]
                for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

    def lvf_arcs(self, data):
        return [arc for arc in data["arcs"] if (arc.get("related_pin"), arc.get("pin"), arc.get("timing_type"))
                == (self.input_pin, self.output_pin, "combinational")]
