#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco_cells.py  --  VCO core, tank inductor and buffer device lists
# ----------------------------------------------------------------------------
from schematic import Cell, nmos, pmos, rppd, cmim, wire, inductor, resistor, write

# ----------------------------------------------------------------------------
# vco_core
# ----------------------------------------------------------------------------
# bias net, gate length, multiplier and coupling plate side per section
SECTIONS = [
    ("vb1", "0.5u", 57, "24.1e-6"),
    ("vb2", "0.5u", 29, "21.5e-6"),
    ("vdd", "0.5u", 57, "28.3e-6"),
]
LADDER = [("vdd", "vb2", "10.8e-6"), ("vb2", "vb1", "14.1e-6"), ("vb1", "vss", "21.2e-6")]


def ladder():
    devices = []
    for step, (top, bottom, length) in enumerate(LADDER, start=1):
        devices.append(rppd(f"RL{step}", top, bottom, "1e-6", length,
                            reason="ladder of 12 k, 100 uA, for a 2 to 3 k source"))
    for tap in (1, 2):
        devices.append(cmim(f"CL{tap}", f"vb{tap}", "vss", "40e-6", "40e-6", reason="2.4 pF decoupling"))
    return devices


def varactors():
    devices = []
    for section, (bias, length, multiplier, plate) in enumerate(SECTIONS, start=1):
        for half in ("p", "n"):
            gate = f"gv{section}{half}"
            devices += [
                cmim(f"CV{section}{half}", "out" + half, gate, plate,    plate,   reason="about twice the varactor"),
                rppd(f"RV{section}{half}", gate,         bias, "0.5e-6", "10e-6", reason="5.2 k, settles in 8 ns"),
                nmos(f"MV{section}{half}", "vctrl", gate, "vctrl", "2u", length, ng=2, m=multiplier,
                     reason=f"{multiplier} x 2/0.5, section {section}"),
            ]
    return devices


def bank():
    devices = []
    for bit in range(4):
        weight = 2 ** bit
        devices += [
            pmos(f"MIP{bit}", f"bb{bit}", f"b{bit}", "vdd", "1u",   "0.13u", reason="minimum inverter"),
            nmos(f"MIN{bit}", f"bb{bit}", f"b{bit}", "vss", "0.5u", "0.13u", reason="static load only"),
        ]
        for half in ("p", "n"):
            switch = f"s{bit}{half}"
            devices += [
                cmim(f"CB{bit}{half}", "out" + half, switch, "9.1e-6", "9.1e-6", m=weight,
                     reason=f"{weight} x 124 fF, about {33 * weight} MHz"),
                rppd(f"RB{bit}{half}", switch, f"bb{bit}", "0.5e-6", "20e-6",
                     reason="10 k, holds the off switch reverse biased"),
            ]
        devices.append(nmos(f"MS{bit}", f"s{bit}p", f"b{bit}", f"s{bit}n", "20u", "0.13u", ng=4, m=weight,
                            reason=f"{20 * weight} um, branch Q above 50 when on"))
    return devices


VCO_CORE = Cell(
    name="vco_core",
    description="LC VCO core, varactors and 4-bit bank",
    ports=[
        ("out", "outp"), ("out", "outn"), ("in", "vctrl"),
        ("in", "b0"), ("in", "b1"), ("in", "b2"), ("in", "b3"),
        ("io", "ib"), ("io", "vdd"), ("io", "vss"),
    ],
    groups=[
        ("bias mirror and tail", [
            pmos("MD", "ib",   "ib", "vdd", "8u", "0.26u",        reason="diode for the 20 uA sink at ib"),
            pmos("MT", "tail", "ib", "vdd", "4u", "0.26u", m=290, reason="1160 um: 3 mA at low Vdsat, 1:145 mirror"),
        ]),
        ("cross-coupled pairs", [
            nmos("MN1", "outp", "outn", "vss",  "150u", "0.4u", ng=30,              reason="L 0.4 for low 1/f noise, Vgs near 0.5 V"),
            nmos("MN2", "outn", "outp", "vss",  "150u", "0.4u", ng=30,              reason="common centroid with MN1"),
            pmos("MP1", "outp", "gp1",  "tail", "240u", "0.4u", ng=60, bulk="tail", reason="L 0.4 for low 1/f noise, wide for low Vsg"),
            pmos("MP2", "outn", "gp2",  "tail", "240u", "0.4u", ng=60, bulk="tail", reason="common centroid with MP1"),
        ]),
        ("PMOS gate coupling and bias", [
            cmim("CC1", "outn", "gp1", "40e-6",  "40e-6", reason="2.4 pF, about three times the PMOS gate"),
            cmim("CC2", "outp", "gp2", "40e-6",  "40e-6", reason="2.4 pF, about three times the PMOS gate"),
            rppd("RG1", "gp1",  "vbp", "0.5e-6", "5e-6",  reason="2.6 k, settles in 6 ns"),
            rppd("RG2", "gp2",  "vbp", "0.5e-6", "5e-6",  reason="2.6 k, settles in 6 ns"),
            rppd("RS1", "outp", "vbp", "0.5e-6", "20e-6", reason="10 k, tank common-mode sense"),
            rppd("RS2", "outn", "vbp", "0.5e-6", "20e-6", reason="10 k, tank common-mode sense"),
            rppd("RB",  "vbp",  "vss", "0.5e-6", "5e-6",  reason="PMOS gates at a third of the tank level"),
        ]),
        ("varactor bias ladder", ladder()),
        ("varactor sections", varactors()),
        ("capacitor bank", bank()),
        ("fixed capacitors", [
            cmim("CX1", "outp", "outn", "4.8e-6", "4.8e-6", reason="sets the top band at 2.8 GHz"),
            cmim("CX2", "outn", "outp", "4.8e-6", "4.8e-6", reason="reversed for symmetric plates"),
        ]),
        ("estimated wire loads", [
            wire("CWP", "outp",  "vss", "15f", reason="100 um to inductor and buffer"),
            wire("CWN", "outn",  "vss", "15f", reason="100 um to inductor and buffer"),
            wire("CWC", "vctrl", "vss", "20f", reason="130 um along six varactors"),
        ]),
    ],
)

