import itertools
import re
from pathlib import Path

from vemta import verilog

SEQUENTIAL = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
CONTROLS = ("clear", "preset")
BOTH = ("clear_preset_var1", "clear_preset_var2")
UNREAD = ("ff_bank", "latch_bank", "bus", "bundle")
LEVEL = {"L": 0, "H": 1}


class ExpressionError(Exception):
    pass


# liberty boolean expressions

WORD = re.compile(r"\s+|([A-Za-z_][\w\[\]]*)|(\w+)|(.)", re.S)


def lex(text):
    words = []
    for match in WORD.finditer(text):
        name, digits, symbol = match.groups()
        if name:
            words.append(("pin", name))
        elif digits:
            if digits not in ("0", "1"):
                raise ExpressionError(f"'{digits}' is neither 0 nor 1 nor a name")
            words.append(("const", int(digits)))
        elif symbol:
            if symbol not in "!'&*|+^()":
                raise ExpressionError(f"'{symbol}' is no operator")
            words.append((symbol, symbol))
    return words


def parse(text):
    """The term tree of a Liberty boolean expression, in the tuples of vemta.verilog."""
    words = lex(text)
    at = 0

    def peek():
        return words[at][0] if at < len(words) else None

    def take():
        nonlocal at
        at += 1
        return words[at - 1]

    def joined(kind, parts):
        return (kind, *parts) if len(parts) > 1 else parts[0]

    # precedence from low to high: or, and, xor, inversion
    def either():
        parts = [conjunction()]
        while peek() in ("|", "+"):
            take()
            parts.append(conjunction())
        return joined("or", parts)

    def conjunction():
        parts = [exclusive()]
        while True:
            if peek() in ("&", "*"):
                take()
            elif peek() not in ("pin", "const", "(", "!"):
                break
            parts.append(exclusive())
        return joined("and", parts)

    def exclusive():
        parts = [inversion()]
        while peek() == "^":
            take()
            parts.append(inversion())
        return joined("xor", parts)

    def inversion():
        if peek() == "!":
            take()
            return ("not", inversion())
        term = operand()
        while peek() == "'":
            take()
            term = ("not", term)
        return term

    def operand():
        if peek() is None:
            raise ExpressionError("it ends where an operand should follow")
        kind, value = take()
        if kind == "(":
            term = either()
            if peek() != ")":
                raise ExpressionError("a parenthesis is not closed")
            take()
            return term
        if kind in ("pin", "const"):
            return (kind, value)
        raise ExpressionError(f"'{value}' where an operand should be")

    if not words:
        raise ExpressionError("it is empty")
    term = either()
    if at < len(words):
        raise ExpressionError(f"'{words[at][1]}' follows a whole expression")
    return term


def names_of(term):
    if term[0] == "pin":
        return {term[1]}
    if term[0] == "const":
        return set()
    return set().union(*(names_of(part) for part in term[1:]))


def unquoted(value):
    return re.sub(r"\\\n", " ", value).strip().strip('"').strip()


# checks

def check_library(library, verilog_path, source):
    """Findings where a cell of the parsed library disagrees with its Verilog model in verilog_path; none when all
    agree."""
    path = Path(verilog_path)
    if not path.is_file():
        return [f"{source}: no Verilog models at {path}, so no function is checked"]
    cells = library.groups("cell")
    if not cells:
        return [f"{source}: holds no cell, so no function is checked"]
    findings = []
    for cell in cells:
        findings += Cell(cell, path, source).check()
    return findings


