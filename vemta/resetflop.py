import functools

from vemta.characterize import (ARC_STEP, CLOCK_LOW, FAST, INPUT_HOLD, PREPARE, PULSE_LONGEST, SEARCH_AFTER_CLOCK,
                                SEARCH_STEP, SEARCH_TAIL, START, check_process, clock_entries, compare_checks,
                                constraint_process, corner_notes, edge_timing, input_entry, leakage_entry,
                                leakage_process, ramp, search_interval, settle, single_process, state_label,
                                table_list, table_process)

# the reset path to Q is slower than the clock's: sg13g2_dfrbp_2 took 435 ps at the fastest point, past a
# window of SETTLE alone
RESET_SLACK = 0.4

# constraint and pulse searches
CONSTRAINTS = (("setup", "D", "setup_rising", ("rise", "fall")), ("hold", "D", "hold_rising", ("rise", "fall")),
               ("recovery", "RESET_B", "recovery_rising", ("rise",)), ("removal", "RESET_B", "removal_rising", ("rise",)))
PULSES = (("clk_high", "CLK", "high"), ("clk_low", "CLK", "low"), ("reset_low", "RESET_B", "low"))
PULSE_SIDES = [(0, 0), (0, 1), (1, 0), (1, 1)]
PULSE_TABLES = {"high": "rise_constraint", "low": "fall_constraint"}


# stimulus of a flop with an active-low reset

