import json
from pathlib import Path

import pytest

from vemta import transistors
from vemta.transistors import TransistorError

FIXTURE = Path(__file__).parent / "fixtures" / "sg13g2_dfrbpq_2.spice"
INVERTER = """* made up for the tests of vemta transistors
.subckt sg13g2_buf_1 A X VDD VSS
X0 X A VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=740n
+ l=130n
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 A Y 1.2e-17
.ends
"""


def inverter(*lines):
    return "* made up for the tests of vemta transistors\n.subckt sg13g2_inv_1 Y A VDD VSS\n" + "\n".join(lines) + \
        "\n.ends\n"


def entry(**changes):
    return {"polarity": "nmos", "drain": "Y", "gate": "A", "source": "VSS", "bulk": "VSS", "w": 0.74, "l": 0.13,
            **changes}


# reading the netlist

def test_extracted_flop():
    found = transistors.describe(FIXTURE.read_text(), "sg13g2_dfrbpq_2", str(FIXTURE))
    assert list(found) == [f"X{k}" for k in range(34)]
    # X2 VSS clkneg clkpos VSS sg13_lv_nmos ... w=0.74u l=0.13u
    assert found["X2"] == {"polarity": "nmos", "drain": "VSS", "gate": "clkneg", "source": "clkpos", "bulk": "VSS",
                           "w": 0.74, "l": 0.13}
    # X22 net5 clkneg net4 VDD sg13_lv_pmos ... w=1u l=0.13u
    assert found["X22"] == {"polarity": "pmos", "drain": "net5", "gate": "clkneg", "source": "net4", "bulk": "VDD",
                            "w": 1.0, "l": 0.13}


def test_continued_line_and_another_subcircuit():
    found = transistors.describe(INVERTER, "sg13g2_inv_1", "inverter")
    assert found == {"X0": entry(), "X1": entry(polarity="pmos", source="VDD", bulk="VDD", w=1.12)}


@pytest.mark.parametrize("text, cell, words", [
    (INVERTER, "sg13g2_nand2_1", "no subcircuit sg13g2_nand2_1"),
    (inverter("X0 Y A VSS VSS sg13_lv_nmos l=0.13u"), "sg13g2_inv_1", "transistor without w"),
    (inverter("X0 Y A VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u"), "sg13g2_inv_1", "four nodes d g s b"),
    (inverter("X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u", "X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u"),
     "sg13g2_inv_1", "X0 is given twice"),
    (inverter("Cw0 A Y 1.2e-17"), "sg13g2_inv_1", "holds no transistor")])
def test_netlist_that_cannot_be_described(text, cell, words):
    with pytest.raises(TransistorError, match=words):
        transistors.describe(text, cell, "made up")


# the list

def test_write_then_read(tmp_path):
    (tmp_path / "sg13g2_inv_1.spice").write_text(INVERTER)
    (tmp_path / "sg13g2_dfrbpq_2.spice").write_text(FIXTURE.read_text())
    listed = transistors.write(["sg13g2_inv_1", "sg13g2_dfrbpq_2"], str(tmp_path / "{cell}.spice"),
                               tmp_path / "transistors.json")
    assert transistors.read(tmp_path / "transistors.json") == listed
    assert listed["sg13g2_inv_1"]["X1"] == entry(polarity="pmos", source="VDD", bulk="VDD", w=1.12)


@pytest.mark.parametrize("kind, words", [("missing", "no transistor list"), ("not JSON", "not JSON"),
                                         ("polarity", "polarity is none of"), ("zero", "w is not a size above zero"),
                                         ("NaN", "w is not a size above zero")])
def test_list_that_cannot_be_read(tmp_path, kind, words):
    path = tmp_path / "transistors.json"
    changes = {"polarity": {"polarity": "nokit"}, "zero": {"w": 0}, "NaN": {"w": float("nan")}}.get(kind, {})
    text = json.dumps({"generated": "made up for the tests of vemta transistors",
                       "cells": {"sg13g2_inv_1": {"X0": entry(**changes)}}})
    if kind == "not JSON":
        path.write_text(text[:-10])
    elif kind != "missing":
        path.write_text(text)
    with pytest.raises(TransistorError, match=words):
        transistors.read(path)
