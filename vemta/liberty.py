import itertools
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from vemta import functions, lef, spice, verilog

STDCELL = "libs.ref/sg13g2_stdcell"
SHIPPED = re.compile(r"sg13g2_stdcell_(typ|slow|fast)_(\d+)p(\d+)V_(m?)(\d+)C\.lib")
PROCESS_OF_NAME = {"typ": "tt", "slow": "ss", "fast": "ff"}

THRESHOLDS = {
    "input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise", "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall", "slew_upper_fall": "slew_upper_threshold_pct_fall",
}
UNITS = ("time_unit", "voltage_unit", "leakage_power_unit", "capacitive_load_unit")
CONDITIONS = ("nom_process", "nom_temperature", "nom_voltage", "operating_conditions", "default_operating_conditions",
              "voltage_map")
PROVENANCE = ("comment", "date", "revision")
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

DELAY = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT = ("constrained_pin_transition", "related_pin_transition")
PULSE = ("constrained_pin_transition",)
POWER = ("input_transition_time", "total_output_net_capacitance")
INPUT_POWER = ("input_transition_time",)
OCV = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibertyError(Exception):
    pass


# shipped header

@dataclass
class Group:
    kind: str
    names: list
    line: int
    items: list = field(default_factory=list)

    def simple(self, name):
        for item in self.items:
            if item[0] == "simple" and item[1] == name:
                return item[2]
        return None

    def complex(self, name):
        for item in self.items:
            if item[0] == "complex" and item[1] == name:
                return item[2]
        return None

    def groups(self, kind):
        return [item[1] for item in self.items if item[0] == "group" and item[1].kind == kind]


PUNCTUATION = set("(){}:;,")
TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)


def tokens(text):
    found, at, line = [], 0, 1
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"line {line}: cannot read '{text[at:at + 20].splitlines()[0]}'")
        word = match.group(0)
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            found.append((word, line))
        line += word.count("\n")
        at = match.end()
    return found


