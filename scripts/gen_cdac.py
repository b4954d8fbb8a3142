#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_cdac.py  writes the cdac xschem schematic
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "cells" / "cdac.sch"

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

AREA_CAP = 1.5e-3         # F/m2, cap_cmim plate
EDGE_CAP = 40e-18 / 1e-6  # F/m, cap_cmim perimeter
UNIT_SIDE = 1.14          # um, MIM.a minimum width
GRID = 0.005              # um

BITS = 8
WIRE_LOAD = "15f"
RESET_WIDTH = 6.0

# widths in um per unit of bit weight, as (NMOS, PMOS)
INPUT = (0.023, 0.047)
MIDDLE = (0.032, 0.065)
TO_P_NMOS = (0.028, 0.112)     # p side, gate of the pull-down
TO_P_PMOS = (0.037, 0.025)     # p side, gate of the pull-up
TO_N_NMOS = (0.037, 0.147)
TO_N_PMOS = (0.064, 0.043)
DRIVER = (0.42, 0.42)
DRIVER_NMOS_LENGTH = 0.2       # um
ASSIST = 0.15                  # PMOS, n-side pull-down

# bits of at most this weight take plain inverter chains, sized per unit
PLAIN_UNITS = 8
PLAIN_INPUT = (0.09, 0.18)
PLAIN_MIDDLE = (0.07, 0.14)

MIN_WIDTH = 0.15
FINGER = 2.0                   # um, widest finger


def capacitance(w, l):
    """Nominal cap_cmim capacitance for w, l in um."""
    return AREA_CAP * w * l * 1e-12 + EDGE_CAP * 2 * (w + l) * 1e-6


UNIT = capacitance(UNIT_SIDE, UNIT_SIDE)


def on_grid(value):
    return round(round(value / GRID) * GRID, 3)


def bit_plate(units):
    """Grid-aligned w, l whose nominal capacitance is closest to units unit caps."""
    if units == 1:
        return UNIT_SIDE, UNIT_SIDE, 0.0
    target = units * UNIT
    # square side from 1.5e-3 x^2 + 160e-12 x = target, x in m
    a, b = AREA_CAP, 4 * EDGE_CAP
    side = (-b + math.sqrt(b * b + 4 * a * target)) / (2 * a) * 1e6
    best = None
    for step in range(-40, 41):
        w = on_grid(side + step * GRID)
        l_exact = (target - 2 * EDGE_CAP * w * 1e-6) / (AREA_CAP * w * 1e-6 + 2 * EDGE_CAP) * 1e6
        l = on_grid(l_exact)
        error = capacitance(w, l) / UNIT - units
        if best is None or abs(error) < abs(best[2]):
            best = (w, l, error)
    return best


def width(per_unit, units):
    return max(MIN_WIDTH, round(per_unit * units, 2))


def fingers(w):
    """Even finger count above one finger, so that the fingers share drains."""
    if w <= FINGER:
        return 1
    return 2 * math.ceil(w / (2 * FINGER))


def fmt(value):
    return f"{value:g}u"


def pair(sizes, units):
    n, p = (width(per_unit, units) for per_unit in sizes)
    return f"{p:g}/{n:g}"


# ----------------------------------------------------------------------------
# Schematic writer
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.pins = 0

    def text(self, text, x, y, size=0.3):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def pin(self, kind, x, y, net):
        self.pins += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def nmos(self, name, x, y, w, d, g, s, b, length=0.13):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={fmt(length)} w={fmt(w)} ng={fingers(w)} m=1 "
                          f"model=sg13_lv_nmos spiceprefix=X}}")
        self.label(x + 20, y - 30, d)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, s)
        self.label(x + 20, y, b)

    def pmos(self, name, x, y, w, d, g, s, b, length=0.13):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={fmt(length)} w={fmt(w)} ng={fingers(w)} m=1 "
                          f"model=sg13_lv_pmos spiceprefix=X}}")
        self.label(x + 20, y - 30, s)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, d)
        self.label(x + 20, y, b)

    def inverter(self, name, x, y, sizes, units, a, out, high="vdda", low="vss", a_n=None, n_length=0.13):
        """PMOS above NMOS; a_n gives the NMOS its own gate, as in the split drivers."""
        n, p = (width(per_unit, units) for per_unit in sizes)
        self.pmos(f"M{name}p", x, y, p, out, a, high, high)
        self.nmos(f"M{name}n", x, y + 100, n, out, a_n or a, low, "vss", n_length)

    def mim(self, name, x, y, w, l, plus, minus):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_cmim w={w:g}e-6 l={l:g}e-6 m=1 spiceprefix=X}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)

    def wire_load(self, name, x, y, value, top, bottom):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)


