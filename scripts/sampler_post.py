# ----------------------------------------------------------------------------
# sampler_post.py  sampler bench figures from its wrdata files
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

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

# ============================================================================
# Device terminals, named as the deck writes them
# ============================================================================

NETLISTS = {
    "master_switch": ("build/netlist/master_switch.spice", "xdut.xmaster"),
    "slave_pair":    ("build/netlist/slave_pair.spice",    "xdut.xslaves"),
}

# ports of each cell as nets of the bench; vss is ground
PORTS = {
    "master_switch": {
        "inp": "inp", "inn": "inn", "clks": "clks", "pd_ana": "pd_ana",
        "mp": "xdut.mp", "mn": "xdut.mn", "vdda": "vdda", "vss": 0.0,
    },
    "slave_pair": {
        "mp": "xdut.mp", "mn": "xdut.mn", "slave_a": "slave_a",
        "slave_b": "slave_b", "share_a": "share_a", "share_b": "share_b",
        "pd_ana": "pd_ana", "top_a_p": "top_a_p", "top_a_n": "top_a_n",
        "top_b_p": "top_b_p", "top_b_n": "top_b_n", "vdda": "vdda", "vss": 0.0,
    },
}

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def devices(root):
    """(name, drain, gate, source) of every MOS device of both cells."""
    found = []
    for cell, (netlist, prefix) in NETLISTS.items():
        path = root / netlist
        if not path.is_file():
            raise ValueError(f"{path}: no such netlist")
        ports = PORTS[cell]
        in_cell = False
        count = 0
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                if fields[1] != cell:
                    raise ValueError(f"{path}: subcircuit {fields[1]}, not {cell}")
                missing = set(fields[2:]) ^ set(ports)
                if missing:
                    raise ValueError(f"{path}: ports differ from the bench map: "
                                     f"{sorted(missing)}")
                in_cell = True
                continue
            if not in_cell or not fields[0].upper().startswith("X"):
                continue
            if len(fields) > 5 and fields[5] in MOS_MODELS:
                nodes = []
                for node in fields[1:4]:
                    net = ports.get(node, f"{prefix}.{node}")
                    nodes.append(net if isinstance(net, float) else f"v({net})")
                found.append((f"{prefix}.{fields[0].lower()}", *nodes))
                count += 1
        if not in_cell or count == 0:
            raise ValueError(f"{path}: no devices of {cell}")
    return found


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

    nodes = waves.read_wrdata(run / "sampler_stress.dat")
    volts, device, pair = stress.max_stress(nodes, resolve(devices(root), nodes))

    print(f"largest stress: {device}, v{pair}")
    print(f"thd_db = {thd:.2f}")
    print(f"image_dbc = {image:.2f}")
    print(f"stress_v = {volts:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        sys.exit(1)
