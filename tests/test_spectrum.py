# ----------------------------------------------------------------------------
# test_spectrum.py    tests of SNDR, THD, image and channel offsets
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from spectrum import (aliased_bin, channel_offsets, image_dbc,  # noqa: E402
                      remove_channel_offsets, sndr_db, thd_db)

N = 64
SIGNAL = 31
SAMPLE = np.arange(N)


def tone(frequency_bin, amplitude=1.0, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency_bin * SAMPLE / N + phase)


def fitted_sndr(x, frequency_bin):
    """SNDR from a least-squares fit of DC and the tone, in the time domain."""
    angle = 2 * np.pi * frequency_bin * SAMPLE / N
    basis = np.column_stack([np.ones(N), np.cos(angle), np.sin(angle)])
    weights, *_ = np.linalg.lstsq(basis, x, rcond=None)
    fitted = basis[:, 1:] @ weights[1:]
    residual = x - basis @ weights
    return 10 * np.log10(np.sum(fitted ** 2) / np.sum(residual ** 2))


def quantise(x):
    return np.clip(np.floor(x * 128 + 128), 0, 255)


# ----------------------------------------------------------------------------
# bins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency_bin,folded", [
    (0, 0), (1, 1), (31, 31), (32, 32), (33, 31), (62, 2), (64, 0),
    (93, 29), (124, 4), (310, 10), (-1, 1), (-33, 31)])
def test_aliased_bin(frequency_bin, folded):
    assert aliased_bin(frequency_bin, N) == folded


def test_aliased_bin_odd_length():
    assert [aliased_bin(value, 5) for value in range(6)] == [0, 1, 2, 2, 1, 0]


@pytest.mark.parametrize("frequency_bin,n", [(1.5, 64), (3, 0), (3, 64.0),
                                             ("3", 64)])
def test_aliased_bin_bad_input(frequency_bin, n):
    with pytest.raises(ValueError):
        aliased_bin(frequency_bin, n)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def nyquist(amplitude):
    """Tone at fs/2 with the mean square of a sine of that amplitude."""
    return amplitude * np.sqrt(0.5) * (-1.0) ** SAMPLE


@pytest.mark.parametrize("spur_bin", [1, 5, 29])
def test_sndr_single_spur(spur_bin):
    x = tone(SIGNAL) + tone(spur_bin, 0.01, 0.4)
    assert sndr_db(x, SIGNAL) == pytest.approx(40.0, abs=1e-9)


def test_sndr_nyquist_spur():
    x = tone(SIGNAL) + nyquist(0.01)
    assert sndr_db(x, SIGNAL) == pytest.approx(40.0, abs=1e-9)


def test_sndr_ignores_dc():
    x = tone(SIGNAL, 0.5) + tone(3, 0.005, 1.0)
    assert sndr_db(x + 7.25, SIGNAL) == pytest.approx(sndr_db(x, SIGNAL),
                                                      abs=1e-9)
    assert sndr_db(x, SIGNAL) == pytest.approx(40.0, abs=1e-9)


def test_sndr_mirror_bin():
    x = tone(SIGNAL) + tone(7, 0.001)
    assert sndr_db(x, N - SIGNAL) == pytest.approx(60.0, abs=1e-9)


def test_sndr_ideal_quantiser():
    # 8-bit quantiser at -1 dBFS, 64 points. The least-squares fit gives
    # 48.885 dB at this phase, 0.035 dB under 6.02 N + 1.76 - 1, and over
    # every phase the figure stays within 47.86 to 50.90 dB.
    x = quantise(tone(SIGNAL, 10 ** (-1 / 20), 0.3))
    measured = sndr_db(x, SIGNAL)
    assert measured == pytest.approx(fitted_sndr(x, SIGNAL), abs=1e-9)
    assert measured == pytest.approx(6.02 * 8 + 1.76 - 1, abs=0.05)


def test_sndr_ideal_quantiser_phases():
    rng = np.random.default_rng(20240)
    for phase in rng.uniform(0, 2 * np.pi, 16):
        x = quantise(tone(SIGNAL, 10 ** (-1 / 20), phase))
        measured = sndr_db(x, SIGNAL)
        assert measured == pytest.approx(fitted_sndr(x, SIGNAL), abs=1e-9)
        assert 47.8 < measured < 51.0


def test_sndr_white_noise():
    rng = np.random.default_rng(7)
    noise = rng.standard_normal(N) * 0.01
    x = tone(SIGNAL) + noise
    assert sndr_db(x, SIGNAL) == pytest.approx(fitted_sndr(x, SIGNAL),
                                               abs=1e-9)


@pytest.mark.parametrize("record,signal_bin", [
    (np.zeros(N), SIGNAL),
    (tone(SIGNAL), 0),
    (tone(SIGNAL), N),
    (np.append(tone(SIGNAL)[:-1], np.nan), SIGNAL),
    (tone(SIGNAL).reshape(8, 8), SIGNAL),
    (np.ones(3), 1),
    (tone(SIGNAL), 31.0),
])
def test_sndr_bad_input(record, signal_bin):
    with pytest.raises(ValueError):
        sndr_db(record, signal_bin)


