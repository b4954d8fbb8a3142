# ----------------------------------------------------------------------------
# spectrum.py    SNDR, THD and interleaving image of coherent records
# ----------------------------------------------------------------------------

import numbers

import numpy as np

MID_SCALE = 127.5


# ----------------------------------------------------------------------------
# input checks
# ----------------------------------------------------------------------------

def _record(x):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 4:
        raise ValueError("record must be 1-D with four or more samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a non-finite value")
    return x


def _integer(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{what} must be an integer, not {value!r}")
    return int(value)


def _channels(codes, chans):
    codes = np.asarray(codes, dtype=float)
    chans = np.asarray(chans)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty 1-D sequence")
    if chans.shape != codes.shape:
        raise ValueError("codes and chans differ in length")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes hold a non-finite value")
    if chans.dtype.kind not in "iub":
        chans = chans.astype(float)
        if np.any(chans != np.round(chans)):
            raise ValueError("chans must be integers")
    return codes, chans.astype(int)


# ----------------------------------------------------------------------------
# channel offsets
# ----------------------------------------------------------------------------

def channel_offsets(codes, chans):
    """Mean code of each channel less mid scale, in LSB."""
    codes, chans = _channels(codes, chans)
    return {int(channel): float(np.mean(codes[chans == channel]) - MID_SCALE)
            for channel in np.unique(chans)}


def remove_channel_offsets(codes, chans):
    """Codes with the own mean of each channel subtracted."""
    codes, chans = _channels(codes, chans)
    result = codes.copy()
    for channel in np.unique(chans):
        mask = chans == channel
        result[mask] -= np.mean(codes[mask])
    return result


# ----------------------------------------------------------------------------
# bins and powers
# ----------------------------------------------------------------------------

def aliased_bin(frequency_bin, n):
    """Fold any bin of an n-point record into 0..n/2."""
    frequency_bin = _integer(frequency_bin, "bin")
    n = _integer(n, "record length")
    if n < 1:
        raise ValueError(f"record length must be positive, not {n}")
    folded = frequency_bin % n
    return n - folded if folded > n // 2 else folded


def _bin_powers(x):
    """One-sided power of each bin 0..N/2, mirror bins included."""
    power = np.abs(np.fft.fft(x)) ** 2
    n = x.size
    half = power[: n // 2 + 1].copy()
    half[1 : (n + 1) // 2] += power[n - 1 : n // 2 : -1]
    return half


def _signal(x, signal_bin):
    x = _record(x)
    folded = aliased_bin(signal_bin, x.size)
    if folded == 0:
        raise ValueError(f"signal bin {signal_bin} aliases onto DC")
    powers = _bin_powers(x)
    if powers[folded] == 0:
        raise ValueError(f"no power at signal bin {signal_bin}")
    return x, folded, powers


def _ratio_db(power, reference, what):
    if power <= 0:
        raise ValueError(f"no {what} power, ratio undefined")
    return float(10 * np.log10(power / reference))


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def sndr_db(x, signal_bin):
    """Signal against every other bin but DC, coherent and unwindowed."""
    x, folded, powers = _signal(x, signal_bin)
    noise = np.sum(powers[1:]) - powers[folded]
    return -_ratio_db(noise, powers[folded], "noise and distortion")


def thd_db(x, signal_bin, harmonics=range(2, 11)):
    """Harmonic power at the aliased bins relative to the signal, in dBc.

    A harmonic that folds onto DC or onto the signal bin cannot be told
    apart from them and is left out. Harmonics that fold onto one bin count
    that bin once.
    """
    x, folded, powers = _signal(x, signal_bin)
    bins = set()
    for order in harmonics:
        order = _integer(order, "harmonic order")
        if order < 2:
            raise ValueError(f"harmonic order must be 2 or more, not {order}")
        harmonic = aliased_bin(order * folded, x.size)
        if harmonic not in (0, folded):
            bins.add(harmonic)
    if not bins:
        raise ValueError("every harmonic aliases onto DC or the signal bin")
    distortion = np.sum(powers[sorted(bins)])
    return _ratio_db(distortion, powers[folded], "harmonic")


def image_dbc(x, signal_bin, image_bin):
    """Power at image_bin relative to the signal, in dBc."""
    x, folded, powers = _signal(x, signal_bin)
    image = aliased_bin(image_bin, x.size)
    if image in (0, folded):
        raise ValueError(f"image bin {image_bin} aliases onto DC or the "
                         "signal bin")
    return _ratio_db(powers[image], powers[folded], "image")
