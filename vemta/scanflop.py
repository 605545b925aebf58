import functools

from vemta import characterize
from vemta.characterize import (ARC_STEP, FAST, INPUT_HOLD, PREPARE, PULSE_LONGEST,
                                QUIET_SPAN, SEARCH_TAIL, SETTLE_PER_PF, START, table_list)
from vemta.resetflop import PULSE_TABLES, ResetFlop

# Q follows Q_N through one more stage and comes 0.46 ns after CLK at the lightest load, so the output windows
# and the searches run on longer than the reset flop's
SETTLE = characterize.SETTLE + 0.4
SEARCH_AFTER_CLOCK = 1.4

# side states whose delays and slews lie within this of each other at every grid corner are taken as one (ns)
SAME_STATE = 0.0005

# levels of the set and scan pins wherever a stimulus does not drive them
QUIET = {"set_b": 1, "sce": 0, "scd": 0}

# clock arcs: the scan enable and the level of the data input that the mux does not select
CLOCK_STATES = {"SCE=0 SCD=0": (0, 0), "SCE=0 SCD=1": (0, 1), "SCE=1 D=0": (1, 0), "SCE=1 D=1": (1, 1)}

# asynchronous arcs and pulses: clock and D levels while the set or reset acts
ASYNC_STATES = [(0, 0), (0, 1), (1, 0), (1, 1)]

# level of a data or select pin at the first clock edge, before its test edge and after it
PATTERNS = {("setup", "rise"): (0, 0, 1), ("setup", "fall"): (1, 1, 0),
            ("hold", "rise"): (1, 0, 1), ("hold", "fall"): (0, 1, 0)}

# D and SCD while SCE is tested, so that either level is stored; the worse of the two is written
SELECT_LEVELS = ((0, 1), (1, 0))

CONSTRAINTS = (("setup", "D"), ("hold", "D"), ("setup", "SCD"), ("hold", "SCD"), ("setup", "SCE"), ("hold", "SCE"),
               ("recovery", "RESET_B"), ("removal", "RESET_B"), ("recovery", "SET_B"), ("removal", "SET_B"))

LEAKAGE_STATES = ("RESET_B and SET_B high at each CLK level and stored level with SCE, D, SCD at 000, 011, 101 "
                  "and 110; RESET_B or SET_B low at each CLK and D level; both low with CLK and D low")

# pulse searches: kind, pin, level and the side states; a clock pulse stores a 1 or a 0
PULSES = (("clk_high", "CLK", "high", (1, 0)), ("clk_low", "CLK", "low", (1, 0)),
          ("reset_low", "RESET_B", "low", tuple(ASYNC_STATES)), ("set_low", "SET_B", "low", tuple(ASYNC_STATES)))


def scan_point(kind, pin, edge, select, constrained, related):
    return kind, pin, edge, select, constrained, related


def scan_pulse_point(kind, state, slew, related):
    return kind, state, slew


def mux(levels):
    return levels["scd"] if levels["sce"] else levels["d"]


def constant(levels):
    return {pin: ([level], []) for pin, level in levels.items()}


def async_label(state):
    return "CLK={} D={}".format(*state)


def pulse_label(kind, state):
    if kind.startswith("clk"):
        return f"stores {state}"
    return async_label(state)


def when_text(levels):
    names = {"clk": "CLK", "d": "D", "reset_b": "RESET_B", "scd": "SCD", "sce": "SCE", "set_b": "SET_B",
             "q": "Q", "q_n": "Q_N"}
    return "&".join(("" if levels[pin] else "!") + names[pin] for pin in names if pin in levels)