def plain_bit(sheet, bit, units, x):
    """Input and middle inverters, then one driver per side, at a fan-out of about 4."""
    sheet.inverter(f"dp{bit}", x, -860, DRIVER, units, f"code{bit}_d", f"bottom_p{bit}",
                   "vrefp", "vrefn", n_length=DRIVER_NMOS_LENGTH)
    sheet.text(f"driver {pair(DRIVER, units)}", x + 40, -720, 0.2)
    sheet.inverter(f"i{bit}", x, -380, PLAIN_INPUT, units, f"code{bit}", f"code{bit}_b")
    sheet.text(f"input {pair(PLAIN_INPUT, units)}", x + 40, -240, 0.2)
    sheet.inverter(f"m{bit}", x, -140, PLAIN_MIDDLE, units, f"code{bit}_b", f"code{bit}_d")
    sheet.text(f"middle {pair(PLAIN_MIDDLE, units)}", x + 40, 0, 0.2)
    sheet.inverter(f"dn{bit}", x, 340, DRIVER, units, f"code{bit}_b", f"bottom_n{bit}",
                   "vrefp", "vrefn", n_length=DRIVER_NMOS_LENGTH)
    sheet.text(f"driver {pair(DRIVER, units)}", x + 40, 480, 0.2)
    if units == PLAIN_UNITS:
        sheet.text(f"bits of {PLAIN_UNITS} units and less move at most 15 LSB together and settle\n"
                   "well ahead of the MSB, so they take plain chains and one driver\n"
                   "gate per side, which saves nine devices a bit in every run", x - 100, -560, 0.2)