def header_text(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such shipped Liberty file")
    lines = []
    with path.open(errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                return "".join(lines)
            lines.append(line)
    raise LibertyError(f"{path}: no cell group follows the header, so the file is cut off or is not a cell library")


def parse_header(text, source="header"):
    library = parse(text, source, whole=False)
    check_header(library, source)
    return library


def parse_library(text, source="library"):
    library = parse(text, source, whole=True)
    check_header(library, source)
    return library


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    return parse_library(path.read_text(errors="replace"), str(path))


def parse(text, source, whole):
    words = tokens(text)
    at = 0
    end = "the end of the file" if whole else "the end of the header"

    def expect(wanted):
        nonlocal at
        if at >= len(words) or words[at][0] != wanted:
            seen = words[at][0] if at < len(words) else end
            line = words[min(at, len(words) - 1)][1] if words else 1
            raise LibertyError(f"{source}, line {line}: expected '{wanted}', found '{seen}'")
        at += 1

    def arguments():
        nonlocal at
        expect("(")
        values = []
        while at < len(words) and words[at][0] != ")":
            word = words[at][0]
            if word in PUNCTUATION - {","}:
                raise LibertyError(f"{source}, line {words[at][1]}: '{word}' inside an argument list")
            if word != ",":
                values.append(word)
            at += 1
        expect(")")
        return values

    if not words or words[0][0] != "library":
        raise LibertyError(f"{source}: the {'file' if whole else 'header'} does not open with a library group")
    at = 1
    library = Group("library", arguments(), words[0][1])
    expect("{")
    stack = [library]
    while at < len(words):
        word, line = words[at]
        if word == "}":
            if len(stack) == 1 and not whole:
                raise LibertyError(f"{source}, line {line}: the library group closes before its first cell (a brace too many)")
            stack.pop()
            at += 1
            if not stack:
                break
            continue
        if not re.fullmatch(r"[A-Za-z_][\w.]*", word):
            raise LibertyError(f"{source}, line {line}: '{word}' where an attribute or a group should start")
        at += 1
        if at < len(words) and words[at][0] == ":":
            at += 1
            if at >= len(words) or words[at][0] in PUNCTUATION:
                raise LibertyError(f"{source}, line {line}: attribute {word} has no value")
            value = words[at][0]
            at += 1
            expect(";")
            stack[-1].items.append(("simple", word, value))
        elif at < len(words) and words[at][0] == "(":
            values = arguments()
            if at < len(words) and words[at][0] == "{":
                at += 1
                group = Group(word, values, line)
                stack[-1].items.append(("group", group))
                stack.append(group)
            else:
                expect(";")
                stack[-1].items.append(("complex", word, values))
        else:
            raise LibertyError(f"{source}, line {line}: '{word}' is neither an attribute nor a group")
    if whole and at < len(words):
        raise LibertyError(f"{source}, line {words[at][1]}: '{words[at][0]}' after the library group has closed")
    if stack and (whole or len(stack) > 1):
        group = stack[-1]
        place = "at the end of the file" if whole else "before the first cell"
        raise LibertyError(f"{source}, line {group.line}: group {group.kind} ({', '.join(group.names)}) is not closed {place}")
    return library


def numbers(text, what):
    try:
        values = [float(part) for part in text.strip('"').replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{what} is not made of numbers: {text}") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{what} is not made of numbers: {text}")
    return values


def check_header(library, source):
    missing = [name for name in UNITS if library.simple(name) is None and library.complex(name) is None]
    missing += [name for name in THRESHOLDS.values() if library.simple(name) is None]
    if missing:
        raise LibertyError(f"{source}: the header lacks {', '.join(missing)}")
    for name in THRESHOLDS.values():
        value = numbers(library.simple(name), f"{source}: {name}")[0]
        if not 0 < value < 100:
            raise LibertyError(f"{source}: {name} is {value}, outside 0 to 100")
    templates = [group for kind in ("lu_table_template", "power_lut_template") for group in library.groups(kind)]
    if not templates:
        raise LibertyError(f"{source}: the header holds no table template")
    for group in templates:
        template_axes(group, source)


def template_axes(group, source):
    axes = []
    for k in (1, 2, 3):
        variable = group.simple(f"variable_{k}")
        index = group.complex(f"index_{k}")
        if variable is None:
            break
        if not index:
            raise LibertyError(f"{source}: template {group.names[0]} has variable_{k} and no index_{k}")
        values = numbers(" ".join(index), f"{source}: index_{k} of template {group.names[0]}")
        if any(b <= a for a, b in zip(values, values[1:])):
            raise LibertyError(f"{source}: index_{k} of template {group.names[0]} does not rise")
        axes.append((variable, tuple(values)))
    if not axes:
        raise LibertyError(f"{source}: template {group.names[0]} has no variable_1")
    return axes


def unit_scale(library, name):
    if name == "capacitive_load_unit":
        value, prefix = library.complex(name)
        found = re.fullmatch(r"([munpf]?)f", prefix.strip('"').lower())
        scale = float(value) * PREFIX[found.group(1)] if found else None
    else:
        found = re.fullmatch(r'"?(\d+\.?\d*)\s*([munpf]?)(s|v|w|a)"?', library.simple(name).strip().lower())
        scale = float(found.group(1)) * PREFIX[found.group(2)] if found else None
    if scale is None:
        raise LibertyError(f"the header's {name} cannot be read")
    return scale


def shipped_header(kit_root, corner):
    folder = Path(kit_root) / STDCELL / "lib"
    named = corner.get("header") or corner.get("shipped")
    if isinstance(named, str) and named:
        return folder / f"{named}.lib"
    found = []
    for path in sorted(folder.glob("sg13g2_stdcell_*.lib")):
        match = SHIPPED.fullmatch(path.name)
        if match and PROCESS_OF_NAME[match.group(1)] == corner["process"]:
            vdd = float(f"{match.group(2)}.{match.group(3)}")
            temperature = -float(match.group(5)) if match.group(4) else float(match.group(5))
            found.append((abs(vdd - corner["vdd"]), abs(temperature - corner["temperature"]), path))
    if not found:
        raise LibertyError(f"the kit ships no Liberty of process {corner['process']} under {folder}")
    return min(found)[2]


# cell views

def kit_views(kit_root, cell):
    root = Path(kit_root) / STDCELL
    try:
        module = verilog.read(root / "verilog" / "sg13g2_stdcell.v", cell)
        macro = lef.read(root / "lef" / "sg13g2_stdcell.lef", cell)
    except (verilog.VerilogError, lef.LefError) as error:
        raise LibertyError(f"{cell}: {error}") from error
    return module, macro


# templates

class Templates:
    def __init__(self, library):
        self.known, self.names, self.added = {}, set(), []
        for kind in ("lu_table_template", "power_lut_template"):
            for group in library.groups(kind):
                axes = template_axes(group, "header")
                self.known.setdefault((kind, tuple((variable, rounded(index)) for variable, index in axes)), group.names[0])
                self.names.add(group.names[0])

    def name(self, kind, variables, indices, stem, own=False):
        # an own template is shared only by tables of the same stem, never with a header template
        key = (kind, tuple((variable, rounded(index)) for variable, index in zip(variables, indices)))
        if own:
            key += (stem,)
        if key not in self.known:
            name = base = f"{stem}_{'x'.join(str(len(index)) for index in indices)}"
            count = 1
            while name in self.names:
                count += 1
                name = f"{base}_{count}"
            self.known[key] = name
            self.names.add(name)
            self.added.append((kind, name, variables, indices))
        return self.known[key]


def rounded(values):
    return tuple(float(f"{value:.6g}") for value in values)


# writing

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def table_lines(kind, template, rows, depth, attributes=()):
    pad = "  " * depth
    if template == "scalar":
        return [f"{pad}{kind} (scalar) {{", f'{pad}  values ("{number(rows)}");', f"{pad}}}"]
    if rows and not isinstance(rows[0], list):
        rows = [rows]
    body = ['"' + ", ".join(number(value) for value in row) + '"' for row in rows]
    joint = ", \\\n" + pad + "    "
    return [f"{pad}{kind} ({template}) {{", *[f"{pad}  {line}" for line in attributes],
            f"{pad}  values ({joint.join(body)});", f"{pad}}}"]


def check_table(values, index_1, index_2, what):
    if index_2 is None:
        shape_ok = isinstance(values, list) and len(values) == len(index_1) and all(isinstance(v, (int, float)) for v in values)
        flat = values if shape_ok else []
    else:
        shape_ok = (isinstance(values, list) and len(values) == len(index_1)
                    and all(isinstance(row, list) and len(row) == len(index_2) for row in values))
        flat = [value for row in values for value in row] if shape_ok else []
    if not shape_ok:
        size = f"{len(index_1)}" if index_2 is None else f"{len(index_1)} x {len(index_2)}"
        raise LibertyError(f"{what}: the table is not {size} as its indices say")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in flat):
        raise LibertyError(f"{what}: the table holds a value that is not a finite number")


def index(values, what):
    if not isinstance(values, list) or not values or not all(isinstance(v, (int, float)) for v in values):
        raise LibertyError(f"{what}: the index is missing or is not a list of numbers")
    if any(b <= a for a, b in zip(values, values[1:])) or values[0] < 0:
        raise LibertyError(f"{what}: the index does not rise from zero or above")
    return values


def scaled(rows, factor):
    if isinstance(rows, list):
        return [scaled(row, factor) for row in rows]
    return rows * factor


@dataclass
class Scales:
    time: float
    capacitance: float
    leakage: float
    energy: float


def json_unit(text, kind, what):
    found = re.fullmatch(rf"([munpf]?){kind}", str(text))
    if not found:
        raise LibertyError(f"{what}: unit '{text}' is not a {kind} unit")
    return PREFIX[found.group(1)]


# integrated clock gates

# a clock gate's test pin is the data pin that the kit names as a scan enable
TEST_PINS = ("SCE", "SE", "TE")
LEVEL = "LH"


@dataclass
class ClockGate:
    kind: str
    clock: str
    enable: str
    test: str | None
    output: str
    node: str

    def roles(self):
        return {"clock": self.clock, "enable": self.enable, "test": self.test, "output": self.output}


def holds_state(term):
    return term[0] == "state" or any(holds_state(part) for part in term[1:] if isinstance(part, tuple))


def value_of(term, levels):
    if "IQ" in levels:
        levels = {**levels, "IQN": 1 - levels["IQ"]}
    return verilog.evaluate(term, levels)


def truth(term, names):
    return [value_of(term, dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]


def with_node(term, node):
    """The term with the storage written as the internal node of a statetable."""
    if term[0] == "state":
        return ("pin", node) if term[1] == "IQ" else ("not", ("pin", node))
    if term[0] in ("pin", "const"):
        return term
    return (term[0],) + tuple(with_node(part, node) for part in term[1:])


def clock_gate(module):
    """The roles of an integrated clock gate read from the Verilog, or None for a cell that gates no clock.

    Only a latch transparent while the clock is low, ANDed with the clock (latch_posedge), is written, with
    a test pin ORed before the latch (precontrol) where the data has one."""
    storage, name = module.storage, module.name
    if storage is None or storage.kind != "latch":
        return None
    clock_pins = verilog.pins_of(storage.clock)
    gated = [output for output, term in module.functions.items()
             if holds_state(term) and verilog.pins_of(term) & clock_pins]
    if not gated:
        return None
    if len(clock_pins) != 1 or len(module.outputs) != 1:
        raise LibertyError(f"{name}: a clock gate of {len(clock_pins)} clock pins and {len(module.outputs)} "
                           f"outputs is not written; one of each is")
    (clock,), output = tuple(clock_pins), gated[0]
    if truth(storage.clock, [clock]) != [1, 0]:
        raise LibertyError(f"{name}: the latch is transparent while {clock} is high, and only a latch_posedge "
                           f"clock gate (latch transparent while {clock} is low) is written")
    function = module.functions[output]
    if verilog.pins_of(function) != {clock} or truth(function, [clock, "IQ"]) != [0, 0, 0, 1]:
        raise LibertyError(f"{name}: {output} = {verilog.text(function)} is not {clock} & latch, so the cell is no "
                           f"latch_posedge clock gate")
    data = [pin for pin in module.inputs if pin in verilog.pins_of(storage.data)]
    if not data or clock in data or truth(storage.data, data) != truth(("or",) + tuple(("pin", pin) for pin in data), data):
        raise LibertyError(f"{name}: the latch takes {verilog.text(storage.data)}, which is not the OR of enable "
                           f"and test pins")
    test = [pin for pin in data if pin in TEST_PINS]
    enable = [pin for pin in data if pin not in TEST_PINS]
    if len(enable) != 1 or len(test) > 1:
        raise LibertyError(f"{name}: the latch takes {verilog.text(storage.data)}; one enable pin and at most one "
                           f"test pin ({', '.join(TEST_PINS)}) are needed")
    node = (storage.net or "").removeprefix("int_fwire_")
    if not re.fullmatch(r"[A-Za-z_]\w*", node) or node in module.inputs + module.outputs:
        raise LibertyError(f"{name}: the latch's output net {storage.net} gives no internal pin name")
    kind = "latch_posedge_precontrol" if test else "latch_posedge"
    return ClockGate(kind, clock, enable[0], test[0] if test else None, output, node)


def statetable(module, gate):
    """Input pins and rows (input levels, current state, next state) of the gate's latch."""
    storage = module.storage
    inputs = [gate.clock] + [pin for pin in module.inputs if pin in verilog.pins_of(storage.data)]
    rows = []
    for level in (0, 1):
        if not verilog.evaluate(storage.clock, {gate.clock: level}):
            rows.append(([LEVEL[level]] + ["-"] * (len(inputs) - 1), "-", "N"))
            continue
        for data in itertools.product((0, 1), repeat=len(inputs) - 1):
            levels = dict(zip(inputs, (level, *data)))
            rows.append(([LEVEL[value] for value in (level, *data)], "-", LEVEL[verilog.evaluate(storage.data, levels)]))
    return inputs, rows


def table_text(rows):
    return [" ".join(levels) + f" : {current} : {following}" for levels, current, following in rows]


def check_statetable(inputs, table, module):
    """Every input vector and previous state against the kit's latch: transparent while its clock term is 1."""
    storage, name = module.storage, module.name
    needed = verilog.pins_of(storage.clock) | verilog.pins_of(storage.data)
    if needed - set(inputs) or len(set(inputs)) != len(inputs):
        raise LibertyError(f"{name}: the statetable reads {' '.join(inputs)}, and the latch needs {' '.join(sorted(needed))}")
    rows = []
    for entry in table.replace("\\\n", " ").split(","):
        parts = [part.split() for part in entry.split(":")]
        if (len(parts) != 3 or len(parts[0]) != len(inputs) or len(parts[1]) != 1 or len(parts[2]) != 1
                or not set(parts[0] + parts[1]) <= {"L", "H", "-"} or parts[2][0] not in ("L", "H", "N")):
            raise LibertyError(f"{name}: statetable row '{entry.strip()}' cannot be read")
        rows.append(parts)

    def matches(symbols, levels):
        return all(symbol == "-" or LEVEL.index(symbol) == level for symbol, level in zip(symbols, levels))

    for vector in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, vector))
        for previous in (0, 1):
            expected = verilog.evaluate(storage.data, levels) if verilog.evaluate(storage.clock, levels) else previous
            found = {previous if row[2][0] == "N" else LEVEL.index(row[2][0])
                     for row in rows if matches(row[0], vector) and matches(row[1], [previous])}
            if found != {expected}:
                state = " ".join(f"{pin}={level}" for pin, level in levels.items())
                raise LibertyError(f"{name}: at {state} with the latch at {previous} the statetable gives "
                                   f"{sorted(found) or 'no row'}, and the Verilog {expected}")


