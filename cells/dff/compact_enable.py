"""grpadff_dfrbpe_1 (netlist cells/dff/edff.cdl) drawn in four tiers by grpadff.tiers, 19 sites.

The grpadff_sdfrbp_1 arrangement of cells/dff/compact_scan.py (its core from cells/dff/tier_core.py)
with DE as the multiplexer select (the SCE places), D on the DE = 1 stage (the
SCD places: A7, Metal2 track 15) and sq on the DE = 0 stage (the D places: A1, Metal2 track 13).
sq leaves the core's lower-band sq wire (lo3, O0 to the B3 contact) by a Via1 on track 2, Metal2 up to
half a Metal1 pitch below mid, and the Metal3 bridge on bridges.m3_track over to track 13. The
multiplexer output dm moves to the second bridge track, bridges.m3_track_2 (tracks 5 and 17).
Track 2 thereby takes sq below mid, so Q leaves the Q drain column O4 (whose inner halves stay joined by
their strips at mid) by a Metal1 jog at mid+0.7 (M2.b above the sq Metal2) to an upright Via1 on track 2
with its pin above at IP.m; the VDD column O2 of the inner p tier keeps one contact so that its Metal1
stays M1.b from that Via1 pad.
Metal2 tracks: 0 Q_N, 1 VSS, 2 sq (lo3 to mid-0.5) and Q (IP.m), 3 m1, 4 VSS/VDD, 5 dm, 7 m1,
8 VSS/VDD, 9 RESET_B, 13 sq, 14 CLK (lower band) and DE (inner n tier up), 15 D, 17 dm.
"""

from grpadff.library import _load

CORE = _load("dff/tier_core.py")  # the core shared with the other four-tier flops

CHAINS = dict(CORE.CHAINS_QN, **{
    "A": CORE.CHAIN_A,               # multiplexer, DE as its select
    "S": CORE.CHAIN_S,               # select inverter
})

JOINS = CORE.JOINS_O_QN + CORE.JOINS_K + CORE.JOINS + CORE.JOINS_MUX + [
    [("S1", "IN"), ("S1", "IP")],    # DE (select inverter)
]
CONTACTS = CORE.CONTACTS_SQ_QN + CORE.CONTACTS + CORE.CONTACTS_K + [CORE.CONTACT_CLK] + [
    ("A1", "ON", "lo0", "rv"),       # sq below
    ("A1", "OP", "up1", "rv"),       # sq above
    ("A3", "ON", "lo3", "c"),        # sb: MN32
    ("A3", "OP", "up0", "c"),        # DE: MP32
    ("A5", "ON", "IN.m", "l"),       # DE: MN33, in the empty inner n tier
    ("A5", "OP", "IP.m", "l"),       # sb: MP33, in the empty inner p tier
    ("A7", "ON", "mid", "c"),        # D
    ("A9", "ON", "lo0", "c"),        # ym below
    ("A9", "OP", "up1", "c"),        # ym above
    ("S1", "IP", "up0", "lv"),       # DE: select inverter
]
PADS = CORE.PADS
POLY = CORE.POLY
# the VDD column O2 of the inner p tier keeps one contact: its Metal1 stays M1.b from the Q Via1 pad on track 2
CONTACT_COUNT = dict(CORE.CONTACT_COUNT, **{"O2@IP": 1, "A8@ON": 1, "A10@ON": 1})
STRIPS = dict(CORE.STRIPS_O_QN, **CORE.STRIPS, **CORE.STRIPS_K, **{
    "A4@ON": ["lo0"], "A4@OP": ["up1"], "A10@ON": ["ON.b"],
    "S0@IN": ["mid", "lo3"], "S0@IP": ["mid"], "S2@IN": ["VSS"], "S2@IP": ["VDD"],
})
WIRES = CORE.WIRES_SQ_QN + CORE.WIRES_RESET_B + [
    ("dm", [("N1", "lo1-0.06"), "N3@ON"]),
    ("dm", [("t5", "up1"), ("t6", "up1")]),
] + CORE.WIRES_CB_K + CORE.WIRES + [
    ("Q", [("O4", "mid+0.7"), ("t2", "mid+0.7")], "jog"),
    ("CLK", ["K3@IN", ("t14", "lo2")]),
] + CORE.WIRES_Q_N_JOGS + CORE.WIRES_M1_JOGS + [
    ("VSS", [("O2", "IN.m"), ("t1", "IN.m")], "jog"),
] + CORE.WIRES_SUPPLY_INNER + [
    ("VSS", [("E2", "ON.m"), ("t1", "ON.m")], "jog"),
] + CORE.WIRES_SUPPLY_OUTER + [
    ("sq", ["A1@ON", ("t13", "lo0")], "pad"),
    ("sq", ["A1@OP", ("t13", "up1")], "pad"),
] + CORE.WIRES_YM + [
    ("sb", ["A3@ON", ("S0", "lo3")]),
    ("sb", ["A5@OP", ("S0", "IP.m")]),
    ("DE", ["A3@OP", "S1@IP"]),
    ("DE", [("t14", "IN.m"), ("A5+1p", "IN.m")]),  # also area for the contact and Via1
    ("D", [("t15-1p", "mid"), "A7@ON"]),
    ("dm", [("A10", "ON.m"), ("t17", "ON.m")], "jog"), ("dm", [("A10", "OP.m"), ("t17", "OP.m")], "jog"),
]
VIAS = CORE.VIAS + [(2, "lo3")]           # sq: from the lower-band sq wire on to track 2
M2 = [("Q_N", 0, "ON.m", "OP.m"), ("VSS", 1, "ON.m", "IN.m"), ("Q", 2, "mid+0.7", "mid+0.7")] + CORE.M2_M1_4 + [
    ("dm", 5, "lo1-0.06", "up1")] + CORE.M2_M1_8 + [CORE.M2_RESET_B, ("CLK", 14, "lo2", "lo2"),
    ("sq", 13, "lo0", "up1"), ("D", 15, "mid", "mid"), ("DE", 14, "IN.m", "up0"), ("dm", 17, "ON.m", "OP.m"),
]
M2_BARE = [("sq", 2, "lo3", "mid-0.5")]     # track 2 from the lo3 Via1 up to the bridge Via2
BRIDGES = [("sq", [2, 13]), ("dm", [5, 17], "m3_track_2")]
UPRIGHT_VIAS = CORE.UPRIGHT_VIAS + [(2, "mid+0.7")]   # Q: the Via1 of its jog at mid+0.7
FLAT_VIAS = CORE.FLAT_VIAS
PINS = {"Q_N": (0, "mid"), "Q": (2, "IP.m"), "RESET_B": CORE.PIN_RESET_B, "CLK": (14, "lo2"),
        "D": (15, "mid"), "DE": (14, "mid")}


def spec_dfrbpe_1(name="grpadff_dfrbpe_1", sites=19):
    return CORE.spec(name, "cells/dff/edff.cdl", sites, globals())


CELLS = [spec_dfrbpe_1()]

