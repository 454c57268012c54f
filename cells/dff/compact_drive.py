"""grpadff_dfrbp_2 (netlist cells/dff/dff.cdl) drawn in four tiers by grpadff.tiers, 15 sites; started
from the grpadff_dfrbp_1 data (cells/dff/compact.py).

Changes against dfrbp_1:
- The sq / Q inverter pair on the inner tiers is mirrored (Q at the left edge, sq beside the slave), so
  Q runs as one Metal1 column at the left edge through all four tiers, with its second finger
  (MN18 / MP18) on the outer tiers where dfrbp_1 has its Q_N inverter; the s1 poly of MN17/MP17 runs
  through all four tiers and also gates MN18/MP18.
- The Q_N inverter (two fingers MN20/MN21, MP20/MP21) moves to the right end of the outer tiers, beside
  the clock inverters, sharing their VSS/VDD column; its sq gates hang on one poly through all four tiers
  right of the clock inverters, fed from the slave's sq by Metal2 and the template Metal3 bridge track.
- No Via1 in the rails: the inner supply columns reach the outer tiers' supply columns by Metal2.
- CLK moves from Metal2 track 13 to 14; Q_N takes track 13; Q is on track 0, sq on tracks 2 and 10.
- The CLK -> cb inverter has a second finger (MN0B/MP0B) in the inner tiers right of MN0/MP0, sharing the
  cb column K4; its supply column K6 meets the Q_N inverter's right supply column R4 in the bands. The
  CLK gates K3 and K5 are joined by a poly bar below the inner NMOS, CLK enters on K5 in the middle band.
  So the Q_N inverter's sq gates no longer share a poly through the inner tiers: each pair is joined by
  a bar along its outer tier's cap, fed from Metal2 track 10 by a poly contact left of the inverter.
Metal2 tracks: 0 Q, 2 sq, 3 m1, 4 VSS/VDD straps, 5 D, 7 m1, 8 VSS/VDD straps,
9 RESET_B, 10 sq, 13 Q_N, 14 CLK (middle band).
"""

from grpadff.library import _load

CORE = _load("dff/tier_core.py")  # the core shared with the other four-tier flops

CHAINS = {
    "O": CORE.CHAIN_O_Q,
    "B": CORE.CHAIN_B,
    # clock inverters; the CLK -> cb inverter has a second finger (MN0B/MP0B) right of the first, sharing
    # the cb column K4; its VSS/VDD column K6 stands over the Q_N inverter's right supply column R4
    "K": {"after": "B", "rows": {"IN": ["c", "MN1", "VSS", "MN0", "cb", "MN0B", "VSS"],
                                 "IP": ["c", "MP1", "VDD", "MP0", "cb", "MP0B", "VDD"]}},
    "E": CORE.CHAIN_E_Q,
    "N": CORE.CHAIN_N,
    "F": CORE.CHAIN_F_Q,
    "P": CORE.CHAIN_P,
    # Q_N inverter, two fingers, its supply columns overlapping the clock inverters' K2 strips
    # (its first column 0.03 right of K2: Cnt.e / Gat.d from the cb contact of K1 above the inner PMOS)
    "R": {"at": {0: 11.6667},
          "rows": {"ON": ["VSS", "MN20", "Q_N", "MN21", "VSS"], "OP": ["VDD", "MP20", "Q_N", "MP21", "VDD"]}},
}

JOINS = CORE.JOINS_O_Q + CORE.JOINS_K + [[("K5", "IN"), ("K5", "IP")]] + CORE.JOINS

CONTACTS = CORE.CONTACTS + CORE.CONTACTS_K + [
    ("K5", "IN", "mid", "rv"),       # CLK: both cb fingers (K3 and K5 joined by a poly bar below the inner NMOS)
]
PADS = CORE.PADS
# sq reaches the Q_N inverter gates on Metal2 track 10 (left of the inverter, clear of the clock
# inverters' columns): a poly contact under a Via1 in each band, poly bars along the outer tiers' caps
D2_SQ_LO, D2_SQ_UP = "lo0-0.2857", "OP.m-0.2143"   # below the cb wire (lo1-0.06), above the cb wire (up1)
D2_PADS = PADS + [("t10", D2_SQ_LO, "c"), ("t10", D2_SQ_UP, "c")]
POLY = CORE.POLY + [
    [("t10", D2_SQ_LO), ("t10", "ON.cap"), ("R3", "ON.cap")],    # sq: pad to MN20, MN21
    [("t10", D2_SQ_UP), ("t10", "OP.cap"), ("R3", "OP.cap")],    # sq: pad to MP20, MP21
    [("K3", CORE.CLK_BAR), ("K5", CORE.CLK_BAR)],                # CLK: MN0/MP0 to MN0B/MP0B
]
CONTACT_COUNT = CORE.CONTACT_COUNT