def parse_function(text, names, what):
    """A Liberty boolean function as a term of verilog.evaluate, over the given names."""
    words = re.findall(r"[A-Za-z_]\w*|[01]|[!'&*|+^()]|\S", text)
    at = 0

    def peek():
        return words[at] if at < len(words) else None

    def take():
        nonlocal at
        at += 1
        return words[at - 1]

    def binary(kind, symbols, inner):
        terms = [inner()]
        while peek() in symbols:
            take()
            terms.append(inner())
        return terms[0] if len(terms) == 1 else (kind, *terms)

    def unary():
        word = take() if peek() is not None else "the end"
        if word == "!":
            term = ("not", unary())
        elif word == "(":
            term = either()
            if peek() != ")":
                raise LibertyError(f"{what}: '{text}' has an unclosed parenthesis")
            take()
        elif word in ("0", "1"):
            term = ("const", int(word))
        elif word in names:
            term = ("pin", word)
        else:
            raise LibertyError(f"{what}: '{text}' holds '{word}', which is no pin of the cell")
        while peek() == "'":
            take()
            term = ("not", term)
        return term

    def either():
        return binary("or", ("|", "+"), lambda: binary("xor", ("^",), lambda: binary("and", ("&", "*"), unary)))

    term = either()
    if at != len(words):
        raise LibertyError(f"{what}: '{text}' cannot be read past '{words[at]}'")
    return term


