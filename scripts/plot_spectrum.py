#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_spectrum.py  spectrum plot of a 64-word record
# ----------------------------------------------------------------------------

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import spectrum

SIGNAL_BIN = 31


def read_codes(path):
    chans, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'chan code'")
            chans.append(int(fields[0]))
            codes.append(int(fields[1]))
    if len(codes) != 64:
        raise ValueError(f"{path}: {len(codes)} words, 64 expected")
    return codes, chans


def main(argv):
    if len(argv) != 3:
        raise ValueError("usage: plot_spectrum.py CODES PNG")
    codes, chans = read_codes(argv[1])
    record = spectrum.remove_channel_offsets(codes, chans)
    sndr = spectrum.sndr_db(record, SIGNAL_BIN)

    power = np.abs(np.fft.rfft(record)) ** 2
    power[1:-1] *= 2
    dbfs = 10 * np.log10(np.maximum(power / power[SIGNAL_BIN], 1e-12))

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    frequency = np.arange(power.size) * 80.0 / 64
    axes.stem(frequency, dbfs, basefmt=" ", bottom=-90)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-90, 5)
    axes.set_title(f"64-sample sine, 38.75 MHz, SNDR {sndr:.1f} dB")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(argv[2])), exist_ok=True)
    figure.savefig(argv[2])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        sys.exit(1)