def test_sndr_without_noise():
    with pytest.raises(ValueError, match="no noise"):
        sndr_db(np.tile([1.0, -1.0], N // 2), N // 2)


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [2, 3, 5, 10])
def test_thd_single_harmonic(order):
    x = tone(SIGNAL) + tone(order * SIGNAL, 0.01, 0.7)
    assert thd_db(x, SIGNAL) == pytest.approx(-40.0, abs=0.1)


def test_thd_sums_harmonics():
    x = tone(SIGNAL, 0.9) + tone(2 * SIGNAL, 0.009) + tone(3 * SIGNAL, 0.009)
    assert thd_db(x, SIGNAL) == pytest.approx(-40.0 + 10 * np.log10(2),
                                              abs=0.01)


def test_thd_excludes_other_spurs():
    # image at bin 1 and a spur at bin 11, neither a harmonic of bin 31
    x = (tone(SIGNAL) + tone(1, 0.01) + tone(11, 0.01)
         + tone(3 * SIGNAL, 0.001))
    assert thd_db(x, SIGNAL) == pytest.approx(-60.0, abs=0.1)


def test_thd_beyond_tenth_harmonic():
    x = tone(SIGNAL) + tone(3 * SIGNAL, 0.001) + tone(11 * SIGNAL, 0.01)
    assert thd_db(x, SIGNAL) == pytest.approx(-60.0, abs=0.1)


def test_thd_leaves_out_harmonics_on_dc_and_signal():
    # with the signal at bin 16 of 64, harmonic 4 folds onto DC and
    # harmonic 3 onto the signal, so only harmonic 2 (bin 32) counts
    x = tone(16) + nyquist(0.01) + 0.3
    assert thd_db(x, 16, harmonics=(2, 3, 4)) == pytest.approx(-40.0, abs=0.1)


def test_thd_every_harmonic_left_out():
    x = tone(16) + tone(5, 0.01)
    with pytest.raises(ValueError, match="every harmonic"):
        thd_db(x, 16, harmonics=(3, 4, 5))


@pytest.mark.parametrize("harmonics", [(), (1, 2), (2.5,)])
def test_thd_bad_harmonics(harmonics):
    with pytest.raises(ValueError):
        thd_db(tone(SIGNAL) + tone(2 * SIGNAL, 0.01), SIGNAL, harmonics)


# ----------------------------------------------------------------------------
# interleaving image
# ----------------------------------------------------------------------------

def test_image_tone():
    x = tone(SIGNAL) + tone(1, 10 ** (-50 / 20), 1.1) + tone(2, 0.01)
    assert image_dbc(x, SIGNAL, 1) == pytest.approx(-50.0, abs=0.01)


def test_image_from_gain_mismatch():
    # gains 1.01 and 0.99 on alternate samples put a -40 dBc image at
    # fs/2 - fin
    gain = 1 + 0.01 * (-1.0) ** SAMPLE
    x = gain * tone(SIGNAL, 0.8, 0.2)
    assert image_dbc(x, SIGNAL, N // 2 - SIGNAL) == pytest.approx(-40.0,
                                                                  abs=1e-6)


def test_image_aliased_bin():
    x = tone(SIGNAL) + tone(1, 0.001)
    assert image_dbc(x, SIGNAL, N - 1) == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("image_bin", [0, SIGNAL, N - SIGNAL, N])
def test_image_on_dc_or_signal(image_bin):
    with pytest.raises(ValueError):
        image_dbc(tone(SIGNAL) + tone(1, 0.01), SIGNAL, image_bin)


# ----------------------------------------------------------------------------
# channel offsets
# ----------------------------------------------------------------------------

def offset_record(first, offsets):
    chans = (SAMPLE + first) % 2
    codes = 127.5 + tone(SIGNAL, 100.0, 0.4) + np.where(chans == 0,
                                                        offsets[0], offsets[1])
    return codes, chans


@pytest.mark.parametrize("first", [0, 1])
def test_offsets_read_back(first):
    codes, chans = offset_record(first, (3.0, -2.0))
    offsets = channel_offsets(codes, chans)
    assert offsets[0] == pytest.approx(3.0, abs=1e-9)
    assert offsets[1] == pytest.approx(-2.0, abs=1e-9)


@pytest.mark.parametrize("first", [0, 1])
def test_offsets_swapped(first):
    codes, chans = offset_record(first, (-2.0, 3.0))
    offsets = channel_offsets(codes, chans)
    assert offsets == pytest.approx({0: -2.0, 1: 3.0}, abs=1e-9)


def test_offsets_of_integer_codes():
    codes = np.array([130, 125] * 8)
    chans = np.array([0, 1] * 8)
    assert channel_offsets(codes, chans) == {0: 2.5, 1: -2.5}


def test_remove_offsets_restores_sndr():
    codes, chans = offset_record(0, (3.0, -2.0))
    assert sndr_db(codes, SIGNAL) < 30.0
    cleaned = remove_channel_offsets(codes, chans)
    assert cleaned == pytest.approx(tone(SIGNAL, 100.0, 0.4), abs=1e-9)
    for channel in (0, 1):
        assert np.mean(cleaned[chans == channel]) == pytest.approx(0.0,
                                                                   abs=1e-9)


def test_remove_offsets_returns_float():
    cleaned = remove_channel_offsets(np.array([1, 2, 4, 7]), [0, 1, 0, 1])
    assert cleaned.dtype == float
    assert list(cleaned) == [-1.5, -2.5, 1.5, 2.5]


@pytest.mark.parametrize("codes,chans", [
    ([], []),
    ([1, 2, 3], [0, 1]),
    ([1, 2, np.nan], [0, 1, 0]),
    ([1, 2, 3], [0, 0.5, 1]),
])
def test_offsets_bad_input(codes, chans):
    with pytest.raises(ValueError):
        channel_offsets(codes, chans)
    with pytest.raises(ValueError):
        remove_channel_offsets(codes, chans)