def check_function(text, term, names, what):
    """The written function against the Verilog's, over every level of the names."""
    written = parse_function(text, names, what)
    used = sorted(verilog.pins_of(term) | verilog.pins_of(written))
    if truth(written, used) != truth(term, used):
        raise LibertyError(f"{what}: '{text}' differs from the Verilog's {verilog.text(term)}")


class CellWriter:
    def __init__(self, data, module, macro, templates, scales, source, say, sigma=None, sigma_source=None):
        self.data, self.module, self.macro = data, module, macro
        self.templates, self.scales, self.source, self.say = templates, scales, source, say
        self.cell = data["cell"]
        self.sigma, self.sigma_source = sigma, sigma_source
        self.sigma_arcs, self.omitted, self.matched, self.matched_groups = {}, {}, set(), set()
        self.gate = clock_gate(module)
        if sigma is not None:
            self.read_sigma()

    def read_sigma(self):
        source = self.sigma_source
        self.sigma_factor = json_unit(self.sigma.get("unit"), "s", str(source)) / 1e-9 * self.scales.time
        omitted = self.sigma.get("omitted") or []
        if not isinstance(omitted, list):
            raise LibertyError(f"{source}: omitted is not a list")
        self.omitted_tables = {}
        for entry in omitted:
            if not isinstance(entry, dict) or not entry.get("related_pin") or not entry.get("pin"):
                raise LibertyError(f"{source}: an omitted entry names no related_pin and pin: {entry}")
            reason = entry.get("reason") or "no reason given"
            if "table" not in entry:
                self.omitted[(entry["related_pin"], entry["pin"])] = reason
            elif entry["table"] in OCV:
                self.omitted_tables[(entry["related_pin"], entry["pin"], entry["table"])] = reason
            else:
                raise LibertyError(f"{source}: omitted table {entry['table']} is none of {', '.join(OCV)}")
        arcs = self.sigma.get("arcs")
        if not isinstance(arcs, list):
            raise LibertyError(f"{source}: arcs is missing or is not a list")
        for arc in arcs:
            if not isinstance(arc, dict):
                raise LibertyError(f"{source}: an arc is not an object: {arc}")
            key = (arc.get("related_pin"), arc.get("pin"), arc.get("timing_type"))
            what = f"{source}: arc {key[0]} to {key[1]} ({key[2]})"
            if key in self.sigma_arcs:
                raise LibertyError(f"{what} is given twice")
            if key[:2] in self.omitted:
                raise LibertyError(f"{what} is listed in omitted and still carries tables")
            if not any(f"ocv_sigma_{name}" in arc for name in OCV):
                raise LibertyError(f"{what} holds no ocv table")
            carried = [name for name in OCV if (*key[:2], name) in self.omitted_tables and f"ocv_sigma_{name}" in arc]
            if carried:
                raise LibertyError(f"{what} carries ocv_sigma_{carried[0]}, which omitted lists")
            self.sigma_arcs[key] = arc

    def check_sigma_matched(self):
        if self.sigma is None:
            return
        unmatched = [key for key in self.sigma_arcs if key not in self.matched]
        unmatched += [key for key in self.omitted if key not in {arc[:2] for arc in self.matched_groups}]
        if unmatched:
            names = ", ".join(f"{key[0]} to {key[1]}" + (f" ({key[2]})" if len(key) > 2 else "") for key in unmatched)
            raise LibertyError(f"{self.sigma_source}: {names} matches no timing group of {self.cell}")

    def left_out(self, what):
        self.say(f"liberty: {self.cell}: {what} not in {self.source}, left out")

    def table(self, kind, group_kind, variables, stem, indices, rows, factor, depth, what):
        check_table(rows, indices[0], indices[1] if len(indices) > 1 else None, what)
        scales = [self.scales.capacitance if "capacitance" in variable else self.scales.time for variable in variables]
        template = self.templates.name(group_kind, variables, [tuple(scaled(list(values), scale)) for values, scale in zip(indices, scales)], stem)
        return table_lines(kind, template, scaled(rows, factor), depth)

    def lines(self):
        data, module = self.data, self.module
        pins = set(module.inputs + module.outputs)
        named = [entry.get("pin") for key in ("arcs", "constraints", "min_pulse_width") for entry in data.get(key, [])]
        named += list(data.get("capacitance", {}))
        named += [entry.get("pin") for key in ("arcs", "inputs") for entry in (data.get("internal_power") or {}).get(key, [])]
        if unknown := sorted({str(pin) for pin in named} - pins):
            raise LibertyError(f"{self.source}: names {', '.join(unknown)}, which the Verilog model of {self.cell} lacks")
        for entry in data.get("missed", []):
            self.say(f"liberty: {self.cell}: left out by vemta characterize: {entry}")
        out = [f"  cell ({self.cell}) {{", f"    area : {number(self.macro.area)};"]
        measured = data.get("clock_gate")
        if self.gate is not None:
            if measured != self.gate.roles():
                raise LibertyError(f"{self.source}: the characterisation drove the clock gate's pins as {measured}, and "
                                   f"the Verilog model gives {self.gate.roles()}")
            out.append(f'    clock_gating_integrated_cell : "{self.gate.kind}";')
        elif measured is not None:
            raise LibertyError(f"{self.source}: characterised as a clock gate, and the Verilog model of {self.cell} is none")
        leakage = data.get("leakage")
        if leakage is None:
            self.left_out("leakage")
        else:
            factor = json_unit(leakage.get("unit"), "W", f"{self.cell} leakage") / self.scales.leakage
            if "cell" in leakage:
                out.append(f"    cell_leakage_power : {number(leakage['cell'] * factor)};")
            for state in leakage.get("states", []):
                self.check_when(state.get("when"), "a leakage state")
                if not isinstance(state.get("value"), (int, float)) or not math.isfinite(state["value"]):
                    raise LibertyError(f"{self.cell}: the leakage when {state['when']} is not a number")
                out += ["    leakage_power () {", f'      when : "{state["when"]}";',
                        f"      value : {number(state['value'] * factor)};", "    }"]
        for name, use in self.macro.uses.items():
            if use in ("POWER", "GROUND"):
                out += [f"    pg_pin ({name}) {{", f"      voltage_name : {name};",
                        f"      pg_type : primary_{use.lower()};", "    }"]
        out += self.storage_lines()
        for pin in module.inputs + module.outputs:
            out += self.pin_lines(pin)
        out.append("  }")
        self.check_sigma_matched()
        return out

    def supplies(self):
        power = [name for name, use in self.macro.uses.items() if use == "POWER"]
        ground = [name for name, use in self.macro.uses.items() if use == "GROUND"]
        if len(power) != 1 or len(ground) != 1:
            raise LibertyError(f"{self.cell}: the LEF has {len(power)} power and {len(ground)} ground pins; one of each is needed")
        return power[0], ground[0]

    def storage_lines(self):
        storage = self.module.storage
        if storage is None:
            return []
        if self.gate is not None:
            return self.statetable_lines()
        pairs = [("clocked_on", storage.clock), ("next_state", storage.data)] if storage.kind == "ff" else \
                [("enable", storage.clock), ("data_in", storage.data)]
        pairs += [(key, term) for key, term in (("clear", storage.clear), ("preset", storage.preset)) if term is not None]
        out = [f"    {storage.kind} (IQ, IQN) {{"]
        out += [f'      {key} : "{verilog.text(term)}";' for key, term in pairs]
        if storage.both is not None:
            first, second = ("H", "L") if storage.both else ("L", "H")
            out += [f"      clear_preset_var1 : {first};", f"      clear_preset_var2 : {second};"]
        out.append("    }")
        return out

    def statetable_lines(self):
        node = self.gate.node
        inputs, rows = statetable(self.module, self.gate)
        lines = table_text(rows)
        check_statetable(inputs, ", ".join(lines), self.module)
        joint = ", \\\n" + " " * 15
        return [f'    statetable ("{" ".join(inputs)}", "{node}") {{', f'      table : "{joint.join(lines)}";', "    }",
                f"    pin ({node}) {{", "      direction : internal;", f"      internal_node : {node};", "    }"]

    def function_line(self, pin):
        term = self.module.functions[pin]
        if self.gate is None or pin != self.gate.output:
            return f'      function : "{verilog.text(term)}";'
        term = with_node(term, self.gate.node)
        text = verilog.text(term)
        check_function(text, term, self.module.inputs + [self.gate.node], f"{self.cell} state_function of {pin}")
        return f'      state_function : "{text}";'

    def is_condition(self, when):
        names = set(re.findall(r"[A-Za-z_]\w*", when))
        return bool(names) and names <= set(self.module.inputs + self.module.outputs) and not re.search(r"[^\w\s!&|^()]", when)

    def check_when(self, when, what):
        if not isinstance(when, str) or not when.strip():
            raise LibertyError(f"{self.cell}: {what} has no when condition")
        if not self.is_condition(when):
            raise LibertyError(f"{self.cell}: the condition '{when}' of {what} names no pin of the cell or cannot be read")

    def pin_lines(self, pin):
        module, data = self.module, self.data
        power, ground = self.supplies()
        output = pin in module.outputs
        out = [f"    pin ({pin}) {{", f"      direction : {'output' if output else 'input'};",
               f"      related_power_pin : {power};", f"      related_ground_pin : {ground};"]
        gate = self.gate.roles() if self.gate else {}
        roles = {"clock": "clock_gate_clock_pin", "enable": "clock_gate_enable_pin", "test": "clock_gate_test_pin",
                 "output": "clock_gate_out_pin"}
        out += [f"      {roles[role]} : true;" for role, name in gate.items() if name == pin]
        if output:
            out.append(self.function_line(pin))
            loads = [arc["index_2"][-1] for arc in data.get("arcs", []) if arc.get("pin") == pin and "index_2" in arc]
            if loads:
                out.append(f"      max_capacitance : {number(max(loads) * self.scales.capacitance)};")
        else:
            if module.storage and pin in verilog.pins_of(module.storage.clock):
                out.append("      clock : true;")
            capacitance = data.get("capacitance", {}).get(pin)
            if capacitance is None:
                self.left_out(f"the capacitance of {pin}")
            else:
                factor = self.scales.capacitance
                values = [capacitance[edge] for edge in ("rise", "fall") if edge in capacitance]
                if not values:
                    raise LibertyError(f"{self.cell}: the capacitance of {pin} has neither rise nor fall")
                out.append(f"      capacitance : {number(max(values) * factor)};")
                out += [f"      {edge}_capacitance : {number(capacitance[edge] * factor)};" for edge in ("rise", "fall") if edge in capacitance]
        out += self.power_lines(pin)
        for arc in data.get("arcs", []):
            if arc.get("pin") == pin:
                out += self.arc_lines(arc)
        for entry in data.get("constraints", []):
            if entry.get("pin") == pin:
                out += self.constraint_lines(entry)
        for entry in data.get("min_pulse_width", []):
            if entry.get("pin") == pin:
                out += self.pulse_lines(entry)
        out.append("    }")
        return out

    def arc_lines(self, arc):
        related, pin, kind = arc.get("related_pin"), arc.get("pin"), arc.get("timing_type")
        what = f"{self.cell} {related} to {pin} ({kind})"
        edges = {"rising_edge": ("rise", "fall"), "falling_edge": ("rise", "fall"), "clear": ("fall",), "preset": ("rise",),
                 "combinational": ("rise", "fall")}
        if kind not in edges:
            raise LibertyError(f"{what}: timing_type is not one that the writer knows")
        if related not in self.module.inputs:
            raise LibertyError(f"{what}: {related} is not an input of the cell")
        sense = self.expected_sense(arc, what)
        if arc.get("timing_sense") != sense:
            raise LibertyError(f"{what}: timing_sense is {arc.get('timing_sense')}, and the function gives {sense}")
        wrong = [key for edge in ("rise", "fall") if edge not in edges[kind]
                 for key in (f"cell_{edge}", f"{edge}_transition") if key in arc]
        if wrong:
            raise LibertyError(f"{what}: a {kind} arc carries {', '.join(wrong)}; only {' and '.join(edges[kind])} tables belong to it")
        indices = (index(arc.get("index_1"), f"{what} index_1"), index(arc.get("index_2"), f"{what} index_2"))
        out = ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};",
               f"        timing_sense : {sense};"]
        if arc.get("when"):
            self.check_when(arc["when"], what)
            out.append(f'        when : "{arc["when"]}";')
        written = 0
        for edge in edges[kind]:
            for key in (f"cell_{edge}", f"{edge}_transition"):
                if key in arc:
                    out += self.table(key, "lu_table_template", DELAY, "delay_template", indices, arc[key], self.scales.time, 4,
                                      f"{what} {key}")
                    written += 1
                else:
                    self.left_out(f"{key} of {related} to {pin}")
        if not written:
            raise LibertyError(f"{what}: the arc holds no table")
        return out + self.ocv_lines(arc, what) + ["      }"]

    def ocv_lines(self, arc, what):
        if self.sigma is None:
            return []
        key = (arc["related_pin"], arc["pin"], arc["timing_type"])
        self.matched_groups.add(key)
        if key[:2] in self.omitted:
            self.say(f"liberty: {self.cell}: no ocv tables for {key[0]} to {key[1]}, omitted in {self.sigma_source}: "
                     f"{self.omitted[key[:2]]}")
            return []
        entry = self.sigma_arcs.get(key)
        if entry is None:
            return []
        self.matched.add(key)
        where = f"{self.sigma_source} {key[0]} to {key[1]} ({key[2]})"
        indices = (index(entry.get("index_1"), f"{where} index_1"), index(entry.get("index_2"), f"{where} index_2"))
        slews = tuple(value * self.scales.time for value in indices[0])
        loads = tuple(value * self.scales.capacitance for value in indices[1])
        template = self.templates.name("lu_table_template", DELAY, [slews, loads], "lvf_template", own=True)
        attributes = ["sigma_type : early_and_late;",
                      f'index_1 ("{", ".join(number(value) for value in slews)}");',
                      f'index_2 ("{", ".join(number(value) for value in loads)}");']
        out = []
        for name in OCV:
            table = f"ocv_sigma_{name}"
            if table not in entry:
                reason = self.omitted_tables.get((*key[:2], name))
                if reason:
                    self.say(f"liberty: {self.cell}: {table} of {key[0]} to {key[1]} omitted in {self.sigma_source}: {reason}")
                elif name in arc:
                    self.say(f"liberty: {self.cell}: {table} of {key[0]} to {key[1]} not in {self.sigma_source}, left out")
                continue
            if name not in arc:
                raise LibertyError(f"{where}: {table} belongs to no {name} table of {what}")
            rows = entry[table]
            check_table(rows, indices[0], indices[1], f"{where} {table}")
            if any(value < 0 for row in rows for value in row):
                raise LibertyError(f"{where} {table}: a sigma below zero")
            out += table_lines(table, template, scaled(rows, self.sigma_factor), 4, attributes)
        return out

    def expected_sense(self, arc, what):
        kind, related, pin = arc["timing_type"], arc["related_pin"], arc["pin"]
        storage = self.module.storage
        if kind in ("rising_edge", "falling_edge"):
            if storage is None or related not in verilog.pins_of(storage.clock):
                raise LibertyError(f"{what}: {related} clocks no flip-flop and enables no latch of the cell")
            if storage.kind == "latch" and not self.opens(related, kind == "rising_edge"):
                raise LibertyError(f"{what}: a {kind.split('_')[0]} edge of {related} does not open the latch, "
                                   f"whose enable is {verilog.text(storage.clock)}")
            return "non_unate"
        if kind == "combinational":
            return combinational_sense(self.module, related, pin, what)
        controls = [(term, stored) for term, stored in ((storage and storage.clear, 0), (storage and storage.preset, 1))
                    if term is not None and related in verilog.pins_of(term)]
        if len(controls) != 1:
            raise LibertyError(f"{what}: {related} is neither the clear nor the preset of the cell's storage")
        control, stored = controls[0]
        quiet = {name: 1 for name in self.module.inputs}
        asserted = next(level for level in (0, 1) if verilog.evaluate(control, {**quiet, related: level}) == 1)
        level = verilog.evaluate(self.module.functions[pin], {**quiet, "IQ": stored, "IQN": 1 - stored, related: asserted})
        if level != (0 if kind == "clear" else 1):
            raise LibertyError(f"{what}: asserting {related} drives {pin} to {level}, so the arc must be "
                               f"{'preset' if level else 'clear'} (OpenSTA builds a clear arc from its fall tables only)")
        return "positive_unate" if asserted == level else "negative_unate"

    def opens(self, related, rising):
        """Whether an edge of the pin turns the latch's enable on in some state of the other inputs."""
        enable = self.module.storage.clock
        others = [name for name in self.module.inputs if name != related]
        for levels in itertools.product((0, 1), repeat=len(others)):
            vector = dict(zip(others, levels))
            before = verilog.evaluate(enable, {**vector, related: 0 if rising else 1})
            after = verilog.evaluate(enable, {**vector, related: 1 if rising else 0})
            if (before, after) == (0, 1):
                return True
        return False

    def constraint_lines(self, entry):
        pin, related, kind = entry.get("pin"), entry.get("related_pin"), entry.get("timing_type")
        what = f"{self.cell} {kind} of {pin} to {related}"
        if not re.fullmatch(r"(setup|hold|recovery|removal)_(rising|falling)", str(kind)):
            raise LibertyError(f"{what}: timing_type is not a setup, hold, recovery or removal")
        if related not in self.module.inputs:
            raise LibertyError(f"{what}: {related} is not an input of the cell")
        indices = (index(entry.get("index_1"), f"{what} index_1"), index(entry.get("index_2"), f"{what} index_2"))
        out = ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
        if entry.get("when"):
            self.check_when(entry["when"], what)
            out.append(f'        when : "{entry["when"]}";')
        tables = [key for key in ("rise_constraint", "fall_constraint") if key in entry]
        if not tables:
            raise LibertyError(f"{what}: neither rise_constraint nor fall_constraint is given")
        for key in tables:
            out += self.table(key, "lu_table_template", CONSTRAINT, "constraint_template", indices, entry[key],
                              self.scales.time, 4, f"{what} {key}")
        return out + ["      }"]

    def pulse_lines(self, entry):
        pin = entry["pin"]
        what = f"{self.cell} min_pulse_width of {pin}"
        out = ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        written = 0
        for level, key in (("high", "rise_constraint"), ("low", "fall_constraint")):
            if level not in entry:
                continue
            value = entry[level]
            if isinstance(value, list):
                indices = (index(entry.get("index_1"), f"{what} index_1"),)
            elif not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise LibertyError(f"{what}: the {level} width is not a positive number")
            elif "slew" in entry:
                # one width at the slew it was searched at, so that a reader knows that slew
                indices, value = (index([entry["slew"]], f"{what} slew"),), [value]
            else:
                out += table_lines(key, "scalar", value * self.scales.time, 4)
                written += 1
                continue
            out += self.table(key, "lu_table_template", PULSE, "pulse_template", indices, value, self.scales.time, 4,
                              f"{what} {level}")
            written += 1
        if not written:
            raise LibertyError(f"{what}: neither a high nor a low width is given")
        return out + ["      }"]

    def power_lines(self, pin):
        power = self.data.get("internal_power")
        if power is None:
            if pin == self.module.outputs[0]:
                self.left_out("internal_power")
            return []
        factor = json_unit(power.get("unit"), "J", f"{self.cell} internal_power") / self.scales.energy
        out = []
        for entry in power.get("arcs", []):
            if entry.get("pin") != pin:
                continue
            what = f"{self.cell} internal power of {pin} from {entry.get('related_pin')}"
            indices = (index(entry.get("index_1"), f"{what} index_1"), index(entry.get("index_2"), f"{what} index_2"))
            out += ["      internal_power () {", f'        related_pin : "{entry["related_pin"]}";']
            if entry.get("when"):
                self.check_when(entry["when"], what)
                out.append(f'        when : "{entry["when"]}";')
            for key in ("rise_power", "fall_power"):
                if key in entry:
                    out += self.table(key, "power_lut_template", POWER, "power_template", indices, entry[key], factor, 4, f"{what} {key}")
            out.append("      }")
        for entry in power.get("inputs", []):
            if entry.get("pin") != pin:
                continue
            what = f"{self.cell} internal power of input {pin}"
            indices = (index(entry.get("index_1"), f"{what} index_1"),)
            out.append("      internal_power () {")
            # an input's own energy is the energy when no output switches, so a description is no condition
            if entry.get("when") and self.is_condition(entry["when"]):
                out.append(f'        when : "{entry["when"]}";')
            elif entry.get("when"):
                self.say(f"liberty: {self.cell}: input power of {pin} '{entry['when']}' is written with no condition")
            for key in ("rise_power", "fall_power"):
                if key in entry:
                    out += self.table(key, "power_lut_template", INPUT_POWER, "input_power_template", indices, entry[key], factor, 4,
                                      f"{what} {key}")
            out.append("      }")
        return out