class ScanFlop(ResetFlop):
    check_deck = "cell_constraint_check_scan.sp"
    after_clock = SEARCH_AFTER_CLOCK

    def settle(self, load):
        return SETTLE + QUIET_SPAN + SETTLE_PER_PF * load

    def quiet(self, pins):
        """The set and scan pins at their quiet levels, where the point does not drive them."""
        return {**pins, **constant({pin: level for pin, level in QUIET.items() if pin not in pins})}

    # timing arcs

    def clock_arc(self, slew, load, state="SCE=0 SCD=0"):
        point = super().clock_arc(slew, load)
        select, idle = CLOCK_STATES[state]
        data, other = ("scd", "d") if select else ("d", "scd")
        pins = point["pins"]
        pins[data] = pins.pop("d")
        pins.update(constant({other: idle, "sce": select}))
        point["pins"] = self.quiet(pins)
        point["info"]["label"] = f"CLK with {state} at {slew:g} ns, {load:g} pF"
        return point

    def reset_arc(self, state, slew, load):
        point = super().reset_arc(state, slew, load)
        point["pins"] = self.quiet(point["pins"])
        return point

    def set_arc(self, state, slew, load):
        clock, data = state
        length, clock_set, assert_at, stop = self.async_timing(slew, load)
        pins = {"set_b": ([1, 0], [(assert_at, length)]), "reset_b": ([0, 1], [(0.02, FAST)]),
                "clk": ([0, 1, clock], [(PREPARE, FAST), (clock_set, FAST)]),
                "d": ([0, data], [(clock_set + 0.05, FAST)])}
        edges = [{"input": "set_b", "input_rising": False, "output": output, "output_rising": output == "q",
                  "start": assert_at, "stop": stop, "loads": self.loads(load)} for output in self.outputs]
        return {"pins": self.quiet(pins), "loads": self.loads(load), "stop": stop, "step": ARC_STEP,
                "info": {"edges": edges, "label": f"SET_B with {async_label(state)} at {slew:g} ns, {load:g} pF"}}

    # constraints

    def scan_constraint(self, kind, pin, edge, select, constrained_slew, related_slew, offset, load):
        """Setup and hold of D, SCD (SCE high) and SCE (D and SCD at the levels in select), and recovery and
        removal of RESET_B and SET_B, against the rising clock."""
        if pin == "RESET_B":
            point = self.constraint(kind, edge, constrained_slew, related_slew, offset, load)
            point["pins"] = self.quiet(point["pins"])
            return point
        clock_start, clock_ramp, data_start, data_ramp, stop = self.constraint_timing(
            kind, edge, constrained_slew, related_slew, offset)
        pins = {"clk": ([0, 1, 0, 1], [(PREPARE, FAST), (PREPARE + 0.4, FAST), (clock_start, clock_ramp)])}
        if pin == "SET_B":
            pins.update({"set_b": ([0, 1], [(data_start, data_ramp)]), "reset_b": ([1], []), "d": ([0], [])})
            output_rising = False
        else:
            node = pin.lower()
            held = {"d": 0, "scd": 0, "sce": 1 if pin == "SCD" else 0}
            if pin == "SCE":
                held["d"], held["scd"] = select
            levels = PATTERNS[(kind, edge)]
            first = mux({**held, node: levels[0]})
            expected = mux({**held, node: levels[2 if kind == "setup" else 1]})
            if first == expected:
                raise ValueError(f"{kind} of {pin} {edge} with D, SCD {select}: the test edge changes no stored level")
            pins["reset_b"] = ([0, 1], [(0.02, FAST)])
            pins.update(constant({name: level for name, level in held.items() if name != node}))
            pins[node] = (list(levels), [(PREPARE + 0.5, FAST), (data_start, data_ramp)])
            output_rising = expected == 1
        test = {"input": "clk", "input_rising": True, "output": "q", "output_rising": output_rising,
                "start": clock_start, "stop": stop, "forbid": kind == "removal"}
        levels = "" if select is None else f" with D={select[0]} SCD={select[1]}"
        return {"pins": self.quiet(pins), "loads": self.loads(load), "stop": stop, "step": self.search_step,
                "info": {"edge": test, "label": f"{kind} {pin} {edge}{levels} at {constrained_slew:g}/"
                                                 f"{related_slew:g} ns, offset {offset:.5f} ns"}}

    # pulse widths

    def scan_pulse(self, kind, state, slew, width, load):
        length = self.ramp(slew, "rise")
        stop = START + width + length + SEARCH_TAIL
        pulse = [(START, length), (START + width, length)]
        if kind in ("clk_high", "clk_low"):
            idle = 0 if kind == "clk_high" else 1
            # a 0 is stored over a 1 that the set left
            initial = {"reset_b": ([0, 1], [(0.02, FAST)]), "set_b": ([1], [])} if state else \
                {"reset_b": ([1], []), "set_b": ([0, 1], [(0.02, FAST)])}
            pins = {"clk": ([idle, 1 - idle, idle], pulse), "d": ([state], []), **initial}
            test = {"input": "clk", "input_rising": True, "output": "q", "output_rising": state == 1}
        else:
            clock, data = state
            # a first clock edge stores the level that the pulse changes, so the master holds it too
            stored = 1 if kind == "reset_low" else 0
            pins = {"clk": ([0, 1, clock], [(PREPARE, FAST), (PREPARE + 0.4, FAST)]),
                    "d": ([stored, data], [(PREPARE + 0.5, FAST)])}
            if kind == "reset_low":
                pin = "reset_b"
                pins["reset_b"] = ([0, 1, 0, 1], [(0.02, FAST)] + pulse)
            else:
                pin = "set_b"
                pins.update({"reset_b": ([0, 1], [(0.02, FAST)]), "set_b": ([1, 0, 1], pulse)})
            test = {"input": pin, "input_rising": False, "output": "q", "output_rising": stored == 0}
        test.update(start=START, stop=stop)
        return {"pins": self.quiet(pins), "loads": self.loads(load), "stop": stop, "step": self.search_step,
                "info": {"edge": test, "label": f"{kind} pulse with {pulse_label(kind, state)} of {width:.5f} ns "
                                                 f"at {slew:g} ns"}}

    # passive inputs and leakage

    def input(self, pin, slew):
        rise, fall = self.ramp(slew, "rise"), self.ramp(slew, "fall")
        pins = {"reset_b": ([0, 1], [(0.02, FAST)]), "clk": ([0], []), "d": ([0], [])}
        if pin in ("reset_b", "set_b"):
            middle = START + fall + INPUT_HOLD
            stop = middle + rise + INPUT_HOLD
            pins[pin] = ([0, 1, 0, 1], [(0.02, FAST), (START, fall), (middle, rise)])
            if pin == "set_b":
                pins["reset_b"] = ([1], [])
            windows = {"fall": [START, middle], "rise": [middle, stop]}
        else:
            middle = START + rise + INPUT_HOLD
            stop = middle + fall + INPUT_HOLD
            pins[pin] = ([0, 1, 0], [(START, rise), (middle, fall)])
            windows = {"rise": [START, middle], "fall": [middle, stop]}
        return {"pins": self.quiet(pins), "stop": stop + 0.01, "step": ARC_STEP,
                "info": {"pin": pin, **windows, "outputs": self.outputs, "label": f"{pin.upper()} alone at {slew:g} ns"}}

    def input_condition(self, pin):
        levels = {"clk": 0, "d": 0, "reset_b": 1, **QUIET}
        stored = 1 if pin == "SET_B" else 0
        levels = {name: level for name, level in levels.items() if name != pin.lower()}
        return when_text({**levels, "q": stored, "q_n": 1 - stored})

    def leakage(self, state):
        clock, data, scan_data, select, reset, preset, stored = state
        stored = 1 if not preset else 0 if not reset else stored
        inputs = {"clk": clock, "d": data, "reset_b": reset, "scd": scan_data, "sce": select, "set_b": preset}
        levels = {"q": stored, "q_n": 1 - stored}
        # a first clock edge stores the level, and the data, scan and asynchronous pins then take theirs
        settled = PREPARE + 0.5
        pins = {"reset_b": ([0, 1, reset], [(0.02, FAST), (settled + 0.1, FAST)]),
                "set_b": ([1, preset], [(settled + 0.1, FAST)]),
                "clk": ([0, 1, clock], [(PREPARE, FAST), (PREPARE + 0.4, FAST)]),
                "d": ([stored, data], [(settled, FAST)]), "scd": ([0, scan_data], [(settled, FAST)]),
                "sce": ([0, select], [(settled, FAST)])}
        when = when_text({**inputs, **levels})
        return {"pins": pins, "stop": 3.0, "step": 0.05,
                "info": {"stop": 3.0, "inputs": inputs, "levels": levels, "when": when, "label": when}}

    def leakage_states(self):
        states = []
        for clock in (0, 1):
            for stored in (0, 1):
                for select, data, scan_data in ((0, 0, 0), (0, 1, 1), (1, 0, 1), (1, 1, 0)):
                    states.append((clock, data, scan_data, select, 1, 1, stored))
        for reset, preset in ((0, 1), (1, 0)):
            for clock in (0, 1):
                for data in (0, 1):
                    states.append((clock, data, 0, 0, reset, preset, 1 - reset))
        states.append((0, 0, 0, 0, 0, 0, 1))
        return states

    # the plan's interface

    def processes(self, stage, settings):
        _, (slews, loads) = stage.header["delay"]
        _, (constrained, related) = stage.header["constraint"]
        _, (passive,) = stage.header["passive"]
        processes = {}
        measured = len(self.outputs)
        processes["clk"] = self.clock_process(stage, slews, loads, 2 * measured, settings)
        processes["reset"] = characterize.table_process(stage, "RESET_B arcs", self.reset_arc, ASYNC_STATES,
                                                        slews, loads, measured, settings)
        processes["set"] = characterize.table_process(stage, "SET_B arcs", self.set_arc, ASYNC_STATES,
                                                      slews, loads, measured, settings)

        load = loads[0]
        for kind, pin in CONSTRAINTS:
            searches, written = {}, {}
            for name, search_kind, search_pin, edge, select in self.searches():
                if (search_kind, search_pin) != (kind, pin):
                    continue
                label = f"{kind} {pin} {edge}" + ("" if select is None else " D={} SCD={}".format(*select))
                searches[name] = (label, functools.partial(scan_point, kind, pin, edge, select),
                                  lambda *point: self.scan_constraint(*point, load),
                                  lambda kind, pin, edge, select, c, r: characterize.search_interval(self, edge, c, r),
                                  kind == "removal")
                written.setdefault(f"{edge}_constraint", []).append(name)
            processes[f"{kind}_{pin}"] = characterize.constraint_process(stage, searches, written, constrained,
                                                                         related, settings)

        for kind in ("setup", "hold"):
            processes[f"check_{kind}"] = characterize.check_process(stage, self, kind, "rise", (1, 1), load, settings)

        for kind, pin, level, states in PULSES:
            searches = {state: (f"pulse {kind} {pulse_label(kind, state)}", functools.partial(scan_pulse_point, kind, state),
                                lambda kind, state, slew, width: self.scan_pulse(kind, state, slew, width, load),
                                lambda kind, state, slew: (self.ramp(slew, "rise") + 0.001,
                                                           self.ramp(slew, "rise") + PULSE_LONGEST), False)
                        for state in states}
            processes[f"pulse_{kind}"] = characterize.constraint_process(
                stage, searches, {PULSE_TABLES[level]: list(states)}, constrained, [None], settings, floor=True)

        for pin in self.cell.inputs:
            node = pin.lower()
            processes[f"input_{node}"] = characterize.single_process(
                stage, f"{pin} alone", "input", [self.input(node, slew) for slew in passive])
        processes["leakage"] = characterize.leakage_process(stage, self, self.leakage_states())
        return processes

    def clock_process(self, stage, slews, loads, edges, settings):
        """Clock arcs at the mux states that differ at the grid corners; the quiet state stands for the others
        where every delay and slew lies within SAME_STATE of it."""
        states = list(CLOCK_STATES)

        def builder(state, slew, load):
            return self.clock_arc(slew, load, state)

        values = {}
        corners = [(state, slew, load) for state in states for slew in (slews[0], slews[-1])
                   for load in (loads[0], loads[-1])]
        yield from characterize.simulate_points(stage, "CLK arcs screening", builder, corners, values)
        spread = max(abs(values[(state, slew, load)][k] - values[(states[0], slew, load)][k])
                     for state, slew, load in corners for k in range(3 * edges) if k % 3 != 2)
        chosen = states[:1] if spread <= SAME_STATE else states
        result = yield from characterize.table_process(stage, "CLK arcs", builder, chosen, slews, loads, edges,
                                                       settings)
        return {**result, "screened": states, "spread": spread}

    @staticmethod
    def searches():
        """Name, kind, pin, edge and the D and SCD levels of every constraint search."""
        found = []
        for kind, pin in CONSTRAINTS:
            edges = ("rise",) if pin in ("RESET_B", "SET_B") else ("rise", "fall")
            for edge in edges:
                if pin == "SCE":
                    found += [(f"{kind}_{pin}_{edge}_{d}{scd}", kind, pin, edge, (d, scd)) for d, scd in SELECT_LEVELS]
                else:
                    found.append((f"{kind}_{pin}_{edge}", kind, pin, edge, None))
        return found

    def proof_power_arcs(self):
        entries = []
        for control, builder in (("RESET_B", self.reset_arc), ("SET_B", self.set_arc)):
            tables = [(output.upper(), "fall_power" if (output == "q") == (control == "RESET_B") else "rise_power",
                       3 * n) for n, output in enumerate(self.outputs)]
            entries.append((control, builder, list(ASYNC_STATES), tables))
        return entries

    def proof_entries(self):
        entries = {}
        for name, kind, pin, edge, _ in self.searches():
            entries.setdefault((pin, "CLK", f"{kind}_rising", f"{edge}_constraint"), (f"{kind}_{pin}", []))[1].append(name)
        found = [(address, process, keys) for address, (process, keys) in entries.items()]
        return found + [((pin, pin, "min_pulse_width", PULSE_TABLES[level]), f"pulse_{kind}", list(states))
                        for kind, pin, level, states in PULSES]

    def assemble(self, cell, corner, header, results, settings, paths):
        _, (constrained, related) = header["constraint"]
        _, (passive,) = header["passive"]
        notes = []
        clock = results["clk"]
        arcs, power_arcs = characterize.clock_entries(clock, self.outputs)
        for n, output in enumerate(self.outputs):
            pin = output.upper()
            # RESET_B low clears Q and presets Q_N; SET_B low presets Q and clears Q_N
            for control, key in (("RESET_B", "reset"), ("SET_B", "set")):
                entry = results[key]
                table = entry["table"][:, :, 3 * n:3 * n + 3]
                falls = (output == "q") == (control == "RESET_B")
                edge, timing_type = ("fall", "clear") if falls else ("rise", "preset")
                sense = "positive_unate" if falls else "negative_unate"
                arcs.append({"related_pin": control, "pin": pin, "timing_type": timing_type, "timing_sense": sense,
                             "index_1": entry["index_1"], "index_2": entry["index_2"],
                             f"cell_{edge}": table_list(table[:, :, 0]),
                             f"{edge}_transition": table_list(table[:, :, 1])})
                power_arcs.append({"pin": pin, "related_pin": control, "index_1": entry["index_1"],
                                   "index_2": entry["index_2"], f"{edge}_power": table_list(table[:, :, 2])})
        notes.append(f"CLK arcs: the mux states {clock['screened']} differ by at most {clock['spread'] * 1e3:.3f} ps "
                     f"in delay and slew at the grid corners")
        for name, key in (("CLK", "clk"), ("RESET_B", "reset"), ("SET_B", "set")):
            entry = results[key]
            notes.append(f"{name} arcs: midpoint probes missed linear interpolation by at most "
                         f"{entry['probe_miss']['slew']:.1%} on the slew axis and {entry['probe_miss']['load']:.1%} "
                         f"on the load axis; added slews {entry['added']['slew']}, loads {entry['added']['load']}")
            notes.append(f"{name} arcs: slowest side states "
                         f"{[characterize.state_label(state) for state in entry['states']]}")

        constraints = []
        for kind, pin in CONSTRAINTS:
            if settings.get("energy_only"):
                continue
            found = results[f"{kind}_{pin}"]
            entry = {"pin": pin, "related_pin": "CLK", "timing_type": f"{kind}_rising", "index_1": found["index_1"],
                     "index_2": found["index_2"], "resolution": settings["resolution"]}
            for name, search_kind, search_pin, edge, select in self.searches():
                if (search_kind, search_pin) != (kind, pin):
                    continue
                key = f"{edge}_constraint"
                if select is not None:
                    entry.setdefault("levels", {})[f"{key} D={select[0]} SCD={select[1]}"] = table_list(
                        found["tables"][name])
                entry[key] = table_list(found["written"][key])
            constraints.append(entry)
            if found["added"]["index_1"] or found["added"]["index_2"]:
                notes.append(f"{kind}_rising of {pin}: added constrained slews {found['added']['index_1']}, related "
                             f"slews {found['added']['index_2']}")
            if "levels" in entry:
                counts = []
                for label, table in entry["levels"].items():
                    written = entry[label.split()[0]]
                    count = sum(a == b for row, other in zip(table, written) for a, b in zip(row, other))
                    counts.append(f"{label.replace('_constraint', '')} {count}")
                notes.append(f"{pin} {kind}: grid points where each data level gives the written value (ties count "
                             f"for both): {', '.join(counts)}")

        widths = {}
        for kind, pin, level, states in PULSES:
            if settings.get("energy_only"):
                continue
            found = results[f"pulse_{kind}"]
            entry = widths.setdefault(pin, {"pin": pin, "index_1": found["index_1"],
                                            "resolution": settings["resolution"], "states": {}})
            if entry["index_1"] != found["index_1"]:
                raise ValueError(f"{pin}: the high and low pulse widths were searched at different slews")
            entry[level] = [round(float(row[0]), 6) for row in found["written"][PULSE_TABLES[level]]]
            entry["states"][level] = {pulse_label(kind, state): [round(float(row[0]), 6) for row in table]
                                      for state, table in found["tables"].items()}
            notes.append(f"{pin} {level} pulse width at each side state at {found['index_1'][0]:g} ns: "
                         + ", ".join(f"{pulse_label(kind, state)} {table[0][0] * 1e3:.1f} ps"
                                     for state, table in found["tables"].items()))

        capacitance, inputs = {}, []
        for pin in self.cell.inputs:
            capacitance[pin], power = characterize.input_entry(pin, results[f"input_{pin.lower()}"], passive,
                                                               self.input_condition(pin))
            inputs.append(power)
        states = self.leakage_states()
        leakage = characterize.leakage_entry(self, results["leakage"])
        notes.append(f"leakage: {len(states)} states, {LEAKAGE_STATES}; the cell figure is their mean")

        record = {"cell": cell.name, "corner": dict(corner.describe()), "netlist": str(cell.netlist),
                  "parasitics": settings["parasitics"], "run": paths["run"], "header": header["library"],
                  "thresholds": header["thresholds"], "arcs": arcs, "constraints": constraints,
                  "min_pulse_width": list(widths.values()), "capacitance": capacitance, "leakage": leakage,
                  "internal_power": {"unit": "pJ", "arcs": power_arcs, "inputs": inputs},
                  "definitions": {
                      "constraint": f"least offset, to {settings['resolution'] * 1e3:g} ps, at which the flop takes "
                                    f"the new value with CLK to Q within {settings['pushout']:.0%} of its delay at "
                                    f"the interval's far end; removal: Q keeps the level that RESET_B or SET_B "
                                    f"forced through the clock edge",
                      "scan": "SCD is searched with SCE high and D low; SCE with D=0 SCD=1 and with D=1 SCD=0, so "
                              "that each edge stores either level, and the larger offset is written",
                      "pulse_width": "least width after which Q keeps the level that the pulse stores, searched at "
                                     "every side state and the largest written: a CLK pulse storing a 1 and a 0, a "
                                     "RESET_B or SET_B pulse at each CLK and D level",
                      "capacitance": "charge drawn from the pin's driver over one edge, divided by VDD, at the first "
                                     "passive index, with the outputs held",
                      "energy": "supply energy over the edge's window, less the leakage and the charge that the "
                                "supply puts on the load"},
                  "notes": notes}
        record["notes"] = characterize.corner_notes(corner) + record["notes"]
        return record
