#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# div_cells.py  --  divider, PFD and reference buffer device lists
# ----------------------------------------------------------------------------
from schematic import Cell, nmos, pmos, rppd, cmim, wire, write

# ----------------------------------------------------------------------------
# refbuf
# ----------------------------------------------------------------------------
REFBUF = Cell(
    name="refbuf",
    description="reference input buffer, two inverters",
    ports=[
        ("in", "in"), ("out", "out"), ("io", "vdd"), ("io", "vss"),
    ],
    groups=[
        ("inverters", [
            nmos("M1", "mid", "in",  "vss", "1u",   "0.13u", reason="small pad load"),
            pmos("M2", "mid", "in",  "vdd", "2u",   "0.13u", reason="small pad load"),
            nmos("M3", "out", "mid", "vss", "2.5u", "0.13u", reason="edges under 100 ps into 30 fF"),
            pmos("M4", "out", "mid", "vdd", "5u",   "0.13u", reason="edges under 100 ps into 30 fF"),
        ]),
        ("estimated wire loads", [
            wire("C1", "out", "vss", "4f", reason="30 um to the PFD"),
        ]),
    ],
)

# ----------------------------------------------------------------------------
# pfd
# ----------------------------------------------------------------------------
def flop(edge, name, first):
    armed = name + "_armed"
    low = name + "_low"
    high = name + "_int"
    return [
        pmos(f"M{first}",     name + "_p1", "reset", "vdd",        "1u",    "0.13u", reason="opens during reset"),
        pmos(f"M{first + 1}", armed,        edge,    name + "_p1", "1u",    "0.13u", reason=f"arms while {edge} is low"),
        nmos(f"M{first + 2}", armed,        "reset", "vss",        "1u",    "0.13u", reason="disarms"),
        pmos(f"M{first + 3}", low,          armed,   "vdd",        "1u",    "0.13u", reason="clears the output"),
        nmos(f"M{first + 4}", low,          edge,    name + "_n1", "1.5u",  "0.13u", reason=f"sets on the {edge} edge"),
        nmos(f"M{first + 5}", name + "_n1", armed,   "vss",        "1.5u",  "0.13u", reason="beats the keeper"),
        nmos(f"M{first + 6}", high,         low,     "vss",        "1u",    "0.13u", reason="drives the reset gate"),
        pmos(f"M{first + 7}", high,         low,     "vdd",        "2u",    "0.13u", reason="drives the reset gate"),
        pmos(f"M{first + 8}", low,          high,    "vdd",        "0.15u", "0.5u",  reason="weak keeper, static when idle"),
    ]


def drivers(name, first):
    high = name + "_int"
    middle = name + "_mid"
    passed = name + "_pass"
    return [
        nmos(f"M{first}",     middle,     high,   "vss", "0.5u", "0.13u", reason="light load on the loop"),
        pmos(f"M{first + 1}", middle,     high,   "vdd", "1u",   "0.13u", reason="light load on the loop"),
        nmos(f"M{first + 2}", name,       middle, "vss", "1u",   "0.13u", reason="25 fF pump switch"),
        pmos(f"M{first + 3}", name,       middle, "vdd", "2u",   "0.13u", reason="25 fF pump switch"),
        nmos(f"M{first + 4}", passed,     "vdd",  high,  "0.5u", "0.13u", reason="matches one inverter"),
        pmos(f"M{first + 5}", passed,     "vss",  high,  "0.5u", "0.13u", reason="matches one inverter"),
        nmos(f"M{first + 6}", name + "b", passed, "vss", "1u",   "0.13u", reason="25 fF pump switch"),
        pmos(f"M{first + 7}", name + "b", passed, "vdd", "2u",   "0.13u", reason="25 fF pump switch"),
    ]


