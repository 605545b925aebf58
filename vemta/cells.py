import re
from dataclasses import dataclass, field
from pathlib import Path

from vemta import verilog


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    netlist: Path
    subcircuit: str = field(repr=False, default="")

    @property
    def supplies(self):
        return [port for port in self.ports if port in ("VDD", "VSS")]

    @property
    def internal_nets(self):
        nets = []
        for line in self.subcircuit.splitlines()[1:]:
            words = line.split()
            if not words or words[0][0].upper() not in "XCMR":
                continue
            count = 4 if words[0][0].upper() in "XM" else 2
            nets += [net for net in words[1:1 + count] if net not in self.ports and net != "0"]
        return list(dict.fromkeys(nets))

    @property
    def kind(self):
        inputs, outputs = set(self.inputs), set(self.outputs)
        if inputs == {"CLK", "D", "RESET_B"} and "Q" in outputs and outputs <= {"Q", "Q_N"}:
            return "reset_flop"
        if inputs == {"CLK", "D", "RESET_B", "SET_B", "SCD", "SCE"} and outputs == {"Q", "Q_N"}:
            return "scan_flop"
        if inputs == {"D", "GATE"} and outputs == {"Q"}:
            return "latch"
        if inputs == {"CLK", "GATE", "SCE"} and outputs == {"GCLK"}:
            return "clock_gate"
        if inputs == {"A"} and outputs == {"Y"}:
            return "inverter"
        return None


def kit_subcircuits(path):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"the kit's cell netlist {path} is missing")
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"),
                                                   re.MULTILINE | re.IGNORECASE)}


def subcircuit(path, name):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"cell {name}: netlist {path} is missing (extract it with "
                        f"'signoff extract signoff/lib_ci.toml {name} --to {path.parent}')")
    text = path.read_text(errors="replace")
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\s*\.ends\b[^\n]*",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CellError(f"cell {name}: {path} holds no subcircuit of that name")
    return match[1].split(), match[0]


def find(name, kit_netlist, kit_verilog, netlist):
    missing = []
    if name.lower() not in kit_subcircuits(kit_netlist):
        missing.append(f"the kit's netlist {Path(kit_netlist).name}")
    if not Path(kit_verilog).is_file():
        raise CellError(f"the kit's Verilog models {kit_verilog} are missing")
    try:
        module = verilog.read(kit_verilog, name)
    except verilog.MissingModule:
        missing.append(f"the kit's Verilog {Path(kit_verilog).name}")
    except verilog.VerilogError as error:
        raise CellError(f"cell {name}: {error}") from error
    if missing:
        raise CellError(f"cell {name} is not in {' or '.join(missing)}")

    ports, text = subcircuit(netlist, name)
    signals = [port for port in ports if port not in ("VDD", "VSS")]
    if sorted(signals) != sorted(module.inputs + module.outputs) or not {"VDD", "VSS"} <= set(ports):
        raise CellError(f"cell {name}: netlist ports {' '.join(ports)} disagree with the Verilog ports "
                        f"{' '.join(module.inputs + module.outputs)}")
    return Cell(name, ports, [port for port in signals if port in module.inputs],
                [port for port in signals if port in module.outputs], Path(netlist), text)
