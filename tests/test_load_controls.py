# ----------------------------------------------------------------------------
# test_load_controls.py  tests of the control-net loads
# ----------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import load_controls  # noqa: E402

CELL = """\
.subckt cell a b y vdda vss
* NAND of a and b into nand
XM1 nand a vdda vdda sg13_lv_pmos w=1u l=0.13u
XM2 nand b vdda vdda sg13_lv_pmos w=1u l=0.13u
XM3 nand a stack vss sg13_lv_nmos w=1u l=0.13u
XM4 stack b vss vss sg13_lv_nmos w=1u l=0.13u
* NOR of nand and b into nor
XM5 upper nand vdda vdda sg13_lv_pmos w=2u l=0.13u
XM6 nor b upper vdda sg13_lv_pmos w=2u l=0.13u
XM7 nor nand vss vss sg13_lv_nmos w=1u l=0.13u
XM8 nor b vss vss sg13_lv_nmos w=1u l=0.13u
* inverter of nor into the port y, and a pass device that is no gate output
XM9 y nor vdda vdda sg13_lv_pmos w=1u l=0.13u
XM10 y nor vss vss sg13_lv_nmos w=1u l=0.13u
XM11 boosted y nand vss sg13_lv_nmos w=1u l=0.13u
.ends cell
"""


def test_nand_and_nor_outputs_are_loaded_ports_are_not():
    text, added = load_controls.load(CELL, "100f")
    assert added["cell"] == ["nand", "nor"]
    assert "Cload_nand nand vss 100f" in text
    assert "Cload_y" not in text and "Cload_stack" not in text and "Cload_upper" not in text


def test_loads_land_inside_their_subcircuit():
    text, _ = load_controls.load(CELL, "50f")
    lines = text.splitlines()
    assert lines.index("Cload_nor nor vss 50f") < lines.index(".ends cell")


def test_unbalanced_subcircuits_fail():
    with pytest.raises(ValueError):
        load_controls.load(CELL.replace(".ends cell\n", ""), "100f")
    with pytest.raises(ValueError):
        load_controls.load(".ends\n", "100f")
