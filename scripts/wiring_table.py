# ----------------------------------------------------------------------------
# wiring_table.py  control nets of the drawn sampler: wire, driver, edge
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import load_controls  # noqa: E402
import waves  # noqa: E402

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text):
    """A SPICE capacitance such as 2.5f, 1.3e-15 or 0.02p, in farads."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]?)[fF]?", text)
    if not match or match.group(2).lower() not in UNITS:
        raise ValueError(f"capacitance {text!r} not understood")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def wiring(text):
    """Total extracted capacitance on each net of a flat netlist, coupling
    capacitors counted on both of their nets."""
    total = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "Cc":
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor with {len(fields)} fields")
        value = farads(fields[3])
        for net in fields[1:3]:
            total[net] = total.get(net, 0.0) + value
    if not total:
        raise ValueError("no capacitor in the extracted netlist")
    return total


def cells(text):
    """Devices and ports of every subcircuit, and the sampler's instances."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found = {}
    for start, end in load_controls.subcircuits(lines):
        head = lines[start].split()
        devices = []
        for line in lines[start + 1:end]:
            fields = line.split()
            if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in load_controls.MOS:
                width = re.search(r"\bw=([0-9.]+)u", line)
                if not width:
                    raise ValueError(f"{fields[0]}: no width in um")
                devices.append((load_controls.MOS[fields[5]], fields[1], fields[2],
                                fields[3], float(width.group(1))))
        found[head[1]] = (head[2:], devices, lines[start + 1:end])
    if "sampler" not in found:
        raise ValueError("no subcircuit sampler")
    instances = {}
    for line in found["sampler"][2]:
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            instances[fields[0].lower()] = fields[-1]
    return found, instances


def edges(time, values, low, high):
    """Slowest 10 to 90% rise and fall of a rail-to-rail net, in seconds,
    None for a direction that the net never completes (a static net)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    swing = high - low
    if not swing > 0:
        raise ValueError("supply levels out of order")
    lower, upper = low + 0.1 * swing, low + 0.9 * swing

    def crossings(level, rising):
        above = values > level
        steps = np.flatnonzero(above[1:] != above[:-1])
        out = []
        for index in steps:
            if above[index + 1] != rising:
                continue
            fraction = (level - values[index]) / (values[index + 1] - values[index])
            out.append(time[index] + fraction * (time[index + 1] - time[index]))
        return np.array(out)

    worst = {}
    for name, rising, first, second in (("rise", True, lower, upper),
                                        ("fall", False, upper, lower)):
        starts, ends = crossings(first, rising), crossings(second, rising)
        spans = []
        for start in starts:
            later = ends[ends > start]
            if later.size:
                spans.append(later[0] - start)
        worst[name] = float(max(spans)) if spans else None
    return worst["rise"], worst["fall"]


def table(extracted, schematic, stress):
    found, instances = cells(schematic)
    wire = wiring(extracted)
    nodes = waves.read_wrdata(stress)
    if "v(vdda)" not in nodes:
        raise ValueError(f"{stress}: no v(vdda)")
    vdd = float(np.mean(nodes["v(vdda)"]))

    rows = []
    for instance, cell in sorted(instances.items()):
        if cell not in found:
            raise ValueError(f"no subcircuit {cell}")
        ports, devices, _ = found[cell]
        controls = load_controls.control_nets(
            ports, [(kind, d, g, s) for kind, d, g, s, _ in devices])
        for net in controls:
            flat = f"{instance}_{net}"
            if flat not in wire:
                raise ValueError(f"net {flat} not in the extracted netlist")
            probe = f"v(xdut.{flat})"
            if probe not in nodes:
                raise ValueError(f"{stress}: no {probe}")
            up = sum(w for kind, d, g, s, w in devices if kind == "p" and net in (d, s))
            down = sum(w for kind, d, g, s, w in devices if kind == "n" and net in (d, s))
            gates = sum(w for kind, d, g, s, w in devices if g == net)
            rise, fall = edges(nodes["time"], nodes[probe], 0.0, vdd)
            rows.append((f"{cell}.{net}", up, down, gates, wire[flat], rise, fall))
    return rows


def main(argv):
    if len(argv) != 4:
        print("usage: wiring_table.py EXTRACTED SCHEMATIC STRESS_DAT", file=sys.stderr)
        return 2
    try:
        rows = table(Path(argv[1]).read_text(), Path(argv[2]).read_text(), argv[3])
    except (OSError, ValueError) as error:
        print(f"wiring_table: {error}", file=sys.stderr)
        return 1
    print("| net | driver W, PMOS / NMOS (um) | gate W driven (um) | wiring (fF) "
          "| slowest rise / fall, 10 to 90% (ps) |")
    print("|---|---|---|---|---|")
    for net, up, down, gates, wire, rise, fall in rows:
        times = " / ".join("static" if t is None else f"{t * 1e12:.0f}" for t in (rise, fall))
        print(f"| {net} | {up:g} / {down:g} | {gates:g} | {wire * 1e15:.1f} | {times} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
