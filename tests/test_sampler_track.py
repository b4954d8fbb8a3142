# ----------------------------------------------------------------------------
# test_sampler_track.py  ladder moments and aperture of the sampler run
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import sampler_track as track

TAU_MASTER, TAU_CROSS, TAU_SLAVE = 11e-12, 67e-12, 51e-12


def simulate(time, source, tau_master=TAU_MASTER, tau_cross=TAU_CROSS,
             tau_slave=TAU_SLAVE, master_open=None):
    """Ladder of the model, forward Euler on a fine grid."""
    v1 = np.empty_like(time)
    v2 = np.empty_like(time)
    v1[0] = v2[0] = source[0]
    ratio = tau_cross / tau_slave
    for i in range(1, time.size):
        h = time[i] - time[i - 1]
        on = master_open is None or time[i] < master_open
        drive = (source[i - 1] - v1[i - 1]) / tau_master if on else 0.0
        dv1 = drive - ratio * (v1[i - 1] - v2[i - 1]) / tau_master
        dv2 = (v1[i - 1] - v2[i - 1]) / tau_slave
        v1[i] = v1[i - 1] + h * dv1
        v2[i] = v2[i - 1] + h * dv2
    return v1, v2


def step_case(height=0.8, edge=20e-12):
    time = np.arange(0, 2e-9, 0.05e-12)
    source = np.clip((time - 0.5e-9) / edge, 0, 1) * height - height / 2
    return time, source


# ----------------------------------------------------------------------------
# moments and ladder
# ----------------------------------------------------------------------------

def test_ladder_from_moments_of_a_known_ladder():
    time, source = step_case()
    v1, v2 = simulate(time, source)
    first_master, _ = track.step_moments(time, source, v1)
    first_hold, second_hold = track.step_moments(time, source, v2)
    tau_master, tau_cross, tau_slave = track.ladder(first_master, first_hold, second_hold)
    assert tau_master == pytest.approx(TAU_MASTER, rel=0.03)
    assert tau_cross == pytest.approx(TAU_CROSS, rel=0.01)
    assert tau_slave == pytest.approx(TAU_SLAVE, rel=0.01)


def test_moments_do_not_depend_on_step_sign():
    time, source = step_case(height=-0.8)
    v1, v2 = simulate(time, source)
    first, second = track.step_moments(time, source, v2)
    assert first == pytest.approx(TAU_MASTER + TAU_CROSS + TAU_SLAVE, rel=0.01)
    assert second == pytest.approx(TAU_MASTER * TAU_SLAVE, rel=0.05)


def test_swapped_time_constants_are_told_apart():
    time, source = step_case()
    v1, v2 = simulate(time, source, tau_cross=TAU_SLAVE, tau_slave=TAU_CROSS)
    first_master, _ = track.step_moments(time, source, v1)
    first_hold, second_hold = track.step_moments(time, source, v2)
    _, tau_cross, tau_slave = track.ladder(first_master, first_hold, second_hold)
    assert tau_cross == pytest.approx(TAU_SLAVE, rel=0.02)
    assert tau_slave == pytest.approx(TAU_CROSS, rel=0.02)


def test_unsettled_node_fails():
    time, source = step_case()
    _, v2 = simulate(time, source, tau_slave=2e-9)
    with pytest.raises(ValueError):
        track.step_moments(time, source, v2)


def test_no_step_fails():
    time = np.linspace(0, 1e-9, 100)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        track.step_moments(time, flat, flat)


def test_moments_without_ladder_fail():
    with pytest.raises(ValueError):
        track.ladder(100e-12, 90e-12, 1e-21)


# ----------------------------------------------------------------------------
# ramp lag and crossings
# ----------------------------------------------------------------------------

def test_ramp_lag_matches_a_simulated_ladder():
    time = np.arange(0, 3e-9, 0.05e-12)
    slope = 0.2e9
    source = slope * (time - 1.5e-9)
    master_open = 2.5e-9
    v1, v2 = simulate(time, source, master_open=master_open)
    held = v2[-1]
    effective = 1.5e-9 + held / slope
    lag = track.ramp_lag(TAU_MASTER, TAU_CROSS, TAU_SLAVE)
    assert effective + lag == pytest.approx(master_open, abs=0.5e-12)


def test_crossing_finds_rising_and_falling_edges():
    time = np.linspace(0, 10e-9, 1001)
    rising = time / 10e-9
    assert track.crossing(time, rising, 0.25, 0, 10e-9) == pytest.approx(2.5e-9)
    assert track.crossing(time, 1 - rising, 0.25, 0, 10e-9) == pytest.approx(7.5e-9)
    with pytest.raises(ValueError):
        track.crossing(time, rising, 2.0, 0, 10e-9)


def test_extract_fails_on_missing_column():
    with pytest.raises(ValueError):
        track.extract({"time": np.linspace(0, 81e-9, 100)})