def stored_level(storage, vector, held):
    """The storage's level under the inputs: forced by clear or preset, passed on by an open latch, else held."""
    clear = storage.clear is not None and verilog.evaluate(storage.clear, vector) == 1
    preset = storage.preset is not None and verilog.evaluate(storage.preset, vector) == 1
    if clear and preset:
        return storage.both
    if clear or preset:
        return 1 if preset else 0
    if storage.kind == "latch" and verilog.evaluate(storage.clock, vector) == 1:
        return verilog.evaluate(storage.data, vector)
    return held


def combinational_sense(module, related, pin, what):
    """Sense of a combinational arc from the function, over every level of the other inputs and the stored bit,
    through a latch while it is open."""
    function = module.functions.get(pin)
    if function is None:
        raise LibertyError(f"{what}: {pin} is no output of the cell")
    others = [name for name in module.inputs if name != related]
    changes = set()
    for levels in itertools.product((0, 1), repeat=len(others)):
        for held in ((0, 1) if module.storage or holds_state(function) else (0,)):
            values = []
            for level in (0, 1):
                vector = {**dict(zip(others, levels)), related: level}
                state = stored_level(module.storage, vector, held) if module.storage else held
                vector.update(IQ=state, IQN=1 - state)
                values.append(verilog.evaluate(function, vector))
            if values[0] != values[1]:
                changes.add(values[1] - values[0])
    if not changes:
        raise LibertyError(f"{what}: {related} never changes {pin} through the function {verilog.text(function)}")
    if len(changes) > 1:
        return "non_unate"
    return "positive_unate" if changes == {1} else "negative_unate"


