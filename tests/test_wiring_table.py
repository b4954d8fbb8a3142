# ----------------------------------------------------------------------------
# test_wiring_table.py  tests of the control-net table
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import wiring_table  # noqa: E402

SCHEMATIC = """\
.subckt sampler a y vdda vss
Xone a y
+ vdda vss chain
.ends sampler
.subckt chain a y vdda vss
XMp1 mid a vdda vdda sg13_lv_pmos w=2u l=0.13u
XMn1 mid a vss vss sg13_lv_nmos w=1u l=0.13u
XMp2 y mid vdda vdda sg13_lv_pmos w=4u l=0.13u
XMn2 y mid vss vss sg13_lv_nmos w=2u l=0.13u
.ends chain
"""


def test_farads_reads_units():
    assert wiring_table.farads("2.5f") == pytest.approx(2.5e-15)
    assert wiring_table.farads("0.02p") == pytest.approx(2e-14)
    assert wiring_table.farads("1.3e-15") == pytest.approx(1.3e-15)
    with pytest.raises(ValueError):
        wiring_table.farads("lots")


def test_wiring_counts_coupling_on_both_nets():
    total = wiring_table.wiring("C0 a vss 10f\nC1 a b 3f\nC2 b vss 0.5f\n")
    assert total["a"] == pytest.approx(13e-15)
    assert total["b"] == pytest.approx(3.5e-15)
    with pytest.raises(ValueError):
        wiring_table.wiring("C0 a\n")


def test_edges_of_known_time_constants_in_both_orders():
    time = np.linspace(0, 20e-9, 20001)
    for tau_rise, tau_fall in ((100e-12, 300e-12), (300e-12, 100e-12)):
        values = np.where(time < 10e-9, 1 - np.exp(-time / tau_rise),
                          np.exp(-(time - 10e-9) / tau_fall))
        rise, fall = wiring_table.edges(time, values, 0.0, 1.0)
        assert rise == pytest.approx(tau_rise * np.log(9), rel=0.01)
        assert fall == pytest.approx(tau_fall * np.log(9), rel=0.01)


def test_edges_of_a_static_net_are_none():
    time = np.linspace(0, 1e-9, 101)
    assert wiring_table.edges(time, np.full_like(time, 0.5), 0.0, 1.0) == (None, None)
    with pytest.raises(ValueError):
        wiring_table.edges(time, np.full_like(time, 0.5), 1.0, 0.0)


def test_table_finds_the_inner_control_net(tmp_path):
    time = np.linspace(0, 10e-9, 1001)
    step = ((time > 3e-9) & (time < 7e-9)).astype(float)
    stress = tmp_path / "stress.dat"
    with open(stress, "w") as handle:
        handle.write("time v(vdda) v(xdut.xone_mid)\n")
        for t, v in zip(time, step):
            handle.write(f"{t:.6e} 1.0 {v:.6e}\n")
    rows = wiring_table.table("C0 xone_mid vss 20f\nC1 y vss 5f\n", SCHEMATIC, stress)
    assert [row[0] for row in rows] == ["chain.mid"]
    net, up, down, gates, wire, rise, fall = rows[0]
    assert (up, down, gates) == (2, 1, 6)
    assert wire == pytest.approx(20e-15)
    with pytest.raises(ValueError):
        wiring_table.table("C1 y vss 5f\n", SCHEMATIC, stress)
