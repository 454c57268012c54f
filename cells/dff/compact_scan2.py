"""grpadff_sdfrbp_2 (netlist cells/dff/sdff.cdl) drawn in four tiers by grpadff.tiers, 20 sites.

Started from the grpadff_sdfrbp_1 data (cells/dff/compact_scan.py) with the output stage of grpadff_dfrbp_2
(cells/dff/compact_drive.py); the data files import nothing from each other, so both are copied here.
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

TIERS = {"ON": ("n", "outer"), "IN": ("n", "inner"), "IP": ("p", "inner"), "OP": ("p", "outer")}

Y_AT = 16.6875   # inner chain Y0 at 8.25 (Y4, the Q_N column, on the last column position 9.27)
X_AT = 17.75     # outer chain X0 at 8.76, under Y2

CHAINS = {
    # dfrbp_2 output stage: Q at the left edge through all four tiers
    "O": {"rows": {"IN": ["Q", "MN17", "VSS", "MN16", "sq"], "IP": ["Q", "MP17", "VDD", "MP16", "sq"]}},
    "B": {"at": {0: 3.76}, "stretch": {9: 1},
          "rows": {"IN": ["VSS", "MN15", "~y4", "MN14", "~x4", "MN13", "s1", "MN12", "~x3", "MN11", "VSS", "MN10", "m2"],
                   "IP": ["s1", "MP15", "VDD", "MP14", "~a4", "MP13", "s1", "MP12", "~a3", "MP11", "VDD", "MP10", "m2"]}},
    "K": {"after": "B", "rows": {"IN": ["c", "MN1", "VSS", "MN0", "cb"], "IP": ["c", "MP1", "VDD", "MP0", "cb"]}},
    "E": {"rows": {"ON": ["Q", "MN18", "VSS"]}},
    "N": {"anchor": {1: "B1"}, "align": {3: "B3", 9: "B9"},
          "rows": {"ON": ["VSS", "MN3", "~y", "MN4", "~x", "MN5", "m1", "MN6", "~x2", "MN7", "~z", "MN8", "VSS"]}},
    "F": {"at": {6: 3.76}, "rows": {"OP": ["Q", "MP18", "VDD", "MP3", "m1", "MP8", "VDD"]}},
    "P": {"anchor": {1: "B3"}, "align": {7: "B9"}, "rows": {"OP": ["VDD", "MP4", "~a", "MP5", "m1", "MP6", "~a2", "MP7", "VDD"]}},
    # scan multiplexer (sdfrbp_1)
    "A": {"align": {0: "K2"}, "stretch": {3: 3},
          "rows": {"ON": ["VSS", "MN31", "~n0", "MN32", "ym", "MN33", "~n1", "MN34", "VSS", "MN35", "dm"],
                   "OP": ["VDD", "MP31", "~p0", "MP32", "ym", "MP33", "~p1", "MP34", "VDD", "MP35", "dm"]}},
    # second finger of the CLK -> cb pull-down, MN0B, in the inner n tier right of MN0 (as in sdfrbp_1): its gate
    # KN1 joins K3 by a poly bar just below the inner NMOS, its VSS column KN2 reaches the K2 VSS strip by Metal1
    # just above lo3; so sb moves to lo1 in the lower band, SCE reaches MN33 above the inner NMOS (middle band)
    # and SCD gets its contact right of A7 at lo3
    "KN": {"align": {0: "K4"}, "rows": {"IN": ["cb", "MN0B", "VSS"]}},
    # inner tiers, right: select inverter S and the inner Q_N fingers, sharing the supply column Y2
    "Y": {"at": {0: Y_AT},
          "rows": {"IN": ["sb", "MN30", "VSS", "MN21", "Q_N"], "IP": ["sb", "MP30", "VDD", "MP21", "Q_N"]}},
    # outer tiers, right: the outer Q_N fingers
    "X": {"at": {0: X_AT},
          "rows": {"ON": ["VSS", "MN20", "Q_N"], "OP": ["VDD", "MP20", "Q_N"]}},
}

JOINS = [
    [("E1", "ON"), ("O1", "IN"), ("O1", "IP"), ("F1", "OP")],  # s1: Q fingers
    [("O3", "IN"), ("O3", "IP")],                                # s1: sq inverter
    [("K1", "IN"), ("K1", "IP")], [("K3", "IN"), ("K3", "IP")],
    [("N1", "ON"), ("B1", "IN"), ("B1", "IP")],                  # RESET_B
    [("B3", "IN"), ("B3", "IP")],                                # sq
    [("N5", "ON"), ("B5", "IN")], [("B5", "IP"), ("P3", "OP")],  # cb below, c above
    [("N7", "ON"), ("B7", "IN")], [("B7", "IP"), ("P5", "OP")],  # c below, cb above
    [("N9", "ON"), ("B9", "IN"), ("B9", "IP"), ("P7", "OP")],    # m2
    [("B11", "IN"), ("B11", "IP")],                              # m1 inverter
    [("A7", "ON"), ("A7", "OP")],                                # SCD through the empty inner tiers
    [("A9", "ON"), ("A9", "OP")],                                # ym (dm inverter)
    [("Y1", "IN"), ("Y1", "IP")],                                # SCE (select inverter)
    [("X1", "ON"), ("Y3", "IN"), ("Y3", "IP"), ("X1", "OP")],    # sq: Q_N inverter, all four fingers
]

SCE_MID = "mid-0.2143"               # Cnt.e above the inner NMOS Activ, in the middle band
VSS_KN = "lo3+0.0714"                # M1.b above the CLK Via1, below the K4 contacts
CLK_LV = "lo2+0.0714"                # CLK Metal1 and Via1: M1.b below the VSS wire, above sb
SB_LV = "lo1+0.0595"                 # sb: M1.b above the D pad (A1), below the CLK Via1
CLK_BAR = "IN.b-0.3214"              # Gat.d + half a gate length below the inner NMOS Activ
CONTACTS = [
    ("B3", "IN", "lo3", "l"),        # sq: MN14/MP14
    ("N1", "ON", "lo0", "l"),        # RESET_B below
    ("B1", "IP", "up1", "l"),        # RESET_B above
    ("F5", "OP", "up1", "c"),        # RESET_B: MP8 (MP3 by the top bar)
    ("N11", "ON", "lo0", "r"),       # RESET_B: MN8
    ("N3", "ON", "lo1-0.06", "l"),   # dm: MN4
    ("P1", "OP", "up1", "l"),        # dm: MP4
    ("N5", "ON", "lo1-0.06", "r"),   # cb below
    ("N7", "ON", "lo3", "l"),        # c below
    ("B5", "IP", "up0", "r"),        # c above
    ("B7", "IP", "up1", "c"),        # cb above
    ("B9", "IN", "mid", "r"),        # m2
    ("B11", "IN", "lo2", "c"),       # m1 inverter gate
    ("K1", "IN", "lo1-0.06", "lv"),  # cb: clock inverter 2 gate, below
    ("K1", "IP", "up1", "lv"),       # cb above
    ("K1", "IN", "mid", "rv"),       # cb from the clock inverter 1 drain
    ("K3", "IN", "lo2", "rv"),       # CLK
    ("A1", "ON", "lo0", "rv"),       # D below
    ("A1", "OP", "up1", "rv"),       # D above
    ("A3", "ON", SB_LV, "c"),        # sb: MN32
    ("A3", "OP", "up0", "c"),        # SCE: MP32
    ("A5", "ON", SCE_MID, "l"),      # SCE: MN33, above the inner n tier (MN0B stands left of it)
    ("A5", "OP", "IP.m", "l"),       # sb: MP33, in the empty inner p tier
    ("A7", "ON", "lo3", "r"),        # SCD
    ("A9", "ON", "lo0", "lv"),       # ym below (clear of the dm strip of A10)
    ("A9", "OP", "up1", "lv"),       # ym above
    ("Y1", "IP", "up0", "lv"),       # SCE: select inverter
    ("Y3", "IN", "mid", "lv"),       # sq: Q_N inverter, to Metal2 track 18
]
PADS = [("B0-1p", "mid", "c")]       # s1: end of the poly bar from the sq and Q inverter gates
POLY = [
    [("O1", "mid"), ("B0-1p", "mid")],       # s1 bar
    [("F3", "OP.cap"), ("F5", "OP.cap")],    # RESET_B: MP3 to MP8
    [("K3", CLK_BAR), ("KN1", CLK_BAR)],     # CLK: MN0/MP0 to MN0B
]
CONTACT_COUNT = {"N0@ON": 1, "N6@ON": 1, "N12@ON": 1, "A8@ON": 1, "X0@ON": 1, "X0@OP": 1}

STRIPS = {
    "O0@IN": ["mid", "ON.m"], "O0@IP": ["mid", "OP.m"], "O4@IN": ["mid", "lo3"], "O4@IP": ["mid"],
    "O2@IN": ["VSS"], "O2@IP": ["VDD"], "B0@IP": ["mid"], "B2@IP": ["up0b"], "B6@IN": ["mid"], "B6@IP": ["mid"],
    "B12@IN": ["mid"], "B12@IP": ["mid"], "K0@IN": ["mid", "lo3"], "K0@IP": ["mid", "up0"],
    "K4@IN": ["mid"], "K4@IP": ["mid"], "K2@IN": ["VSS"], "K2@IP": ["VDD"],
    "A4@ON": ["lo0"], "A4@OP": ["up1"], "A10@ON": ["lo0"], "A10@OP": ["up1"],
    "KN2@IN": [VSS_KN], "Y0@IN": ["mid", SB_LV], "Y0@IP": ["mid"],
    "Y4@IN": ["mid", "ON.m"], "Y4@IP": ["mid", "OP.m"],     # Q_N: one Metal1 column through all four tiers
}

VSS_Y = "IN.m-0.1"   # inner supply strap Via1 (track 18) low enough for M2.b below the sq Metal2 of track 18
VSS_X = "ON.m-0.3"   # outer end of the strap, below the count-1 contact of X0
VDD_Y = "IP.m+0.6"
VDD_X = "OP.m+0.3"
WIRES = [
    ("sq", [("O4", "lo3"), "B3@IN"]),
    ("sq", [("O4", "mid"), ("t2", "mid")]),
    ("RESET_B", ["N1@ON", ("N1-1p", "lo0-0.2857"), ("t9", "lo0-0.2857")]),
    ("RESET_B", ["N11@ON", ("N11", "lo0-0.2857")]),
    ("RESET_B", ["F5@OP", "B1@IP"]),
    ("dm", [("N1", "lo1-0.06"), "N3@ON"]),
    ("dm", [("t5", "up1"), ("t6", "up1")]),
    ("cb", ["N5@ON", "K1@IN:lo1-0.06"]),
    ("cb", ["B7@IP", "K1@IP"]),
    ("cb", ["K1@IN:mid", ("K4", "mid")]),
    ("c", ["N7@ON", ("K0", "lo3")]),
    ("c", ["B5@IP", ("K0", "up0")]),
    ("m1", [("t3", "lo2"), "B11@IN"]),
    ("m2", ["B9@IN", ("B12", "mid")]),
    ("s1", [("B0-1p", "mid"), ("B6", "mid")]),
    ("CLK", [("K3+0.3333p", CLK_LV), ("t14", CLK_LV)]),
    ("VSS", [("K2", VSS_KN), ("KN2", VSS_KN)]),
    # jogs inside the tiers to the Metal2 tracks
    ("Q", [("E0", "ON.m"), ("t0", "ON.m")], "jog"), ("Q", [("F0", "OP.m"), ("t0", "OP.m")], "jog"),
    ("m1", [("N6", "ON.m"), ("t7", "ON.m")], "via"), ("m1", [("P4", "OP.m"), ("t7", "OP.m")], "jog"),
    ("m1", [("F4", "OP.m"), ("t3", "OP.m")], "jog"),
    ("VSS", [("B0", "IN.m"), ("t4", "IN.m")], "jog"),
    ("VSS", [("B10", "IN.m"), ("t8", "IN.m")], "jog"), ("VDD", [("B10", "IP.m"), ("t8", "IP.m")], "jog"),
    ("VDD", [("B2", "up0b"), ("t4", "up0b")], "via"),
    ("VSS", [("N0", "ON.m-0.12"), ("t4", "ON.m-0.12")], "via"), ("VDD", [("F6", "OP.m"), ("t4", "OP.m")], "jog"),
    ("VSS", [("N12", "ON.m-0.12"), ("t8", "ON.m-0.12")], "via"), ("VDD", [("P8", "OP.m"), ("t8", "OP.m")], "jog"),
    # scan multiplexer
    ("D", ["A1@ON", ("t13", "lo0")], "pad"),
    ("D", ["A1@OP", ("t13", "up1")], "pad"),
    ("ym", [("A4", "lo0"), "A9@ON"]),
    ("ym", [("A4", "up1"), "A9@OP"]),
    ("sb", ["A3@ON", ("Y0", SB_LV)]),
    ("sb", ["A5@OP", ("Y0", "IP.m")]),
    ("SCE", ["A3@OP", "Y1@IP"]),
    ("SCE", [("t14-1p", SCE_MID), ("t14", SCE_MID)], "via"),   # M1.d: area for the A5 contact and Via1
    ("SCD", [("t15", "lo3"), ("t15+1p", "lo3")], "via"),       # M1.d
    # dm: band jogs from the A10 drains to track 17
    ("dm", [("A10", "lo0"), ("t17", "lo0")], "via"), ("dm", [("A10", "up1"), ("t17", "up1")], "via"),
    # Q_N inverter: sq from track 18, supply straps of the inner column Y2 on track 18
    ("sq", ["Y3@IN", ("t18", "mid")]), ("sq", [("t18-0.6p", "mid"), ("t18", "mid")], "pad"),  # M1.d area
    ("VSS", [("Y2", VSS_Y), ("t18", VSS_Y)], "jog"), ("VSS", [("X0", VSS_X), ("t18", VSS_X)], "jog"),
    ("VDD", [("Y2", VDD_Y), ("t18", VDD_Y)], "jog"), ("VDD", [("X0", VDD_X), ("t18", VDD_X)], "jog"),
]
VIAS = [(7, "lo2"), (19, "mid")]
M2 = [
    ("Q", 0, "ON.m", "OP.m"), ("sq", 2, "mid", "mid"),
    ("m1", 3, "lo2", "OP.m"), ("VSS", 4, "ON.m-0.12", "IN.m"), ("VDD", 4, "up0b", "OP.m"),
    ("dm", 5, "lo1-0.06", "up1"), ("m1", 7, "ON.m", "OP.m"), ("VSS", 8, "ON.m-0.12", "IN.m"),
    ("VDD", 8, "IP.m", "OP.m"), ("RESET_B", 9, "lo0-0.2857", "lo0-0.2857"), ("CLK", 14, CLK_LV, CLK_LV),
    ("D", 13, "lo0", "up1"), ("SCD", 15, "lo3", "lo3"), ("SCE", 14, SCE_MID, "up0"), ("dm", 17, "lo0", "up1"),
    ("sq", 18, "mid", "mid"), ("VSS", 18, VSS_X, VSS_Y), ("VDD", 18, VDD_Y, VDD_X),
]
M2_BARE = [("sq", 2, "mid-0.5", "mid+0.6"), ("sq", 18, "mid-0.5", "mid+0.6")]  # M2.d area
BRIDGES = [("sq", [2, 18]), ("dm", [5, 17], "m3_track_2")]
UPRIGHT_VIAS = [(5, "up1"), (4, "up0b"), (13, "up1"), (18, "mid"), (19, "mid"),
                (18, VSS_Y), (18, VSS_X), (18, VDD_Y), (18, VDD_X)]
FLAT_VIAS = [(7, "ON.m")]
PINS = {"Q": (0, "mid"), "Q_N": (19, "mid"), "RESET_B": (9, "lo0-0.2857"), "CLK": (14, CLK_LV),
        "D": (13, "mid"), "SCD": (15, "lo3"), "SCE": (14, "mid")}


def spec_sdfrbp_2(name="grpadff_sdfrbp_2", sites=20):
    return {"name": name, "cdl": "cells/dff/sdff.cdl", "netlist_cell": name, "sites": sites,
            "tiers": TIERS, "band_tiers": {"lo": ("ON", "IN"), "up": ("IP", "OP")}, "chains": CHAINS,
            "joins": JOINS, "contacts": CONTACTS, "pads": PADS, "contact_count": CONTACT_COUNT,
            "strips": STRIPS, "wires": WIRES, "poly": POLY, "vias": VIAS, "upright_vias": UPRIGHT_VIAS,
            "flat_vias": FLAT_VIAS, "m2": M2, "m2_bare": M2_BARE, "bridges": BRIDGES, "pins": PINS,
            "master_storage": "B11@IN"}  # the m2 inverter's gate contact (damaged-copy test)


CELLS = [spec_sdfrbp_2()]