def header_lines(library, corner, templates, name, comment):
    out = [f"library ({name}) {{", f'  comment : "{comment}";']
    conditions_written = False
    last_template = max((at for at, item in enumerate(library.items)
                         if item[0] == "group" and item[1].kind in ("lu_table_template", "power_lut_template")), default=None)
    for at, item in enumerate(library.items):
        key = item[1].kind if item[0] == "group" else item[1]
        if key in PROVENANCE:
            continue
        if key in CONDITIONS:
            if not conditions_written:
                out += condition_lines(corner)
                conditions_written = True
            continue
        out += item_lines(item, 1)
        if at == last_template:
            out += added_templates(templates)
    if not conditions_written:
        out += condition_lines(corner)
    return out


def condition_lines(corner):
    name = corner["name"]
    vdd, temperature = number(corner["vdd"]), number(corner["temperature"])
    return ["  nom_process : 1;", f"  nom_temperature : {temperature};", f"  nom_voltage : {vdd};",
            f"  voltage_map (VDD, {vdd});", "  voltage_map (VSS, 0);",
            f"  operating_conditions ({name}) {{", "    process : 1;", f'    process_label : "{corner["process"]}";',
            f"    temperature : {temperature};", f"    voltage : {vdd};", "  }",
            f"  default_operating_conditions : {name};"]


