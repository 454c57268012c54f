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

TIERS = {"ON": ("n", "outer"), "IN": ("n", "inner"), "IP": ("p", "inner"), "OP": ("p", "outer")}

CHAINS = {
    "O": {"rows": {"IN": ["Q", "MN17", "VSS", "MN16", "sq"], "IP": ["Q", "MP17", "VDD", "MP16", "sq"]}},
    "B": {"at": {0: 3.76}, "stretch": {9: 1},
          "rows": {"IN": ["VSS", "MN15", "~y4", "MN14", "~x4", "MN13", "s1", "MN12", "~x3", "MN11", "VSS", "MN10", "m2"],
                   "IP": ["s1", "MP15", "VDD", "MP14", "~a4", "MP13", "s1", "MP12", "~a3", "MP11", "VDD", "MP10", "m2"]}},
    # clock inverters; the CLK -> cb inverter has a second finger (MN0B/MP0B) right of the first, sharing
    # the cb column K4; its VSS/VDD column K6 stands over the Q_N inverter's right supply column R4
    "K": {"after": "B", "rows": {"IN": ["c", "MN1", "VSS", "MN0", "cb", "MN0B", "VSS"],
                                 "IP": ["c", "MP1", "VDD", "MP0", "cb", "MP0B", "VDD"]}},
    "E": {"rows": {"ON": ["Q", "MN18", "VSS"]}},
    "N": {"anchor": {1: "B1"}, "align": {3: "B3", 9: "B9"},
          "rows": {"ON": ["VSS", "MN3", "~y", "MN4", "~x", "MN5", "m1", "MN6", "~x2", "MN7", "~z", "MN8", "VSS"]}},
    "F": {"at": {6: 3.76}, "rows": {"OP": ["Q", "MP18", "VDD", "MP3", "m1", "MP8", "VDD"]}},
    "P": {"anchor": {1: "B3"}, "align": {7: "B9"}, "rows": {"OP": ["VDD", "MP4", "~a", "MP5", "m1", "MP6", "~a2", "MP7", "VDD"]}},
    # Q_N inverter, two fingers, its supply columns overlapping the clock inverters' K2 strips
    # (its first column 0.03 right of K2: Cnt.e / Gat.d from the cb contact of K1 above the inner PMOS)
    "R": {"at": {0: 11.6667},
          "rows": {"ON": ["VSS", "MN20", "Q_N", "MN21", "VSS"], "OP": ["VDD", "MP20", "Q_N", "MP21", "VDD"]}},
}

JOINS = [
    [("E1", "ON"), ("O1", "IN"), ("O1", "IP"), ("F1", "OP")],  # s1: Q fingers
    [("O3", "IN"), ("O3", "IP")],                                # s1: sq inverter
    [("K1", "IN"), ("K1", "IP")], [("K3", "IN"), ("K3", "IP")], [("K5", "IN"), ("K5", "IP")],
    [("N1", "ON"), ("B1", "IN"), ("B1", "IP")],                  # RESET_B
    [("B3", "IN"), ("B3", "IP")],                                # sq
    [("N5", "ON"), ("B5", "IN")], [("B5", "IP"), ("P3", "OP")],  # cb below, c above
    [("N7", "ON"), ("B7", "IN")], [("B7", "IP"), ("P5", "OP")],  # c below, cb above
    [("N9", "ON"), ("B9", "IN"), ("B9", "IP"), ("P7", "OP")],    # m2
    [("B11", "IN"), ("B11", "IP")],                              # m1 inverter
]

