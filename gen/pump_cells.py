#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump_cells.py  --  charge pump, filter, hold and bias device lists
# ----------------------------------------------------------------------------
from schematic import Cell, nmos, pmos, rppd, cmim, wire, write

# ----------------------------------------------------------------------------
# cp
# ----------------------------------------------------------------------------
CP = Cell(
    name="cp",
    description="300 uA charge pump with replica current matching",
    ports=[
        ("in", "up"), ("in", "upb"), ("in", "dn"), ("in", "dnb"),
        ("out", "out"), ("in", "ib"), ("io", "vdd"), ("io", "vss"),
    ],
    groups=[
        ("bias", [
            nmos("M1", "nb1", "ib",  "vss", "4u",  "2u",         reason="self-cascode diode for ib"),
            nmos("M2", "ib",  "ib",  "nb1", "40u", "0.5u", ng=4, reason="wide top half of the diode"),
            nmos("M3", "nb2", "ib",  "vss", "4u",  "2u",         reason="copy of M1, 20 uA"),
            nmos("M4", "vbp", "ib",  "nb2", "40u", "0.5u", ng=4, reason="holds M3 drain at M1 level"),
            pmos("M5", "vbp", "vbp", "vdd", "32u", "2u",   ng=2, reason="up source reference, 20 uA"),
        ]),
        ("sources and switches", [
            pmos("M6",  "up_drain",   "vbp", "vdd",        "480u", "2u",    ng=30, reason="up source, 15 x M5"),
            pmos("M7",  "out",        "upb", "up_drain",   "20u",  "0.13u", ng=5,  reason="up switch, 4u fingers as M13"),
            pmos("M8",  "dummy",      "up",  "up_drain",   "20u",  "0.13u", ng=5,  reason="up steering to dummy"),
            nmos("M9",  "out",        "dn",  "down_drain", "10u",  "0.13u", ng=5,  reason="down switch, 2u fingers as M14"),
            nmos("M10", "dummy",      "dnb", "down_drain", "10u",  "0.13u", ng=5,  reason="down steering to dummy"),
            nmos("M11", "down_drain", "vbn", "vss",        "240u", "2u",    ng=30, reason="down sink, 5 x M15"),
        ]),
        ("replica branch", [
            pmos("M12", "replica_p", "vbp", "vdd",       "96u", "2u",    ng=6, reason="one fifth of M6, L 2u for matching"),
            pmos("M13", "replica",   "vss", "replica_p", "4u",  "0.13u",       reason="one fifth of M7, always on"),
            nmos("M14", "replica",   "vdd", "replica_n", "2u",  "0.13u",       reason="one fifth of M9, always on"),
            nmos("M15", "replica_n", "vbn", "vss",       "48u", "2u",    ng=6, reason="one fifth of M11"),
            rppd("R1", "replica", "sense", "1e-6", "3.6e-6", reason="1k test point for the loop-gain bench"),
        ]),
        ("amplifier NMOS pair", [
            nmos("M16", "nt",    "ib",    "vss",   "2u",  "2u",         reason="tail, half of M1"),
            nmos("M17", "ntail", "ib",    "nt",    "20u", "0.5u", ng=2, reason="10 uA tail"),
            nmos("M18", "na",    "sense", "ntail", "4u",  "1u",         reason="L 1u, low VTN for 0.45 V input"),
            nmos("M19", "nb",    "out",   "ntail", "4u",  "1u",         reason="matches M18"),
            pmos("M20", "na",    "na",    "vdd",   "4u",  "1u",         reason="L 1u mirror, 5 uA at low overdrive"),
            pmos("M21", "vbn",   "na",    "vdd",   "4u",  "1u",         reason="sources M18 current into vbn"),
            pmos("M22", "nb",    "nb",    "vdd",   "4u",  "1u",         reason="matches M20"),
            pmos("M23", "nc",    "nb",    "vdd",   "4u",  "1u",         reason="folds M19 current down"),
            nmos("M24", "nc",    "nc",    "vss",   "2u",  "1u",         reason="L 1u mirror for 5 uA"),
            nmos("M25", "vbn",   "nc",    "vss",   "2u",  "1u",         reason="sinks M19 current from vbn"),
        ]),
        ("amplifier PMOS pair", [
            pmos("M26", "ptail", "vbp",   "vdd",   "16u", "2u", reason="10 uA tail"),
            pmos("M27", "pc",    "sense", "ptail", "8u",  "1u", reason="works below 0.5 V input"),
            pmos("M28", "vbn",   "out",   "ptail", "8u",  "1u", reason="matches M27"),
            nmos("M29", "pc",    "pc",    "vss",   "2u",  "1u", reason="L 1u mirror for 5 uA"),
            nmos("M30", "vbn",   "pc",    "vss",   "2u",  "1u", reason="folds M27 current into vbn"),
        ]),
        ("compensation", [
            rppd("R2", "vbn",    "miller",  "1e-6",  "19.1e-6", reason="5k puts the Miller zero in the left half-plane"),
            cmim("C1", "miller", "replica", "36e-6", "36e-6",   reason="1.95 pF Miller capacitor"),
        ]),
        ("estimated wiring", [
            wire("Cw1", "out",   "vss", "20f", reason="100 um to the filter"),
            wire("Cw2", "vbn",   "vss", "15f", reason="across both sinks and the amplifier"),
            wire("Cw3", "vbp",   "vss", "15f", reason="across both up sources"),
            wire("Cw4", "dummy", "vss", "5f",  reason="short net between the steering pairs"),
        ]),
    ],
)

