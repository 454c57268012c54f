"""grpadff_sdfrbp_2 (netlist cells/dff/sdff.cdl) drawn in four tiers by grpadff.tiers, 20 sites.

Started from the grpadff_sdfrbp_1 data (cells/dff/compact_scan.py) with the output stage of grpadff_dfrbp_2
(cells/dff/compact_drive.py); what they share is in cells/dff/tier_core.py.
- Left edge (as dfrbp_2): the sq / Q inverter pair on the inner tiers with Q at the left edge, Q one Metal1
  column through all four tiers with its second finger MN18 / MP18 on the outer tiers; the s1 poly of
  MN17/MP17 runs through all four tiers and also gates MN18/MP18. sq leaves the slave at mid on Metal2
  track 2 and crosses to the Q_N inverter on the Metal3 bridge (bridges.m3_track).
- Right edge: the Q_N inverter as a four-tier column pair: its sq gates MN20 (outer n), MN21 (inner n),
  MP21 (inner p), MP20 (outer p) are one poly through all four tiers (X1 / Y3, sq contact at mid on
  Metal2 track 18, which takes the Metal3 bridge from track 2), its Q_N drains one Metal1 column through
  all four tiers at the last column position (X2 / Y4, Metal2 pin on track 19). The inner fingers share
  their supply column Y2 with the select inverter S (chain Y: sb, MN30, supply, as in sdfrbp_1 but
  0.03 to the left); the outer fingers have their own supply column X0 under Y2 (one contact each), and
  Y2 reaches X0 by Metal2 track 18 (a Metal1 strip at Y2 would stand M1.b short of the dm Via1 pads).
- Multiplexer chain A as in sdfrbp_1; its output dm leaves the A10 drains by Metal1 jogs in the bands
  (lo0, up1) to Metal2 track 17, then the second bridge track (bridges.m3_track_2) to track 5; the ym
  contacts of A9 turn vertical (lv) to stay M1.b from those dm strips.
- Chain KN (inner n tier, as in sdfrbp_1): MN0B, the second finger of the CLK -> cb pull-down, right of MN0 on
  the cb column K4 (CLK by a poly bar from K3 below the inner NMOS, VSS by Metal1 to the K2 strip just above
  lo3). So sb runs at lo1 (A3 contact, Y0 strip), SCE reaches the A5 contact in the middle band, SCD has its
  contact right of A7 at lo3 (track 15), CLK Metal1 and Via1 sit just above lo2; the D Via1 at track 13 lo0
  is flat (an upright one stands M1.b short of the sb wire).
Area: 20 sites, 9.60 x 7.56 um = 72.58 um2 (the kit's sg13g2_sdfrbp_2: 72.58 um2).
Metal2 tracks: 0 Q, 2 sq, 3 m1, 4 VSS/VDD, 5 dm, 7 m1, 8 VSS/VDD, 9 RESET_B, 13 D, 14 CLK (lower band) and
SCE (middle band up), 15 SCD, 17 dm, 18 sq (mid band) and the Y2-X0 VSS / VDD straps, 19 Q_N.
"""

from grpadff.library import _load

CORE = _load("dff/tier_core.py")  # the core shared with the other four-tier flops

Y_AT = 16.6875   # inner chain Y0 at 8.25 (Y4, the Q_N column, on the last column position 9.27)
X_AT = 17.75     # outer chain X0 at 8.76, under Y2

CHAINS = dict(CORE.CHAINS_Q, **{      # the dfrbp_2 output stage: Q at the left edge through all four tiers
    "A": CORE.CHAIN_A,               # scan multiplexer (sdfrbp_1)
    "KN": CORE.CHAIN_KN,             # MN0B, as in sdfrbp_1: see tier_core.CHAIN_KN
    # inner tiers, right: select inverter S and the inner Q_N fingers, sharing the supply column Y2
    "Y": {"at": {0: Y_AT},
          "rows": {"IN": ["sb", "MN30", "VSS", "MN21", "Q_N"], "IP": ["sb", "MP30", "VDD", "MP21", "Q_N"]}},
    # outer tiers, right: the outer Q_N fingers
    "X": {"at": {0: X_AT},
          "rows": {"ON": ["VSS", "MN20", "Q_N"], "OP": ["VDD", "MP20", "Q_N"]}},
})

JOINS = CORE.JOINS_O_Q + CORE.JOINS_K + CORE.JOINS + CORE.JOINS_MUX + [
    [("Y1", "IN"), ("Y1", "IP")],                                # SCE (select inverter)
    [("X1", "ON"), ("Y3", "IN"), ("Y3", "IP"), ("X1", "OP")],    # sq: Q_N inverter, all four fingers
]

