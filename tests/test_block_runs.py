# ----------------------------------------------------------------------------
# test_block_runs.py  tests of the block runs behind the model
# ----------------------------------------------------------------------------

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import block_runs  # noqa: E402
from block_runs import BlockRunError  # noqa: E402


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ============================================================================
# Parser and error lines
# ============================================================================

def test_parser_reads_figures_among_ngspice_lines():
    names = ("dac_before_a_0_v", "dac_after_a_0_v", "dac_after_a_7_v")
    figures = block_runs.parse_figures(read_case("block_run.log"), names)
    assert figures == {"dac_before_a_0_v": -0.00214001,
                       "dac_after_a_0_v": -0.00614205,
                       "dac_after_a_7_v": 0.509727}


def test_parser_keeps_a_value_printed_twice_alike():
    figures = block_runs.parse_figures("x_v = 1.5e-3\n  x_v   =  0.0015  \n", ("x_v",))
    assert figures == {"x_v": 1.5e-3}


@pytest.mark.parametrize("text", [
    "",
    "y_v = 1\n",
    "x_v = abc\n",
    "x_v = nan\n",
    "x_v = inf\n",
    "x_v = 1.2.3\n",
    "x_v = 1\nx_v = 2\n",
])
def test_parser_fails_on_missing_garbled_or_conflicting_values(text):
    with pytest.raises(BlockRunError):
        block_runs.parse_figures(text, ("x_v",))


def test_error_lines_catch_failed_measures():
    errors = block_runs.error_lines(read_case("block_run_failed.log"))
    assert len(errors) == 3
    assert errors[0].startswith("Error: measure")
    assert errors[2] == "measurement failed 1 times"


def test_error_lines_pass_a_clean_log():
    assert block_runs.error_lines(read_case("block_run.log")) == []


def test_error_lines_catch_an_aborted_transient():
    log = "doAnalyses: TRAN:  Timestep too small; time = 2e-14\ntran simulation(s) aborted\n"
    assert len(block_runs.error_lines(log)) == 2


# ============================================================================
# CDAC weights
# ============================================================================

def dac_printed(weights, start=-2e-3):
    printed = {}
    for channel in block_runs.CHANNELS:
        for bit, weight in enumerate(weights):
            printed[f"dac_before_{channel}_{bit}_v"] = start
            step = weight if bit == 7 else -weight
            printed[f"dac_after_{channel}_{bit}_v"] = start + step
    return printed


def test_dac_weights_are_the_decrease_for_a_set_bit():
    weights = [4e-3 * 2 ** bit for bit in range(8)]
    figures = block_runs.dac_weights(None, dac_printed(weights))
    for channel in block_runs.CHANNELS:
        for bit in range(8):
            assert figures[f"dac_weight_{channel}_{bit}"] == pytest.approx(weights[bit])


def test_dac_weights_fail_on_a_bit_of_the_wrong_sign():
    weights = [4e-3 * 2 ** bit for bit in range(8)]
    printed = dac_printed(weights)
    printed["dac_after_b_3_v"] = printed["dac_before_b_3_v"] + weights[3]
    with pytest.raises(BlockRunError):
        block_runs.dac_weights(None, printed)


def test_dac_weights_fail_when_bit_7_is_read_the_other_way():
    weights = [4e-3 * 2 ** bit for bit in range(8)]
    printed = dac_printed(weights)
    printed["dac_after_a_7_v"] = printed["dac_before_a_7_v"] - weights[7]
    with pytest.raises(BlockRunError):
        block_runs.dac_weights(None, printed)


# ============================================================================
# Comparator figures
# ============================================================================

def test_regeneration_constant_known_answer():
    tau = 40e-12
    delay = block_runs.regeneration_constant(500e-12 + tau * math.log(10), 500e-12, 0.2e-3, 2e-3)
    assert delay == pytest.approx(tau, rel=1e-9)
    assert block_runs.regeneration_constant(
        500e-12 + tau * math.log(10), 500e-12, -0.2e-3, -2e-3) == pytest.approx(tau, rel=1e-9)


def test_regeneration_constant_fails_with_swapped_overdrives():
    with pytest.raises(BlockRunError):
        block_runs.regeneration_constant(600e-12, 500e-12, 2e-3, 0.2e-3)


