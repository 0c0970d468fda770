#!/usr/bin/env python3
"""Biquad netlist generator.

Types out cells/biquad1.spice and cells/biquad2.spice: the cmim unit-cell
arrays and transmission-gate switches of each E-type section. The op-amps sit
outside the cell. Run `python3 scripts/gen_biquad.py` after any change here and
commit both outputs with this script.
"""

import math
import pathlib
import sys

# cmim: area and perimeter capacitance of the kit's typical model
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIM_F_PER_UM = 40e-18
UNIT_SIDE_UM = 8.11
# Trimmed cells are drawn on the kit's 5 nm grid
GRID_UM = 0.005
UNIT_F = CMIM_AREA_F_PER_UM2 * UNIT_SIDE_UM**2 + CMIM_PERIM_F_PER_UM * 4 * UNIT_SIDE_UM

# Coefficients of the specification's H(z), A = B = D = 1
SECTIONS = {
    1: {"C": 0.42291, "E": 0.83131, "G": 0.42292, "I": 0.10573},
    2: {"C": 0.55902, "E": 0.45516, "G": 0.55904, "I": 0.13976},
}
SCALE_F = 1e-12

# Hold node (section 1 only): 30 hold units, the extracted wiring of the hold node in sh
# and of IN in biquad1 (less IN-X2, which counts in I, and IN-gl, which lies across G's
# switch), and an estimate of the S/H switch junctions. Magic's figures are from the
# extraction of commit 13e12f7 (make pex).
HOLD_UNITS = 30
HOLD_WIRE_F = 144.70e-15 + 38.81e-15
HOLD_JUNCTION_F = 18e-15
HOLD_F = HOLD_UNITS * UNIT_F + HOLD_WIRE_F + HOLD_JUNCTION_F
# G1 plate on the hold side: extracted wiring of gl less IN-gl, and an estimate of the
# junctions of its switches to the hold node and to VCM
G1_PLATE_F = 90.34e-15 + 12e-15 + 6e-15

# Charge that the extracted I branch delivers above its drawn value, as a share of I, taken
# off its trim cell: branch bench at tt in the sign-off run of signoff/arrays.toml on commit
# 13e12f7. About 2 fF of it is the IN-X2 wiring.
I_EXCESS = {1: 0.0224, 2: 0.0270}

# Local VCM decoupling beside each array, units to VDD and as many to VSS
DECOUPLING_UNITS = 4

# Transmission gates: (n width, p width) in um
TG_SIGNAL = (8.0, 8.0)
TG_RESET = (4.0, 4.0)
TG_A_SUM = (16.0, 16.0)
N_A_SAMPLE = 8.0
P_A_REF = 16.0
L_N = 0.6
L_P = 0.5
DIFF_UM = 0.31


def hold_droop(g_eff, i_eff):
    """Solve a = (Ch + I1) / (Ch + I1 + G1 + Cpn) with G1 = g_eff / a, I1 = i_eff / a."""
    a = 1.0
    for _ in range(50):
        g1 = g_eff / a
        i1 = i_eff / a
        a = (HOLD_F + i1) / (HOLD_F + i1 + g1 + G1_PLATE_F)
    return a


def branch_values(index):
    """Drawn capacitance (F) of each branch of a section, and the hold droop a it assumes."""
    coeff = SECTIONS[index]
    a = hold_droop(coeff["G"] * SCALE_F, coeff["I"] * SCALE_F) if index == 1 else 1.0
    values = {name: coeff[name] * SCALE_F for name in ("C", "E")}
    values.update(A=SCALE_F, B=SCALE_F, D=SCALE_F, G=coeff["G"] * SCALE_F / a, I=coeff["I"] * SCALE_F / a)
    return values, a


def square_side_um(cap_f):
    """Side of a square cmim cell that gives cap_f."""
    a = CMIM_AREA_F_PER_UM2
    b = 4 * CMIM_PERIM_F_PER_UM
    return (-b + math.sqrt(b * b + 4 * a * cap_f)) / (2 * a)


def cell_length_um(cap_f, width_um):
    """Length of a cmim cell of given width that gives cap_f."""
    area = CMIM_AREA_F_PER_UM2 * width_um + 2 * CMIM_PERIM_F_PER_UM
    return (cap_f - 2 * CMIM_PERIM_F_PER_UM * width_um) / area


