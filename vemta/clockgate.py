import functools
import json

from vemta import characterize, spice
from vemta.characterize import (ARC_STEP, FAST, INPUT_HOLD, PREPARE, PULSE_LONGEST, SEARCH_STEP, SEARCH_TAIL,
                                START, number, ramp, search_interval, settle, table_list)
from vemta.measure import MeasurementError

# pin roles as the stimulus drives them; the Liberty writer holds them against the kit's Verilog
ROLES = {"clock": "CLK", "enable": "GATE", "test": "SCE", "output": "GCLK"}

# side states (GATE, SCE) of the CLK to GCLK arc: every one that opens the gate
OPEN_STATES = [(1, 0), (1, 1), (0, 1)]

# whether GCLK follows the capture edge (True) or stays low through it (False), by constraint and data edge
FOLLOWS = {("setup", "rise"): True, ("setup", "fall"): False, ("hold", "rise"): False, ("hold", "fall"): True}
CONSTRAINTS = (("setup", "setup_rising"), ("hold", "hold_rising"))

# the latch takes a new enable while CLK is low: open (GCLK follows the next rising edge) and close (GCLK
# stays low after it)
PULSES = ("clk_low_open", "clk_low_close")

# the fine check: one setup and one hold of GATE rising at this grid point
CHECKED = [("setup", "rise"), ("hold", "rise")]
CHECK_INDEX = (1, 1)


def grid_point(kind, pin, edge, constrained, related):
    return kind, pin, edge, constrained, related


def pulse_point(kind, slew, related):
    return kind, slew