class ResetFlop:
    # largest step of the pass-or-fail searches; a profile may set a finer one (search_step)
    search_step = SEARCH_STEP
    # bench of the fine check of one setup and one hold (check_process)
    check_deck = "cell_constraint_check.sp"
    after_clock = SEARCH_AFTER_CLOCK

    def __init__(self, cell, header):
        self.cell = cell
        self.thresholds = header["thresholds"]
        self.derate = header["derate"]
        self.outputs = [pin.lower() for pin in cell.outputs]

    def ramp(self, slew, edge):
        return ramp(slew, self.thresholds, self.derate, edge)

    def settle(self, load):
        return settle(load)

    def loads(self, load):
        # every output carries the load, as signoff's benches do
        return {output: load for output in self.outputs}

    def clock_arc(self, slew, load):
        length = self.ramp(slew, "rise")
        # the cell draws a settling current for some nanoseconds after the reset is released
        first = START
        first_end = first + length + self.settle(load)
        clock_fall = first_end + 0.05
        # the clock stays low until the supply is quiet again, so that the second window starts on it
        second = clock_fall + FAST + max(CLOCK_LOW, self.settle(0.0))
        stop = second + length + self.settle(load)
        pins = {"reset_b": ([0, 1], [(0.02, FAST)]),
                "d": ([1, 0], [(first_end, FAST)]),
                "clk": ([0, 1, 0, 1], [(first, length), (clock_fall, FAST), (second, length)])}
        edges = []
        for start, end, stored in ((first, first_end, True), (second, stop, False)):
            for output in self.outputs:
                edges.append({"input": "clk", "input_rising": True, "output": output,
                              "output_rising": stored == (output == "q"), "start": start, "stop": end,
                              "loads": self.loads(load)})
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": ARC_STEP,
                "info": {"edges": edges, "label": f"CLK at {slew:g} ns, {load:g} pF"}}

    def async_timing(self, slew, load):
        """Ramp of an asserting edge, when the clock sets its side level, when the edge starts, and the end."""
        length = self.ramp(slew, "fall")
        clock_set = PREPARE + FAST + self.settle(load)
        assert_at = clock_set + 0.05 + FAST + max(CLOCK_LOW, self.settle(0.0))
        return length, clock_set, assert_at, assert_at + length + self.settle(load) + RESET_SLACK

    def reset_arc(self, state, slew, load):
        clock, data = state
        length, clock_set, assert_at, stop = self.async_timing(slew, load)
        pins = {"reset_b": ([0, 1, 0], [(0.02, FAST), (assert_at, length)]),
                "clk": ([0, 1, clock], [(PREPARE, FAST), (clock_set, FAST)]),
                "d": ([1, data], [(clock_set + 0.05, FAST)])}
        edges = [{"input": "reset_b", "input_rising": False, "output": output, "output_rising": output == "q_n",
                  "start": assert_at, "stop": stop, "loads": self.loads(load)} for output in self.outputs]
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": ARC_STEP,
                "info": {"edges": edges, "label": f"RESET_B with CLK={clock} D={data} at {slew:g} ns, {load:g} pF"}}

    def constraint_timing(self, kind, edge, constrained_slew, related_slew, offset):
        """Start and length of the clock and data edges, and the end of the window."""
        data_ramp = self.ramp(constrained_slew, edge)
        clock_ramp = self.ramp(related_slew, "rise")
        clock_start, data_start, stop = edge_timing(kind, data_ramp, clock_ramp, offset, self.after_clock)
        return clock_start, clock_ramp, data_start, data_ramp, stop

    def constraint(self, kind, edge, constrained_slew, related_slew, offset, load):
        clock_start, clock_ramp, data_start, data_ramp, stop = self.constraint_timing(
            kind, edge, constrained_slew, related_slew, offset)
        rise = edge == "rise"
        pins = {"clk": ([0, 1, 0, 1], [(PREPARE, FAST), (PREPARE + 0.4, FAST), (clock_start, clock_ramp)])}
        if kind in ("setup", "hold"):
            pins["reset_b"] = ([0, 1], [(0.02, FAST)])
            if kind == "setup":
                pins["d"] = ([0, 0, 1] if rise else [1, 1, 0], [(PREPARE + 0.5, FAST), (data_start, data_ramp)])
                output_rising = rise
            else:
                pins["d"] = ([1, 0, 1] if rise else [0, 1, 0], [(PREPARE + 0.5, FAST), (data_start, data_ramp)])
                output_rising = not rise
        else:
            pins["reset_b"] = ([0, 1], [(data_start, data_ramp)])
            pins["d"] = ([1], [])
            output_rising = True
        test = {"input": "clk", "input_rising": True, "output": "q", "output_rising": output_rising,
                "start": clock_start, "stop": stop, "forbid": kind == "removal"}
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": self.search_step,
                "info": {"edge": test, "label": f"{kind} {edge} at {constrained_slew:g}/{related_slew:g} ns, "
                                                 f"offset {offset:.5f} ns"}}

    def pulse(self, kind, slew, width, load, side=(0, 1)):
        length = self.ramp(slew, "rise")
        stop = START + width + length + SEARCH_TAIL
        if kind == "clk_high":
            pins = {"clk": ([0, 1, 0], [(START, length), (START + width, length)]),
                    "reset_b": ([0, 1], [(0.02, FAST)]), "d": ([1], [])}
            test = {"input": "clk", "input_rising": True, "output": "q", "output_rising": True}
        elif kind == "clk_low":
            pins = {"clk": ([1, 0, 1], [(START, length), (START + width, length)]),
                    "reset_b": ([0, 1], [(0.02, FAST)]), "d": ([1], [])}
            test = {"input": "clk", "input_rising": True, "output": "q", "output_rising": True}
        else:
            # Q holds a 1 and the side state (CLK, D) is set before the pulse: the clock rises again with D
            # still high, and D falls after it
            clock, data = side
            # the points of one deck share their edges, so a side pin that stays put has an edge of no change
            pins = {"reset_b": ([0, 1, 0, 1], [(0.02, FAST), (START, length), (START + width, length)]),
                    "clk": ([0, 1, 0, clock], [(PREPARE, FAST), (PREPARE + 0.4, FAST), (START - 1.0, FAST)]),
                    "d": ([1, data], [(START - 0.5, FAST)])}
            test = {"input": "reset_b", "input_rising": False, "output": "q", "output_rising": False}
        test.update(start=START, stop=stop)
        label = f"{kind} pulse of {width:.5f} ns at {slew:g} ns" + (f" from CLK={side[0]} D={side[1]}"
                                                                    if kind == "reset_low" else "")
        return {"pins": pins, "loads": self.loads(load), "stop": stop, "step": self.search_step,
                "info": {"edge": test, "label": label}}

    def input(self, pin, slew):
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        quiet = {"reset_b": ([0, 1], [(0.02, FAST)]), "clk": ([0], []), "d": ([0], [])}
        if pin == "reset_b":
            middle = START + fall + INPUT_HOLD
            stop = middle + rise + INPUT_HOLD
            quiet["reset_b"] = ([0, 1, 0, 1], [(0.02, FAST), (START, fall), (middle, rise)])
            windows = {"fall": [START, middle], "rise": [middle, stop]}
        else:
            middle = START + rise + INPUT_HOLD
            stop = middle + fall + INPUT_HOLD
            quiet[pin] = ([0, 1, 0], [(START, rise), (middle, fall)])
            windows = {"rise": [START, middle], "fall": [middle, stop]}
        return {"pins": quiet, "stop": stop + 0.01, "step": ARC_STEP,
                "info": {"pin": pin, **windows, "outputs": self.outputs, "label": f"{pin.upper()} alone at {slew:g} ns"}}

    def input_condition(self, pin):
        held = {"CLK": "!D&RESET_B&!Q", "D": "!CLK&RESET_B&!Q", "RESET_B": "!CLK&!D&!Q"}[pin]
        return held + ("&Q_N" if "q_n" in self.outputs else "")

    def leakage(self, state):
        clock, data, reset, stored = state
        stored = stored if reset else 0
        when = [("" if clock else "!") + "CLK", ("" if data else "!") + "D", ("" if reset else "!") + "RESET_B",
                ("" if stored else "!") + "Q"]
        levels = {"q": stored}
        if "q_n" in self.outputs:
            when.append(("!" if stored else "") + "Q_N")
            levels["q_n"] = 1 - stored
        pins = {"reset_b": ([0, reset], [(0.02, FAST)]),
                "clk": ([0, 1, clock], [(PREPARE, FAST), (PREPARE + 0.4, FAST)]),
                "d": ([stored, data], [(PREPARE + 0.5, FAST)])}
        return {"pins": pins, "stop": 3.0, "step": 0.05,
                "info": {"stop": 3.0, "inputs": {"clk": clock, "d": data, "reset_b": reset}, "levels": levels, "when": "&".join(when), "label": "&".join(when)}}

    def leakage_states(self):
        states = []
        for reset in (0, 1):
            for stored in ((0,) if not reset else (1, 0)):
                for clock in (0, 1):
                    for data in (0, 1):
                        states.append((clock, data, reset, stored))
        return states

    # the plan's interface to the stage (characterize.run) and to vemta sigma

    def processes(self, stage, settings):
        return processes_for(stage, self, settings)

    def assemble(self, cell, corner, header, results, settings, paths):
        return assemble(cell, corner, self, header, results, settings, paths)

    def checks(self, record, results, settings):
        return compare_checks(record, results, settings)

    def proof_entries(self):
        """Each constraint and pulse-width table as (pin, related pin, timing type, table), with its process and
        the searches whose greatest value it holds."""
        entries = [((pin, "CLK", timing_type, f"{edge}_constraint"), kind, [edge])
                   for kind, pin, timing_type, edges in CONSTRAINTS for edge in edges]
        return entries + [((pin, pin, "min_pulse_width", PULSE_TABLES[level]), f"pulse_{kind}",
                           PULSE_SIDES if kind == "reset_low" else [(0, 1)]) for kind, pin, level in PULSES]

    def proof_power_arcs(self):
        """Arcs whose power tables hold the side state of the longest delay, as (related pin, builder(state, slew,
        load), side states, [(output pin, power table, column of its delay)])."""
        tables = [(output.upper(), "fall_power" if output == "q" else "rise_power", 3 * n)
                  for n, output in enumerate(self.outputs)]
        return [("RESET_B", self.reset_arc, [(0, 0), (0, 1), (1, 0), (1, 1)], tables)]

    def proof_inputs(self):
        """Each passive input's power group as (pin, condition, stimulus at a slew)."""
        return [(pin, self.input_condition(pin), functools.partial(self.input, pin.lower())) for pin in self.cell.inputs]

    def lvf_point(self, slew, load):
        """One point of the arcs that carry LVF: both clock edges, every output."""
        return self.clock_arc(slew, load)

    def lvf_columns(self):
        """Column of each (related pin, pin, table) in an lvf_point row.

        The first clock edge stores a 1 and the second a 0, and each edge measures every output in turn."""
        count = len(self.outputs)
        found = {}
        for n, output in enumerate(self.outputs):
            first, second = 3 * n, 3 * (count + n)
            rise, fall = (first, second) if output == "q" else (second, first)
            pin = output.upper()
            found[("CLK", pin, "cell_rise")] = rise
            found[("CLK", pin, "cell_fall")] = fall
            found[("CLK", pin, "rise_transition")] = rise + 1
            found[("CLK", pin, "fall_transition")] = fall + 1
        return found

    def lvf_arcs(self, data):
        return [arc for arc in data["arcs"] if arc.get("related_pin") == "CLK" and arc.get("timing_type") == "rising_edge"]