CONTACTS = [
    ("B3", "IN", "lo3", "l"),        # sq: MN14/MP14
    ("N1", "ON", "lo0", "l"),        # RESET_B below
    ("B1", "IP", "up1", "l"),        # RESET_B above
    ("F5", "OP", "up1", "c"),        # RESET_B: MP8 (MP3 by the top bar)
    ("N11", "ON", "lo0", "r"),       # RESET_B: MN8
    ("N3", "ON", "lo1-0.06", "l"),   # D: MN4
    ("P1", "OP", "up1", "l"),        # D: MP4
    ("N5", "ON", "lo1-0.06", "r"),   # cb below
    ("N7", "ON", "lo3", "l"),        # c below
    ("B5", "IP", "up0", "r"),        # c above
    ("B7", "IP", "up1", "c"),        # cb above
    ("B9", "IN", "mid", "r"),        # m2
    ("B11", "IN", "lo2", "c"),       # m1 inverter gate
    ("K1", "IN", "lo1-0.06", "lv"),  # cb: clock inverter 2 gate, below
    ("K1", "IP", "up1", "lv"),       # cb above
    ("K1", "IN", "mid", "rv"),       # cb from the clock inverter 1 drain
    ("K5", "IN", "mid", "rv"),       # CLK: both cb fingers (K3 and K5 joined by a poly bar below the inner NMOS)
]
PADS = [("B0-1p", "mid", "c")]       # s1: end of the poly bar from the sq and Q inverter gates
# sq reaches the Q_N inverter gates on Metal2 track 10 (left of the inverter, clear of the clock
# inverters' columns): a poly contact under a Via1 in each band, poly bars along the outer tiers' caps
D2_SQ_LO, D2_SQ_UP = "lo0-0.2857", "OP.m-0.2143"   # below the cb wire (lo1-0.06), above the cb wire (up1)
D2_PADS = PADS + [("t10", D2_SQ_LO, "c"), ("t10", D2_SQ_UP, "c")]
D2_CLK_BAR = "IN.b-0.3214"                         # Gat.d + half a gate length below the inner NMOS Activ
POLY = [
    [("O1", "mid"), ("B0-1p", "mid")],       # s1 bar
    [("F3", "OP.cap"), ("F5", "OP.cap")],    # RESET_B: MP3 to MP8
    [("t10", D2_SQ_LO), ("t10", "ON.cap"), ("R3", "ON.cap")],    # sq: pad to MN20, MN21
    [("t10", D2_SQ_UP), ("t10", "OP.cap"), ("R3", "OP.cap")],    # sq: pad to MP20, MP21
    [("K3", D2_CLK_BAR), ("K5", D2_CLK_BAR)],                    # CLK: MN0/MP0 to MN0B/MP0B
]
CONTACT_COUNT = {"N0@ON": 1, "N6@ON": 1, "N12@ON": 1}

STRIPS = {
    "O0@IN": ["mid", "ON.m"], "O0@IP": ["mid", "OP.m"], "O4@IN": ["mid", "lo3"], "O4@IP": ["mid"],
    "O2@IN": ["VSS"], "O2@IP": ["VDD"], "B0@IP": ["mid"], "B2@IP": ["up0b"], "B6@IN": ["mid"], "B6@IP": ["mid"],
    "B12@IN": ["mid"], "B12@IP": ["mid"], "K0@IN": ["mid", "lo3"], "K0@IP": ["mid", "up0"],
    "K4@IN": ["mid"], "K4@IP": ["mid"], "K2@IN": ["VSS"], "K2@IP": ["VDD"], "K6@IN": ["lo0-0.5"], "K6@IP": ["up1+0.5"],
    "R4@ON": ["lo0"], "R4@OP": ["up1"],   # K6 meets the Q_N inverter's supply column R4 in the bands
}