class Netlist:
    def __init__(self):
        self.lines = []
        self.count = {"C": 0, "M": 0}

    def comment(self, text):
        self.lines.append(f"* {text}")

    def blank(self):
        self.lines.append("")

    def units(self, top, bottom, count):
        for _ in range(count):
            self.count["C"] += 1
            self.lines.append(
                f"XC{self.count['C']} {top} {bottom} cap_cmim w={UNIT_SIDE_UM}u l={UNIT_SIDE_UM}u"
            )

    def cap(self, top, bottom, cap_f, label):
        """Unit cells of 100 fF plus one trimmed cell; the top plate faces `top`."""
        units = int(cap_f // UNIT_F)
        rest = cap_f - units * UNIT_F
        if rest < 2e-15:
            rest = 0.0
        self.comment(f"{label}: {cap_f * 1e15:.2f} fF, {units} units + {rest * 1e15:.2f} fF")
        self.units(top, bottom, units)
        if rest:
            width = UNIT_SIDE_UM
            length = cell_length_um(rest, width)
            if length < 2.0:
                width = square_side_um(rest)
                length = width
            width, length = (round(side / GRID_UM) * GRID_UM for side in (width, length))
            self.count["C"] += 1
            self.lines.append(
                f"XC{self.count['C']} {top} {bottom} cap_cmim w={width:.3f}u l={length:.3f}u"
            )

    def mos(self, kind, drain, gate, source, bulk, width_um, length_um):
        self.count["M"] += 1
        area = width_um * DIFF_UM
        perim = 2 * (width_um + DIFF_UM)
        self.lines.append(
            f"XM{self.count['M']} {drain} {gate} {source} {bulk} sg13_hv_{kind} "
            f"w={width_um:g}u l={length_um:g}u as={area:.3f}p ad={area:.3f}p "
            f"ps={perim:.2f}u pd={perim:.2f}u"
        )

    def tgate(self, a, b, phase, size):
        wn, wp = size
        self.mos("nmos", a, phase, b, "VSS", wn, L_N)
        self.mos("pmos", a, phase + "B", b, "VDD", wp, L_P)


def section(index):
    coeff = SECTIONS[index]
    values, a = branch_values(index)
    g, i = values["G"], values["I"] * (1.0 - I_EXCESS[index])

    net = Netlist()
    net.lines.append(f"* Biquad section {index}, generated by scripts/gen_biquad.py")
    net.lines.append(f".subckt biquad{index} IN X1 O1 X2 O2 VCM P1 P1B P2 P2B VDD VSS")
    if index == 1:
        net.comment(
            f"G and I read the hold node, which droops by a = {a:.4f} when G's plate joins it"
        )
        net.comment("in P2, so both are drawn larger by 1/a; Ch and Cpn hold the extracted wiring")
        net.comment(f"Ch = {HOLD_F * 1e15:.0f} fF, Cpn = {G1_PLATE_F * 1e15:.0f} fF")
    net.blank()

    net.comment("integrating capacitors")
    net.cap("X1", "O1", 1.0 * SCALE_F, "D")
    net.cap("X2", "O2", 1.0 * SCALE_F, "B")
    net.blank()

    net.comment("unswitched branches")
    net.cap("X1", "O2", coeff["E"] * SCALE_F, "E")
    net.cap("X2", "IN", i, "I")
    net.blank()

    net.comment("G branch, inverting: reset to VCM in P1, reads IN into X1 in P2")
    net.cap("gr", "gl", g, "G")
    net.tgate("IN", "gl", "P2", TG_SIGNAL)
    net.tgate("gr", "X1", "P2", TG_SIGNAL)
    net.tgate("gl", "VCM", "P1", TG_RESET)
    net.tgate("gr", "VCM", "P1", TG_RESET)
    net.blank()

    net.comment("C branch, inverting: reset to VCM in P1, reads O2 into X1 in P2")
    net.cap("cr", "cl", coeff["C"] * SCALE_F, "C")
    net.tgate("O2", "cl", "P2", TG_SIGNAL)
    net.tgate("cr", "X1", "P2", TG_SIGNAL)
    net.tgate("cl", "VCM", "P1", TG_RESET)
    net.tgate("cr", "VCM", "P1", TG_RESET)
    net.blank()

    net.comment("A branch, non-inverting: samples O1 against VSS in P2, delivers against VDD in P1")
    net.comment("so that VDD and VSS, not VCM, carry its signal charge")
    net.cap("ar", "al", 1.0 * SCALE_F, "A")
    net.tgate("O1", "al", "P2", TG_SIGNAL)
    net.mos("nmos", "ar", "P2", "VSS", "VSS", N_A_SAMPLE, L_N)
    net.mos("pmos", "al", "P1B", "VDD", "VDD", P_A_REF, L_P)
    net.tgate("ar", "X2", "P1", TG_A_SUM)
    net.blank()

    net.comment("local VCM decoupling, equal to VDD and VSS; the bias generator sets the split")
    net.units("VCM", "VDD", DECOUPLING_UNITS)
    net.units("VCM", "VSS", DECOUPLING_UNITS)
    net.lines.append(f".ends biquad{index}")
    return "\n".join(net.lines) + "\n", a


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    for index in SECTIONS:
        text, a = section(index)
        path = root / "cells" / f"biquad{index}.spice"
        path.write_text(text)
        print(f"wrote {path.relative_to(root)} (hold droop a = {a:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