class ClockGate:
    search_step = SEARCH_STEP

    def __init__(self, cell, header):
        self.cell = cell
        self.thresholds = header["thresholds"]
        self.derate = header["derate"]
        self.outputs = ["gclk"]
        if set(cell.inputs) != {"CLK", "GATE", "SCE"} or cell.outputs != ["GCLK"]:
            raise MeasurementError(f"{cell.name}: pins {cell.inputs} to {cell.outputs} are not those of the "
                                   f"clock gate's stimulus (CLK, GATE, SCE to GCLK)")

    def ramp(self, slew, edge):
        return ramp(slew, self.thresholds, self.derate, edge)

    def loads(self, load):
        return {"gclk": load}

    # stimulus

    def clock_arc(self, state, slew, load):
        gate, scan = state
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        first = PREPARE
        first_end = first + rise + settle(load)
        second = first_end + 0.05
        stop = second + fall + settle(load)
        pins = {"clk": ([0, 1, 0], [(first, rise), (second, fall)]), "gate": ([gate], []), "sce": ([scan], [])}
        edges = [{"input": "clk", "input_rising": True, "output": "gclk", "output_rising": True,
                  "start": first, "stop": first_end, "loads": self.loads(load)},
                 {"input": "clk", "input_rising": False, "output": "gclk", "output_rising": False,
                  "start": second, "stop": stop, "loads": self.loads(load)}]
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": ARC_STEP,
                "info": {"edges": edges, "label": f"CLK with GATE={gate} SCE={scan} at {slew:g} ns, {load:g} pF"}}

    def constraint(self, kind, pin, edge, constrained_slew, related_slew, offset, load):
        data_ramp = self.ramp(constrained_slew, edge)
        clock_ramp = self.ramp(related_slew, "rise")
        clock_start, data_start, stop = characterize.edge_timing(kind, data_ramp, clock_ramp, offset)
        node = pin.lower()
        other = "sce" if node == "gate" else "gate"
        levels = [0, 1] if edge == "rise" else [1, 0]
        pins = {"clk": ([0, 1], [(clock_start, clock_ramp)]), node: (levels, [(data_start, data_ramp)]),
                other: ([0], [])}
        test = {"input": "clk", "input_rising": True, "output": "gclk", "output_rising": True,
                "start": clock_start, "stop": stop, "forbid": not FOLLOWS[(kind, edge)]}
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": self.search_step,
                "info": {"edge": test, "label": f"{kind} {pin} {edge} at {constrained_slew:g}/{related_slew:g} ns, "
                                                 f"offset {offset:.5f} ns"}}

    def pulse(self, kind, slew, width, load):
        fall, rise = self.ramp(slew, "fall"), self.ramp(slew, "rise")
        stop = START + width + rise + SEARCH_TAIL
        # the latch closes on the enable's old level at PREPARE and sees the new one while CLK is high
        old, new = (0, 1) if kind == "clk_low_open" else (1, 0)
        pins = {"clk": ([0, 1, 0, 1], [(PREPARE, FAST), (START, fall), (START + width, rise)]),
                "gate": ([old, new], [(PREPARE + 0.5, FAST)]), "sce": ([0], [])}
        if kind == "clk_low_open":
            test = {"input": "clk", "input_rising": True, "output": "gclk", "output_rising": True,
                    "start": START + width}
        else:
            # GCLK falls with CLK and must stay low through the next rising edge
            test = {"input": "clk", "input_rising": False, "output": "gclk", "output_rising": False,
                    "start": START}
        test["stop"] = stop
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": self.search_step,
                "info": {"edge": test, "label": f"{kind} pulse of {width:.5f} ns at {slew:g} ns"}}

    def input(self, pin, clock, slew):
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        middle = START + rise + INPUT_HOLD
        stop = middle + fall + INPUT_HOLD
        quiet = {"clk": ([0, clock], [(PREPARE, FAST)]), "gate": ([0], []), "sce": ([0], [])}
        quiet[pin] = ([0, 1, 0], [(START, rise), (middle, fall)])
        return {"pins": quiet, "stop": stop + 0.01, "step": ARC_STEP,
                "info": {"pin": pin, "rise": [START, middle], "fall": [middle, stop], "outputs": self.outputs,
                         "label": f"{pin.upper()} alone at {slew:g} ns"}}

    def input_states(self):
        """(pin, CLK level) of each input's own energy; GCLK stays low in every one."""
        return [("clk", 0), ("gate", 0), ("gate", 1), ("sce", 0), ("sce", 1)]

    def input_condition(self, pin, clock):
        held = {"clk": ["GATE", "SCE"], "gate": ["CLK", "SCE"], "sce": ["CLK", "GATE"]}[pin]
        return "&".join(("" if name == "CLK" and clock else "!") + name for name in held) + "&!GCLK"

    def leakage(self, state):
        clock, gate, scan, stored = state
        pins = {"clk": ([0, 1, clock], [(PREPARE, FAST), (PREPARE + 0.4, FAST)]),
                "gate": ([stored, gate], [(PREPARE + 0.5, FAST)]), "sce": ([0, scan], [(PREPARE + 0.5, FAST)])}
        output = clock & stored
        when = [("" if level else "!") + name for name, level in
                (("CLK", clock), ("GATE", gate), ("SCE", scan), ("GCLK", output))]
        return {"pins": pins, "stop": 3.0, "step": 0.05,
                "info": {"stop": 3.0, "inputs": {"clk": clock, "gate": gate, "sce": scan}, "levels": {"gclk": output},
                         "when": "&".join(when), "label": "&".join(when)}}

    def leakage_states(self):
        """CLK low: the latch follows GATE | SCE; CLK high: it holds either level."""
        states = []
        for clock in (0, 1):
            for gate in (0, 1):
                for scan in (0, 1):
                    for stored in ((gate | scan,) if not clock else (0, 1)):
                        states.append((clock, gate, scan, stored))
        return states

    # the plan's interface to the stage (characterize.run) and to vemta sigma

    def processes(self, stage, settings):
        _, (slews, loads) = stage.header["delay"]
        _, (constrained, related) = stage.header["constraint"]
        _, (passive,) = stage.header["passive"]
        processes = {"clk": characterize.table_process(stage, "CLK arcs", self.clock_arc, OPEN_STATES, slews, loads,
                                                       2, settings, label=state_text)}

        load = loads[0]
        for pin in ("GATE", "SCE"):
            for kind, _ in CONSTRAINTS:
                searches = {edge: (f"{kind} {pin} {edge}", functools.partial(grid_point, kind, pin, edge),
                                   lambda kind, pin, edge, c, r, offset: self.constraint(kind, pin, edge, c, r, offset,
                                                                                         load),
                                   lambda kind, pin, edge, c, r: search_interval(self, edge, c, r),
                                   not FOLLOWS[(kind, edge)])
                            for edge in ("rise", "fall")}
                processes[f"{kind}_{pin.lower()}"] = characterize.constraint_process(
                    stage, searches, {f"{edge}_constraint": [edge] for edge in ("rise", "fall")}, constrained, related,
                    settings)

        for kind, edge in CHECKED:
            processes[f"check_{kind}"] = self.check_process(stage, kind, edge, load, settings)

        searches = {kind: (f"pulse {kind}", functools.partial(pulse_point, kind),
                           lambda kind, slew, width: self.pulse(kind, slew, width, load),
                           lambda kind, slew: (self.ramp(slew, "fall") + 0.001, self.ramp(slew, "fall") + PULSE_LONGEST),
                           False)
                    for kind in PULSES}
        processes["pulse"] = characterize.constraint_process(stage, searches, {"fall_constraint": list(PULSES)},
                                                             constrained, [None], settings, floor=True)

        for pin, clock in self.input_states():
            processes[f"input_{pin}_{clock}"] = characterize.single_process(
                stage, f"{pin.upper()} alone with CLK={clock}", "input", [self.input(pin, clock, slew) for slew in passive])
        processes["leakage"] = characterize.leakage_process(stage, self, self.leakage_states())
        return processes

    def proof_entries(self):
        entries = [((pin, "CLK", timing_type, f"{edge}_constraint"), f"{kind}_{pin.lower()}", [edge])
                   for pin in ("GATE", "SCE") for kind, timing_type in CONSTRAINTS for edge in ("rise", "fall")]
        return entries + [(("CLK", "CLK", "min_pulse_width", "fall_constraint"), "pulse", list(PULSES))]

    def proof_power_arcs(self):
        # the one arc is an LVF arc, which the power proof takes from lvf_point
        return []

    def proof_inputs(self):
        return [(pin.upper(), self.input_condition(pin, clock), functools.partial(self.input, pin, clock))
                for pin, clock in self.input_states()]

    def assemble(self, cell, corner, header, results, settings, paths):
        _, (constrained, related) = header["constraint"]
        _, (passive,) = header["passive"]
        clock = results["clk"]
        table = clock["table"]
        # the rising clock edge measures GCLK rising, the falling one GCLK falling
        arcs = [{"related_pin": "CLK", "pin": "GCLK", "timing_type": "combinational", "timing_sense": "positive_unate",
                 "index_1": clock["index_1"], "index_2": clock["index_2"],
                 "cell_rise": table_list(table[:, :, 0]), "rise_transition": table_list(table[:, :, 1]),
                 "cell_fall": table_list(table[:, :, 3]), "fall_transition": table_list(table[:, :, 4])}]
        power_arcs = [{"pin": "GCLK", "related_pin": "CLK", "index_1": clock["index_1"], "index_2": clock["index_2"],
                       "rise_power": table_list(table[:, :, 2]), "fall_power": table_list(table[:, :, 5])}]
        notes = [f"CLK arcs: midpoint probes missed linear interpolation by at most "
                 f"{clock['probe_miss']['slew']:.1%} on the slew axis and {clock['probe_miss']['load']:.1%} on the "
                 f"load axis; added slews {clock['added']['slew']}, loads {clock['added']['load']}",
                 f"CLK arcs: slowest side states {[state_text(state) for state in clock['states']]}"]

        constraints = []
        for pin in ("GATE", "SCE"):
            for kind, timing_type in CONSTRAINTS:
                if settings.get("energy_only"):
                    continue
                found = results[f"{kind}_{pin.lower()}"]
                entry = {"pin": pin, "related_pin": "CLK", "timing_type": timing_type, "index_1": found["index_1"],
                         "index_2": found["index_2"], "resolution": settings["resolution"]}
                for edge in ("rise", "fall"):
                    entry[f"{edge}_constraint"] = table_list(found["tables"][edge])
                constraints.append(entry)
                if found["added"]["index_1"] or found["added"]["index_2"]:
                    notes.append(f"{timing_type} of {pin}: added constrained slews {found['added']['index_1']}, "
                                 f"related slews {found['added']['index_2']}")

        pulses = []
        if not settings.get("energy_only"):
            found = results["pulse"]
            pulses.append({"pin": "CLK", "index_1": found["index_1"], "resolution": settings["resolution"],
                           "low": [round(float(row[0]), 6) for row in found["written"]["fall_constraint"]]})
            widths = {kind: found["tables"][kind][0][0] for kind in PULSES}
            notes.append(f"CLK low pulse at {found['index_1'][0]:g} ns: {widths['clk_low_open'] * 1e3:.1f} ps for the "
                         f"latch to take a 1 and {widths['clk_low_close'] * 1e3:.1f} ps to take a 0; the greater is "
                         f"written")

        capacitance, inputs = {}, []
        for pin, clock_level in self.input_states():
            entry, power = characterize.input_entry(pin.upper(), results[f"input_{pin}_{clock_level}"], passive,
                                                    self.input_condition(pin, clock_level))
            capacitance.setdefault(pin.upper(), entry)
            inputs.append(power)
        leakage = characterize.leakage_entry(self, results["leakage"])

        record = {"cell": cell.name, "corner": dict(corner.describe()), "netlist": str(cell.netlist),
                  "parasitics": settings["parasitics"], "run": paths["run"], "header": header["library"],
                  "thresholds": header["thresholds"], "clock_gate": dict(ROLES), "arcs": arcs,
                  "constraints": constraints, "min_pulse_width": pulses, "capacitance": capacitance,
                  "leakage": leakage, "internal_power": {"unit": "pJ", "arcs": power_arcs, "inputs": inputs},
                  "definitions": {
                      "arc": "CLK to GCLK with the gate open (GATE or SCE high from the start), the slowest of the "
                             "side states GATE=1 SCE=0, GATE=1 SCE=1 and GATE=0 SCE=1",
                      "constraint": f"least offset, to {settings['resolution'] * 1e3:g} ps, of the GATE or SCE edge "
                                    f"(the other held low) from the rising CLK edge at which GCLK still follows that "
                                    f"edge, with CLK to GCLK within {settings['pushout']:.0%} of its delay at the "
                                    f"interval's far end (setup rise, hold fall), or still is blocked for it, never "
                                    f"crossing half VDD and ending below 10 % of VDD (setup fall, hold rise)",
                      "pulse": "least CLK low width, midpoint to midpoint, in which the latch takes an enable "
                               "changed while CLK was high, so that GCLK follows (or stays low through) the next "
                               "rising edge; the greater of both levels. A high pulse stores nothing, so CLK has no "
                               "high width",
                      "capacitance": "charge drawn from the pin's driver over one edge, divided by VDD, at the first "
                                     "passive index, with GCLK held low",
                      "energy": "supply energy over the edge's window, less the leakage and the charge that the "
                                "supply puts on the load"},
                  "notes": characterize.corner_notes(corner) + notes}
        return record

    def checks(self, record, results, settings):
        return characterize.compare_checks(record, results, settings, CONSTRAINTS, pin="GATE")

    def lvf_point(self, slew, load):
        """One point of the arc that carries LVF: CLK rising and falling with the gate open."""
        return self.clock_arc((1, 0), slew, load)

    def lvf_columns(self):
        return {("CLK", "GCLK", "cell_rise"): 0, ("CLK", "GCLK", "rise_transition"): 1,
                ("CLK", "GCLK", "cell_fall"): 3, ("CLK", "GCLK", "fall_transition"): 4}

    def lvf_arcs(self, data):
        return [arc for arc in data["arcs"] if (arc.get("related_pin"), arc.get("pin"), arc.get("timing_type"))
                == ("CLK", "GCLK", "combinational")]

    # own check in a deck of its own

    def check_task(self, stage, kind, edge, constrained, related, load, offsets, task_kind, **extra):
        clock_ramp = self.ramp(related, "rise")
        data_ramp = self.ramp(constrained, edge)
        points, steps = [], []
        for offset in offsets:
            middle = 4.0 - offset if kind == "setup" else 4.0 + offset
            if middle - data_ramp / 2 < 0.1:
                raise MeasurementError(f"check {kind} {edge}: an offset of {offset:.4g} ns puts GATE's edge before "
                                       f"the deck starts")
            stop = 4.0 + abs(offset) + max(clock_ramp, data_ramp) + SEARCH_TAIL
            test = {"input": "clk", "input_rising": True, "output": "gclk", "output_rising": True,
                    "start": 4.0 - clock_ramp / 2, "stop": stop, "forbid": not FOLLOWS[(kind, edge)]}
            points.append({"info": {"edge": test, "label": f"check {kind} {edge} offset {offset:.5f} ns"}})
            steps += [f"alterparam offset={number(offset)}", "reset", f"tran {number(self.search_step)}n {number(stop)}n",
                      "write out.raw", "destroy all"]
        before, after = (0, 1) if edge == "rise" else (1, 0)
        cell = stage.cell
        text = characterize.deck_template("clock_gate_check.sp").format(
            title=f"{cell.name} {stage.corner.name} check of {kind} {edge} at {constrained:g}/{related:g} ns",
            section=stage.corner.section, temperature=number(stage.corner.temperature),
            subcircuit=cell.subcircuit.strip(), offset=number(offsets[0]), vdd=number(stage.corner.vdd),
            clock_ramp=number(clock_ramp), data_ramp=number(data_ramp), sign=1 if kind == "setup" else -1,
            pin="gate", other="sce", before=before, after=after, output="gclk", load=number(load),
            connections=" ".join(port.lower() for port in cell.ports), cell=cell.name, steps="\n".join(steps))
        key = spice.digest(text, stage.version, json.dumps(extra, sort_keys=True))
        return {"key": key, "deck": text, "label": f"{cell.name} {stage.corner.name} check {kind} {edge}",
                "cache": str(stage.cache / f"{key}.npz"), "kind": task_kind, "points": points,
                "thresholds": stage.header["thresholds"], "derate": stage.header["derate"], "vdd": stage.corner.vdd,
                **extra}

    def check_process(self, stage, kind, edge, load, settings):
        """The stage's search of GATE at CHECK_INDEX again, at a tenth of the resolution."""
        _, (constrained_slews, related_slews) = stage.header["constraint"]
        constrained, related = constrained_slews[CHECK_INDEX[0]], related_slews[CHECK_INDEX[1]]

        def build(offsets, task_kind, **extra):
            return self.check_task(stage, kind, edge, constrained, related, load, offsets, task_kind, **extra)

        value, resolution = yield from characterize.fine_search(build, search_interval(self, edge, constrained, related),
                                                                settings, not FOLLOWS[(kind, edge)],
                                                                f"check {kind} {edge}")
        return {"value": value, "resolution": resolution, "index": CHECK_INDEX, "edge": edge,
                "slews": [constrained, related]}


def state_text(state):
    return "GATE={} SCE={}".format(*state)
