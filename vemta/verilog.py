import re
from dataclasses import dataclass, field
from pathlib import Path


class VerilogError(Exception):
    pass


class MissingModule(VerilogError):
    pass


GATES = {"buf", "not", "and", "nand", "or", "nor", "xor", "xnor"}

# the kit's user primitives, by their port order after the output
SEQUENTIAL = {
    "ihp_dff": ("ff", ("notifier", "clock", "data", "xcr")),
    "ihp_dff_r": ("ff", ("notifier", "clock", "data", "clear", "xcr")),
    "ihp_dff_s": ("ff", ("notifier", "clock", "data", "preset", "xcr")),
    "ihp_dff_sr_0": ("ff", ("notifier", "clock", "data", "preset", "clear", "xcr")),
    "ihp_dff_sr_1": ("ff", ("notifier", "clock", "data", "preset", "clear", "xcr")),
    "ihp_latch": ("latch", ("notifier", "clock", "data")),
    "ihp_latch_r": ("latch", ("notifier", "clock", "data", "clear")),
    "ihp_latch_s": ("latch", ("notifier", "clock", "data", "preset")),
    "ihp_latch_sr_0": ("latch", ("notifier", "clock", "data", "preset", "clear")),
    "ihp_latch_sr_1": ("latch", ("notifier", "clock", "data", "preset", "clear")),
}

# the level of the stored bit when clear and preset are asserted together
BOTH_ASSERTED = {"ihp_dff_sr_0": 0, "ihp_dff_sr_1": 1, "ihp_latch_sr_0": 0, "ihp_latch_sr_1": 1}


@dataclass
class Storage:
    kind: str
    clock: tuple
    data: tuple
    clear: tuple | None = None
    preset: tuple | None = None
    both: int | None = None
    net: str | None = None


@dataclass
class Module:
    name: str
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)
    storage: Storage | None = None


def strip(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def module_text(path, cell):
    text = strip(Path(path).read_text(errors="replace"))
    found = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise MissingModule(f"{path}: no module {cell}")
    return found.group(1), re.sub(r"\bspecify\b.*?\bendspecify\b", " ", found.group(2), flags=re.S)


def read(path, cell):
    header, body = module_text(path, cell)
    ports = [word.strip() for word in header.split(",") if word.strip()]
    inputs, outputs, drivers, storage = [], [], {}, []
    for statement in body.split(";"):
        words = statement.split(None, 1)
        if not words:
            continue
        keyword, rest = words[0], words[1] if len(words) > 1 else ""
        if keyword in ("input", "output"):
            names = [name.strip() for name in rest.split(",")]
            if any("[" in name for name in names):
                raise VerilogError(f"{cell}: buses are not read ({statement.strip()})")
            (inputs if keyword == "input" else outputs).extend(names)
            continue
        if keyword in ("wire", "reg", "`timescale", "`celldefine", "`endcelldefine"):
            continue
        found = re.fullmatch(r"(\w+)\s*(\w+)?\s*\((.*)\)", statement.strip(), re.S)
        if not found:
            raise VerilogError(f"{cell}: cannot read '{' '.join(statement.split())}'")
        kind, nets = found.group(1), [net.strip() for net in found.group(3).split(",")]
        if kind in GATES:
            drivers[nets[0]] = (kind, nets[1:])
        elif kind == "ihp_mux2":
            drivers[nets[0]] = ("mux", nets[1:])
        elif kind in SEQUENTIAL:
            storage.append((kind, nets))
            drivers[nets[0]] = ("state", [])
        else:
            raise VerilogError(f"{cell}: primitive {kind} is not known")
    if sorted(inputs + outputs) != sorted(ports):
        raise VerilogError(f"{cell}: the port list and the declarations differ")
    if len(storage) > 1:
        raise VerilogError(f"{cell}: {len(storage)} storage primitives; one is supported")

    def tree(net, seen=()):
        if net in seen:
            raise VerilogError(f"{cell}: a combinational loop through {net}")
        if net in ("0", "1", "1'b0", "1'b1"):
            return ("const", int(net[-1]))
        name = net.removeprefix("delayed_")
        if name in inputs and net not in drivers:
            return ("pin", name)
        if net not in drivers:
            raise VerilogError(f"{cell}: net {net} has no driver")
        kind, sources = drivers[net]
        if kind == "state":
            return ("state", "IQ")
        terms = tuple(tree(source, seen + (net,)) for source in sources)
        if kind == "mux":
            low, high, select = terms
            return ("or", ("and", low, ("not", select)), ("and", high, select))
        if kind == "buf":
            return terms[0]
        if kind == "not":
            return simplify(("not", terms[0]))
        base = kind.removeprefix("n") if kind in ("nand", "nor") else kind.removeprefix("x") if kind == "xnor" else kind
        joined = (base,) + terms
        return ("not", joined) if base != kind else joined

    module = Module(cell, inputs, outputs)
    for output in outputs:
        module.functions[output] = tree(output)
    if storage:
        kind, nets = storage[0]
        role, order = SEQUENTIAL[kind]
        roles = dict(zip(order, nets[1:]))
        module.storage = Storage(role, tree(roles["clock"]), tree(roles["data"]),
                                 tree(roles["clear"]) if "clear" in roles else None,
                                 tree(roles["preset"]) if "preset" in roles else None,
                                 BOTH_ASSERTED.get(kind), nets[0])
    return module


def simplify(term):
    if term[0] == "not" and term[1][0] == "not":
        return term[1][1]
    if term == ("not", ("state", "IQ")):
        return ("state", "IQN")
    return term


def text(term, parent=None):
    kind = term[0]
    if kind == "const":
        return str(term[1])
    if kind in ("pin", "state"):
        return term[1]
    if kind == "not":
        inner = text(term[1], "not")
        return f"!{inner}"
    symbol = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    joined = symbol.join(text(part, kind) for part in term[1:])
    return joined if parent in (None, kind) else f"({joined})"


def evaluate(term, levels):
    kind = term[0]
    if kind == "const":
        return term[1]
    if kind in ("pin", "state"):
        return levels[term[1]]
    values = [evaluate(part, levels) for part in term[1:]]
    if kind == "not":
        return 1 - values[0]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


def pins_of(term):
    if term[0] == "pin":
        return {term[1]}
    return set().union(*(pins_of(part) for part in term[1:] if isinstance(part, tuple)))