# ----------------------------------------------------------------------------
# lpf
# ----------------------------------------------------------------------------
LPF = Cell(
    name="lpf",
    description="third-order passive loop filter",
    ports=[
        ("in", "vcp"), ("io", "vc2"), ("out", "vctrl"), ("io", "vss"),
    ],
    groups=[
        ("zero and integrating pole", [
            rppd("R1", "vcp", "vc2", "2e-6",  "42.93e-6",       reason="R1 5.6k, 129.6 ohm/um at w 2u"),
            cmim("C2", "vc2", "vss", "75e-6", "75.5e-6",  m=10, reason="C2 85 pF, ten 8.5 pF plates"),
            cmim("C1", "vcp", "vss", "20e-6", "19.9e-6",        reason="C1 0.6 pF"),
        ]),
        ("ripple pole", [
            rppd("R2", "vcp",   "vctrl", "2e-6",    "7.45e-6", reason="R2 1.0k"),
            cmim("C3", "vctrl", "vss",   "31.6e-6", "31.6e-6", reason="C3 1.5 pF, VCO input adds 0.5 to 2 pF"),
        ]),
        ("estimated wiring", [
            wire("Cw1", "vcp",   "vss", "20f", reason="150 um from the pump"),
            wire("Cw2", "vc2",   "vss", "10f", reason="across the C2 array"),
            wire("Cw3", "vctrl", "vss", "30f", reason="200 um to the varactors"),
        ]),
    ],
)