# processes and record

def processes_for(stage, flop, settings):
    _, (slews, loads) = stage.header["delay"]
    _, (constrained, related) = stage.header["constraint"]
    _, (passive,) = stage.header["passive"]
    processes = {}

    measured = len(flop.outputs)
    processes["clk"] = table_process(stage, "CLK arcs", lambda state, slew, load: flop.clock_arc(slew, load),
                                     [None], slews, loads, 2 * measured, settings)
    processes["reset"] = table_process(stage, "RESET_B arcs", flop.reset_arc, [(0, 0), (0, 1), (1, 0), (1, 1)],
                                       slews, loads, measured, settings)

    load = loads[0]
    for kind, pin, timing_type, edges in CONSTRAINTS:
        searches = {edge: (f"{kind} {pin} {edge}", functools.partial(grid_point, kind, edge),
                           lambda kind, edge, c, r, offset: flop.constraint(kind, edge, c, r, offset, load),
                           lambda kind, edge, c, r: search_interval(flop, edge, c, r), kind == "removal")
                    for edge in edges}
        processes[kind] = constraint_process(stage, searches, {f"{edge}_constraint": [edge] for edge in edges},
                                             constrained, related, settings)

    for kind in ("setup", "hold"):
        processes[f"check_{kind}"] = check_process(stage, flop, kind, "rise", (1, 1), load, settings)

    # the reset pulse is searched from every side state and the widest is taken
    for kind, pin, level in PULSES:
        sides = PULSE_SIDES if kind == "reset_low" else [(0, 1)]
        searches = {side: (f"pulse {kind}" + (f" from {state_label(side)}" if len(sides) > 1 else ""),
                           functools.partial(pulse_point, kind, side),
                           lambda kind, slew, clock, data, width: flop.pulse(kind, slew, width, load, (clock, data)),
                           lambda kind, slew, clock, data: (flop.ramp(slew, "rise") + 0.001,
                                                            flop.ramp(slew, "rise") + PULSE_LONGEST), False)
                    for side in sides}
        processes[f"pulse_{kind}"] = constraint_process(stage, searches, {PULSE_TABLES[level]: sides}, constrained,
                                                        [None], settings, floor=True)

    for pin in flop.cell.inputs:
        node = pin.lower()
        processes[f"input_{node}"] = single_process(stage, f"{pin} alone", "input",
                                                    [flop.input(node, slew) for slew in passive])
    states = flop.leakage_states()
    processes["leakage"] = leakage_process(stage, flop, states)
    return processes