def item_lines(item, depth):
    pad = "  " * depth
    if item[0] == "simple":
        return [f"{pad}{item[1]} : {item[2]};"]
    if item[0] == "complex":
        return [f"{pad}{item[1]} ({', '.join(item[2])});"]
    group = item[1]
    out = [f"{pad}{group.kind} ({', '.join(group.names)}) {{"]
    for inner in group.items:
        out += item_lines(inner, depth + 1)
    return out + [f"{pad}}}"]


def added_templates(templates):
    out = []
    for kind, name, variables, indices in templates.added:
        out.append(f"  {kind} ({name}) {{")
        out += [f"    variable_{k} : {variable};" for k, variable in enumerate(variables, 1)]
        out += [f'    index_{k} ("{", ".join(number(value) for value in values)}");' for k, values in enumerate(indices, 1)]
        out.append("  }")
    return out


def check_data(data, cell, corner, library, source):
    check_origin(data, cell, corner, source)
    thresholds = data.get("thresholds")
    if not isinstance(thresholds, dict):
        raise LibertyError(f"{source}: no thresholds")
    for key, attribute in THRESHOLDS.items():
        wanted = numbers(library.simple(attribute), attribute)[0]
        if not isinstance(thresholds.get(key), (int, float)) or abs(thresholds[key] - wanted) > 1e-9:
            raise LibertyError(f"{source}: threshold {key} is {thresholds.get(key)}, and the header's {attribute} is {number(wanted)}")


