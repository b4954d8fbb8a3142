# ----------------------------------------------------------------------------
# sampler_post.py  sampler bench figures from its wrdata files
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sampler_nodes  # noqa: E402
import spectrum  # noqa: E402
import stress  # noqa: E402
import waves  # noqa: E402

# ============================================================================
# Record timing, as driven by benches/sampler.sp
# ============================================================================

FIRST_INSTANT = 10e-9
SAMPLE_PERIOD = 12.5e-9
READ_DELAY    = 12.5e-9
SETTLING      = 4
RECORD        = 64
SIGNAL_BIN    = 31
IMAGE_BIN     = 1
TICK          = 2.5e-9

# input and full scale, differential, in volts
INPUT_AMPLITUDE = 0.9
FULL_SCALE      = 2.0

# top plates held from the first decision to the half tick after the last
HELD_FROM = 2.0
HELD_TO   = 9.5
MIN_HELD  = 8

# ============================================================================
# Device terminals, named as the deck writes them
# ============================================================================

NETLIST = "build/netlist/sampler.spice"


def devices(root):
    """(name, drain, gate, source) of every MOS device of the sampler."""
    path = root / NETLIST
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    return sampler_nodes.devices(path.read_text())


def flat_name(name):
    """The extracted sampler's name of an inner node: v(xdut.x1.n) is v(xdut.x1_n)."""
    if not name.startswith("v(xdut.") or not name.endswith(")"):
        return name
    inner = name[len("v(xdut."):-1]
    return f"v(xdut.{inner.replace('.', '_')})"


def resolve(found, nodes):
    """Terminal names as written, schematic or extracted, whichever is there."""
    resolved = []
    for device in found:
        terminals = []
        for node in device[1:]:
            if isinstance(node, str) and node not in nodes and flat_name(node) in nodes:
                node = flat_name(node)
            terminals.append(node)
        resolved.append((device[0], *terminals))
    return resolved


# ============================================================================
# Figures
# ============================================================================

def record(top):
    """Differential top-plate voltage at one instant of each sample, A,B,A,B."""
    samples = np.arange(SETTLING, SETTLING + RECORD)
    instants = FIRST_INSTANT + samples * SAMPLE_PERIOD + READ_DELAY
    channel_a = waves.sample_at(top["time"], top["v(top_a_p)"] - top["v(top_a_n)"],
                                instants)
    channel_b = waves.sample_at(top["time"], top["v(top_b_p)"] - top["v(top_b_n)"],
                                instants)
    return np.where(samples % 2 == 0, channel_a, channel_b)


def gain(x):
    """Differential top-plate amplitude over the input amplitude."""
    x = np.asarray(x, dtype=float)
    amplitude = 2.0 * abs(np.fft.rfft(x)[SIGNAL_BIN]) / x.size
    if not amplitude > 0:
        raise ValueError("no signal at the top plates")
    return amplitude / INPUT_AMPLITUDE


def disturbance(top, lsb, differential=True):
    """Largest move of a channel's top plates while it converts, from t2.0
    to t9.5 of its frame against their value at t2.0, in LSB, as (lsb,
    name, sample). Differential by default, with the LSB of the
    difference; each side alone with differential=False."""
    if not lsb > 0:
        raise ValueError("LSB must be positive")
    time = np.asarray(top["time"], dtype=float)
    plates = {}
    for channel in ("a", "b"):
        p = np.asarray(top[f"v(top_{channel}_p)"], dtype=float)
        n = np.asarray(top[f"v(top_{channel}_n)"], dtype=float)
        if differential:
            plates[channel] = [(f"v(top_{channel}_p,top_{channel}_n)", p - n)]
        else:
            plates[channel] = [(f"v(top_{channel}_p)", p), (f"v(top_{channel}_n)", n)]

    worst = None
    held = {"a": 0, "b": 0}
    for sample in range(SETTLING, SETTLING + RECORD):
        start = FIRST_INSTANT + sample * SAMPLE_PERIOD + HELD_FROM * TICK
        end = FIRST_INSTANT + sample * SAMPLE_PERIOD + HELD_TO * TICK
        if end > time[-1]:
            break
        channel = "a" if sample % 2 == 0 else "b"
        held[channel] += 1
        inside = (time > start) & (time < end)
        for name, values in plates[channel]:
            ends = waves.sample_at(time, values, [start, end])
            moved = np.abs(np.append(values[inside], ends[1]) - ends[0])
            value = float(np.max(moved)) / lsb
            if worst is None or value > worst[0]:
                worst = (value, name, sample)
    if min(held.values()) < MIN_HELD:
        raise ValueError(f"only {min(held.values())} conversions of a channel "
                         f"fit the record, {MIN_HELD} needed")
    return worst


def main():
    root = Path.cwd()
    run = Path(os.environ.get("SIGNOFF_DIR", "."))

    top = waves.read_wrdata(run / "sampler_top.dat")
    for name in ("v(top_a_p)", "v(top_a_n)", "v(top_b_p)", "v(top_b_n)"):
        if name not in top:
            raise ValueError(f"sampler_top.dat: no column {name}")
    x = record(top)
    thd = spectrum.thd_db(x, SIGNAL_BIN)
    image = spectrum.image_dbc(x, SIGNAL_BIN, IMAGE_BIN)

    # Resets and shares of the other channel kick both sides alike through
    # the shared references, and the comparator rejects that, so the
    # figure is taken on the difference; each side alone is printed too.
    lsb = gain(x) * FULL_SCALE / 256
    moved, plate, sample = disturbance(top, lsb)
    side_moved, side_plate, side_sample = disturbance(top, lsb / 2, differential=False)

    nodes = waves.read_wrdata(run / "sampler_stress.dat")
    volts, device, pair = stress.max_stress(nodes, resolve(devices(root), nodes))

    print(f"largest stress: {device}, v{pair}")
    print(f"thd_db = {thd:.2f}")
    print(f"image_dbc = {image:.2f}")
    print(f"stress_v = {volts:.4f}")
    print(f"largest move of one side: {side_plate}, sample {side_sample}, "
          f"{side_moved:.3f} LSB")
    print(f"largest differential move: {plate}, sample {sample}, "
          f"LSB {lsb * 1e3:.3f} mV")
    print(f"top_disturb_lsb = {moved:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        sys.exit(1)
