"""grpadff_sdfrbp_1 (netlist cells/dff/sdff.cdl) drawn in four tiers by grpadff.tiers, 19 sites.

The grpadff_dfrbp_1 arrangement of cells/dff/compact.py (its core from cells/dff/tier_core.py; its D track 5 now
carries dm, the multiplexer output, to MN4/MP4, and its CLK Metal2 moves from track 13 to track 14),
plus the scan multiplexer in the five columns right of the clock inverters:
  chain A (ON/OP; column A0 is the clock inverters' VSS/VDD column K2): the D stage MN31/MN32,
    MP31/MP32, the SCD stage MN33/MN34, MP33/MP34 and the dm inverter MN35/MP35.
    A1 D: contacts in both bands, Metal2 track 13. A3 (MN32 sb / MP32 SCE): band contacts.
    A5 (MN33 SCE / MP33 sb): SCE contact in the middle band, sb contact in the empty inner p tier.
    A7 SCD and A9 ym: one poly from ON to OP through the empty inner tiers (SCD contact right of A7
    in the lower band, track 15). A4 ym reaches A9 in both bands. A10 dm: Metal2 track 17, Metal3
    bridge to track 5.
  chain KN (IN): MN0B, the second finger of the CLK -> cb pull-down, right of MN0 on the cb column K4
    (CLK by a poly bar from K3, VSS by Metal1 to the K2 strip just above lo3).
  chain S (IN/IP, right end): the select inverter MN30/MP30; sb strips joined at mid, reaching A3
    (lower band, lo1) and A5 (inner p tier, IP.m); VSS/VDD strips run to the rails.
  SCE: one Metal1 in the upper band (up0) from A3 to the S1 gate, Via1 to track 14, down to the A5
    contact in the middle band.
Metal2 tracks added: 13 D, 14 CLK (lower band) and SCE (from the middle band up), 15 SCD, 17 dm.
"""

from grpadff.library import _load

CORE = _load("dff/tier_core.py")  # the core shared with the other four-tier flops

CHAINS = dict(CORE.CHAINS_QN, **{
    "KN": CORE.CHAIN_KN,             # MN0B: see tier_core.CHAIN_KN
    "A": CORE.CHAIN_A,               # scan multiplexer
    "S": CORE.CHAIN_S,               # select inverter
})

JOINS = CORE.JOINS_O_QN + CORE.JOINS_K + CORE.JOINS + CORE.JOINS_MUX + [
    [("S1", "IN"), ("S1", "IP")],    # SCE (select inverter)
]
CONTACTS = CORE.CONTACTS_SQ_QN + CORE.CONTACTS + CORE.CONTACTS_K + [CORE.CONTACT_CLK] + CORE.CONTACTS_MUX_KN + [
    ("A9", "ON", "lo0", "c"),        # ym below
    ("A9", "OP", "up1", "c"),        # ym above
    ("S1", "IP", "up0", "lv"),       # SCE: select inverter
]
PADS = CORE.PADS
POLY = CORE.POLY + [CORE.POLY_CLK_KN]
CONTACT_COUNT = dict(CORE.CONTACT_COUNT, **{"A8@ON": 1, "A10@ON": 1})
STRIPS = dict(CORE.STRIPS_O_QN, **CORE.STRIPS, **CORE.STRIPS_K, **{
    "A4@ON": ["lo0"], "A4@OP": ["up1"], "A10@ON": ["ON.b"],
    "KN2@IN": [CORE.VSS_KN],
    "S0@IN": ["mid", CORE.SB_LV], "S0@IP": ["mid"], "S2@IN": ["VSS"], "S2@IP": ["VDD"],
})
WIRES = CORE.WIRES_SQ_QN + CORE.WIRES_RESET_B + [
    ("dm", [("N1", "lo1-0.06"), "N3@ON"]),
    ("dm", [("t5", "up1"), ("t6", "up1")]),
] + CORE.WIRES_CB_K + CORE.WIRES + [
    ("Q", [("O4", "mid"), ("t2", "mid")]),
] + CORE.WIRES_Q_N_JOGS + CORE.WIRES_M1_JOGS + [
    ("VSS", [("O2", "IN.m"), ("t1", "IN.m")], "jog"),
] + CORE.WIRES_SUPPLY_INNER + [
    ("VSS", [("E2", "ON.m"), ("t1", "ON.m")], "jog"),
] + CORE.WIRES_SUPPLY_OUTER + CORE.WIRES_KN + CORE.WIRES_MUX_D + CORE.WIRES_YM + [
    ("sb", ["A3@ON", ("S0", CORE.SB_LV)]),
    ("SCE", [("t14-1p", CORE.SCE_MID), ("t14", CORE.SCE_MID)], "via"),   # M1.d: area for the A5 contact and Via1
    ("SCD", [("t15", "lo3"), ("t15+1p", "lo3")], "via"),                 # M1.d
    ("sb", ["A5@OP", ("S0", "IP.m")]),
    ("SCE", ["A3@OP", "S1@IP"]),
    ("dm", [("A10", "ON.m"), ("t17", "ON.m")], "jog"), ("dm", [("A10", "OP.m"), ("t17", "OP.m")], "jog"),
]
VIAS = CORE.VIAS
M2 = [("Q_N", 0, "ON.m", "OP.m"), ("VSS", 1, "ON.m", "IN.m"), ("Q", 2, "mid", "mid")] + CORE.M2_M1_4 + [
    ("dm", 5, "lo1-0.06", "up1")] + CORE.M2_M1_8 + [CORE.M2_RESET_B] + CORE.M2_MUX_KN + [("dm", 17, "ON.m", "OP.m")]
BRIDGES = [("dm", [5, 17])]
UPRIGHT_VIAS = CORE.UPRIGHT_VIAS
FLAT_VIAS = CORE.FLAT_VIAS
PINS = {"Q_N": (0, "mid"), "Q": (2, "mid"), "RESET_B": CORE.PIN_RESET_B, **CORE.PINS_MUX_KN}


def spec_sdfrbp_1(name="grpadff_sdfrbp_1", sites=19):
    return CORE.spec(name, "cells/dff/sdff.cdl", sites, globals())


CELLS = [spec_sdfrbp_1()]