WIRES = [
    ("sq", [("O4", "lo3"), "B3@IN"]),
    ("sq", [("O4", "mid"), ("t2", "mid")]),
    ("CLK", ["K5@IN", ("t14", "mid")], "pad"),
    ("sq", [("t10", D2_SQ_LO), ("t10+1p", D2_SQ_LO)], "via"), ("sq", [("t10", D2_SQ_UP), ("t10+1p", D2_SQ_UP)], "via"),  # M1.d
    ("RESET_B", ["N1@ON", ("N1-1p", "lo0-0.2857"), ("t9", "lo0-0.2857")]),
    ("RESET_B", ["N11@ON", ("N11", "lo0-0.2857")]),
    ("RESET_B", ["F5@OP", "B1@IP"]),
    ("D", [("N1", "lo1-0.06"), "N3@ON"]),
    ("D", [("t5", "up1"), ("t6", "up1")]),
    ("cb", ["N5@ON", "K1@IN:lo1-0.06"]),
    ("cb", ["B7@IP", "K1@IP"]),
    ("cb", ["K1@IN:mid", ("K4", "mid")]),
    ("c", ["N7@ON", ("K0", "lo3")]),
    ("c", ["B5@IP", ("K0", "up0")]),
    ("m1", [("t3", "lo2"), "B11@IN"]),
    ("m2", ["B9@IN", ("B12", "mid")]),
    ("s1", [("B0-1p", "mid"), ("B6", "mid")]),
    # jogs inside the tiers to the Metal2 tracks
    ("Q", [("E0", "ON.m"), ("t0", "ON.m")], "jog"), ("Q", [("F0", "OP.m"), ("t0", "OP.m")], "jog"),
    ("Q_N", [("R2", "ON.m"), ("t13", "ON.m")], "jog"), ("Q_N", [("R2", "OP.m"), ("t13", "OP.m")], "jog"),
    ("m1", [("N6", "ON.m"), ("t7", "ON.m")], "via"), ("m1", [("P4", "OP.m"), ("t7", "OP.m")], "jog"),
    ("m1", [("F4", "OP.m"), ("t3", "OP.m")], "jog"),
    ("VSS", [("B0", "IN.m"), ("t4", "IN.m")], "jog"),
    ("VSS", [("B10", "IN.m"), ("t8", "IN.m")], "jog"), ("VDD", [("B10", "IP.m"), ("t8", "IP.m")], "jog"),
    ("VDD", [("B2", "up0b"), ("t4", "up0b")], "via"),
    # the supply straps end on the outer tiers' supply columns, not in the rails (no Via1 in a rail:
    # a mirrored row's Via1 on the same track would stand V1.b short of it)
    ("VSS", [("N0", "ON.m-0.12"), ("t4", "ON.m-0.12")], "via"), ("VDD", [("F6", "OP.m"), ("t4", "OP.m")], "jog"),
    ("VSS", [("N12", "ON.m-0.12"), ("t8", "ON.m-0.12")], "via"), ("VDD", [("P8", "OP.m"), ("t8", "OP.m")], "jog"),
]
VIAS = [(7, "lo2")]
M2 = [
    ("Q", 0, "ON.m", "OP.m"), ("sq", 2, "mid", "mid"),
    ("m1", 3, "lo2", "OP.m"), ("VSS", 4, "ON.m-0.12", "IN.m"), ("VDD", 4, "up0b", "OP.m"),
    ("D", 5, "lo1-0.06", "up1"), ("m1", 7, "ON.m", "OP.m"), ("VSS", 8, "ON.m-0.12", "IN.m"),
    ("VDD", 8, "IP.m", "OP.m"), ("RESET_B", 9, "lo0-0.2857", "lo0-0.2857"), ("Q_N", 13, "ON.m", "OP.m"),
    ("CLK", 14, "mid", "mid"), ("sq", 10, D2_SQ_LO, D2_SQ_UP),
]
BRIDGES = [("sq", [2, 10])]
M2_BARE = [("sq", 2, "mid-0.5", "mid+0.6")]  # Via1 at mid to the bridge Via2, M2.d area
UPRIGHT_VIAS = [(5, "up1"), (4, "up0b")]
FLAT_VIAS = [(7, "ON.m")]
PINS = {"Q": (0, "mid"), "Q_N": (13, "mid"), "D": (5, "mid"), "RESET_B": (9, "lo0-0.2857"), "CLK": (14, "mid")}