def comparator_printed(threshold, delays, constants):
    """delays and constants per (channel, sign), sign +1 or -1."""
    printed = {}
    for channel in block_runs.CHANNELS:
        printed[f"cmp_bracket_low_{channel}_v"] = threshold - 5e-6
        printed[f"cmp_bracket_high_{channel}_v"] = threshold + 5e-6
        for large, small, sign in ((1, 3, 1), (2, 4, -1)):
            delay = delays[channel, sign]
            printed[f"cmp_input_{channel}_{large}_v"] = threshold + sign * 2e-3
            printed[f"cmp_input_{channel}_{small}_v"] = threshold + sign * 0.2e-3
            printed[f"cmp_delay_{channel}_{large}_s"] = delay
            printed[f"cmp_delay_{channel}_{small}_s"] = (
                delay + constants[channel, sign] * math.log(10))
    return printed


@pytest.mark.parametrize("slow", [("a", 1), ("a", -1), ("b", 1), ("b", -1)])
def test_comparator_figures_pick_the_worst_delay_and_constant(slow):
    delays = {(c, s): 500e-12 for c in block_runs.CHANNELS for s in (1, -1)}
    constants = {(c, s): 30e-12 for c in block_runs.CHANNELS for s in (1, -1)}
    delays[slow] = 560e-12
    constants[slow] = 45e-12
    figures = block_runs.comparator_figures(None, comparator_printed(-0.1e-3, delays, constants))
    assert figures["cmp_threshold_a_v"] == pytest.approx(-0.1e-3)
    assert figures["cmp_threshold_b_v"] == pytest.approx(-0.1e-3)
    assert figures["cmp_delay_s"] == pytest.approx(560e-12)
    assert figures["cmp_regen_s"] == pytest.approx(45e-12)


def test_comparator_thresholds_are_kept_per_channel():
    delays = {(c, s): 500e-12 for c in block_runs.CHANNELS for s in (1, -1)}
    constants = {(c, s): 30e-12 for c in block_runs.CHANNELS for s in (1, -1)}
    printed = comparator_printed(0.0, delays, constants)
    for name in printed:
        if name.endswith("_v") and "_b_" in name:
            printed[name] += 1e-3
    figures = block_runs.comparator_figures(None, printed)
    assert figures["cmp_threshold_a_v"] == pytest.approx(0.0, abs=1e-12)
    assert figures["cmp_threshold_b_v"] == pytest.approx(1e-3)


def test_comparator_figures_fail_on_an_inverted_bracket():
    delays = {(c, s): 500e-12 for c in block_runs.CHANNELS for s in (1, -1)}
    constants = {(c, s): 30e-12 for c in block_runs.CHANNELS for s in (1, -1)}
    printed = comparator_printed(0.0, delays, constants)
    printed["cmp_bracket_low_a_v"], printed["cmp_bracket_high_a_v"] = (
        printed["cmp_bracket_high_a_v"], printed["cmp_bracket_low_a_v"])
    with pytest.raises(BlockRunError):
        block_runs.comparator_figures(None, printed)


def test_comparator_figures_fail_on_an_overdrive_of_the_wrong_sign():
    delays = {(c, s): 500e-12 for c in block_runs.CHANNELS for s in (1, -1)}
    constants = {(c, s): 30e-12 for c in block_runs.CHANNELS for s in (1, -1)}
    printed = comparator_printed(0.0, delays, constants)
    printed["cmp_input_b_3_v"] = -0.05e-3
    with pytest.raises(BlockRunError):
        block_runs.comparator_figures(None, printed)


# ============================================================================
# Noise integration
# ============================================================================

def white(density, low=1e6, high=1e12, points=301):
    frequency = np.geomspace(low, high, points)
    return frequency, np.full_like(frequency, density)


def test_white_noise_through_the_window_has_bandwidth_one_over_2t():
    frequency, density = white(6e-9)
    rms = block_runs.window_noise(frequency, density, 100e-12)
    assert rms == pytest.approx(6e-9 / math.sqrt(2 * 100e-12), rel=0.01)


