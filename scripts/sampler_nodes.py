# ----------------------------------------------------------------------------
# sampler_nodes.py  device terminals of the sampler, as the bench names them
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# the bench's instance of the sampler, and its ground
TOP = "xdut"
GROUND = "vss"


def subcircuits(text):
    """Ports and body lines of every subcircuit, continuation lines joined."""
    found = {}
    name = None
    for number, line in enumerate(re.sub(r"\n\+", " ", text).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if name is not None:
                raise ValueError(f"line {number}: .subckt inside {name}")
            name = fields[1]
            found[name] = (fields[2:], [])
        elif word == ".ends":
            if name is None:
                raise ValueError(f"line {number}: .ends without .subckt")
            name = None
        elif name is not None:
            found[name][1].append(fields)
    if name is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    return found


def bench_net(net, ports, inside):
    """The bench's name of a net of the sampler level."""
    if net == GROUND:
        return 0.0
    if net in ports:
        return f"v({net})"
    return f"v({inside}.{net})"


def devices(text):
    """(name, drain, gate, source) of every MOS of every cell of the
    sampler, each terminal a bench vector or 0.0 for ground."""
    cells = subcircuits(text)
    if "sampler" not in cells:
        raise ValueError("no subcircuit sampler")
    ports, body = cells["sampler"]
    found = []
    for fields in body:
        if fields[0][0] not in "Xx":
            continue
        instance, cell, nets = fields[0].lower(), fields[-1], fields[1:-1]
        if cell not in cells:
            raise ValueError(f"{instance}: no subcircuit {cell}")
        cell_ports, cell_body = cells[cell]
        if len(cell_ports) != len(nets):
            raise ValueError(f"{instance}: {len(nets)} nets for {len(cell_ports)} ports of {cell}")
        level = dict(zip(cell_ports, nets))
        count = 0
        for line in cell_body:
            if len(line) > 5 and line[0][0] in "Xx" and line[5] in MOS:
                terminals = []
                for net in line[1:4]:
                    if net in level:
                        terminals.append(bench_net(level[net], ports, TOP))
                    else:
                        terminals.append(f"v({TOP}.{instance}.{net})")
                found.append((f"{TOP}.{instance}.{line[0].lower()}", *terminals))
                count += 1
        if count == 0:
            raise ValueError(f"{cell}: no MOS devices")
    if not found:
        raise ValueError("sampler: no cell instances")
    return found


def save_list(found, width=4):
    """ngspice lines that gather every terminal into the variable stress."""
    nodes = []
    for device in found:
        for node in device[1:]:
            if isinstance(node, str) and node not in nodes:
                nodes.append(node)
    lines = ["set stress = ( )"]
    for start in range(0, len(nodes), width):
        lines.append("set stress = ( $stress " + " ".join(nodes[start:start + width]) + " )")
    return lines


BEGIN = "* stress nodes, written by scripts/sampler_nodes.py from the netlist"
END = "* end of stress nodes"


def replace_block(deck, lines):
    """The deck with the text between its two marker lines replaced."""
    rows = deck.split("\n")
    if rows.count(BEGIN) != 1 or rows.count(END) != 1:
        raise ValueError("the deck needs exactly one pair of stress-node markers")
    first, last = rows.index(BEGIN), rows.index(END)
    if last < first:
        raise ValueError("stress-node markers out of order")
    return "\n".join(rows[:first + 1] + lines + rows[last:])


def main(argv):
    if len(argv) != 4 or argv[1] not in ("check", "write"):
        print("usage: sampler_nodes.py check|write DECK SAMPLER_NETLIST", file=sys.stderr)
        return 2
    mode, deck_path, netlist_path = argv[1:]
    try:
        deck = Path(deck_path).read_text()
        lines = save_list(devices(Path(netlist_path).read_text()))
        updated = replace_block(deck, lines)
    except (OSError, ValueError) as error:
        print(f"sampler_nodes: {error}", file=sys.stderr)
        return 1
    if mode == "write":
        Path(deck_path).write_text(updated)
        return 0
    if updated != deck:
        print(f"sampler_nodes: {deck_path} does not save every node of {netlist_path}; "
              f"make stress-nodes writes them", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