PFD = Cell(
    name="pfd",
    description="three-state phase-frequency detector",
    ports=[
        ("in", "ref"), ("in", "fb"), ("in", "hold"), ("out", "up"),
        ("out", "upb"), ("out", "dn"), ("out", "dnb"), ("io", "vdd"),
        ("io", "vss"),
    ],
    groups=[
        ("up flop", flop("ref", "up", 1)),
        ("down flop", flop("fb", "dn", 10)),
        ("reset, and or hold", [
            nmos("M19", "both_n",   "up_int", "reset_n1", "0.8u", "0.13u", reason="width trims the reset pulse"),
            nmos("M20", "reset_n1", "dn_int", "vss",      "0.8u", "0.13u", reason="width trims the reset pulse"),
            pmos("M21", "both_n",   "up_int", "vdd",      "0.8u", "0.13u", reason="as M19"),
            pmos("M22", "both_n",   "dn_int", "vdd",      "0.8u", "0.13u", reason="as M19"),
            nmos("M23", "hold_n",   "hold",   "vss",      "0.3u", "0.13u", reason="min"),
            pmos("M24", "hold_n",   "hold",   "vdd",      "0.5u", "0.13u", reason="min"),
            nmos("M25", "reset",    "both_n", "reset_n2", "0.8u", "0.13u", reason="as M19"),
            nmos("M26", "reset_n2", "hold_n", "vss",      "0.8u", "0.13u", reason="as M19"),
            pmos("M27", "reset",    "both_n", "vdd",      "0.8u", "0.13u", reason="as M19"),
            pmos("M28", "reset",    "hold_n", "vdd",      "0.8u", "0.13u", reason="as M19"),
        ]),
        ("up drivers", drivers("up", 29)),
        ("down drivers", drivers("dn", 37)),
        ("estimated wire loads", [
            wire("C1", "up",    "vss", "4f", reason="30 um to the pump"),
            wire("C2", "upb",   "vss", "4f", reason="30 um to the pump"),
            wire("C3", "dn",    "vss", "4f", reason="30 um to the pump"),
            wire("C4", "dnb",   "vss", "4f", reason="30 um to the pump"),
            wire("C5", "reset", "vss", "2f", reason="spans both flops"),
        ]),
    ],
)

# ----------------------------------------------------------------------------
# div2
# ----------------------------------------------------------------------------
def latch(prefix, data_p, data_n, track_clock, hold_clock, out_p, out_n, first, resistor):
    track = prefix + "_track"
    hold = prefix + "_hold"
    return [
        rppd(f"R{resistor}",     "vdd", out_p, "1u", "5u", reason="load, 1.37k, 0.3 V swing"),
        rppd(f"R{resistor + 1}", "vdd", out_n, "1u", "5u", reason="load, 1.37k, 0.3 V swing"),
        nmos(f"M{first}",     out_n, data_p,      track, "6u",  "0.13u", ng=2, reason="data pair"),
        nmos(f"M{first + 1}", out_p, data_n,      track, "6u",  "0.13u", ng=2, reason="data pair"),
        nmos(f"M{first + 2}", out_n, out_p,       hold,  "12u", "0.13u", ng=4, reason="latch pair, 2x data for regeneration"),
        nmos(f"M{first + 3}", out_p, out_n,       hold,  "12u", "0.13u", ng=4, reason="latch pair, 2x data for regeneration"),
        nmos(f"M{first + 4}", track, track_clock, "vss", "4u",  "0.13u", ng=2, reason="clock, 4x mirror of M1"),
        nmos(f"M{first + 5}", hold,  hold_clock,  "vss", "4u",  "0.13u", ng=2, reason="clock, 4x mirror of M1"),
    ]


