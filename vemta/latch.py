import functools
import json

from vemta import characterize, spice
from vemta.characterize import (ARC_STEP, CLOCK_LOW, FAST, PREPARE, PULSE_LONGEST, SEARCH_AFTER_CLOCK,
                                SEARCH_AFTER_DATA, SEARCH_EARLY, SEARCH_LATE, SEARCH_STEP, SEARCH_TAIL, START,
                                INPUT_HOLD, number, settle, table_list)

# D changes only this long after GATE has closed, far from any hold time
DATA_AFTER_CLOSE = 0.5
# the hold test writes the level to keep this long before the first edge of its window
HOLD_WRITE = 1.0
# GATE's closing edge in the deck of the own check
CHECK_CLOSE = 4.0

CONSTRAINTS = (("setup", "setup_falling"), ("hold", "hold_falling"))
EDGES = ("rise", "fall")


def grid_point(kind, edge, constrained, related):
    return kind, edge, constrained, related


def pulse_point(stored, slew, related):
    return stored, slew


class Latch:
    """A latch that is transparent while GATE is high (sg13g2_dlhq_1)."""

    search_step = SEARCH_STEP

    def __init__(self, cell, header):
        self.cell = cell
        self.thresholds = header["thresholds"]
        self.derate = header["derate"]
        self.outputs = [pin.lower() for pin in cell.outputs]

    def ramp(self, slew, edge):
        return characterize.ramp(slew, self.thresholds, self.derate, edge)

    def loads(self, load):
        return {output: load for output in self.outputs}

    def gate_arc(self, slew, load):
        # GATE is high from the start with D low, so the operating point stores a 0; D moves while GATE is low,
        # and each measured GATE rise passes the new level on: the first stores a 1, the second a 0
        length = self.ramp(slew, "rise")
        first_data = PREPARE + FAST + DATA_AFTER_CLOSE
        # GATE stays low until the supply is quiet, so that each window starts on it
        first = first_data + FAST + max(CLOCK_LOW, settle(0.0))
        first_end = first + length + settle(load)
        close = first_end + 0.05
        second_data = close + FAST + DATA_AFTER_CLOSE
        second = second_data + FAST + max(CLOCK_LOW, settle(0.0))
        stop = second + length + settle(load)
        pins = {"gate": ([1, 0, 1, 0, 1], [(PREPARE, FAST), (first, length), (close, FAST), (second, length)]),
                "d": ([0, 1, 0], [(first_data, FAST), (second_data, FAST)])}
        edges = [{"input": "gate", "input_rising": True, "output": "q", "output_rising": rising, "start": start,
                  "stop": end, "loads": self.loads(load)}
                 for start, end, rising in ((first, first_end, True), (second, stop, False))]
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": ARC_STEP,
                "info": {"edges": edges, "label": f"GATE at {slew:g} ns, {load:g} pF"}}

    def data_arc(self, slew, load):
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        first = PREPARE
        first_end = first + rise + settle(load)
        second = first_end + 0.05
        stop = second + fall + settle(load)
        pins = {"gate": ([1], []), "d": ([0, 1, 0], [(first, rise), (second, fall)])}
        edges = [{"input": "d", "input_rising": rising, "output": "q", "output_rising": rising, "start": start,
                  "stop": end, "loads": self.loads(load)}
                 for start, end, rising in ((first, first_end, True), (second, stop, False))]
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": ARC_STEP,
                "info": {"edges": edges, "label": f"D with GATE high at {slew:g} ns, {load:g} pF"}}

    def interval(self, edge, constrained, related):
        # half the mean of the two ramps on either side of the midpoints, and a margin beyond
        reach = 0.25 * (self.ramp(constrained, edge) + self.ramp(related, "fall"))
        return -reach - SEARCH_EARLY, reach + SEARCH_LATE

    def constraint(self, kind, edge, constrained_slew, related_slew, offset, load):
        data_ramp = self.ramp(constrained_slew, edge)
        gate_ramp = self.ramp(related_slew, "fall")
        # setup: offset is how long D's edge leads GATE's fall; hold: how long it trails
        gate_start, data_start, stop = characterize.edge_timing(kind, data_ramp, gate_ramp, offset)
        rise = edge == "rise"
        before, after = (0, 1) if rise else (1, 0)
        pins = {"gate": ([1, 0], [(gate_start, gate_ramp)])}
        if kind == "setup":
            pins["d"] = ([before, after], [(data_start, data_ramp)])
            test = {"input": "d", "input_rising": rise, "output": "q", "output_rising": rise, "start": data_start,
                    "stop": stop, "forbid": False}
        else:
            # Q first takes the level that it must keep, and must not follow D's tested edge
            start = min(gate_start, data_start)
            pins["d"] = ([after, before, after], [(start - HOLD_WRITE - FAST, FAST), (data_start, data_ramp)])
            test = {"input": "d", "input_rising": rise, "output": "q", "output_rising": rise, "start": start,
                    "stop": stop, "forbid": True}
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": self.search_step,
                "info": {"edge": test, "label": f"{kind} {edge} at {constrained_slew:g}/{related_slew:g} ns, "
                                                 f"offset {offset:.5f} ns"}}

    def pulse(self, stored, slew, width, load):
        opening, closing = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        stop = START + width + closing + SEARCH_TAIL
        pins = {"gate": ([1, 0, 1, 0], [(PREPARE, FAST), (START, opening), (START + width, closing)]),
                "d": ([1 - stored, stored], [(PREPARE + FAST + DATA_AFTER_CLOSE, FAST)])}
        test = {"input": "gate", "input_rising": True, "output": "q", "output_rising": bool(stored),
                "start": START, "stop": stop}
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": self.search_step,
                "info": {"edge": test, "label": f"GATE high pulse of {width:.5f} ns storing {stored} at {slew:g} ns"}}

    def input(self, pin, slew):
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        middle = START + rise + INPUT_HOLD
        stop = middle + fall + INPUT_HOLD
        # GATE high at the start with D low stores a 0 first
        pins = {"gate": ([1, 0], [(PREPARE, FAST)]), "d": ([0], [])}
        if pin == "gate":
            pins["gate"] = ([1, 0, 1, 0], [(PREPARE, FAST), (START, rise), (middle, fall)])
        else:
            pins["d"] = ([0, 1, 0], [(START, rise), (middle, fall)])
        return {"pins": pins, "stop": stop + 0.01, "step": ARC_STEP,
                "info": {"pin": pin, "rise": [START, middle], "fall": [middle, stop], "outputs": self.outputs,
                         "label": f"{pin.upper()} alone at {slew:g} ns"}}

    def input_condition(self, pin):
        return {"GATE": "!D&!Q", "D": "!GATE&!Q"}[pin]

    def leakage(self, state):
        gate, data, stored = state
        when = "&".join([("" if gate else "!") + "GATE", ("" if data else "!") + "D", ("" if stored else "!") + "Q"])
        pins = {"gate": ([1, gate], [(PREPARE, FAST)]),
                "d": ([stored, data], [(PREPARE + FAST + DATA_AFTER_CLOSE, FAST)])}
        return {"pins": pins, "stop": 3.0, "step": 0.05,
                "info": {"stop": 3.0, "inputs": {"gate": gate, "d": data}, "levels": {"q": stored}, "when": when,
                         "label": when}}

    def leakage_states(self):
        # while GATE is high Q follows D; while it is low either level can be stored
        return [(1, 0, 0), (1, 1, 1)] + [(0, data, stored) for data in (0, 1) for stored in (0, 1)]

    # the own check: one setup and one hold in a deck of their own

    def check_task(self, stage, kind, edge, constrained, related, load, offsets, task_kind, **extra):
        gate_ramp = self.ramp(related, "fall")
        data_ramp = self.ramp(constrained, edge)
        rise = edge == "rise"
        before, after = (0, 1) if rise else (1, 0)
        first = before if kind == "setup" else after
        sign = 1 if kind == "setup" else -1
        gate_start = CHECK_CLOSE - gate_ramp / 2
        points, steps = [], []
        for offset in offsets:
            data_mid = CHECK_CLOSE - sign * offset
            data_start = data_mid - data_ramp / 2
            if min(gate_start, data_start) < 1.02 + HOLD_WRITE:
                raise ValueError(f"check {kind} {edge}: the edge at offset {offset:g} ns starts before the written level "
                                 f"has settled")
            stop = max(CHECK_CLOSE + SEARCH_AFTER_CLOCK, gate_start + gate_ramp + 0.01,
                       data_start + data_ramp + SEARCH_AFTER_DATA)
            start = data_start if kind == "setup" else min(gate_start, data_start)
            test = {"input": "d", "input_rising": rise, "output": "q", "output_rising": rise, "start": start,
                    "stop": stop, "forbid": kind == "hold"}
            points.append({"info": {"edge": test, "label": f"check {kind} {edge} offset {offset:.5f} ns"}})
            steps += [f"alterparam offset={number(offset)}", "reset", f"tran {number(self.search_step)}n {number(stop)}n",
                      "write out.raw", "destroy all"]
        template = characterize.deck_template("latch_constraint_check.sp")
        cell = stage.cell
        text = template.format(
            title=f"{cell.name} {stage.corner.name} check of {kind} {edge} at {constrained:g}/{related:g} ns",
            section=stage.corner.section, temperature=number(stage.corner.temperature),
            subcircuit=cell.subcircuit.strip(), offset=number(offsets[0]), vdd=number(stage.corner.vdd),
            gate_ramp=number(gate_ramp), data_ramp=number(data_ramp), close=number(CHECK_CLOSE), sign=sign,
            first=first, before=before, after=after, connections=" ".join(port.lower() for port in cell.ports),
            cell=cell.name, loads="\n".join(f"c{output} {output} 0 {number(load)}p" for output in self.outputs),
            steps="\n".join(steps))
        key = spice.digest(text, stage.version, json.dumps(extra, sort_keys=True))
        return {"key": key, "deck": text, "label": f"{cell.name} {stage.corner.name} check {kind} {edge}",
                "cache": str(stage.cache / f"{key}.npz"), "kind": task_kind, "points": points,
                "thresholds": stage.header["thresholds"], "derate": stage.header["derate"], "vdd": stage.corner.vdd,
                **extra}

    def check_process(self, stage, kind, edge, index, load, settings):
        """The same search in a deck of its own, at a tenth of the resolution."""
        _, (constrained_slews, related_slews) = stage.header["constraint"]
        constrained, related = constrained_slews[index[0]], related_slews[index[1]]

        def build(offsets, task_kind, **extra):
            return self.check_task(stage, kind, edge, constrained, related, load, offsets, task_kind, **extra)

        value, resolution = yield from characterize.fine_search(build, self.interval(edge, constrained, related),
                                                                settings, kind == "hold", f"check {kind} {edge}")
        return {"value": value, "resolution": resolution, "index": index, "slews": [constrained, related]}

    # the plan's interface to the stage (characterize.run) and to vemta sigma

    def processes(self, stage, settings):
        _, (slews, loads) = stage.header["delay"]
        _, (constrained, related) = stage.header["constraint"]
        _, (passive,) = stage.header["passive"]
        processes = {
            "gate": characterize.table_process(stage, "GATE arcs", lambda state, slew, load: self.gate_arc(slew, load),
                                               [None], slews, loads, 2, settings),
            "data": characterize.table_process(stage, "D arcs", lambda state, slew, load: self.data_arc(slew, load),
                                               [None], slews, loads, 2, settings)}

        load = loads[0]
        # the setup's reference is a D-to-Q delay, which follows D's slew (the constrained axis)
        for kind, _ in CONSTRAINTS:
            searches = {edge: (f"{kind} D {edge}", functools.partial(grid_point, kind, edge),
                               lambda kind, edge, c, r, offset: self.constraint(kind, edge, c, r, offset, load),
                               lambda kind, edge, c, r: self.interval(edge, c, r), kind == "hold")
                        for edge in EDGES}
            processes[kind] = characterize.constraint_process(
                stage, searches, {f"{edge}_constraint": [edge] for edge in EDGES}, constrained, related, settings)
        for kind in ("setup", "hold"):
            processes[f"check_{kind}"] = self.check_process(stage, kind, "rise", (1, 1), load, settings)

        # a high pulse must write either level; the greater width is written
        searches = {stored: (f"pulse GATE high storing {stored}", functools.partial(pulse_point, stored),
                             lambda stored, slew, width: self.pulse(stored, slew, width, load),
                             lambda stored, slew: (self.ramp(slew, "rise") + 0.001,
                                                   self.ramp(slew, "rise") + PULSE_LONGEST), False)
                    for stored in (1, 0)}
        processes["pulse"] = characterize.constraint_process(stage, searches, {"rise_constraint": [1, 0]},
                                                             constrained, [None], settings, floor=True)

        for pin in self.cell.inputs:
            node = pin.lower()
            processes[f"input_{node}"] = characterize.single_process(stage, f"{pin} alone", "input",
                                                                     [self.input(node, slew) for slew in passive])
        processes["leakage"] = characterize.leakage_process(stage, self, self.leakage_states())
        return processes

    def proof_entries(self):
        entries = [(("D", "GATE", timing_type, f"{edge}_constraint"), kind, [edge])
                   for kind, timing_type in CONSTRAINTS for edge in EDGES]
        return entries + [(("GATE", "GATE", "min_pulse_width", "rise_constraint"), "pulse", [1, 0])]

    def proof_power_arcs(self):
        # D rises and then falls with GATE held high
        return [("D", lambda state, slew, load: self.data_arc(slew, load), [None],
                 [("Q", "rise_power", 0), ("Q", "fall_power", 3)])]

    def proof_inputs(self):
        return [(pin, self.input_condition(pin), functools.partial(self.input, pin.lower())) for pin in self.cell.inputs]

    def assemble(self, cell, corner, header, results, settings, paths):
        _, (constrained, related) = header["constraint"]
        _, (passive,) = header["passive"]
        arcs, power_arcs, notes = [], [], []
        for key, related_pin, timing_type, sense in (("gate", "GATE", "rising_edge", "non_unate"),
                                                     ("data", "D", "combinational", "positive_unate")):
            entry = results[key]
            table = entry["table"]
            rise, fall = table[:, :, 0:3], table[:, :, 3:6]
            arcs.append({"related_pin": related_pin, "pin": "Q", "timing_type": timing_type, "timing_sense": sense,
                         "index_1": entry["index_1"], "index_2": entry["index_2"],
                         "cell_rise": table_list(rise[:, :, 0]), "rise_transition": table_list(rise[:, :, 1]),
                         "cell_fall": table_list(fall[:, :, 0]), "fall_transition": table_list(fall[:, :, 1])})
            power_arcs.append({"pin": "Q", "related_pin": related_pin, "index_1": entry["index_1"],
                               "index_2": entry["index_2"], "rise_power": table_list(rise[:, :, 2]),
                               "fall_power": table_list(fall[:, :, 2])})
            notes.append(f"{related_pin} arcs: midpoint probes missed linear interpolation by at most "
                         f"{entry['probe_miss']['slew']:.1%} on the slew axis and {entry['probe_miss']['load']:.1%} "
                         f"on the load axis; added slews {entry['added']['slew']}, loads {entry['added']['load']}")

        constraints = []
        for kind, timing_type in CONSTRAINTS:
            if settings.get("energy_only"):
                continue
            found = results[kind]
            entry = {"pin": "D", "related_pin": "GATE", "timing_type": timing_type, "index_1": found["index_1"],
                     "index_2": found["index_2"], "resolution": settings["resolution"]}
            for edge in EDGES:
                entry[f"{edge}_constraint"] = table_list(found["tables"][edge])
            constraints.append(entry)
            if found["added"]["index_1"] or found["added"]["index_2"]:
                notes.append(f"{timing_type} of D: added constrained slews {found['added']['index_1']}, related "
                             f"slews {found['added']['index_2']}")

        pulses = []
        if not settings.get("energy_only"):
            found = results["pulse"]
            pulses.append({"pin": "GATE", "index_1": found["index_1"], "resolution": settings["resolution"],
                           "high": [round(float(row[0]), 6) for row in found["written"]["rise_constraint"]]})
            notes.append(f"GATE high pulse at {found['index_1'][0]:g} ns: {found['tables'][1][0][0] * 1e3:.1f} ps to "
                         f"store a 1, {found['tables'][0][0][0] * 1e3:.1f} ps to store a 0; the greater is written")

        capacitance, inputs = {}, []
        for pin in self.cell.inputs:
            capacitance[pin], power = characterize.input_entry(pin, results[f"input_{pin.lower()}"], passive,
                                                               self.input_condition(pin))
            inputs.append(power)
        leakage = characterize.leakage_entry(self, results["leakage"])

        pushout = f"{settings['pushout']:.0%}"
        step = f"{settings['resolution'] * 1e3:g} ps"
        record = {"cell": cell.name, "corner": dict(corner.describe()), "netlist": str(cell.netlist),
                  "parasitics": settings["parasitics"], "run": paths["run"], "header": header["library"],
                  "thresholds": header["thresholds"], "arcs": arcs, "constraints": constraints,
                  "min_pulse_width": pulses, "capacitance": capacitance, "leakage": leakage,
                  "internal_power": {"unit": "pJ", "arcs": power_arcs, "inputs": inputs},
                  "definitions": {
                      "constraint": f"offset between the 50 % points of D's edge and GATE's falling edge, "
                                    f"searched to {step}. setup_falling is the least lead of D at which Q takes "
                                    f"D's new level while GATE is high and keeps it after GATE falls, with a D-to-Q "
                                    f"delay (D's 50 % point to Q's 50 % point) within {pushout} of the D-to-Q delay "
                                    f"at the far end of the search interval (a delay that follows D's slew only, so "
                                    f"the points of one D slew may share it). "
                                    f"hold_falling is the least lag of D at which Q keeps the level that it took "
                                    f"from a D edge ending {HOLD_WRITE:g} ns before the test window, so that Q never "
                                    f"crosses 50 % of VDD toward D's new level and ends within 10 % of its rail. "
                                    f"The hold uses no delay, because Q does not switch at the closing edge",
                      "min_pulse_width": f"GATE high, 50 % to 50 %, to {step}: the least width at which Q takes "
                                         f"the level that D set while GATE was low and keeps it, with a GATE-to-Q "
                                         f"delay within {pushout} of that at a pulse {PULSE_LONGEST:g} ns longer than "
                                         f"its ramp; the "
                                         f"greater of storing a 1 and storing a 0",
                      "enable arc": f"GATE rising {CLOCK_LOW:g} ns after D has moved while GATE was low, one "
                                    f"edge storing a 1 and one storing a 0",
                      "data arc": "D with GATE held high",
                      "capacitance": "charge drawn from the pin's driver over one edge, divided by VDD, at the first "
                                     "passive index, with the output held",
                      "energy": "supply energy over the edge's window, less the leakage and the charge that the "
                                "supply puts on the load"},
                  "notes": notes}
        record["notes"] = characterize.corner_notes(corner) + record["notes"]
        return record

    def checks(self, record, results, settings):
        return characterize.compare_checks(record, results, settings,
                                           (("setup", "setup_falling"), ("hold", "hold_falling")))

    def lvf_point(self, slew, load):
        """Both GATE rising edges, the first storing a 1 and the second a 0."""
        return self.gate_arc(slew, load)

    def lvf_columns(self):
        return {("GATE", "Q", "cell_rise"): 0, ("GATE", "Q", "rise_transition"): 1,
                ("GATE", "Q", "cell_fall"): 3, ("GATE", "Q", "fall_transition"): 4}

    def lvf_arcs(self, data):
        return [arc for arc in data["arcs"]
                if arc.get("related_pin") == "GATE" and arc.get("timing_type") == "rising_edge"]
