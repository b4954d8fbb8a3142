# ----------------------------------------------------------------------------
# test_stress.py    tests of the device stress maximum
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from stress import max_stress  # noqa: E402

TIME = np.linspace(0.0, 1e-9, 101)


def waves():
    ramp = TIME / TIME[-1]
    return {
        "time": TIME,
        "v(d1)": 0.2 * ramp, "v(g1)": 1.0 * ramp, "v(s1)": 0.1 * ramp,
        "v(d2)": 1.3 - 0.2 * ramp, "v(g2)": 0.9 * np.ones_like(ramp),
        "v(s2)": 0.0 * ramp,
        "v(d3)": 0.2 * np.ones_like(ramp), "v(g3)": -1.25 * ramp,
        "v(s3)": 0.3 * np.ones_like(ramp),
    }


SMALL = ("m1", "v(d1)", "v(g1)", "v(s1)")    # gs 0.9 V at the end
DRAIN = ("m2", "v(d2)", "v(g2)", "v(s2)")    # ds 1.3 V at the start
GATE = ("m3", "v(d3)", "v(g3)", "v(s3)")     # gs -1.55 V at the end


# ----------------------------------------------------------------------------
# worst device and pair
# ----------------------------------------------------------------------------

def test_single_device():
    assert max_stress(waves(), [SMALL]) == pytest.approx((0.9, "m1", "gs"))


@pytest.mark.parametrize("devices", [[DRAIN, SMALL], [SMALL, DRAIN]])
def test_worst_first_and_last(devices):
    assert max_stress(waves(), devices) == pytest.approx((1.3, "m2", "ds"))


@pytest.mark.parametrize("devices", [[GATE, SMALL, DRAIN],
                                     [DRAIN, SMALL, GATE]])
def test_negative_difference_counts(devices):
    assert max_stress(waves(), devices) == pytest.approx((1.55, "m3", "gs"))


def test_gate_drain_pair():
    data = waves()
    data["v(d4)"] = 1.2 - 0.05 * TIME / TIME[-1]
    data["v(g4)"] = -0.2 * TIME / TIME[-1]
    device = ("m4", "v(d4)", "v(g4)", "v(s1)")    # gd 1.35 V at the end
    assert max_stress(data, [DRAIN, device]) == pytest.approx(
        (1.35, "m4", "gd"))
    assert max_stress(data, [device, DRAIN]) == pytest.approx(
        (1.35, "m4", "gd"))


def test_fixed_ground_node():
    assert max_stress(waves(), [("m5", "v(d2)", "v(g2)", 0.0)]) == \
        pytest.approx((1.3, "m5", "ds"))


def test_peak_inside_record():
    data = waves()
    data["v(g6)"] = 0.5 + 0.9 * np.exp(-((TIME - 0.4e-9) / 0.05e-9) ** 2)
    device = ("m6", "v(d3)", "v(g6)", "v(s3)")
    expected = np.max(np.abs(data["v(g6)"] - data["v(d3)"]))
    assert expected == pytest.approx(1.2, abs=1e-3)
    assert max_stress(data, [SMALL, device]) == pytest.approx(
        (expected, "m6", "gd"))


# ----------------------------------------------------------------------------
# bad inputs
# ----------------------------------------------------------------------------

def test_empty_list():
    with pytest.raises(ValueError, match="no devices"):
        max_stress(waves(), [])


@pytest.mark.parametrize("device", [("m7", "v(dx)", "v(g1)", "v(s1)"),
                                    ("m7", "v(d1)", "v(gx)", "v(s1)"),
                                    ("m7", "v(d1)", "v(g1)", "v(sx)")])
def test_missing_key(device):
    with pytest.raises(ValueError, match="no waveform"):
        max_stress(waves(), [SMALL, device])


def test_short_device_tuple():
    with pytest.raises(ValueError, match="not \\(name"):
        max_stress(waves(), [("m8", "v(d1)", "v(g1)")])


def test_unequal_lengths():
    data = waves()
    data["v(g9)"] = np.zeros(50)
    with pytest.raises(ValueError, match="differ in length"):
        max_stress(data, [("m9", "v(d1)", "v(g9)", "v(s1)")])
