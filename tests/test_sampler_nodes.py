# ----------------------------------------------------------------------------
# test_sampler_nodes.py  tests of the sampler's device terminals
# ----------------------------------------------------------------------------

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import sampler_nodes  # noqa: E402

NETLIST = """\
.subckt sampler in out clk vdda vss
Xfirst in mid clk vdda vss stage
Xsecond mid
+ out clk vdda vss stage
.ends sampler
.subckt stage a y clk vdda vss
XM1 y clk inner vss sg13_lv_nmos w=1u l=0.13u
XM2 inner a vss vss sg13_lv_nmos w=1u l=0.13u
XC1 y vss cap_cmim w=2e-6 l=2e-6
.ends stage
"""


def test_devices_name_ports_inner_nets_and_ground():
    found = sampler_nodes.devices(NETLIST)
    assert ("xdut.xfirst.xm1", "v(xdut.mid)", "v(clk)", "v(xdut.xfirst.inner)") in found
    assert ("xdut.xsecond.xm2", "v(xdut.xsecond.inner)", "v(xdut.mid)", 0.0) in found
    assert ("xdut.xsecond.xm1", "v(out)", "v(clk)", "v(xdut.xsecond.inner)") in found
    assert len(found) == 4


def test_save_list_holds_each_node_once():
    lines = sampler_nodes.save_list(sampler_nodes.devices(NETLIST), width=3)
    nodes = re.findall(r"v\([^)]*\)", " ".join(lines))
    assert sorted(nodes) == sorted(set(nodes))
    assert "v(xdut.xfirst.inner)" in nodes and "v(out)" in nodes
    assert lines[0] == "set stress = ( )"


def test_missing_cell_or_port_count_fails():
    with pytest.raises(ValueError):
        sampler_nodes.devices(NETLIST.replace(".subckt stage a y", ".subckt stage a"))
    with pytest.raises(ValueError):
        sampler_nodes.devices(NETLIST.replace("stage\n.ends sampler", "other\n.ends sampler"))
    with pytest.raises(ValueError):
        sampler_nodes.devices(".subckt other a\n.ends other\n")


def test_block_between_markers_is_replaced_and_checked(tmp_path):
    deck = "\n".join(["title", sampler_nodes.BEGIN, "set stress = ( v(old) )",
                      sampler_nodes.END, "save $stress", ""])
    updated = sampler_nodes.replace_block(deck, ["set stress = ( v(new) )"])
    assert "v(new)" in updated and "v(old)" not in updated
    assert updated.startswith("title\n") and updated.endswith("save $stress\n")
    with pytest.raises(ValueError):
        sampler_nodes.replace_block("title\nsave $stress\n", [])