DIV2 = Cell(
    name="div2",
    description="CML master-slave divide-by-two",
    ports=[
        ("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"),
        ("in", "ib"), ("io", "vdd"), ("io", "vss"),
    ],
    groups=[
        ("clock coupling and bias", [
            nmos("M1", "ib", "ib", "vss", "1u", "0.13u", reason="diode for ib, clock gate bias"),
            cmim("C1", "inp", "clock_p", "10u",  "10u", reason="150 fF, removes input common mode"),
            cmim("C2", "inn", "clock_n", "10u",  "10u", reason="150 fF, removes input common mode"),
            rppd("R1", "ib",  "clock_p", "0.5u", "20u", reason="10k feed, corner 100 MHz"),
            rppd("R2", "ib",  "clock_n", "0.5u", "20u", reason="10k feed, corner 100 MHz"),
        ]),
        ("master, tracks while clock_p is high",
         latch("master", "outn", "outp", "clock_p", "clock_n", "master_p", "master_n", 2, 3)),
        ("slave, tracks while clock_n is high",
         latch("slave", "master_p", "master_n", "clock_n", "clock_p", "outp", "outn", 8, 5)),
        ("estimated wire loads", [
            wire("C3", "outp",     "vss", "4f", reason="30 um to cml2cmos"),
            wire("C4", "outn",     "vss", "4f", reason="30 um to cml2cmos"),
            wire("C5", "master_p", "vss", "2f", reason="master to slave"),
            wire("C6", "master_n", "vss", "2f", reason="master to slave"),
            wire("C7", "clock_p",  "vss", "2f", reason="four clock gates"),
            wire("C8", "clock_n",  "vss", "2f", reason="four clock gates"),
        ]),
    ],
)

# ----------------------------------------------------------------------------
# cml2cmos
# ----------------------------------------------------------------------------
CML2CMOS = Cell(
    name="cml2cmos",
    description="CML to rail-to-rail clock converter",
    ports=[
        ("in", "inp"), ("in", "inn"), ("out", "out"), ("in", "ib"),
        ("io", "vdd"), ("io", "vss"),
    ],
    groups=[
        ("differential pair with mirror load", [
            nmos("M1", "ib",     "ib",     "vss",  "1u", "0.13u", reason="diode for ib"),
            nmos("M2", "tail",   "ib",     "vss",  "3u", "0.13u", reason="tail, 3x ib, 60 uA"),
            nmos("M3", "mirror", "inp",    "tail", "2u", "0.13u", reason="pair, switches fully at 0.3 V"),
            nmos("M4", "amp",    "inn",    "tail", "2u", "0.13u", reason="pair"),
            pmos("M5", "mirror", "mirror", "vdd",  "2u", "0.13u", reason="mirror diode"),
            pmos("M6", "amp",    "mirror", "vdd",  "2u", "0.13u", reason="mirror output"),
        ]),
        ("rail-to-rail drivers", [
            nmos("M7",  "sharp", "amp",   "vss", "0.5u", "0.13u", reason="first inverter"),
            pmos("M8",  "sharp", "amp",   "vdd", "1u",   "0.13u", reason="first inverter"),
            nmos("M9",  "out",   "sharp", "vss", "1u",   "0.13u", reason="drives the div5 clock net"),
            pmos("M10", "out",   "sharp", "vdd", "2u",   "0.13u", reason="drives the div5 clock net"),
        ]),
        ("estimated wire loads", [
            wire("C1", "out", "vss", "4f", reason="30 um to div5"),
            wire("C2", "amp", "vss", "1f", reason="local"),
        ]),
    ],
)

