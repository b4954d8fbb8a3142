# ----------------------------------------------------------------------------
# test_model_bench.py  kT/C, capacitances and comparisons of the model bench
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import model_bench as bench

NETLIST = """* cells
.subckt slave_pair mp mn hold_a_p vss
XChold_a_p_1 hold_a_p vss cap_cmim w=10e-6 l=10e-6 m=1
XChold_a_p_2 hold_a_p vss cap_cmim w=10e-6 l=10e-6 m=2
XCboost boost_top boost_bottom cap_cmim w=20e-6 l=20e-6 m=1
.ends slave_pair
.subckt cdac top_p top_n vss
XCp7 top_p bottom_p7 cap_cmim w=5e-6 l=4e-6 m=1
.ends cdac
"""


# ----------------------------------------------------------------------------
# capacitances and kT/C
# ----------------------------------------------------------------------------

def test_cap_cmim_area_and_edge():
    # 100 um2 at 1.5 fF/um2 and 40 um of edge at 40 aF/um
    assert bench.cap_cmim(10e-6, 10e-6) == pytest.approx(151.6e-15)


def test_capacitance_sums_instances_on_the_node_only():
    hold = bench.capacitance(NETLIST, "slave_pair", "hold_a_p")
    assert hold == pytest.approx(3 * 151.6e-15)
    dac = bench.capacitance(NETLIST, "cdac", "top_p")
    assert dac == pytest.approx(bench.cap_cmim(5e-6, 4e-6))


def test_capacitance_fails_without_subckt_or_node():
    with pytest.raises(ValueError):
        bench.capacitance(NETLIST, "comparator", "top_p")
    with pytest.raises(ValueError):
        bench.capacitance(NETLIST, "cdac", "top_n")


def test_ktc_noise_known_values():
    # 1 pF hold, no master node, 1 pF CDAC, at 300 K
    kt = bench.BOLTZMANN * 300.0
    hold, share = bench.ktc_noise(300.0 - 273.15, 1e-12, 1e-30, 1e-12)
    assert hold == pytest.approx(math.sqrt(2 * kt * (1e12 + 1e12)), rel=1e-6)
    assert share == pytest.approx(math.sqrt(2 * kt / 2e-12), rel=1e-6)
    hotter, _ = bench.ktc_noise(600.0 - 273.15, 1e-12, 1e-30, 1e-12)
    assert hotter == pytest.approx(hold * math.sqrt(2), rel=1e-6)


def test_input_noise_takes_the_worse_channel():
    params = dict(ktc_hold=0.0, ktc_share=0.0, cmp_noise=1e-3, gain_a=0.5, gain_b=0.25)
    assert bench.input_noise(params) == pytest.approx(4e-3)
    params.update(gain_a=0.25, gain_b=0.5)
    assert bench.input_noise(params) == pytest.approx(4e-3)


# ----------------------------------------------------------------------------
# skew term
# ----------------------------------------------------------------------------

def test_skew_sndr_of_one_picosecond_spread():
    # delays 1 ps apart: sigma 0.5 ps; two channels add 3.01 dB
    params = dict(tau_cross_a=50e-12, tau_slave_a=50e-12,
                  tau_cross_b=51e-12, tau_slave_b=50e-12)
    expected = 20 * math.log10(1 / (2 * math.pi * 38.75e6 * 0.5e-12)) + 10 * math.log10(2)
    assert bench.skew_sndr_db(params, 38.75e6) == pytest.approx(expected)
    params.update(tau_cross_a=51e-12, tau_cross_b=50e-12)
    assert bench.skew_sndr_db(params, 38.75e6) == pytest.approx(expected)


# ----------------------------------------------------------------------------
# words
# ----------------------------------------------------------------------------

def test_compare_words_in_both_orders():
    assert bench.compare_words([10, 20, 30], [0, 1, 0], [11, 17, 30], [0, 1, 0]) == 3
    assert bench.compare_words([11, 17, 30], [0, 1, 0], [10, 20, 30], [0, 1, 0]) == 3


def test_compare_words_fails_on_other_channels():
    with pytest.raises(ValueError):
        bench.compare_words([1, 2], [0, 1], [1, 2], [1, 0])


def test_read_words_fails_short_or_garbled(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("76.026 0 133\n88.526 1 133\n")
    assert bench.read_words(str(path), 2)[1] == (88.526, 1, 133)
    with pytest.raises(ValueError):
        bench.read_words(str(path), 3)
    path.write_text("76.026 0\n")
    with pytest.raises(ValueError):
        bench.read_words(str(path), 1)


def test_inline_benches_sets_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "inner.spice").write_text('.model m d_cosim(simulation="$ROOT/x.so")\n')
    text = bench.inline_benches("* deck\n.include benches/inner.spice\n.include spice/a.spice\n",
                                str(tmp_path))
    assert f'simulation="{tmp_path}/x.so"' in text
    assert ".include spice/a.spice" in text
    assert "$ROOT" not in text
