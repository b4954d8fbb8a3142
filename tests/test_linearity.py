# ----------------------------------------------------------------------------
# test_linearity.py  sine-histogram DNL and INL
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import linearity


def quantise(levels, samples=200_000, amplitude=120.0, centre=128.0):
    """Codes of a sine against the given transition levels (in LSB)."""
    phase = np.linspace(0, 2 * np.pi, samples, endpoint=False) + 0.1234
    x = centre + amplitude * np.sin(phase)
    return np.searchsorted(levels, x, side="right")


def ideal_levels():
    return np.arange(1, 256, dtype=float)


def test_ideal_quantiser_has_flat_dnl_and_inl():
    first, dnl, inl = linearity.dnl_inl(quantise(ideal_levels()))
    assert first == 9
    assert np.max(np.abs(dnl)) < 0.02
    assert np.max(np.abs(inl)) < 0.02


def test_one_wide_code_is_found_with_its_sign():
    levels = ideal_levels()
    levels[100:] += 1.0          # code 100 is two LSB wide
    first, dnl, inl = linearity.dnl_inl(quantise(levels))
    code = 100 - first
    assert dnl[code] == pytest.approx(1.0, abs=0.05)
    assert np.argmax(dnl) == code
    assert np.all(np.abs(np.delete(dnl, code)) < 0.05)
    # end-point fit: the extra LSB is spread over every code in the range
    assert inl[code] == pytest.approx(1.0 - (code + 1) / dnl.size, abs=0.05)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)


def test_one_narrow_code_reads_negative():
    levels = ideal_levels()
    levels[120:] -= 0.5          # code 120 is half an LSB wide
    first, dnl, _ = linearity.dnl_inl(quantise(levels))
    assert dnl[120 - first] == pytest.approx(-0.5, abs=0.05)
    assert np.argmin(dnl) == 120 - first


def test_missing_code_reads_minus_one():
    levels = ideal_levels()
    levels[99] = levels[100]     # code 100 never appears
    first, dnl, _ = linearity.dnl_inl(quantise(levels))
    assert dnl[100 - first] == pytest.approx(-1.0, abs=1e-9)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        linearity.dnl_inl(np.full(4096, 12.5))
    with pytest.raises(ValueError):
        linearity.dnl_inl(np.array([300] * 4096))
    with pytest.raises(ValueError):
        linearity.dnl_inl(np.arange(10))
