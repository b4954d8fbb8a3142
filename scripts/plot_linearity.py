#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_linearity.py  DNL and INL of the model's 4096-word record
# ----------------------------------------------------------------------------

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import linearity


def read_codes(path):
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'chan code'")
            codes.append(int(fields[1]))
    return np.array(codes)


def main(argv):
    if len(argv) != 3:
        raise ValueError("usage: plot_linearity.py CODES PNG")
    first, dnl, inl = linearity.dnl_inl(read_codes(argv[1]))
    codes = np.arange(first, first + dnl.size)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.step(codes, dnl, where="mid", linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title("4096-word sine histogram, 39.82 MHz, -1 dBFS (model, typ)", fontsize=9)
    lower.step(codes, inl, where="mid", linewidth=0.8, color="tab:green")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.set_ylim(-1, 1)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"plot_linearity: {error}", file=sys.stderr)
        sys.exit(1)
