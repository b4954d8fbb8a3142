#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_wake_post.py  wake error of adc_wake
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import waves

CODE_BITS    = tuple(f"v(code{bit})" for bit in range(7, -1, -1))
WORD_LATENCY = 26.25e-9     # mid of the tick in which a word is on code
WAKE_INSTANT = 4


def falling_edges(time, values, threshold):
    above = values > threshold
    edges = np.nonzero(above[:-1] & ~above[1:])[0]
    return [np.interp(threshold, [values[i + 1], values[i]], [time[i + 1], time[i]])
            for i in edges]


def level(record, name, instant, threshold):
    value = float(waves.sample_at(record["time"], record[name], [instant])[0])
    if abs(value - threshold) < 0.6 * threshold:
        raise ValueError(f"{name} undecided ({value:.3f} V) at {instant * 1e9:.3f} ns")
    return int(value > threshold)


def code_at(record, instant, threshold):
    code = 0
    for name in CODE_BITS:
        code = 2 * code + level(record, name, instant, threshold)
    return code


def wake_word(record, release, seq_delay):
    """Code, valid and instant time of the fourth clks fall after release."""
    threshold = 0.5 * float(np.max(record["v(clks)"]))
    instants = [t for t in falling_edges(record["time"], record["v(clks)"], threshold)
                if t > release]
    if len(instants) < WAKE_INSTANT:
        raise ValueError(f"only {len(instants)} clks falls after the release")
    instant = instants[WAKE_INSTANT - 1]
    strobe = instant + WORD_LATENCY + seq_delay
    return (code_at(record, strobe, threshold),
            level(record, "v(valid)", strobe, threshold), instant)


def first_valid_instant(record, release, seq_delay, count=8):
    """Which clks fall after release gives the first valid word."""
    threshold = 0.5 * float(np.max(record["v(clks)"]))
    instants = [t for t in falling_edges(record["time"], record["v(clks)"], threshold)
                if t > release][:count]
    for number, instant in enumerate(instants, start=1):
        if level(record, "v(valid)", instant + WORD_LATENCY + seq_delay, threshold):
            return number
    raise ValueError(f"no valid word from the first {count} instants after release")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise ValueError("no run folder: give one or set SIGNOFF_DIR")
    seq_delay = float(os.environ.get("SEQ_DELAY", "0.25e-9"))

    woken = waves.read_wrdata(os.path.join(folder, "wake_pd.dat"))
    reference = waves.read_wrdata(os.path.join(folder, "wake_ref.dat"))

    pd_threshold = 0.5 * float(np.max(woken["v(pd_src)"]))
    releases = falling_edges(woken["time"], woken["v(pd_src)"], pd_threshold)
    if len(releases) != 1:
        raise ValueError(f"{len(releases)} power-down releases, one expected")
    release = releases[0]

    code, valid, _ = wake_word(woken, release, seq_delay)
    reference_code, reference_valid, _ = wake_word(reference, release, seq_delay)
    if not reference_valid:
        raise ValueError("the reference run has no valid word at that instant")

    print(f"wake_code = {code}")
    print(f"reference_code = {reference_code}")
    print(f"wake_valid = {valid}")
    print(f"first_valid_instant = {first_valid_instant(woken, release, seq_delay)}")
    print(f"error_lsb = {abs(code - reference_code)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"adc_wake_post: {error}", file=sys.stderr)
        sys.exit(1)