# ----------------------------------------------------------------------------
# div5
# ----------------------------------------------------------------------------
DIV5 = Cell(
    name="div5",
    description="TSPC divide-by-five with synchronous restart",
    ports=[
        ("in", "clk"), ("in", "rst"), ("out", "out"), ("io", "vdd"),
        ("io", "vss"),
    ],
    groups=[
        ("reset synchronizer", [
            nmos("M1",  "reset_n",   "rst",       "vss",     "0.3u",  "0.13u", reason="min"),
            pmos("M2",  "reset_n",   "rst",       "vdd",     "0.5u",  "0.13u", reason="min"),
            pmos("M3",  "sync_eval", "clk",       "vdd",     "0.5u",  "0.13u", reason="precharge"),
            nmos("M4",  "sync_eval", "rst",       "sync_n1", "1u",    "0.13u", reason="samples rst"),
            nmos("M5",  "sync_n1",   "clk",       "vss",     "1u",    "0.13u", reason="evaluate"),
            pmos("M6",  "sync",      "sync_eval", "vdd",     "0.5u",  "0.13u", reason="min"),
            nmos("M7",  "sync",      "clk",       "sync_n2", "0.5u",  "0.13u", reason="three in series"),
            nmos("M8",  "sync_n2",   "sync_eval", "sync_n3", "0.5u",  "0.13u", reason="three in series"),
            nmos("M9",  "sync_n3",   "reset_n",   "vss",     "0.5u",  "0.13u", reason="no dip while set"),
            pmos("M10", "sync",      "reset_n",   "vdd",     "0.5u",  "0.13u", reason="asynchronous set"),
            nmos("M11", "clear_n",   "sync",      "vss",     "0.3u",  "0.13u", reason="min"),
            pmos("M12", "clear_n",   "sync",      "vdd",     "0.5u",  "0.13u", reason="min"),
            nmos("M13", "sync",      "clear_n",   "vss",     "0.15u", "0.5u",  reason="weak keeper"),
            pmos("M14", "sync",      "clear_n",   "vdd",     "0.15u", "0.5u",  reason="weak keeper"),
            nmos("M15", "clear",     "clear_n",   "vss",     "0.3u",  "0.13u", reason="min"),
            pmos("M16", "clear",     "clear_n",   "vdd",     "0.5u",  "0.13u", reason="min"),
        ]),
        ("flop a, next a = nor(qb_n, qc), out", [
            pmos("M17", "a_p1",     "qb_n",     "vdd",  "0.8u", "0.13u", reason="three in series"),
            pmos("M18", "a_p2",     "qc",       "a_p1", "0.8u", "0.13u", reason="three in series"),
            pmos("M19", "a_first",  "clk",      "a_p2", "0.8u", "0.13u", reason="three in series"),
            nmos("M20", "a_first",  "qb_n",     "vss",  "0.3u", "0.13u", reason="min"),
            nmos("M21", "a_first",  "qc",       "vss",  "0.3u", "0.13u", reason="min"),
            pmos("M22", "a_second", "clk",      "vdd",  "0.5u", "0.13u", reason="precharge"),
            nmos("M23", "a_second", "a_first",  "a_n1", "1u",   "0.13u", reason="fast evaluate, output path"),
            nmos("M24", "a_n1",     "clk",      "vss",  "1u",   "0.13u", reason="fast evaluate, output path"),
            pmos("M25", "qa",       "a_second", "vdd",  "2u",   "0.13u", reason="output path"),
            nmos("M26", "qa",       "clk",      "a_n2", "0.5u", "0.13u", reason="falls a period later"),
            nmos("M27", "a_n2",     "a_second", "vss",  "0.5u", "0.13u", reason="falls a period later"),
            pmos("M28", "a_second", "clear_n",  "vdd",  "0.3u", "0.13u", reason="holds 1 in reset"),
            nmos("M29", "qa",       "clear",    "vss",  "0.3u", "0.13u", reason="holds 0 in reset"),
        ]),
        ("flop b, next b = nand(qa_n, qc), held at 1", [
            pmos("M30", "b_p1",     "qa_n",     "vdd",  "0.6u", "0.13u", reason="half a period to rise"),
            pmos("M31", "b_p1",     "qc",       "vdd",  "0.6u", "0.13u", reason="half a period to rise"),
            pmos("M32", "b_first",  "clk",      "b_p1", "0.6u", "0.13u", reason="half a period to rise"),
            nmos("M33", "b_first",  "qa_n",     "b_n1", "0.6u", "0.13u", reason="three in series"),
            nmos("M34", "b_n1",     "qc",       "b_n2", "0.6u", "0.13u", reason="three in series"),
            nmos("M35", "b_n2",     "clear_n",  "vss",  "0.6u", "0.13u", reason="opens in reset"),
            pmos("M36", "b_first",  "clear_n",  "vdd",  "0.3u", "0.13u", reason="holds 1 in reset"),
            pmos("M37", "b_second", "clk",      "vdd",  "0.5u", "0.13u", reason="precharge"),
            nmos("M38", "b_second", "b_first",  "b_n3", "1u",   "0.13u", reason="fast evaluate, small dip on qb"),
            nmos("M39", "b_n3",     "clk",      "vss",  "1u",   "0.13u", reason="fast evaluate, small dip on qb"),
            pmos("M40", "qb",       "b_second", "vdd",  "0.6u", "0.13u", reason="internal load only"),
            nmos("M41", "qb",       "clk",      "b_n4", "0.5u", "0.13u", reason="weak against M38, M39"),
            nmos("M42", "b_n4",     "b_second", "vss",  "0.5u", "0.13u", reason="weak against M38, M39"),
            pmos("M43", "qb",       "clear_n",  "vdd",  "0.3u", "0.13u", reason="holds 1 in reset"),
        ]),
        ("flop c, next c = qb", [
            pmos("M44", "c_p1",     "qb_n",     "vdd",  "0.6u", "0.13u", reason="half a period to rise"),
            pmos("M45", "c_first",  "clk",      "c_p1", "0.6u", "0.13u", reason="half a period to rise"),
            nmos("M46", "c_first",  "qb_n",     "vss",  "0.3u", "0.13u", reason="min"),
            pmos("M47", "c_first",  "clear_n",  "vdd",  "0.3u", "0.13u", reason="holds 1 in reset"),
            pmos("M48", "c_second", "clk",      "vdd",  "0.5u", "0.13u", reason="precharge"),
            nmos("M49", "c_second", "c_first",  "c_n1", "1u",   "0.13u", reason="fast evaluate, small dip on qc"),
            nmos("M50", "c_n1",     "clk",      "vss",  "1u",   "0.13u", reason="fast evaluate, small dip on qc"),
            pmos("M51", "qc",       "c_second", "vdd",  "0.6u", "0.13u", reason="internal load only"),
            nmos("M52", "qc",       "clk",      "c_n2", "0.5u", "0.13u", reason="weak against M49, M50"),
            nmos("M53", "c_n2",     "c_second", "vss",  "0.5u", "0.13u", reason="weak against M49, M50"),
            pmos("M54", "qc",       "clear_n",  "vdd",  "0.3u", "0.13u", reason="holds 1 in reset"),
        ]),
        ("inverted states and output", [
            nmos("M55", "qb_n", "qb",   "vss", "0.5u", "0.13u", reason="low trip, ignores qb dips"),
            pmos("M56", "qb_n", "qb",   "vdd", "0.3u", "0.13u", reason="low trip, ignores qb dips"),
            nmos("M57", "qa_n", "qa",   "vss", "1u",   "0.13u", reason="also drives M59, M60"),
            pmos("M58", "qa_n", "qa",   "vdd", "2u",   "0.13u", reason="also drives M59, M60"),
            nmos("M59", "out",  "qa_n", "vss", "2u",   "0.13u", reason="next clock net or PFD"),
            pmos("M60", "out",  "qa_n", "vdd", "4u",   "0.13u", reason="next clock net or PFD"),
        ]),
        ("estimated wire loads", [
            wire("C1", "out", "vss", "5f", reason="40 um route"),
            wire("C2", "clk", "vss", "3f", reason="clock spine to 13 gates"),
        ]),
    ],
)

if __name__ == "__main__":
    for cell in (REFBUF, PFD, DIV2, CML2CMOS, DIV5):
        write(cell, __file__)
