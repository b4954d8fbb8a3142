# ----------------------------------------------------------------------------
# load_controls.py  netlist copy with a load on every control net
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def subcircuits(lines):
    """(start, end) line indices of each .subckt ... .ends block."""
    blocks = []
    start = None
    for index, line in enumerate(lines):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if start is not None:
                raise ValueError(f"line {index + 1}: .subckt inside a subcircuit")
            start = index
        elif word == ".ends":
            if start is None:
                raise ValueError(f"line {index + 1}: .ends without .subckt")
            blocks.append((start, index))
            start = None
    if start is not None:
        raise ValueError("a .subckt has no .ends")
    return blocks


def control_nets(ports, devices):
    """Outputs of static CMOS gates: nets with a PMOS path to vdda and an
    NMOS path to vss, each direct or through series stack nodes, that
    drive a gate."""
    gates = set()
    terminals = {}
    for kind, drain, gate, source in devices:
        gates.add(gate)
        for net in (drain, source):
            terminals[net] = terminals.get(net, 0) + 1

    # a stack node joins exactly two channels of one kind and nothing else
    def pulled(kind, rail):
        reached = {rail}
        for _ in range(len(devices)):
            grown = set(reached)
            for other, drain, gate, source in devices:
                if other != kind:
                    continue
                for near, far in ((source, drain), (drain, source)):
                    if near in reached and (near == rail or terminals.get(near) == 2):
                        grown.add(far)
            if grown == reached:
                break
            reached = grown
        return reached - {rail}

    nets = (pulled("p", "vdda") & pulled("n", "vss") & gates) - set(ports)
    return sorted(nets)


def load(text, farads):
    lines = text.splitlines()
    out = list(lines)
    added = {}
    for start, end in reversed(subcircuits(lines)):
        head = lines[start].split()
        name, ports = head[1], head[2:]
        devices = []
        for line in lines[start + 1:end]:
            fields = line.split()
            if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in MOS:
                devices.append((MOS[fields[5]], fields[1], fields[2], fields[3]))
        nets = control_nets(ports, devices)
        added[name] = nets
        loads = [f"Cload_{net} {net} vss {farads}" for net in nets]
        out[end:end] = loads
    return "\n".join(out) + "\n", added


def main(argv):
    if len(argv) != 4:
        print("usage: load_controls.py NETLIST FARADS OUT", file=sys.stderr)
        return 2
    source, farads, target = Path(argv[1]), argv[2], Path(argv[3])
    if not re.fullmatch(r"[0-9.]+[fp]", farads):
        print(f"load_controls: {farads}: give a value such as 100f", file=sys.stderr)
        return 2
    try:
        text, added = load(source.read_text(), farads)
    except (OSError, ValueError) as error:
        print(f"load_controls: {error}", file=sys.stderr)
        return 1
    if not any(added.values()):
        print(f"load_controls: {source}: no control net found", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    for name, nets in added.items():
        print(f"{name}: {len(nets)} control nets loaded with {farads}: {' '.join(nets)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
