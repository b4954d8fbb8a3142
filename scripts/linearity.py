# ----------------------------------------------------------------------------
# linearity.py  DNL and INL from a sine histogram
# ----------------------------------------------------------------------------

import numpy as np

CODES = 256


def transition_levels(codes, codes_total=CODES):
    """Transition levels T[k] between code k-1 and k, in units of the amplitude.

    A sine of amplitude A spends a fraction arccos(-x/A)/pi of its period
    below x, so the cumulative histogram H[k] (samples below code k) of N
    samples places the transition at -cos(pi H[k] / N).
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 4 * codes_total:
        raise ValueError(f"a histogram needs at least {4 * codes_total} codes")
    if codes.dtype.kind not in "iu":
        raise ValueError("codes must be integers")
    if codes.min() < 0 or codes.max() >= codes_total:
        raise ValueError("a code lies outside the converter's range")
    counts = np.bincount(codes, minlength=codes_total)
    cumulative = np.cumsum(counts)[:-1]
    return -np.cos(np.pi * cumulative / codes.size), counts


def dnl_inl(codes, codes_total=CODES):
    """DNL and INL in LSB of the codes inside the sine's range.

    The end codes that hold the sine's peaks are left out, and so is every
    code outside them. A missing code reads -1. INL is taken at the upper transition of each code
    against the line through the end transitions. Returns (first code,
    dnl, inl).
    """
    levels, counts = transition_levels(codes, codes_total)
    hit = np.flatnonzero(counts)
    if hit.size < 8:
        raise ValueError("the sine reaches fewer than eight codes")
    first, last = hit[0] + 1, hit[-1] - 1

    # widths of codes first..last, from transitions first..last+1
    widths = np.diff(levels[first - 1:last + 1])
    lsb = np.mean(widths)
    dnl = widths / lsb - 1.0
    inl = np.cumsum(dnl)
    return int(first), dnl, inl
