# ----------------------------------------------------------------------------
# test_capture.py    tests of the output word capture
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from capture import CODE_BITS, capture_words  # noqa: E402
from waves import read_wrdata  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 10e-12
EDGE = 100e-12


def ramp(time, changes, level):
    """Logic waveform from (instant, state) changes with linear edges."""
    values = np.zeros_like(time)
    state = 0
    for instant, new in changes:
        rise = np.clip((time - instant) / EDGE, 0.0, 1.0)
        values = values + (new - state) * level * rise
        state = new
    return values


def build(words, level=1.2, period=5e-9, strobe=2.4e-9, delay=0.0):
    """Waveforms of words presented at each rising edge of valid.

    Code and chan change delay after the rising edge of valid.
    """
    time = np.arange(0.0, period * (len(words) + 1), STEP)
    valid, chan = [], []
    bits = {name: [] for name in CODE_BITS}
    previous_chan, previous_code = 0, 0
    for index, (word_chan, code) in enumerate(words):
        start = period * (index + 0.4)
        valid += [(start, 1), (start + strobe, 0)]
        if word_chan != previous_chan:
            chan.append((start + delay, word_chan))
        for position, name in enumerate(CODE_BITS):
            bit = (code >> (7 - position)) & 1
            if bit != (previous_code >> (7 - position)) & 1:
                bits[name].append((start + delay, bit))
        previous_chan, previous_code = word_chan, code
    waves = {"time": time, "v(valid)": ramp(time, valid, level),
             "v(chan)": ramp(time, chan, level)}
    waves.update({name: ramp(time, changes, level)
                  for name, changes in bits.items()})
    return waves


def fall_times(count, period=5e-9, strobe=2.4e-9):
    return [period * (index + 0.4) + strobe + EDGE / 2
            for index in range(count)]


# ----------------------------------------------------------------------------
# words
# ----------------------------------------------------------------------------

def test_ngspice_file():
    # code and chan change with the rising edge of valid
    words = capture_words(read_wrdata(CASES / "strobe.txt"))
    assert [(chan, code) for _, chan, code in words] == [(0, 128), (1, 1)]
    assert [time for time, _, _ in words] == pytest.approx([4.55e-9, 9.55e-9],
                                                          abs=1e-15)


def test_msb_alone_reads_128():
    words = capture_words(build([(0, 0b10000000), (1, 0b00000001)]))
    assert [code for _, _, code in words] == [128, 1]


def test_bit_order_follows_names():
    waves = build([(0, 0b10000000), (1, 0b00000110)])
    words = capture_words(waves, bits=CODE_BITS[::-1])
    assert [code for _, _, code in words] == [1, 0b01100000]


@pytest.mark.parametrize("chans", [(0, 1, 0, 1), (1, 0, 1, 0)])
def test_chan_in_both_orders(chans):
    codes = (0x5A, 0xA5, 0xFF, 0x00)
    words = capture_words(build(list(zip(chans, codes))))
    assert [(chan, code) for _, chan, code in words] == list(zip(chans, codes))


def test_times_are_falling_edges():
    words = capture_words(build([(0, 17), (1, 200), (0, 99)]))
    assert [time for time, _, _ in words] == pytest.approx(fall_times(3),
                                                          abs=1e-15)


def test_code_changing_at_rising_edge():
    # a capture on the rising edge would read the previous word or a
    # level in transit
    words = capture_words(build([(0, 0x0F), (1, 0xF0), (0, 0x33)]))
    assert [(chan, code) for _, chan, code in words] == [(0, 0x0F), (1, 0xF0),
                                                        (0, 0x33)]


def test_word_held_to_falling_edge():
    # code arrives 1 ns after the rising edge and stays through the fall
    waves = build([(1, 0x81), (0, 0x7E)], delay=1.0e-9)
    words = capture_words(waves)
    assert [(chan, code) for _, chan, code in words] == [(1, 0x81), (0, 0x7E)]


def test_next_word_on_falling_edge():
    # each word lasts until the edge that ends its strobe, so a read on
    # that edge finds every changing bit half way
    waves = build([(0, 0xAA), (1, 0x55), (0, 0xFF)], delay=-2.6e-9)
    words = capture_words(waves)
    assert [(chan, code) for _, chan, code in words] == [(0, 0xAA), (1, 0x55),
                                                        (0, 0xFF)]
    assert [time for time, _, _ in words] == pytest.approx(fall_times(3),
                                                          abs=1e-15)


@pytest.mark.parametrize("level", [1.08, 1.32])
def test_supply_corners(level):
    words = capture_words(build([(0, 0xC3), (1, 0x3C)], level=level))
    assert [(chan, code) for _, chan, code in words] == [(0, 0xC3), (1, 0x3C)]


def test_explicit_threshold():
    waves = build([(0, 0x80)], level=1.2)
    assert capture_words(waves, threshold=0.6)[0][1:] == (0, 0x80)


def test_renamed_columns():
    waves = build([(1, 0x42)])
    waves["v(strobe)"] = waves.pop("v(valid)")
    waves["v(side)"] = waves.pop("v(chan)")
    assert capture_words(waves, valid="v(strobe)", chan="v(side)")[0][1:] == \
        (1, 0x42)


# ----------------------------------------------------------------------------
# bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["time", "v(valid)", "v(chan)", "v(code3)"])
def test_missing_column(name):
    waves = build([(0, 1)])
    del waves[name]
    with pytest.raises(ValueError, match="missing"):
        capture_words(waves)


def test_no_strobe():
    waves = build([(0, 1)])
    waves["v(valid)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="no valid strobe"):
        capture_words(waves)


def test_strobe_never_falls():
    waves = build([(0, 1)])
    waves["v(valid)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(ValueError, match="no valid strobe"):
        capture_words(waves)


@pytest.mark.parametrize("name,fraction", [("v(code4)", 0.5),
                                           ("v(code4)", 0.3),
                                           ("v(chan)", 0.7)])
def test_undecided_level(name, fraction):
    waves = build([(0, 0x10)])
    waves[name] = np.full_like(waves["time"], 1.2 * fraction)
    with pytest.raises(ValueError, match="undecided"):
        capture_words(waves)


def test_weak_levels_are_decided():
    waves = build([(0, 0x10)])
    waves["v(code4)"] = waves["v(code4)"] * 0.82 + 0.0
    waves["v(code0)"] = np.full_like(waves["time"], 1.2 * 0.18)
    assert capture_words(waves)[0][1:] == (0, 0x10)


def test_no_bits_named():
    with pytest.raises(ValueError, match="no code bits"):
        capture_words(build([(0, 1)]), bits=())