def test_twice_the_window_gives_half_the_noise_power():
    frequency, density = white(6e-9)
    short = block_runs.window_noise(frequency, density, 100e-12)
    long = block_runs.window_noise(frequency, density, 200e-12)
    assert (short / long) ** 2 == pytest.approx(2, rel=0.02)


def test_flicker_noise_integrates_to_a_logarithm():
    frequency = np.geomspace(1e5, 1e9, 201)
    corner = 1e-15
    rms = block_runs.window_noise(frequency, np.sqrt(corner / frequency), 1e-15, low=1e6)
    assert rms ** 2 == pytest.approx(corner * math.log(1e9 / 1e6), rel=0.01)


@pytest.mark.parametrize("change", ["negative", "nan", "falling", "short"])
def test_noise_fails_on_a_garbled_spectrum(change):
    frequency, density = white(6e-9)
    if change == "negative":
        density[10] = -1e-9
    elif change == "nan":
        density[10] = np.nan
    elif change == "falling":
        frequency = frequency[::-1]
    else:
        frequency, density = frequency[:5], density[:5]
    with pytest.raises(ValueError):
        block_runs.window_noise(frequency, density, 100e-12)


@pytest.mark.parametrize("window", [0.0, -1e-10])
def test_noise_fails_on_a_window_of_zero_or_less(window):
    frequency, density = white(6e-9)
    with pytest.raises(ValueError):
        block_runs.window_noise(frequency, density, window)


def test_noise_figures_read_the_spectrum_file(tmp_path):
    frequency, density = white(6e-9, high=1e11)
    np.savetxt(tmp_path / "noise_spectrum.txt", np.column_stack([frequency, density]))
    figures = block_runs.noise_figures(tmp_path, {"cmp_noise_window_s": 100e-12})
    assert figures["cmp_noise_v"] == pytest.approx(6e-9 / math.sqrt(2 * 100e-12), rel=0.02)


@pytest.mark.parametrize("content", [None, "frequency density\n1 2\n", "1e6\n2e6\n3e6\n"])
def test_noise_figures_fail_on_a_missing_or_garbled_file(tmp_path, content):
    if content is not None:
        (tmp_path / "noise_spectrum.txt").write_text(content)
    with pytest.raises(BlockRunError):
        block_runs.noise_figures(tmp_path, {"cmp_noise_window_s": 100e-12})


# ============================================================================
# Runs through ngspice
# ============================================================================

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@pytest.fixture
def probe_block(monkeypatch, tmp_path):
    def install(body, printed=("probe_level_v",)):
        block = block_runs.Block(os.path.join(CASES, body), printed,
                                 lambda folder, values: dict(values))
        monkeypatch.setitem(block_runs.BLOCKS, "probe", block)
        header = tmp_path / "header.spice"
        netlist = tmp_path / "netlist.spice"
        header.write_text("* empty header\n")
        netlist.write_text("* empty netlist\n")
        return header, netlist
    return install


@needs_ngspice
def test_run_block_returns_the_printed_figure(probe_block, tmp_path):
    header, netlist = probe_block("block_echo.sp")
    figures, cpu = block_runs.run_block("probe", tmp_path / "run", header, netlist)
    assert figures == {"probe_level_v": 1.5}
    assert cpu >= 0
    assert (tmp_path / "run" / "probe" / ".spiceinit").read_text().startswith("set num_threads=1")


@needs_ngspice
def test_run_block_fails_on_a_failed_measure(probe_block, tmp_path):
    header, netlist = probe_block("block_failed_measure.sp")
    with pytest.raises(BlockRunError):
        block_runs.run_block("probe", tmp_path / "run", header, netlist)


@needs_ngspice
def test_run_block_fails_on_a_missing_figure(probe_block, tmp_path):
    header, netlist = probe_block("block_echo.sp", ("probe_level_v", "probe_other_v"))
    with pytest.raises(BlockRunError):
        block_runs.run_block("probe", tmp_path / "run", header, netlist)


def test_command_line_fails_without_a_header(tmp_path, capsys):
    status = block_runs.main(["cdac_weights", "--dir", str(tmp_path),
                              "--header", str(tmp_path / "none.spice"),
                              "--netlist", str(tmp_path / "none.spice")])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err


def test_command_line_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        block_runs.main(["cdac_weights", "--header", "h", "--netlist", "n"])
    assert stop.value.code != 0