CONTACTS = CORE.CONTACTS + CORE.CONTACTS_K + [CORE.CONTACT_CLK] + CORE.CONTACTS_MUX_KN + [
    ("A9", "ON", "lo0", "lv"),       # ym below (clear of the dm strip of A10)
    ("A9", "OP", "up1", "lv"),       # ym above
    ("Y1", "IP", "up0", "lv"),       # SCE: select inverter
    ("Y3", "IN", "mid", "lv"),       # sq: Q_N inverter, to Metal2 track 18
]
PADS = CORE.PADS
POLY = CORE.POLY + [CORE.POLY_CLK_KN]
CONTACT_COUNT = dict(CORE.CONTACT_COUNT, **{"A8@ON": 1, "X0@ON": 1, "X0@OP": 1})

STRIPS = dict(CORE.STRIPS_O_Q, **CORE.STRIPS, **CORE.STRIPS_K, **{
    "A4@ON": ["lo0"], "A4@OP": ["up1"], "A10@ON": ["lo0"], "A10@OP": ["up1"],
    "KN2@IN": [CORE.VSS_KN], "Y0@IN": ["mid", CORE.SB_LV], "Y0@IP": ["mid"],
    "Y4@IN": ["mid", "ON.m"], "Y4@IP": ["mid", "OP.m"],     # Q_N: one Metal1 column through all four tiers
})

VSS_Y = "IN.m-0.1"   # inner supply strap Via1 (track 18) low enough for M2.b below the sq Metal2 of track 18
VSS_X = "ON.m-0.3"   # outer end of the strap, below the count-1 contact of X0
VDD_Y = "IP.m+0.6"
VDD_X = "OP.m+0.3"
WIRES = [
    ("sq", [("O4", "lo3"), "B3@IN"]),
    ("sq", [("O4", "mid"), ("t2", "mid")]),
] + CORE.WIRES_RESET_B + [
    ("dm", [("N1", "lo1-0.06"), "N3@ON"]),
    ("dm", [("t5", "up1"), ("t6", "up1")]),
] + CORE.WIRES_CB_K + CORE.WIRES + CORE.WIRES_KN + CORE.WIRES_Q_JOGS + CORE.WIRES_M1_JOGS \
    + CORE.WIRES_SUPPLY_INNER + CORE.WIRES_SUPPLY_OUTER + CORE.WIRES_MUX_D + CORE.WIRES_YM + [  # scan multiplexer: D, ym, then sb, SCE, SCD
    ("sb", ["A3@ON", ("Y0", CORE.SB_LV)]),
    ("sb", ["A5@OP", ("Y0", "IP.m")]),
    ("SCE", ["A3@OP", "Y1@IP"]),
    ("SCE", [("t14-1p", CORE.SCE_MID), ("t14", CORE.SCE_MID)], "via"),   # M1.d: area for the A5 contact and Via1
    ("SCD", [("t15", "lo3"), ("t15+1p", "lo3")], "via"),       # M1.d
    # dm: band jogs from the A10 drains to track 17
    ("dm", [("A10", "lo0"), ("t17", "lo0")], "via"), ("dm", [("A10", "up1"), ("t17", "up1")], "via"),
    # Q_N inverter: sq from track 18, supply straps of the inner column Y2 on track 18
    ("sq", ["Y3@IN", ("t18", "mid")]), ("sq", [("t18-0.6p", "mid"), ("t18", "mid")], "pad"),  # M1.d area
    ("VSS", [("Y2", VSS_Y), ("t18", VSS_Y)], "jog"), ("VSS", [("X0", VSS_X), ("t18", VSS_X)], "jog"),
    ("VDD", [("Y2", VDD_Y), ("t18", VDD_Y)], "jog"), ("VDD", [("X0", VDD_X), ("t18", VDD_X)], "jog"),
]
VIAS = CORE.VIAS + [(19, "mid")]
M2 = [("Q", 0, "ON.m", "OP.m"), ("sq", 2, "mid", "mid")] + CORE.M2_M1_4 + [
    ("dm", 5, "lo1-0.06", "up1")] + CORE.M2_M1_8 + [
    CORE.M2_RESET_B] + CORE.M2_MUX_KN + [
    ("dm", 17, "lo0", "up1"), ("sq", 18, "mid", "mid"), ("VSS", 18, VSS_X, VSS_Y), ("VDD", 18, VDD_Y, VDD_X),
]
M2_BARE = [("sq", 2, "mid-0.5", "mid+0.6"), ("sq", 18, "mid-0.5", "mid+0.6")]  # M2.d area
BRIDGES = [("sq", [2, 18]), ("dm", [5, 17], "m3_track_2")]
UPRIGHT_VIAS = CORE.UPRIGHT_VIAS + [(13, "up1"), (18, "mid"), (19, "mid"),
                (18, VSS_Y), (18, VSS_X), (18, VDD_Y), (18, VDD_X)]
FLAT_VIAS = CORE.FLAT_VIAS
PINS = {"Q": (0, "mid"), "Q_N": (19, "mid"), "RESET_B": CORE.PIN_RESET_B, **CORE.PINS_MUX_KN}


def spec_sdfrbp_2(name="grpadff_sdfrbp_2", sites=20):
    return CORE.spec(name, "cells/dff/sdff.cdl", sites, globals())


CELLS = [spec_sdfrbp_2()]