def grid_point(kind, edge, constrained, related):
    return kind, edge, constrained, related


def pulse_point(kind, side, slew, related):
    return (kind, slew, *side)


def assemble(cell, corner, flop, header, results, settings, paths):
    _, (constrained, related) = header["constraint"]
    _, (passive,) = header["passive"]
    notes = []
    clock, reset = results["clk"], results["reset"]
    arcs, power_arcs = clock_entries(clock, flop.outputs)
    for n, output in enumerate(flop.outputs):
        pin = output.upper()
        # RESET_B low drives Q low (clear) and Q_N high (preset)
        table = reset["table"][:, :, 3 * n:3 * n + 3]
        edge, timing_type, sense = (("fall", "clear", "positive_unate") if output == "q"
                                    else ("rise", "preset", "negative_unate"))
        arcs.append({"related_pin": "RESET_B", "pin": pin, "timing_type": timing_type, "timing_sense": sense,
                     "index_1": reset["index_1"], "index_2": reset["index_2"],
                     f"cell_{edge}": table_list(table[:, :, 0]), f"{edge}_transition": table_list(table[:, :, 1])})
        power_arcs.append({"pin": pin, "related_pin": "RESET_B", "index_1": reset["index_1"],
                           "index_2": reset["index_2"], f"{edge}_power": table_list(table[:, :, 2])})
    for name, entry in (("CLK", clock), ("RESET_B", reset)):
        notes.append(f"{name} arcs: midpoint probes missed linear interpolation by at most "
                     f"{entry['probe_miss']['slew']:.1%} on the slew axis and {entry['probe_miss']['load']:.1%} on "
                     f"the load axis; added slews {entry['added']['slew']}, loads {entry['added']['load']}")
    notes.append(f"RESET_B arcs: slowest side states {[state_label(state) for state in reset['states']]}")

    constraints = []
    # a run of the energy-carrying processes alone (vemta power) has no constraint or pulse searches
    for kind, pin, timing_type, edges in CONSTRAINTS:
        if settings.get("energy_only"):
            continue
        found = results[kind]
        entry = {"pin": pin, "related_pin": "CLK", "timing_type": timing_type, "index_1": found["index_1"],
                 "index_2": found["index_2"], "resolution": settings["resolution"]}
        for edge in edges:
            entry[f"{edge}_constraint"] = table_list(found["tables"][edge])
        constraints.append(entry)
        if found["added"]["index_1"] or found["added"]["index_2"]:
            notes.append(f"{timing_type} of {pin}: added constrained slews {found['added']['index_1']}, related "
                         f"slews {found['added']['index_2']}")

    widths = {}
    for kind, pin, level in PULSES:
        if settings.get("energy_only"):
            continue
        found = results[f"pulse_{kind}"]
        entry = widths.setdefault(pin, {"pin": pin, "index_1": found["index_1"], "resolution": settings["resolution"]})
        if entry["index_1"] != found["index_1"]:
            # both levels of one pin share the table's index
            raise ValueError(f"{pin}: the high and low pulse widths were searched at different slews")
        entry[level] = [round(float(row[0]), 6) for row in found["written"][PULSE_TABLES[level]]]
        if len(found["tables"]) > 1:
            sides = ", ".join(f"{state_label(side)} {table[0][0] * 1e3:.1f} ps" for side, table in found["tables"].items())
            notes.append(f"{pin} {level} pulse: the widest of the side states is taken (at {found['index_1'][0]:g} ns: "
                         f"{sides})")

    capacitance, inputs = {}, []
    for pin in flop.cell.inputs:
        capacitance[pin], power = input_entry(pin, results[f"input_{pin.lower()}"], passive, flop.input_condition(pin))
        inputs.append(power)
    leakage = leakage_entry(flop, results["leakage"])

    record = {"cell": cell.name, "corner": {key: value for key, value in corner.describe().items()},
              "netlist": str(cell.netlist), "parasitics": settings["parasitics"], "run": paths["run"],
              "header": header["library"],
              "thresholds": header["thresholds"], "arcs": arcs, "constraints": constraints,
              "min_pulse_width": list(widths.values()), "capacitance": capacitance, "leakage": leakage,
              "internal_power": {"unit": "pJ", "arcs": power_arcs, "inputs": inputs},
              "definitions": {
                  "constraint": f"least offset, to {settings['resolution'] * 1e3:g} ps, at which the flop takes the "
                                f"new value with CLK to Q within {settings['pushout']:.0%} of its delay at the "
                                f"interval's far end; removal: Q stays low through the clock edge",
                  "capacitance": "charge drawn from the pin's driver over one edge, divided by VDD, at the first "
                                 "passive index, with the outputs held",
                  "energy": "supply energy over the edge's window, less the leakage and the charge that the "
                            "supply puts on the load"},
              "notes": notes}
    record["notes"] = corner_notes(corner) + record["notes"]
    return record
