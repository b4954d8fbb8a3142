# ----------------------------------------------------------------------------
# capture.py    output words from the converter's digital waveforms
# ----------------------------------------------------------------------------

import numpy as np

from waves import sample_at

CODE_BITS = tuple(f"v(code{bit})" for bit in range(7, -1, -1))


# ----------------------------------------------------------------------------
# strobe edges
# ----------------------------------------------------------------------------

def _crossings(time, values, threshold, rising):
    """Interpolated instants at which values cross threshold."""
    high = values > threshold
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    before, after = values[index], values[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


# ----------------------------------------------------------------------------
# words
# ----------------------------------------------------------------------------

def capture_words(waves, valid="v(valid)", chan="v(chan)", bits=CODE_BITS,
                  threshold=None):
    """List of (edge time, chan, code), one per falling edge of valid."""
    bits = tuple(bits)
    if not bits:
        raise ValueError("no code bits named")
    for name in ("time", valid, chan, *bits):
        if name not in waves:
            raise ValueError(f"column {name!r} is missing")

    time = np.asarray(waves["time"], dtype=float)
    strobe = np.asarray(waves[valid], dtype=float)
    if strobe.shape != time.shape or time.size < 2:
        raise ValueError(f"column {valid!r} does not match the time column")
    if threshold is None:
        threshold = 0.5 * float(np.max(strobe))
    if not np.isfinite(threshold) or threshold <= 0:
        raise ValueError(f"no valid strobe in {valid!r} (threshold "
                         f"{threshold:.3g} V)")

    # strobes
    falls = _crossings(time, strobe, threshold, rising=False)
    if falls.size == 0:
        raise ValueError(f"no valid strobe in {valid!r}")
    rises = _crossings(time, strobe, threshold, rising=True)

    # Read the bits at the middle of each strobe rather than on the falling
    # edge itself, because the next word may leave the sequencer on the very
    # clock edge that ends the strobe. A strobe open at the record start
    # begins at the first time point.
    starts = np.empty_like(falls)
    for index, fall in enumerate(falls):
        earlier = rises[rises < fall]
        starts[index] = earlier[-1] if earlier.size else time[0]
    instants = 0.5 * (starts + falls)

    # levels
    low_limit, high_limit = 0.4 * threshold, 1.6 * threshold
    levels = {}
    for name in (chan, *bits):
        level = sample_at(time, waves[name], instants)
        undecided = (level > low_limit) & (level < high_limit)
        if np.any(undecided):
            first = int(np.flatnonzero(undecided)[0])
            raise ValueError(f"{name} undecided ({level[first]:.3g} V) in the "
                             f"strobe ending at {falls[first]:.6g} s")
        levels[name] = level > threshold

    words = []
    for index, fall in enumerate(falls):
        code = 0
        for name in bits:
            code = 2 * code + int(levels[name][index])
        words.append((float(fall), int(levels[chan][index]), code))
    return words
