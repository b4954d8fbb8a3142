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

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sampler_track
import waves

ROOT   = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "model"

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI_DIR = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI     = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

CHANNELS = ("a", "b")
BITS     = range(8)
EDGES    = range(1, 5)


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
    """Values of the named `name = number` lines; each name must be there once."""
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
# CDAC weights
# ============================================================================

def dac_weights(folder, printed):
    """Decrease of top_p - top_n as each bit goes from 0 to 1."""
    figures = {}
    for channel in CHANNELS:
        for bit in BITS:
            before = printed[f"dac_before_{channel}_{bit}_v"]
            after = printed[f"dac_after_{channel}_{bit}_v"]

            # bit 7 is stepped from 1 to 0, the others from 0 to 1
            weight = after - before if bit == 7 else before - after
            if not weight > 0:
                raise BlockRunError(f"bit {bit} of channel {channel} raises top_p - top_n")
            figures[f"dac_weight_{channel}_{bit}"] = weight
    return figures


# ============================================================================
# Sampler ladder, gain and aperture
# ============================================================================

def sampler_figures(folder, printed):
    """Ladder, gain, offset and aperture from the sampler's waveforms."""
    try:
        return sampler_track.extract(waves.read_wrdata(Path(folder) / "sampler_track.dat"))
    except (OSError, ValueError) as error:
        raise BlockRunError(str(error)) from None


# ============================================================================
# Comparator threshold, delay and regeneration
# ============================================================================

def regeneration_constant(delay_small, delay_large, overdrive_small, overdrive_large):
    """Regeneration time constant from the decision delays at two overdrives."""
    ratio = abs(overdrive_large) / abs(overdrive_small)
    if not ratio > 1:
        raise BlockRunError("the large overdrive does not exceed the small one")
    return (delay_small - delay_large) / math.log(ratio)


def comparator_figures(folder, printed):
    """Both thresholds, and the worst 2 mV delay and time constant of both channels."""
    figures = {}
    delays = []
    constants = []
    for channel in CHANNELS:
        low = printed[f"cmp_bracket_low_{channel}_v"]
        high = printed[f"cmp_bracket_high_{channel}_v"]
        if not low < high:
            raise BlockRunError(f"channel {channel} decided 0 above an input that it decided 1")
        threshold = (low + high) / 2
        figures[f"cmp_threshold_{channel}_v"] = threshold

        # edges 1 and 2 decide at +-2 mV about the threshold, 3 and 4 at +-0.2 mV
        for large, small, sign in ((1, 3, 1), (2, 4, -1)):
            overdrive_large = printed[f"cmp_input_{channel}_{large}_v"] - threshold
            overdrive_small = printed[f"cmp_input_{channel}_{small}_v"] - threshold
            delay_large = printed[f"cmp_delay_{channel}_{large}_s"]
            delay_small = printed[f"cmp_delay_{channel}_{small}_s"]
            if sign * overdrive_large <= 0 or sign * overdrive_small <= 0:
                raise BlockRunError(f"channel {channel} saw an overdrive of the wrong sign")
            if delay_large <= 0 or delay_small <= 0:
                raise BlockRunError(f"channel {channel} has a delay of zero or less")
            delays.append(delay_large)
            constants.append(regeneration_constant(
                delay_small, delay_large, overdrive_small, overdrive_large))

    figures["cmp_delay_s"] = max(delays)
    figures["cmp_regen_s"] = max(constants)
    return figures


# ============================================================================
# Comparator noise
# ============================================================================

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

    # log-log interpolation onto a grid fine enough for the sinc^2 lobes
    grid = np.geomspace(low, frequency[-1], NOISE_GRID)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weighted = power * np.sinc(grid * window) ** 2
    return math.sqrt(np.sum((weighted[1:] + weighted[:-1]) / 2 * np.diff(grid)))


def noise_figures(folder, printed):
    """Input-referred rms noise, an estimate from the deck's .noise spectrum."""
    path = Path(folder) / "noise_spectrum.txt"
    if not path.is_file():
        raise BlockRunError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockRunError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 2:
        raise BlockRunError(f"{path} must hold two columns, frequency and density")
    window = printed["cmp_noise_window_s"]
    try:
        rms = window_noise(table[:, 0], table[:, 1], window)
    except ValueError as error:
        raise BlockRunError(f"{path}: {error}") from None
    return {"cmp_noise_v": rms, "cmp_noise_window_s": window}


# ============================================================================
# Blocks and what their bodies print
# ============================================================================

@dataclass(frozen=True)
class Block:
    body: str
    printed: tuple
    figures: object


BLOCKS = {
    "sampler_track": Block(
        "sampler_track.sp",
        (),
        sampler_figures),
    "cdac_weights": Block(
        "cdac_weights.sp",
        tuple(f"dac_{when}_{channel}_{bit}_v"
              for channel in CHANNELS for bit in BITS for when in ("before", "after")),
        dac_weights),
    "comparator_model": Block(
        "comparator_model.sp",
        tuple(f"cmp_bracket_{end}_{channel}_v"
              for channel in CHANNELS for end in ("low", "high"))
        + tuple(f"cmp_{what}_{channel}_{edge}_{unit}"
                for channel in CHANNELS for edge in EDGES
                for what, unit in (("input", "v"), ("delay", "s"))),
        comparator_figures),
    "comparator_noise": Block(
        "comparator_noise.sp",
        ("cmp_noise_window_s",),
        noise_figures),
}

NOTES = {
    "comparator_noise": "cmp_noise_v is an estimate from .noise, differential at the top plates",
}


# ============================================================================
# One block run
# ============================================================================

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def write_inputs(folder, name, header, netlist):
    body = BODIES / BLOCKS[name].body
    stdcells = pdk_root() / STDCELLS
    for path in (Path(header), Path(netlist), body, stdcells):
        if not path.is_file():
            raise BlockRunError(f"{path} does not exist")

    corner = os.environ.get("SIGNOFF_CORNER", "a corner not named")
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
    init += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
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
        printed = parse_figures(log, BLOCKS[name].printed)
        figures = BLOCKS[name].figures(folder, printed)
    except BlockRunError as error:
        raise BlockRunError(f"{name}: {error} (see {folder}/run.log)") from None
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
            if name in NOTES:
                print(f"# {NOTES[name]}")
            print(f"# {name} took {cpu:.1f} s of CPU")
    except BlockRunError as error:
        print(f"block run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
