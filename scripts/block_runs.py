# ----------------------------------------------------------------------------
# block_runs.py  block decks behind the real-number model
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "model"

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI_DIR = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI     = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ============================================================================
# Blocks and the figures that each body prints
# ============================================================================


@dataclass(frozen=True)
class Block:
    body: str
    figures: tuple
    post: object = None


CHANNELS = ("a", "b")

BLOCKS = {
    "cdac_weights": Block(
        "cdac_weights.sp",
        tuple(f"dac_weight_{c}_{k}" for c in CHANNELS for k in range(8))),
    "comparator_model": Block(
        "comparator_model.sp",
        tuple(f"cmp_threshold_{c}_v" for c in CHANNELS)
        + ("cmp_delay_s", "cmp_regen_s")),
    "comparator_noise": Block(
        "comparator_noise.sp",
        ("cmp_noise_window_s",),
        post=lambda folder, figures: noise_figures(folder, figures)),
}


class BlockRunError(RuntimeError):
    pass


# ============================================================================
# Output parsing
# ============================================================================

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")

# A failed measure, an aborted analysis or a deck's own failure count all
# leave one of these in the log, whatever the exit status.
ERROR_LINE = re.compile(
    r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted"
    r"|measurement failed|\bfailed!",
    re.IGNORECASE)


def parse_figures(text, names):
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            values.setdefault(match.group(1), []).append(match.group(2))

    figures = {}
    for name in names:
        if name not in values:
            raise BlockRunError(f"{name} is missing")
        numbers = set()
        for text_value in values[name]:
            try:
                number = float(text_value)
            except ValueError:
                raise BlockRunError(f"{name} = {text_value} is not a number") from None
            if not math.isfinite(number):
                raise BlockRunError(f"{name} = {text_value} is not finite")
            numbers.add(number)
        if len(numbers) > 1:
            raise BlockRunError(f"{name} is printed with {len(numbers)} different values")
        figures[name] = numbers.pop()
    return figures


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


# ============================================================================
# Figure arithmetic shared with the decks
# ============================================================================

def regeneration_constant(delay_small, delay_large, overdrive_small, overdrive_large):
    """Regeneration time constant from the decision delays at two overdrives."""
    ratio = abs(overdrive_large) / abs(overdrive_small)
    if not ratio > 1:
        raise ValueError("the large overdrive must exceed the small one")
    return (delay_small - delay_large) / math.log(ratio)


NOISE_LOW_HZ = 1e6
NOISE_GRID   = 20000


def window_noise(frequency, density, window, low=NOISE_LOW_HZ):
    """RMS of a noise density (V/sqrt(Hz)) seen through a window-long integration."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 10:
        raise ValueError("the spectrum needs at least ten points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the spectrum's frequencies must rise from above zero")
    if np.any(density <= 0):
        raise ValueError("the spectrum holds a density of zero or less")
    if not window > 0:
        raise ValueError("the integration window must be positive")
    if low < frequency[0] or low >= frequency[-1]:
        raise ValueError("the lower bound lies outside the spectrum")

    # log-log interpolation onto a fine grid, fine enough for the sinc^2 lobes
    grid = np.geomspace(low, frequency[-1], NOISE_GRID)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weighted = power * np.sinc(grid * window) ** 2
    return math.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(grid)))


def noise_figures(folder, figures):
    path = Path(folder) / "noise_spectrum.txt"
    if not path.is_file():
        raise BlockRunError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockRunError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 2:
        raise BlockRunError(f"{path} must hold two columns, frequency and density")
    try:
        rms = window_noise(table[:, 0], table[:, 1], figures["cmp_noise_window_s"])
    except ValueError as error:
        raise BlockRunError(f"{path}: {error}") from None
    return {"cmp_noise_v": rms}


# ============================================================================
# One block run
# ============================================================================

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def write_inputs(folder, name, header, netlist):
    block = BLOCKS[name]
    body = BODIES / block.body
    stdcells = pdk_root() / STDCELLS
    for path in (Path(header), Path(netlist), body, stdcells):
        if not path.is_file():
            raise BlockRunError(f"{path} does not exist")

    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    deck = [
        f"* {name} block run at {corner}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {stdcells}",
        f".include {body}",
        ".end",
    ]
    (folder / f"{name}.cir").write_text("\n".join(deck) + "\n")

    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {pdk_root() / OSDI_DIR / model}" for model in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def run_block(name, run_dir, header, netlist):
    """Run one block deck in its own folder; return its figures and CPU seconds."""
    if name not in BLOCKS:
        raise BlockRunError(f"unknown block {name}")
    folder = Path(run_dir) / name
    folder.mkdir(parents=True, exist_ok=True)
    write_inputs(folder, name, header, netlist)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
    errors = error_lines(log)
    if errors:
        raise BlockRunError(f"{name}: {errors[0]} (see {folder}/run.log)")
    try:
        figures = parse_figures(log, BLOCKS[name].figures)
    except BlockRunError as error:
        raise BlockRunError(f"{name}: {error} (see {folder}/run.log)") from None
    if BLOCKS[name].post:
        figures.update(BLOCKS[name].post(folder, figures))
    return figures, cpu


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run block decks and print their figures.")
    parser.add_argument("blocks", nargs="+", choices=sorted(BLOCKS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    args = parser.parse_args(argv)
    for option in ("dir", "header", "netlist"):
        if not getattr(args, option):
            parser.error(f"--{option} is not given and its SIGNOFF_ variable is not set")

    try:
        for name in args.blocks:
            figures, cpu = run_block(name, args.dir, args.header, args.netlist)
            for figure, value in figures.items():
                print(f"{figure} = {value:.6e}")
            if name == "comparator_noise":
                print("# cmp_noise_v is an estimate from .noise, differential at the top plates")
            print(f"# {name} took {cpu:.1f} s of CPU")
    except BlockRunError as error:
        print(f"block run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
