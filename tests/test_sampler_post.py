# ----------------------------------------------------------------------------
# test_sampler_post.py  tests of the sampler bench post-processing
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

spec = importlib.util.spec_from_file_location(
    "sampler_post", os.path.join(ROOT, "scripts", "sampler_post.py"))
sampler_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sampler_post)


def test_record_interleaves_channel_a_first():
    time = np.linspace(0.0, 1e-6, 2001)
    top = {"time": time,
           "v(top_a_p)": np.full_like(time, 0.40), "v(top_a_n)": np.full_like(time, 0.10),
           "v(top_b_p)": np.full_like(time, 0.10), "v(top_b_n)": np.full_like(time, 0.30)}
    x = sampler_post.record(top)
    assert x.size == 64
    assert np.allclose(x[0::2], 0.30) and np.allclose(x[1::2], -0.20)


def test_post_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "sampler_post.py")],
                            capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "thd_db" not in result.stdout


def test_flat_name_of_extracted_node():
    assert sampler_post.flat_name("v(xdut.xslaves.gate_a_p)") == "v(xdut.xslaves_gate_a_p)"
    assert sampler_post.flat_name("v(xdut.mp)") == "v(xdut.mp)"
    assert sampler_post.flat_name("v(inp)") == "v(inp)"


def test_resolve_takes_whichever_name_is_written():
    found = [("xdut.xmaster.xm1", "v(xdut.xmaster.a)", "v(clks)", 0.0)]
    extracted = {"v(xdut.xmaster_a)": [1.0], "v(clks)": [0.0]}
    schematic = {"v(xdut.xmaster.a)": [1.0], "v(clks)": [0.0]}
    assert sampler_post.resolve(found, extracted)[0][1] == "v(xdut.xmaster_a)"
    assert sampler_post.resolve(found, schematic)[0][1] == "v(xdut.xmaster.a)"
    # a node in neither form stays as written, so max_stress reports it missing
    assert sampler_post.resolve(found, {"v(clks)": [0.0]})[0][1] == "v(xdut.xmaster.a)"


# ----------------------------------------------------------------------------
# top plates held while the channel converts
# ----------------------------------------------------------------------------

def held_plates(kick_a=0.0, kick_b=0.0):
    """Flat top plates with one step of each channel's p side at t8.0 of
    the frame of samples 10 and 11."""
    time = np.linspace(0.0, 861e-9, 86101)
    top = {"time": time}
    for name in ("v(top_a_p)", "v(top_a_n)", "v(top_b_p)", "v(top_b_n)"):
        top[name] = np.full_like(time, 0.30)
    for sample, kick, name in ((10, kick_a, "v(top_a_p)"), (11, kick_b, "v(top_b_p)")):
        t0 = sampler_post.FIRST_INSTANT + sample * sampler_post.SAMPLE_PERIOD
        late = (time >= t0 + 8.0 * sampler_post.TICK) & (time < t0 + 10 * sampler_post.TICK)
        top[name][late] += kick
    return top


def test_disturbance_reads_a_known_step_in_lsb():
    moved, plate, sample = sampler_post.disturbance(held_plates(kick_a=1e-3), 2e-3)
    assert abs(moved - 0.5) < 1e-6
    assert plate == "v(top_a_p,top_a_n)" and sample == 10
    moved, plate, _ = sampler_post.disturbance(held_plates(kick_a=1e-3), 1e-3,
                                               differential=False)
    assert abs(moved - 1.0) < 1e-6 and plate == "v(top_a_p)"


def test_disturbance_picks_the_larger_channel_in_both_orders():
    moved, plate, _ = sampler_post.disturbance(held_plates(kick_a=1e-3, kick_b=-3e-3), 2e-3)
    assert abs(moved - 1.5) < 1e-6 and plate == "v(top_b_p,top_b_n)"
    moved, plate, _ = sampler_post.disturbance(held_plates(kick_a=-3e-3, kick_b=1e-3), 2e-3)
    assert abs(moved - 1.5) < 1e-6 and plate == "v(top_a_p,top_a_n)"


def test_disturbance_takes_a_common_kick_only_side_by_side():
    top = held_plates()
    t0 = sampler_post.FIRST_INSTANT + 10 * sampler_post.SAMPLE_PERIOD
    both = (top["time"] > t0 + 6.1 * sampler_post.TICK) & (top["time"] < t0 + 6.3 * sampler_post.TICK)
    top["v(top_a_p)"][both] += 5e-3
    top["v(top_a_n)"][both] += 5e-3
    assert sampler_post.disturbance(top, 2e-3)[0] < 1e-9
    assert abs(sampler_post.disturbance(top, 1e-3, differential=False)[0] - 5.0) < 1e-6


def test_disturbance_ignores_a_step_outside_the_held_window():
    top = held_plates()
    t0 = sampler_post.FIRST_INSTANT + 10 * sampler_post.SAMPLE_PERIOD
    # the share before t2.0 and the next frame's reset after t9.5
    top["v(top_a_p)"][top["time"] < t0 + 1.9 * sampler_post.TICK] = 0.0
    moved, _, _ = sampler_post.disturbance(top, 2e-3)
    assert moved < 1e-9


def test_disturbance_fails_on_a_short_record():
    top = held_plates()
    short = top["time"] < 150e-9
    top = {name: values[short] for name, values in top.items()}
    try:
        sampler_post.disturbance(top, 2e-3)
    except ValueError as error:
        assert "conversions" in str(error)
    else:
        raise AssertionError("a record of a few conversions was accepted")


def test_gain_of_a_known_tone():
    n = np.arange(64)
    x = 0.441 * np.sin(2 * np.pi * sampler_post.SIGNAL_BIN * n / 64 + 0.3)
    assert abs(sampler_post.gain(x) - 0.49) < 1e-9
    try:
        sampler_post.gain(np.zeros(64))
    except ValueError:
        pass
    else:
        raise AssertionError("a record without signal gave a gain")
