import re
from dataclasses import dataclass, field
from pathlib import Path


class LefError(Exception):
    pass


@dataclass
class Macro:
    name: str
    width: float
    height: float
    uses: dict = field(default_factory=dict)

    @property
    def area(self):
        return self.width * self.height


def read(path, cell):
    text = Path(path).read_text(errors="replace")
    found = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not found:
        raise LefError(f"{path}: no MACRO {cell}")
    body = found.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise LefError(f"{path}: MACRO {cell} has no SIZE")
    try:
        macro = Macro(cell, float(size.group(1)), float(size.group(2)))
    except ValueError as error:
        raise LefError(f"{path}: MACRO {cell} has an unreadable SIZE") from error
    for name, pin in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        use = re.search(r"^\s*USE\s+(\w+)\s*;", pin, re.M)
        macro.uses[name] = use.group(1).upper() if use else "SIGNAL"
    return macro