def spec_dfrbp_2(name="grpadff_dfrbp_2"):
    return {"name": name, "cdl": "cells/dff/dff.cdl", "netlist_cell": "grpadff_dfrbp_2", "sites": 15,
            "tiers": TIERS, "band_tiers": {"lo": ("ON", "IN"), "up": ("IP", "OP")}, "chains": CHAINS,
            "joins": JOINS, "contacts": CONTACTS, "pads": D2_PADS, "contact_count": CONTACT_COUNT,
            "strips": STRIPS, "wires": WIRES, "poly": POLY, "vias": VIAS, "upright_vias": UPRIGHT_VIAS,
            "flat_vias": FLAT_VIAS, "m2": M2, "bridges": BRIDGES, "m2_bare": M2_BARE,
            "pins": PINS, "master_storage": "B11@IN"}  # the m2 inverter's gate contact (damaged-copy test)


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
    "B": CHAINS["B"],
    "K": {"after": "B", "rows": {"IN": ["c", "MN1", "VSS", "MN0", "cb"], "IP": ["c", "MP1", "VDD", "MP0", "cb"]}},
    "E": {"rows": {"ON": ["Q", "MN20", "VSS"]}},
    "N": CHAINS["N"],
    "F": {"at": {6: 3.76}, "rows": {"OP": ["Q", "MP20", "VDD", "MP3", "m1", "MP8", "VDD"]}},
    "P": CHAINS["P"],
    # input inverter; its gate stretched right of the clock inverters' Activ (NMOS and PMOS share it)
    "R": {"at": {0: 11.6667}, "stretch": {1: 6}, "rows": {"ON": ["VSS", "MN40", "dn"], "OP": ["VDD", "MP40", "dn"]}},
}
S_JOINS = [
    [("O1", "IN"), ("O1", "IP")], [("O3", "IN"), ("O3", "IP")],
    [("K1", "IN"), ("K1", "IP")], [("K3", "IN"), ("K3", "IP")],
    [("N1", "ON"), ("B1", "IN"), ("B1", "IP")],                  # SET_B
    [("B3", "IN"), ("B3", "IP")],                                # sq
    [("N5", "ON"), ("B5", "IN")], [("B5", "IP"), ("P3", "OP")],  # cb below, c above
    [("N7", "ON"), ("B7", "IN")], [("B7", "IP"), ("P5", "OP")],  # c below, cb above
    [("N9", "ON"), ("B9", "IN"), ("B9", "IP"), ("P7", "OP")],    # m2
    [("B11", "IN"), ("B11", "IP")],                              # m1 inverter
    [("R1", "ON"), ("R1", "OP")],                                # D
]
S_CONTACTS = [
    ("E1", "ON", ">", "c"),          # sq: MN20
    ("F1", "OP", "<", "lv"),         # sq: MP20
    ("B3", "IN", "lo3", "l"),        # sq: MN14/MP14
    ("N1", "ON", "lo0", "l"),        # SET_B below
    ("B1", "IP", "up1", "l"),        # SET_B above
    ("F5", "OP", "up1", "c"),        # SET_B: MP8 (MP3 by the top bar)
    ("N11", "ON", "lo0", "r"),       # SET_B: MN8
    ("N3", "ON", "lo1-0.06", "l"),   # dn: MN4
    ("P1", "OP", "up1", "l"),        # dn: MP4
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
    ("R1", "ON", "mid", "rv"),       # D: input inverter gate
]
S_POLY = [
    [("O1", "mid"), ("B0-1p", "mid")],       # s1 bar
    [("F3", "OP.cap"), ("F5", "OP.cap")],    # SET_B: MP3 to MP8
]
S_STRIPS = {
    "O0@IN": ["mid", "lo3"], "O0@IP": ["mid", "up1b"], "O4@IN": ["mid"], "O4@IP": ["mid"],
    "O2@IP": ["VDD"], "B0@IP": ["mid"], "B2@IP": ["up0b"], "B6@IN": ["mid"], "B6@IP": ["mid"],
    "B12@IN": ["mid"], "B12@IP": ["mid"], "K0@IN": ["mid", "lo3"], "K0@IP": ["mid", "up0"],
    "K4@IN": ["mid"], "K4@IP": ["mid"], "K2@IN": ["VSS"], "K2@IP": ["VDD"],
}
S_WIRES = [
    ("sq", [("O0", "lo3"), "B3@IN"]),
    ("sq", ["E1@ON", ("E1", "lo3")]),
    ("sq", [("O0", "up1b"), "F1@OP"], "pad"),
    ("SET_B", ["N1@ON", ("N1-1p", "lo0-0.2857"), ("t9", "lo0-0.2857")]),
    ("SET_B", ["N11@ON", ("N11", "lo0-0.2857")]),
    ("SET_B", ["F5@OP", "B1@IP"]),
    ("dn", [("N1", "lo1-0.06"), "N3@ON"]),
    ("dn", [("t5", "up1"), ("t6", "up1")]),
    ("cb", ["N5@ON", "K1@IN:lo1-0.06"]),
    ("cb", ["B7@IP", "K1@IP"]),
    ("cb", ["K1@IN:mid", ("K4", "mid")]),
    ("c", ["N7@ON", ("K0", "lo3")]),
    ("c", ["B5@IP", ("K0", "up0")]),
    ("m1", [("t3", "lo2"), "B11@IN"]),
    ("m2", ["B9@IN", ("B12", "mid")]),
    ("s1", [("B0-1p", "mid"), ("B6", "mid")]),
    ("Q_N", [("O4", "mid"), ("t2", "mid")]),
    ("CLK", ["K3@IN", ("t14", "lo2")], "pad"),
    ("D", ["R1@ON", ("t14", "mid")], "pad"),
    # jogs inside the tiers to the Metal2 tracks
    ("Q", [("E0", "ON.m"), ("t0", "ON.m")], "jog"), ("Q", [("F0", "OP.m"), ("t0", "OP.m")], "jog"),
    ("dn", [("R2", "ON.m"), ("t13", "ON.m")], "jog"), ("dn", [("R2", "OP.m"), ("t13", "OP.m")], "jog"),
    ("m1", [("N6", "ON.m"), ("t7", "ON.m")], "via"), ("m1", [("P4", "OP.m"), ("t7", "OP.m")], "jog"),
    ("m1", [("F4", "OP.m"), ("t3", "OP.m")], "jog"),
    ("VSS", [("O2", "IN.m"), ("t1", "IN.m")], "jog"), ("VSS", [("B0", "IN.m"), ("t4", "IN.m")], "jog"),
    ("VSS", [("B10", "IN.m"), ("t8", "IN.m")], "jog"), ("VDD", [("B10", "IP.m"), ("t8", "IP.m")], "jog"),
    ("VDD", [("B2", "up0b"), ("t4", "up0b")], "via"),
    ("VSS", [("E2", "ON.m"), ("t1", "ON.m")], "jog"),
    ("VSS", [("N0", "ON.m-0.12"), ("t4", "ON.m-0.12")], "via"), ("VDD", [("F6", "OP.m"), ("t4", "OP.m")], "jog"),
    ("VSS", [("N12", "ON.m-0.12"), ("t8", "ON.m-0.12")], "via"), ("VDD", [("P8", "OP.m"), ("t8", "OP.m")], "jog"),
]
S_M2 = [
    ("Q", 0, "ON.m", "OP.m"), ("VSS", 1, "ON.m", "IN.m"), ("Q_N", 2, "mid", "mid"),
    ("m1", 3, "lo2", "OP.m"), ("VSS", 4, "ON.m-0.12", "IN.m"), ("VDD", 4, "up0b", "OP.m"),
    ("dn", 5, "lo1-0.06", "up1"), ("m1", 7, "ON.m", "OP.m"), ("VSS", 8, "ON.m-0.12", "IN.m"),
    ("VDD", 8, "IP.m", "OP.m"), ("SET_B", 9, "lo0-0.2857", "lo0-0.2857"), ("dn", 13, "ON.m", "OP.m"),
    ("CLK", 14, "lo2", "lo2"), ("D", 14, "mid", "mid"),
]
S_PINS = {"Q": (0, "mid"), "Q_N": (2, "mid"), "D": (14, "mid"), "SET_B": (9, "lo0-0.2857"), "CLK": (14, "lo2")}


def spec_dfsbp_1(name="grpadff_dfsbp_1"):
    return {"name": name, "cdl": "cells/dff/dff.cdl", "netlist_cell": "grpadff_dfsbp_1", "sites": 15,
            "tiers": TIERS, "band_tiers": {"lo": ("ON", "IN"), "up": ("IP", "OP")}, "chains": S_CHAINS,
            "joins": S_JOINS, "contacts": S_CONTACTS, "pads": PADS, "contact_count": CONTACT_COUNT,
            "strips": S_STRIPS, "wires": S_WIRES, "poly": S_POLY, "vias": VIAS, "upright_vias": UPRIGHT_VIAS,
            "flat_vias": FLAT_VIAS, "m2": S_M2, "bridges": [("dn", [5, 13])],
            "pins": S_PINS, "master_storage": "B11@IN"}  # the m2 inverter's gate contact (damaged-copy test)


CELLS = [spec_dfrbp_2(), spec_dfsbp_1()]
