# ----------------------------------------------------------------------------
# test_adc_post.py  tests of the adc_sine and adc_wake post-processing
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import adc_sine_post
import adc_wake_post

VDD = 1.2
STEP = 10e-12


# ----------------------------------------------------------------------------
# adc_sine_post
# ----------------------------------------------------------------------------

def words(count, first_chan=0, repeat_at=None):
    chans = [(first_chan + index) % 2 for index in range(count)]
    if repeat_at is not None:
        chans[repeat_at] = chans[repeat_at - 1]
    return [(index * 12.5e-9, chan, 100 + index) for index, chan in enumerate(chans)]


def test_record_skips_settling_words():
    codes, chans = adc_sine_post.record_words(words(70))
    assert len(codes) == 64
    assert codes[0] == 104 and codes[-1] == 167
    assert chans[:2] == [0, 1]


def test_record_needs_68_words():
    with pytest.raises(ValueError, match="68 needed"):
        adc_sine_post.record_words(words(67))


def test_record_refuses_repeated_channel():
    with pytest.raises(ValueError, match="alternate"):
        adc_sine_post.record_words(words(70, repeat_at=30))


# ----------------------------------------------------------------------------
# adc_wake_post
# ----------------------------------------------------------------------------

def clks_record(falls, code_at_strobe, valid_instants, stop=None):
    """clks falling at the given times, codes set for the word of each fall."""
    stop = stop or falls[-1] + 40e-9
    time = np.arange(0.0, stop, STEP)
    clks = np.zeros_like(time)
    for fall in falls:
        clks[(time >= fall - 5e-9) & (time < fall)] = VDD
    record = {"time": time, "v(clks)": clks, "v(valid)": np.zeros_like(time)}
    for bit in range(8):
        record[f"v(code{bit})"] = np.zeros_like(time)
    for number, fall in enumerate(falls, start=1):
        window = (time >= fall + 25.2e-9) & (time < fall + 27.6e-9)
        code = code_at_strobe.get(number, 0)
        for bit in range(8):
            if code >> bit & 1:
                record[f"v(code{bit})"][window] = VDD
        if number in valid_instants:
            record["v(valid)"][window] = VDD
    return record


FALLS = [20e-9 + 12.5e-9 * index for index in range(8)]


def test_falling_edges_not_rising():
    record = clks_record(FALLS, {}, set())
    edges = adc_wake_post.falling_edges(record["time"], record["v(clks)"], VDD / 2)
    assert np.allclose(edges, FALLS, atol=2 * STEP)


def test_wake_word_takes_fourth_fall_after_release():
    record = clks_record(FALLS, {4: 0x80, 5: 0x01}, {4})
    code, valid, instant = adc_wake_post.wake_word(record, 21e-9, 0.25e-9)
    assert instant == pytest.approx(FALLS[4], abs=2 * STEP)
    assert code == 0x01
    code, valid, instant = adc_wake_post.wake_word(record, 19e-9, 0.25e-9)
    assert (code, valid) == (0x80, 1)


def test_wake_word_needs_four_falls():
    record = clks_record(FALLS, {}, set())
    with pytest.raises(ValueError, match="clks falls"):
        adc_wake_post.wake_word(record, FALLS[5], 0.25e-9)


def test_undecided_bit_fails():
    record = clks_record(FALLS, {4: 0xff}, {4})
    record["v(code3)"][:] = VDD / 2
    with pytest.raises(ValueError, match="undecided"):
        adc_wake_post.wake_word(record, 19e-9, 0.25e-9)


@pytest.mark.parametrize("valid, first", [({4, 5, 6}, 4), ({2, 4}, 2), ({6, 3}, 3)])
def test_first_valid_instant(valid, first):
    record = clks_record(FALLS, {}, valid)
    assert adc_wake_post.first_valid_instant(record, 19e-9, 0.25e-9) == first


def test_no_valid_word_fails():
    record = clks_record(FALLS, {}, set())
    with pytest.raises(ValueError, match="no valid word"):
        adc_wake_post.first_valid_instant(record, 19e-9, 0.25e-9)


@pytest.mark.parametrize("script, figure", [("adc_sine_post.py", "sndr_db"),
                                            ("adc_wake_post.py", "error_lsb")])
def test_post_fails_without_data(tmp_path, script, figure):
    path = os.path.join(os.path.dirname(__file__), "..", "scripts", script)
    result = subprocess.run([sys.executable, path, str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert figure not in result.stdout