# ----------------------------------------------------------------------------
# vco_ind
# ----------------------------------------------------------------------------
# An ideal L between two halves of the series loss stands in for the coil,
# because the kit has no inductor model.
VCO_IND = Cell(
    name="vco_ind",
    description="lumped 2 nH tank inductor, Q 12",
    ports=[("io", "p"), ("io", "n")],
    groups=[
        ("lumped tank inductor", [
            resistor("R1", "p", "a", "1.3", reason="half of 2.6 ohm for symmetry"),
            inductor("L1", "a", "b", "2n",  reason="2 nH differential, no kit model"),
            resistor("R2", "b", "n", "1.3", reason="Q 12 at 2.5 GHz"),
        ]),
    ],
)

# ----------------------------------------------------------------------------
# vco_buf
# ----------------------------------------------------------------------------
VCO_BUF = Cell(
    name="vco_buf",
    description="CML buffer from the tank to the LO",
    ports=[
        ("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"),
        ("io", "ib"), ("io", "vdd"), ("io", "vss"),
    ],
    groups=[
        ("bias mirror and tail", [
            nmos("MD", "ib",   "ib", "vss", "4u", "0.5u",       reason="diode for the 20 uA fed into ib"),
            nmos("MT", "tail", "ib", "vss", "4u", "0.5u", m=50, reason="50 x 4/0.5 for 1 mA, long for matching"),
        ]),
        ("differential pair and loads", [
            nmos("M1", "outn", "gp", "tail", "20u", "0.13u", ng=10, reason="switches fully on a 0.3 V swing"),
            nmos("M2", "outp", "gn", "tail", "20u", "0.13u", ng=10, reason="common centroid with M1"),
            rppd("RL1", "vdd", "outn", "2e-6", "2.6e-6", reason="375 ohm: 0.19 V drop, 0.4 V swing"),
            rppd("RL2", "vdd", "outp", "2e-6", "2.6e-6", reason="375 ohm: 0.19 V drop, 0.4 V swing"),
        ]),
        ("input coupling and gate bias", [
            cmim("CI1", "inp", "gp",  "12e-6",  "12e-6",  reason="216 fF, five times the gate"),
            cmim("CI2", "inn", "gn",  "12e-6",  "12e-6",  reason="216 fF, five times the gate"),
            rppd("RG1", "gp",  "vg",  "0.5e-6", "40e-6",  reason="21 k, light load on the tank"),
            rppd("RG2", "gn",  "vg",  "0.5e-6", "40e-6",  reason="21 k, light load on the tank"),
            rppd("RU",  "vdd", "vg",  "0.5e-6", "40e-6",  reason="gates at 0.8 vdd"),
            rppd("RD",  "vg",  "vss", "0.5e-6", "160e-6", reason="11 uA divider"),
        ]),
        ("estimated wire loads", [
            wire("CWP", "outp", "vss", "20f", reason="130 um to the LO port and divider"),
            wire("CWN", "outn", "vss", "20f", reason="130 um to the LO port and divider"),
        ]),
    ],
)

if __name__ == "__main__":
    for cell in (VCO_CORE, VCO_IND, VCO_BUF):
        write(cell, __file__)