def build():
    sheet = Sheet()
    rule = "-" * 60
    sheet.text(f"{rule}\ncdac.sch  differential 8-bit binary CDAC\n{rule}\n"
               "generated by scripts/gen_cdac.py, edit the script and rerun it", -800, -1400, 0.4)

    # ports, in subcircuit order
    ports = [("iopin", "top_p"), ("iopin", "top_n")]
    ports += [("ipin", f"code{bit}") for bit in reversed(range(BITS))]
    ports += [("ipin", "reset"), ("iopin", "vrefp"), ("iopin", "vrefn"), ("iopin", "vdda"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.pin(kind, -800, -700 + 40 * index, net)

    # ------------------------------------------------------------------------
    # Bits, MSB on the left
    # ------------------------------------------------------------------------

    sheet.text(f"{rule}\nbit drivers and capacitors\n{rule}", 0, -1280)
    sheet.text("widths per bit as PMOS/NMOS in um, all scaled with bit weight down to the 0.15 um floor", 0, -1160, 0.25)
    errors = []
    for column, bit in enumerate(reversed(range(BITS))):
        units = 2 ** bit
        x = 100 + 460 * column
        w, l, error = bit_plate(units)
        errors.append(abs(error))
        plural = "s" if units > 1 else ""
        sheet.text(f"bit {bit}, {units} unit{plural}", x - 40, -1060)

        # p side, code 1 puts the bottom plate on vrefn
        sheet.mim(f"Cp{bit}", x + 120, -960, w, l, "top_p", f"bottom_p{bit}")
        sheet.text(f"{w:g} x {l:g} um, within {abs(error):.4f} unit", x + 140, -1010, 0.2)
        if units <= PLAIN_UNITS:
            plain_bit(sheet, bit, units, x)
            sheet.mim(f"Cn{bit}", x + 120, 620, w, l, "top_n", f"bottom_n{bit}")
            continue
        sheet.inverter(f"dp{bit}", x, -860, DRIVER, units, f"gate_pp{bit}", f"bottom_p{bit}",
                       "vrefp", "vrefn", a_n=f"gate_pn{bit}", n_length=DRIVER_NMOS_LENGTH)
        sheet.text(f"driver {pair(DRIVER, units)}", x + 40, -720, 0.2)
        if bit == BITS - 1:
            sheet.text("driver NMOS at L 0.2 um: with its source at vrefn it has\n"
                       "about 0.2 V of overdrive at the cold corner, where the\n"
                       "kit's reverse short-channel effect gives it 50% more\n"
                       "current per um than at 0.13 um", x - 400, -900, 0.2)
            sheet.text("pre-drivers at a fan-out of about 5 into the NMOS gate and 9\n"
                       "into the PMOS and assist gates, so the faster pull-up\n"
                       "waits for the pull-down", x - 400, -640, 0.2)
            sheet.text("input sized for 15 fF on the pin, about six kit inputs,\n"
                       "inside the fan-out of 8 that the kit gives a buf_2", x - 400, -400, 0.2)
            sheet.text("middle stage at a fan-out of 3, so the extra\n"
                       "stage of the n side costs little", x - 400, -160, 0.2)
            sheet.text("n-side pre-drivers at a fan-out of about 4,\n"
                       "as this side runs one stage late", x - 400, 80, 0.2)
            sheet.text("assist 0.15 um a unit: more loads gate_pp and\n"
                       "slows the p-side pull-up", x - 400, 320, 0.2)
        sheet.inverter(f"gpp{bit}", x, -620, TO_P_PMOS, units, f"code{bit}_b", f"gate_pp{bit}")
        sheet.inverter(f"gpn{bit}", x + 240, -620, TO_P_NMOS, units, f"code{bit}_b", f"gate_pn{bit}")
        sheet.text(f"{pair(TO_P_PMOS, units)}, {pair(TO_P_NMOS, units)}", x + 40, -480, 0.2)

        # input stage, the only load on the code pin
        sheet.inverter(f"i{bit}", x, -380, INPUT, units, f"code{bit}", f"code{bit}_b")
        sheet.text(f"input {pair(INPUT, units)}", x + 40, -240, 0.2)

        # n side, one stage more for the complement
        sheet.inverter(f"m{bit}", x, -140, MIDDLE, units, f"code{bit}_b", f"code{bit}_d")
        sheet.inverter(f"gnp{bit}", x, 100, TO_N_PMOS, units, f"code{bit}_d", f"gate_np{bit}")
        sheet.inverter(f"gnn{bit}", x + 240, 100, TO_N_NMOS, units, f"code{bit}_d", f"gate_nn{bit}")
        sheet.text(f"{pair(MIDDLE, units)}, then {pair(TO_N_PMOS, units)}, {pair(TO_N_NMOS, units)}",
                   x + 40, 240, 0.2)
        sheet.inverter(f"dn{bit}", x, 340, DRIVER, units, f"gate_np{bit}", f"bottom_n{bit}",
                       "vrefp", "vrefn", a_n=f"gate_nn{bit}", n_length=DRIVER_NMOS_LENGTH)
        sheet.pmos(f"Ma{bit}", x + 240, 340, width(ASSIST, units), "vrefn", f"gate_pp{bit}", f"bottom_n{bit}", "vrefp")
        sheet.text(f"driver {pair(DRIVER, units)}, assist {width(ASSIST, units):g}", x + 40, 480, 0.2)
        sheet.mim(f"Cn{bit}", x + 120, 620, w, l, "top_n", f"bottom_n{bit}")

    x = 0
    sheet.text("Each driver device has its own pre-driver, skewed for the edge that turns it on: the PMOS\n"
               "gate falls through a wide NMOS and the NMOS gate rises through a wide PMOS. The driver NMOS\n"
               "turns on only near the top of its gate swing (source at vrefn, body at vss), so its\n"
               "pre-driver pull-up is four times the pull-down. Both driver devices are off hard in either\n"
               "state, so no driver has a static path. The slower turn-off edges let the two devices\n"
               "overlap briefly on a code change, which cdac_settle sees in its reference energy.",
               x, 760, 0.25)
    sheet.text("The n side needs the complement and so one stage more, and its pull-down through the NMOS\n"
               "is the slowest edge. A PMOS assist to vrefn, gated by the p-side gate_pp one stage earlier,\n"
               "slews the bottom plate down. It conducts only while the plate is a threshold above vrefn,\n"
               "so the NMOS sets the final value.",
               x, 980, 0.25)
    sheet.text("Reference decoupling inside the cell was tried and left out: behind the 10 ohm source\n"
               "a cap_cmim of 0.6 pF to 34 pF across vrefp and vrefn recharges slower than the drivers\n"
               "settle and lengthens the settling at the cold corner.",
               x, 1160, 0.25)

    # ------------------------------------------------------------------------
    # Dummies, top-plate reset and wire loads
    # ------------------------------------------------------------------------

    x = 100 + 460 * BITS
    sheet.text("dummy units", x - 40, -1060)
    w, l, _ = bit_plate(1)
    sheet.mim("Cpd", x + 120, -960, w, l, "top_p", "vrefp")
    sheet.mim("Cnd", x + 120, 620, w, l, "top_n", "vrefn")

    x = 100 + 460 * (BITS + 1)
    sheet.text(f"{rule}\ntop-plate reset\n{rule}", x - 40, -1280)
    sheet.nmos("Mrp", x, -300, RESET_WIDTH, "top_p", "reset", "vss", "vss")
    sheet.nmos("Mrn", x, 300, RESET_WIDTH, "top_n", "reset", "vss", "vss")
    sheet.text(f"{RESET_WIDTH:g} um leaves under 0.25 LSB of a 0.5 V\ndifference after the 1.25 ns reset phase\n"
               "at the slow corner (4 um left 2.5 mV)", x + 60, -260, 0.2)
    sheet.wire_load("Cwp", x + 200, -100, WIRE_LOAD, "top_p", "vss")
    sheet.wire_load("Cwn", x + 200, 100, WIRE_LOAD, "top_n", "vss")
    sheet.text(f"estimated wire load, {WIRE_LOAD}F top-plate\nrouting across the array, per side",
               x + 240, -20, 0.2)

    return "\n".join(sheet.lines) + "\n", max(errors)


def main():
    text, worst = build()
    OUTPUT.write_text(text)
    print(f"wrote {OUTPUT.relative_to(ROOT)}, worst plate error {worst:.4f} unit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