STRIPS = dict(CORE.STRIPS_O_Q, **CORE.STRIPS, **CORE.STRIPS_K, **{
    "K6@IN": ["lo0-0.5"], "K6@IP": ["up1+0.5"],
    "R4@ON": ["lo0"], "R4@OP": ["up1"],   # K6 meets the Q_N inverter's supply column R4 in the bands
})

WIRES = [
    ("sq", [("O4", "lo3"), "B3@IN"]),
    ("sq", [("O4", "mid"), ("t2", "mid")]),
    ("CLK", ["K5@IN", ("t14", "mid")], "pad"),
    ("sq", [("t10", D2_SQ_LO), ("t10+1p", D2_SQ_LO)], "via"), ("sq", [("t10", D2_SQ_UP), ("t10+1p", D2_SQ_UP)], "via"),  # M1.d
] + CORE.WIRES_RESET_B + [
    ("D", [("N1", "lo1-0.06"), "N3@ON"]),
    ("D", [("t5", "up1"), ("t6", "up1")]),
] + CORE.WIRES_CB_K + CORE.WIRES + CORE.WIRES_Q_JOGS + [
    ("Q_N", [("R2", "ON.m"), ("t13", "ON.m")], "jog"), ("Q_N", [("R2", "OP.m"), ("t13", "OP.m")], "jog"),
] + CORE.WIRES_M1_JOGS + CORE.WIRES_SUPPLY_INNER + CORE.WIRES_SUPPLY_OUTER
VIAS = CORE.VIAS
M2 = [("Q", 0, "ON.m", "OP.m"), ("sq", 2, "mid", "mid")] + CORE.M2_M1_4 + [
    ("D", 5, "lo1-0.06", "up1")] + CORE.M2_M1_8 + [
    CORE.M2_RESET_B, ("Q_N", 13, "ON.m", "OP.m"), ("CLK", 14, "mid", "mid"), ("sq", 10, D2_SQ_LO, D2_SQ_UP),
]
BRIDGES = [("sq", [2, 10])]
M2_BARE = [("sq", 2, "mid-0.5", "mid+0.6")]  # Via1 at mid to the bridge Via2, M2.d area
UPRIGHT_VIAS = CORE.UPRIGHT_VIAS
FLAT_VIAS = CORE.FLAT_VIAS
PINS = {"Q": (0, "mid"), "Q_N": (13, "mid"), "D": (5, "mid"), "RESET_B": CORE.PIN_RESET_B, "CLK": (14, "mid")}


def spec_dfrbp_2(name="grpadff_dfrbp_2"):
    return CORE.spec(name, "cells/dff/dff.cdl", 15, globals(), netlist_cell="grpadff_dfrbp_2", pads=D2_PADS)


