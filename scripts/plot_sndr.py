#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_sndr.py  SNDR at each corner and seed from a sign-off run
# ----------------------------------------------------------------------------

import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("typ", "slow", "cold", "fast")


def read_sndr(path):
    """{corner: [nominal, seed 1, seed 2, ...]} from signoff's values.csv."""
    runs = {corner: {} for corner in CORNERS}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") not in ("sndr_typ", "sndr_corners"):
                continue
            where = row["where"].split()
            if not where or where[0] not in runs:
                raise ValueError(f"{path}: unknown corner in {row['where']!r}")
            seed = int(where[2]) if len(where) == 3 and where[1] == "sample" else 0
            runs[where[0]][seed] = float(row["value"])
    if not any(runs.values()):
        raise ValueError(f"{path}: no SNDR rows")
    return {corner: [runs[corner][seed] for seed in sorted(runs[corner])]
            for corner in CORNERS if runs[corner]}


def main(argv):
    if len(argv) != 3:
        raise ValueError("usage: plot_sndr.py VALUES.csv PNG")
    runs = read_sndr(argv[1])

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for index, (corner, values) in enumerate(runs.items()):
        axes.plot([index] * len(values), values, "o", color="tab:blue")
    axes.axhline(44, color="tab:red", linestyle="--", linewidth=1, label="44 dB at typ")
    axes.axhline(40, color="tab:orange", linestyle="--", linewidth=1, label="40 dB at every corner")
    axes.set_xticks(range(len(runs)), list(runs))
    axes.set_ylim(38, 52)
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("64-sample sine, 38.75 MHz, -1 dBFS (transistors)", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_sndr: {error}", file=sys.stderr)
        sys.exit(1)