class Cell:
    def __init__(self, group, path, source):
        self.group, self.path, self.source = group, path, source
        self.name = group.names[0] if len(group.names) == 1 else None
        self.findings = []
        self.module = None
        self.states = {}

    def say(self, group, text):
        self.findings.append(f"{self.source}, line {group.line}: {self.name}: {text}")

    def check(self):
        if self.name is None:
            self.say(self.group, f"a cell group has {len(self.group.names)} names, not one")
            return self.findings
        try:
            self.module = verilog.read(self.path, self.name)
        except verilog.VerilogError as error:
            self.say(self.group, f"no Verilog model to check against ({error})")
            return self.findings
        for kind in UNREAD:
            for group in self.group.groups(kind):
                self.say(group, f"a {kind} group, which the function check does not read")
        self.pins = self.read_pins()
        self.check_storage()
        for output in self.module.outputs:
            if output in self.pins:
                self.check_output(output, self.pins[output])
        return self.findings

    def expression(self, group, key, value, allowed):
        text = unquoted(value)
        try:
            term = parse(text)
        except ExpressionError as error:
            self.say(group, f"{key} '{text}' cannot be parsed: {error}")
            return None
        unknown = sorted(names_of(term) - set(allowed))
        if unknown:
            self.say(group, f"{key} '{text}' names {', '.join(unknown)}, which is no input or state of the cell")
            return None
        return term

    # pins

    def read_pins(self):
        pins, directions = {}, {"input": [], "output": [], "internal": []}
        for group in self.group.groups("pin"):
            for name in group.names:
                if name in pins:
                    self.say(group, f"pin {name} is given twice")
                pins[name] = group
                direction = group.simple("direction")
                if direction is None:
                    self.say(group, f"pin {name} has no direction")
                elif unquoted(direction) not in directions:
                    self.say(group, f"pin {name} has direction {unquoted(direction)}, which the function check does not read")
                else:
                    directions[unquoted(direction)].append(name)
        for kind, wanted in (("input", self.module.inputs), ("output", self.module.outputs)):
            found = directions[kind]
            if missing := [name for name in wanted if name not in found]:
                self.say(self.group, f"the Verilog {kind}s {', '.join(missing)} are no {kind} pins of the cell")
            if extra := [name for name in found if name not in wanted]:
                self.say(self.group, f"the {kind} pins {', '.join(extra)} are no {kind}s of the Verilog model")
        self.internal = directions["internal"]
        return pins

    def check_output(self, pin, group):
        found = [(key, group.simple(key)) for key in ("function", "state_function") if group.simple(key) is not None]
        if not found:
            self.say(group, f"output {pin} has no function")
        if group.simple("three_state") is not None:
            self.say(group, f"output {pin} has a three_state, which the function check does not read")
        wanted = self.module.functions[pin]
        for key, value in found:
            term = self.expression(group, f"{key} of {pin}", value, self.module.inputs + list(self.states))
            if term is None:
                continue
            differs = self.difference(term, wanted, stateful=bool(self.states or self.module.storage))
            if differs:
                levels, own, theirs = differs
                self.say(group, f"{key} of {pin} '{unquoted(value)}' gives {own} and the Verilog model's "
                                f"'{verilog.text(wanted)}' {theirs} at {levels}")

    # comparison on every input and state combination

    def combinations(self, stateful):
        inputs = self.module.inputs
        for values in itertools.product((0, 1), repeat=len(inputs)):
            for state in (0, 1) if stateful else (0,):
                levels = dict(zip(inputs, values))
                own = {**levels, **{name: 1 - state if inverted else state for name, inverted in self.states.items()}}
                yield levels, state, own, {**levels, "IQ": state, "IQN": 1 - state}

    def difference(self, term, wanted, stateful):
        for levels, state, own, theirs in self.combinations(stateful):
            got, expected = verilog.evaluate(term, own), verilog.evaluate(wanted, theirs)
            if got != expected:
                return self.describe(levels, state if stateful else None), got, expected
        return None

    def describe(self, levels, state):
        text = " ".join(f"{name}={level}" for name, level in levels.items())
        return text + (f" with the stored bit {state}" if state is not None else "")

    # storage

    def check_storage(self):
        storage = self.module.storage
        groups = [group for kind in ("ff", "latch", "statetable") for group in self.group.groups(kind)]
        if len(groups) > 1:
            self.say(groups[1], f"{len(groups)} storage groups; the Verilog model holds at most one")
            return
        if not groups:
            if storage is not None:
                self.say(self.group, f"the Verilog model holds a {storage.kind} and the cell no ff, latch or statetable group")
            if self.internal:
                self.say(self.group, f"the internal pins {', '.join(self.internal)} belong to no statetable")
            return
        group = groups[0]
        if storage is None:
            self.say(group, f"a {group.kind} group, and the Verilog model holds no storage")
        if group.kind == "statetable":
            self.check_statetable(group)
            return
        if self.internal:
            self.say(self.group, f"the internal pins {', '.join(self.internal)} belong to no statetable")
        if not 1 <= len(group.names) <= 2:
            self.say(group, f"the {group.kind} group has {len(group.names)} names, not one or two")
            return
        self.states = dict(zip(group.names, (False, True)))
        if storage is not None and storage.kind != group.kind:
            self.say(group, f"a {group.kind} group, and the Verilog model holds a {storage.kind}")
        elif storage is not None:
            self.check_sequential(group, storage)

    def check_sequential(self, group, storage):
        first, second = SEQUENTIAL[group.kind]
        known = (first, second, *CONTROLS, *BOTH)
        for item in group.items:
            if item[0] != "simple" or item[1] not in known:
                name = item[1].kind if item[0] == "group" else item[1]
                self.say(group, f"{name} in the {group.kind} group, which the function check does not read")
        allowed = self.module.inputs + list(self.states)
        for key, wanted in ((first, storage.clock), (second, storage.data), ("clear", storage.clear),
                            ("preset", storage.preset)):
            value = group.simple(key)
            if value is None and wanted is None:
                continue
            if value is None:
                self.say(group, f"the {group.kind} group has no {key}, and the Verilog model's is '{verilog.text(wanted)}'")
                continue
            term = self.expression(group, f"{key} of the {group.kind}", value, allowed)
            if term is None:
                continue
            if wanted is None:
                self.say(group, f"{key} '{unquoted(value)}' of the {group.kind}, and the Verilog model has none")
                continue
            differs = self.difference(term, wanted, stateful=True)
            if differs:
                levels, own, theirs = differs
                self.say(group, f"{key} '{unquoted(value)}' of the {group.kind} gives {own} and the Verilog model's "
                                f"'{verilog.text(wanted)}' {theirs} at {levels}")

        # both asserted: the stored bit goes to var1 and its complement to var2
        given = tuple(unquoted(group.simple(key)) if group.simple(key) is not None else None for key in BOTH)
        wanted = None
        if storage.clear is not None and storage.preset is not None:
            if storage.both is None:
                self.say(group, "the Verilog model gives no level for clear and preset asserted together")
                return
            wanted = ("H", "L") if storage.both else ("L", "H")
        if wanted is None and given != (None, None):
            self.say(group, f"clear_preset_var1 and 2 are {given[0]} and {given[1]}, and the Verilog model has not "
                            f"both a clear and a preset")
        elif wanted is not None and given != wanted:
            self.say(group, f"clear_preset_var1 and 2 are {given[0]} and {given[1]}, and the Verilog model stores "
                            f"{storage.both} when clear and preset are asserted together, so {wanted[0]} and {wanted[1]}")

    def check_statetable(self, group):
        storage = self.module.storage
        if len(group.names) != 2:
            self.say(group, f"the statetable has {len(group.names)} names, not an input list and a node list")
            return
        inputs, nodes = unquoted(group.names[0]).split(), unquoted(group.names[1]).split()
        if len(nodes) != 1:
            self.say(group, f"the statetable has {len(nodes)} internal nodes; the function check reads one")
            return
        node = nodes[0]
        bound = [name for name in self.internal if unquoted(self.pins[name].simple("internal_node") or "") == node]
        if not bound:
            self.say(group, f"no internal pin has internal_node {node}")
        if stray := [name for name in self.internal if name not in bound]:
            self.say(self.group, f"the internal pins {', '.join(stray)} name no internal_node of the statetable")
        self.states = dict.fromkeys(bound, False)
        if unknown := [name for name in inputs if name not in self.module.inputs]:
            self.say(group, f"the statetable reads {', '.join(unknown)}, which is no input of the Verilog model")
            return
        if storage is None:
            return
        if storage.kind != "latch":
            self.say(group, f"a statetable, and the Verilog model holds a {storage.kind}; the function check reads a "
                            f"statetable of levels only, as a latch")
            return
        table = group.simple("table")
        if table is None:
            self.say(group, "the statetable has no table")
            return
        try:
            rows = table_rows(table, len(inputs))
        except ExpressionError as error:
            self.say(group, f"the statetable cannot be parsed: {error}")
            return

        for levels, state, _, theirs in self.combinations(stateful=True):
            given = {}
            for number, (values, current, following) in enumerate(rows, 1):
                if all(value == "-" or LEVEL[value] == levels[name] for name, value in zip(inputs, values)) and \
                        current in ("-", "LH"[state]):
                    given[number] = state if following == "N" else LEVEL[following]
            where = self.describe(levels, state)
            if not given:
                self.say(group, f"no row of the statetable covers {where}")
                return
            if len(set(given.values())) > 1:
                self.say(group, f"rows {' and '.join(str(number) for number in given)} of the statetable give "
                                f"different next states at {where}")
                return
            got, expected = next(iter(given.values())), next_state(storage, theirs, state)
            if got != expected:
                self.say(group, f"row {next(iter(given))} of the statetable gives the next state {got} and the "
                                f"Verilog latch {expected} at {where}")
                return


def table_rows(table, width):
    rows = []
    for number, row in enumerate(unquoted(table).replace("\\", " ").split(","), 1):
        columns = [part.split() for part in row.split(":")]
        if len(columns) != 3 or len(columns[0]) != width or len(columns[1]) != 1 or len(columns[2]) != 1:
            raise ExpressionError(f"row {number} '{' '.join(row.split())}' is not {width} inputs, a current "
                                  f"and a next state")
        values, (current,), (following,) = columns
        if any(value not in ("L", "H", "-") for value in values) or current not in ("L", "H", "-") or \
                following not in ("L", "H", "N"):
            raise ExpressionError(f"row {number} '{' '.join(row.split())}' holds a value other than L, H and - "
                                  f"(inputs and current state) or L, H and N (next state)")
        rows.append((values, current, following))
    return rows


def next_state(storage, levels, state):
    clear = storage.clear is not None and verilog.evaluate(storage.clear, levels)
    preset = storage.preset is not None and verilog.evaluate(storage.preset, levels)
    if clear and preset:
        return storage.both
    if clear or preset:
        return int(bool(preset))
    if verilog.evaluate(storage.clock, levels):
        return verilog.evaluate(storage.data, levels)
    return state