def check_origin(data, cell, corner, source):
    if data.get("cell") != cell:
        raise LibertyError(f"{source}: holds cell {data.get('cell')}, not {cell}")
    stated = data.get("corner", {})
    if stated.get("name") != corner["name"]:
        raise LibertyError(f"{source}: holds corner {stated.get('name')}, not {corner['name']}")
    for key in ("vdd", "temperature"):
        if not isinstance(stated.get(key), (int, float)) or abs(stated[key] - corner[key]) > 1e-9:
            raise LibertyError(f"{source}: {key} is {stated.get(key)}, and the corner {corner['name']} has {corner[key]}")
    if stated.get("process") != corner["process"]:
        raise LibertyError(f"{source}: process is {stated.get('process')}, and the corner {corner['name']} has {corner['process']}")


def read_json(path, what="characterisation", stage="vemta characterize"):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no {what}; {stage} writes it")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not JSON ({error})") from error


def write(corner, cells, characterized, kit_root, output, profile, say=print, *, valid_temperatures, sigma=None):
    """Write the library of one corner from the characterised JSON of each cell, with the ocv sigma tables of
    the sigma records in folder sigma where it is given, and return its path."""
    header_path = shipped_header(kit_root, corner)
    library = parse_header(header_text(header_path), header_path.name)
    scales = Scales(1e-9 / unit_scale(library, "time_unit"), 1e-12 / unit_scale(library, "capacitive_load_unit"),
                    unit_scale(library, "leakage_power_unit"),
                    unit_scale(library, "capacitive_load_unit") * unit_scale(library, "voltage_unit") ** 2)
    templates = Templates(library)
    body, runs = [], []
    for cell in cells:
        source = Path(characterized) / corner["name"] / f"{cell}.json"
        data = read_json(source)
        check_data(data, cell, corner, library, source)
        missing = [key for key in ("header", "run", "manifest") if not data.get(key)]
        if missing:
            raise LibertyError(f"{source}: names no {', '.join(missing)}, so the library could not say what made it")
        if data["header"] != header_path.stem:
            raise LibertyError(f"{source}: characterised on the header of {data['header']}, and the corner's is {header_path.stem}")
        record, record_source, run = None, None, f"{cell} from run {data['run']} ({data['manifest']})"
        if sigma is not None:
            record_source = Path(sigma) / corner["name"] / f"{cell}.json"
            record = read_json(record_source, "sigma record", "vemta sigma")
            check_origin(record, cell, corner, record_source)
            missing = [key for key in ("run", "manifest") if not record.get(key)]
            if missing:
                raise LibertyError(f"{record_source}: names no {', '.join(missing)}, so the library could not say what made it")
            run += f", sigma from run {record['run']} ({record['manifest']})"
        module, macro = kit_views(kit_root, cell)
        body += CellWriter(data, module, macro, templates, scales, source, say, record, record_source).lines()
        runs.append(run)
    low, high = valid_temperatures
    extrapolated = not low <= corner["temperature"] <= high
    note = f", model extrapolation at {number(corner['temperature'])} C (outside {number(low)} to {number(high)} C)" if extrapolated else ""
    comment = f"vemta liberty, profile {profile}, corner {corner['name']}{note}"
    lines = ["/* generated by vemta liberty (vemta/liberty.py), profile " + profile + ", corner " + corner["name"],
             *[f"   {run}" for run in runs],
             f"   units, thresholds and templates from the header of {header_path.name} ({Path(kit_root).name})",
             *([f"   model extrapolation: {number(corner['temperature'])} C lies outside {number(low)} to {number(high)} C"] if extrapolated else []),
             "*/"]
    lines += header_lines(library, corner, templates, f"vemta_{corner['name']}", comment)
    lines += body + ["}", ""]
    output = Path(output)
    findings = functions.check_library(parse_library("\n".join(lines), str(output)),
                                       Path(kit_root) / STDCELL / "verilog" / "sg13g2_stdcell.v", str(output))
    if findings:
        raise LibertyError("the function check refuses the library:\n" + "\n".join(findings))
    spice.write_atomic(output, "\n".join(lines))
    return output


# table lookup as OpenSTA does it: linear in each axis, extrapolated past the ends

def interpolate(index_1, index_2, values, x, y):
    def bracket(axis, point):
        if len(axis) == 1:
            return 0, 0, 0.0
        low = 0
        while low < len(axis) - 2 and point > axis[low + 1]:
            low += 1
        return low, low + 1, (point - axis[low]) / (axis[low + 1] - axis[low])

    i, j, s = bracket(index_1, x)
    k, m, t = bracket(index_2, y)
    below = values[i][k] + (values[i][m] - values[i][k]) * t
    above = values[j][k] + (values[j][m] - values[j][k]) * t
    return below + (above - below) * s
