import json
import math
from pathlib import Path

from vemta import spice
from vemta.mismatch import MODELS, RewriteError, sizes, split_instance, statements

NODES = ("drain", "gate", "source", "bulk")


class TransistorError(Exception):
    pass


def describe(text, cell, where):
    """Each transistor of one subcircuit with its model, nodes and drawn size, in netlist order."""
    polarities = {model.lower(): polarity for polarity, model in MODELS.items()}
    found, inside, seen = {}, False, False
    for statement in statements(text):
        if statement.body is None:
            continue
        words = statement.body.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "x":
            continue
        positional, options = split_instance(statement.body)
        if not any(word.lower() in polarities for word in positional):
            continue
        if len(positional) != 6 or positional[-1].lower() not in polarities:
            raise TransistorError(f"{where}: {statement.where}: a transistor needs the four nodes d g s b before "
                                  f"its model")
        try:
            width, length = sizes(statement, options)
        except RewriteError as error:
            raise TransistorError(f"{where}: {error}") from error
        name = positional[0]
        if name in found:
            raise TransistorError(f"{where}: transistor {name} is given twice")
        found[name] = {"polarity": polarities[positional[-1].lower()], **dict(zip(NODES, positional[1:5])),
                       "w": round(width * 1e6, 6), "l": round(length * 1e6, 6)}
    if not seen:
        raise TransistorError(f"{where}: no subcircuit {cell}")
    if not found:
        raise TransistorError(f"{where}: subcircuit {cell} holds no transistor of {', '.join(MODELS.values())}")
    return found


def write(cells, netlist, output):
    """The transistors of every cell, from the netlist pattern with {cell}, into one JSON file."""
    listed = {}
    for cell in cells:
        path = Path(netlist.format(cell=cell))
        if not path.is_file():
            raise TransistorError(f"{path}: missing (extract it with 'signoff extract signoff/lib.toml {cell}')")
        listed[cell] = describe(path.read_text(errors="replace"), cell, str(path))
    data = {"generated": f"by vemta transistors (vemta/transistors.py) from {netlist}, the kit layouts extracted "
                         f"with capacitors; rewritten by make transistors, not edited by hand",
            "cells": listed}
    lines = ["{", f' "generated": {json.dumps(data["generated"])},', ' "cells": {']
    for k, (cell, transistors) in enumerate(listed.items()):
        lines.append(f'  {json.dumps(cell)}: {{')
        lines += [f'   {json.dumps(name)}: {json.dumps(entry)}' + ("," if m < len(transistors) - 1 else "")
                  for m, (name, entry) in enumerate(transistors.items())]
        lines.append("  }" + ("," if k < len(listed) - 1 else ""))
    lines += [" }", "}", ""]
    spice.write_atomic(Path(output), "\n".join(lines))
    return listed


def read(path):
    """The committed list, checked entry by entry."""
    path = Path(path)
    if not path.is_file():
        raise TransistorError(f"{path}: no transistor list, which make transistors writes")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TransistorError(f"{path}: not JSON ({error})") from error
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict) or not cells:
        raise TransistorError(f"{path}: no cells")
    for cell, transistors in cells.items():
        if not isinstance(transistors, dict) or not transistors:
            raise TransistorError(f"{path}: cell {cell} lists no transistors")
        for name, entry in transistors.items():
            what = f"{path}: {cell} {name}"
            if not isinstance(entry, dict) or entry.get("polarity") not in MODELS:
                raise TransistorError(f"{what}: polarity is none of {', '.join(MODELS)}")
            for node in NODES:
                if not isinstance(entry.get(node), str) or not entry[node]:
                    raise TransistorError(f"{what}: no {node} node")
            for size in ("w", "l"):
                value = entry.get(size)
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) \
                        or value <= 0:
                    raise TransistorError(f"{what}: {size} is not a size above zero")
    return cells


def label(entry):
    return f"{entry['polarity']}, gate {entry['gate']}, drain {entry['drain']}"