# ----------------------------------------------------------------------------
# vhold
# ----------------------------------------------------------------------------
VHOLD = Cell(
    name="vhold",
    description="calibration hold switches for vctrl and vc2",
    ports=[
        ("in", "hold"), ("in", "vcal"), ("io", "vctrl"), ("io", "vc2"),
        ("io", "vdd"), ("io", "vss"),
    ],
    groups=[
        ("hold complement", [
            pmos("M1", "holdb", "hold", "vdd", "4u", "0.13u", ng=2, reason="drives 0.2 pF of PMOS gates"),
            nmos("M2", "holdb", "hold", "vss", "2u", "0.13u", reason="half of M1, the usual P to N ratio"),
        ]),
        ("vctrl switch", [
            nmos("M3", "vcal",  "hold",  "vctrl", "60u", "1u",    ng=12, reason="L 1u for its low VTN at ss -40 C"),
            pmos("M4", "vctrl", "holdb", "vcal",  "60u", "0.13u", ng=12, reason="carries the top of the range"),
        ]),
        ("vc2 switch", [
            nmos("M5", "vcal", "hold",  "vc2",  "60u", "1u",    ng=12, reason="same as M3"),
            pmos("M6", "vc2",  "holdb", "vcal", "60u", "0.13u", ng=12, reason="same as M4"),
        ]),
        ("estimated wiring", [
            wire("Cw1", "holdb", "vss", "5f",  reason="short local net"),
            wire("Cw2", "vctrl", "vss", "10f", reason="60 um to the filter"),
            wire("Cw3", "vc2",   "vss", "10f", reason="60 um to the filter"),
        ]),
    ],
)

# ----------------------------------------------------------------------------
# bias
# ----------------------------------------------------------------------------
BIAS = Cell(
    name="bias",
    description="bias current distribution from ibias",
    ports=[
        ("in", "ibias"), ("out", "ib_vco"), ("out", "ib_buf"), ("out", "ib_div2"),
        ("out", "ib_cml"), ("out", "ib_cp"), ("io", "vdd"), ("io", "vss"),
    ],
    groups=[
        ("input diode", [
            nmos("M1", "n1",    "ibias", "vss", "8u",  "2u",   ng=2, reason="self-cascode pair, about 0.4 V at 20 uA"),
            nmos("M2", "ibias", "ibias", "n1",  "80u", "0.5u", ng=8, reason="wide top device holds M1 drain still"),
            cmim("C1", "ibias", "vss", "36e-6", "36e-6", reason="2 pF gate filter"),
        ]),
        ("VCO tail sink", [
            nmos("M3", "n2",     "ibias", "vss", "8u",  "2u",   ng=2, reason="copy of M1"),
            nmos("M4", "ib_vco", "ibias", "n2",  "80u", "0.5u", ng=8, reason="holds M3 drain for 0.3 to 0.9 V out"),
        ]),
        ("PMOS reference", [
            nmos("M5", "n3",   "ibias", "vss", "4u",  "2u",         reason="half of M1, 10 uA"),
            nmos("M6", "pref", "ibias", "n3",  "40u", "0.5u", ng=4, reason="half of M2"),
            pmos("M7", "pref", "pref",  "vdd", "16u", "2u",   ng=2, reason="10 uA, low overdrive for 0.35 V headroom"),
            cmim("C2", "pref", "vdd", "36e-6", "36e-6", reason="2 pF gate filter"),
        ]),
        ("PMOS outputs", [
            pmos("M8",  "ib_buf",  "pref", "vdd", "32u", "2u", ng=4, reason="twice M7, 20 uA"),
            pmos("M9",  "ib_div2", "pref", "vdd", "32u", "2u", ng=4, reason="twice M7"),
            pmos("M10", "ib_cml",  "pref", "vdd", "32u", "2u", ng=4, reason="twice M7"),
            pmos("M11", "ib_cp",   "pref", "vdd", "32u", "2u", ng=4, reason="twice M7"),
        ]),
        ("estimated wiring", [
            wire("Cw1", "ib_vco",  "vss", "30f", reason="200 um to the VCO"),
            wire("Cw2", "ib_buf",  "vss", "30f", reason="200 um to the buffer"),
            wire("Cw3", "ib_div2", "vss", "30f", reason="200 um to the divider"),
            wire("Cw4", "ib_cml",  "vss", "30f", reason="200 um to the converter"),
            wire("Cw5", "ib_cp",   "vss", "20f", reason="100 um to the pump"),
        ]),
    ],
)

if __name__ == "__main__":
    for cell in (CP, LPF, VHOLD, BIAS):
        write(cell, __file__)