# ---- grpadff_dfsbp_1 ---------------------------------------------------------------------------------
# The dfrbp_1 data (cells/dff/compact.py) with SET_B for RESET_B, Q and Q_N swapped, dn (= !D) on the
# master's MN4/MP4 gates (Metal2 track 5, as D in dfrbp_1), and the input inverter MN40/MP40 at the
# right end of the outer tiers (as dfrbp_2's Q_N inverter): its D gate is one poly through all four
# tiers right of the clock inverters, dn reaches track 5 by Metal2 track 13 and the Metal3 bridge.
# No Via1 in the rails (supply straps end on the outer tiers' supply columns). 15 sites.
# Metal2 tracks: 0 Q, 1 VSS strap, 2 Q_N, 3 m1, 4 VSS/VDD straps, 5 dn, 7 m1, 8 VSS/VDD straps,
# 9 SET_B, 13 dn, 14 CLK (low) and D (middle band).
S_CHAINS = {
    "O": {"rows": {"IN": ["sq", "MN16", "VSS", "MN17", "Q_N"], "IP": ["sq", "MP16", "VDD", "MP17", "Q_N"]}},
    "B": CORE.CHAIN_B,
    "K": CORE.CHAIN_K,
    "E": {"rows": {"ON": ["Q", "MN20", "VSS"]}},
    "N": CORE.CHAIN_N,
    "F": {"at": {6: 3.76}, "rows": {"OP": ["Q", "MP20", "VDD", "MP3", "m1", "MP8", "VDD"]}},
    "P": CORE.CHAIN_P,
    # input inverter; its gate stretched right of the clock inverters' Activ (NMOS and PMOS share it)
    "R": {"at": {0: 11.6667}, "stretch": {1: 6}, "rows": {"ON": ["VSS", "MN40", "dn"], "OP": ["VDD", "MP40", "dn"]}},
}
S_JOINS = CORE.JOINS_O_QN + CORE.JOINS_K + CORE.JOINS + [
    [("R1", "ON"), ("R1", "OP")],                                # D
]
S_CONTACTS = CORE.CONTACTS_SQ_QN + CORE.CONTACTS + CORE.CONTACTS_K + [
    CORE.CONTACT_CLK,
    ("R1", "ON", "mid", "rv"),       # D: input inverter gate
]
S_POLY = CORE.POLY
S_STRIPS = dict(CORE.STRIPS_O_QN, **CORE.STRIPS, **CORE.STRIPS_K)
S_WIRES = CORE.WIRES_SQ_QN + [
    ("SET_B", ["N1@ON", ("N1-1p", "lo0-0.2857"), ("t9", "lo0-0.2857")]),
    ("SET_B", ["N11@ON", ("N11", "lo0-0.2857")]),
    ("SET_B", ["F5@OP", "B1@IP"]),
    ("dn", [("N1", "lo1-0.06"), "N3@ON"]),
    ("dn", [("t5", "up1"), ("t6", "up1")]),
] + CORE.WIRES_CB_K + CORE.WIRES + [
    ("Q_N", [("O4", "mid"), ("t2", "mid")]),
    ("CLK", ["K3@IN", ("t14", "lo2")], "pad"),
    ("D", ["R1@ON", ("t14", "mid")], "pad"),
] + CORE.WIRES_Q_JOGS + [
    ("dn", [("R2", "ON.m"), ("t13", "ON.m")], "jog"), ("dn", [("R2", "OP.m"), ("t13", "OP.m")], "jog"),
] + CORE.WIRES_M1_JOGS + [
    ("VSS", [("O2", "IN.m"), ("t1", "IN.m")], "jog"),
] + CORE.WIRES_SUPPLY_INNER + [
    ("VSS", [("E2", "ON.m"), ("t1", "ON.m")], "jog"),
] + CORE.WIRES_SUPPLY_OUTER
S_M2 = [("Q", 0, "ON.m", "OP.m"), ("VSS", 1, "ON.m", "IN.m"), ("Q_N", 2, "mid", "mid")] + CORE.M2_M1_4 + [
    ("dn", 5, "lo1-0.06", "up1")] + CORE.M2_M1_8 + [
    ("SET_B", 9, "lo0-0.2857", "lo0-0.2857"), ("dn", 13, "ON.m", "OP.m"), ("CLK", 14, "lo2", "lo2"), ("D", 14, "mid", "mid"),
]
S_PINS = {"Q": (0, "mid"), "Q_N": (2, "mid"), "D": (14, "mid"), "SET_B": (9, "lo0-0.2857"), "CLK": (14, "lo2")}


def spec_dfsbp_1(name="grpadff_dfsbp_1"):
    s_data = {**globals(), **{k[2:]: v for k, v in globals().items() if k.startswith("S_")}}
    return CORE.spec(name, "cells/dff/dff.cdl", 15, s_data, netlist_cell="grpadff_dfsbp_1",
                     bridges=[("dn", [5, 13])], m2_bare=None)


CELLS = [spec_dfrbp_2(), spec_dfsbp_1()]
