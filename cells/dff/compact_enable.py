"""grpadff_dfrbpe_1 (netlist cells/dff/edff.cdl) drawn in four tiers by grpadff.tiers, 19 sites.

The grpadff_sdfrbp_1 arrangement of cells/dff/compact_scan.py (copied here, since the data files import
nothing from each other) with DE as the multiplexer select (the SCE places), D on the DE = 1 stage (the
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

CORE_TIERS = {"ON": ("n", "outer"), "IN": ("n", "inner"), "IP": ("p", "inner"), "OP": ("p", "outer")}

CORE_CHAINS = {
    "O": {"rows": {"IN": ["sq", "MN16", "VSS", "MN17", "Q"], "IP": ["sq", "MP16", "VDD", "MP17", "Q"]}},
    "B": {"at": {0: 3.76}, "stretch": {9: 1},
          "rows": {"IN": ["VSS", "MN15", "~y4", "MN14", "~x4", "MN13", "s1", "MN12", "~x3", "MN11", "VSS", "MN10", "m2"],
                   "IP": ["s1", "MP15", "VDD", "MP14", "~a4", "MP13", "s1", "MP12", "~a3", "MP11", "VDD", "MP10", "m2"]}},
    "K": {"after": "B", "rows": {"IN": ["c", "MN1", "VSS", "MN0", "cb"], "IP": ["c", "MP1", "VDD", "MP0", "cb"]}},
    "E": {"rows": {"ON": ["Q_N", "MN20", "VSS"]}},
    "N": {"anchor": {1: "B1"}, "align": {3: "B3", 9: "B9"},
          "rows": {"ON": ["VSS", "MN3", "~y", "MN4", "~x", "MN5", "m1", "MN6", "~x2", "MN7", "~z", "MN8", "VSS"]}},
    "F": {"at": {6: 3.76}, "rows": {"OP": ["Q_N", "MP20", "VDD", "MP3", "m1", "MP8", "VDD"]}},
    "P": {"anchor": {1: "B3"}, "align": {7: "B9"}, "rows": {"OP": ["VDD", "MP4", "~a", "MP5", "m1", "MP6", "~a2", "MP7", "VDD"]}},
}

CORE_JOINS = [
    [("O1", "IN"), ("O1", "IP")], [("O3", "IN"), ("O3", "IP")],
    [("K1", "IN"), ("K1", "IP")], [("K3", "IN"), ("K3", "IP")],
    [("N1", "ON"), ("B1", "IN"), ("B1", "IP")],                  # RESET_B
    [("B3", "IN"), ("B3", "IP")],                                # sq
    [("N5", "ON"), ("B5", "IN")], [("B5", "IP"), ("P3", "OP")],  # cb below, c above
    [("N7", "ON"), ("B7", "IN")], [("B7", "IP"), ("P5", "OP")],  # c below, cb above
    [("N9", "ON"), ("B9", "IN"), ("B9", "IP"), ("P7", "OP")],    # m2
    [("B11", "IN"), ("B11", "IP")],                              # m1 inverter
]

# (column, tier of the gate, level, side): side l/c/r places the pad, a trailing v turns its Metal1
CORE_CONTACTS = [
    ("E1", "ON", ">", "c"),          # sq: MN20
    ("F1", "OP", "<", "lv"),         # sq: MP20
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
    ("K3", "IN", "lo2", "rv"),       # CLK
]
CORE_PADS = [("B0-1p", "mid", "c")]       # s1: end of the poly bar from the sq and Q inverter gates
CORE_POLY = [
    [("O1", "mid"), ("B0-1p", "mid")],       # s1 bar
    [("F3", "OP.cap"), ("F5", "OP.cap")],    # RESET_B: MP3 to MP8
]
CORE_CONTACT_COUNT = {"N0@ON": 1, "N6@ON": 1, "N12@ON": 1, "O2@IP": 1}

CORE_STRIPS = {
    "O0@IN": ["mid", "lo3"], "O0@IP": ["mid", "up1b"], "O4@IN": ["mid"], "O4@IP": ["mid"],
    "O2@IP": ["VDD"], "B0@IP": ["mid"], "B2@IP": ["up0b"], "B6@IN": ["mid"], "B6@IP": ["mid"],
    "B12@IN": ["mid"], "B12@IP": ["mid"], "K0@IN": ["mid", "lo3"], "K0@IP": ["mid", "up0"],
    "K4@IN": ["mid"], "K4@IP": ["mid"], "K2@IN": ["VSS"], "K2@IP": ["VDD"],
}

CORE_WIRES = [
    ("sq", [("O0", "lo3"), "B3@IN"]),
    ("sq", ["E1@ON", ("E1", "lo3")]),
    ("sq", [("O0", "up1b"), "F1@OP"], "pad"),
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
    ("Q", [("O4", "mid+0.7"), ("t2", "mid+0.7")], "jog"),
    ("CLK", ["K3@IN", ("t14", "lo2")]),
    # jogs inside the tiers to the Metal2 tracks
    ("Q_N", [("E0", "ON.m"), ("t0", "ON.m")], "jog"), ("Q_N", [("F0", "OP.m"), ("t0", "OP.m")], "jog"),
    ("m1", [("N6", "ON.m"), ("t7", "ON.m")], "via"), ("m1", [("P4", "OP.m"), ("t7", "OP.m")], "jog"),
    ("m1", [("F4", "OP.m"), ("t3", "OP.m")], "jog"),
    ("VSS", [("O2", "IN.m"), ("t1", "IN.m")], "jog"), ("VSS", [("B0", "IN.m"), ("t4", "IN.m")], "jog"),
    ("VSS", [("B10", "IN.m"), ("t8", "IN.m")], "jog"), ("VDD", [("B10", "IP.m"), ("t8", "IP.m")], "jog"),
    ("VDD", [("B2", "up0b"), ("t4", "up0b")], "via"),
    # supply straps end on the outer tiers' supply columns, not in the rails: the mirrored row's
    # strap on the same track would put its rail Via1 within V1.b of ours
    ("VSS", [("E2", "ON.m"), ("t1", "ON.m")], "jog"),
    ("VSS", [("N0", "ON.m-0.12"), ("t4", "ON.m-0.12")], "via"), ("VDD", [("F6", "OP.m"), ("t4", "OP.m")], "jog"),
    ("VSS", [("N12", "ON.m-0.12"), ("t8", "ON.m-0.12")], "via"), ("VDD", [("P8", "OP.m"), ("t8", "OP.m")], "jog"),
]
CORE_VIAS = [(7, "lo2")]
CORE_M2 = [
    ("Q_N", 0, "ON.m", "OP.m"), ("VSS", 1, "ON.m", "IN.m"), ("Q", 2, "mid+0.7", "mid+0.7"),
    ("m1", 3, "lo2", "OP.m"), ("VSS", 4, "ON.m-0.12", "IN.m"), ("VDD", 4, "up0b", "OP.m"),
    ("dm", 5, "lo1-0.06", "up1"), ("m1", 7, "ON.m", "OP.m"), ("VSS", 8, "ON.m-0.12", "IN.m"),
    ("VDD", 8, "IP.m", "OP.m"), ("RESET_B", 9, "lo0-0.2857", "lo0-0.2857"), ("CLK", 14, "lo2", "lo2"),
]
CORE_BRIDGES = []
CORE_UPRIGHT_VIAS = [(5, "up1"), (4, "up0b"), (2, "mid+0.7")]
CORE_FLAT_VIAS = [(7, "ON.m")]
CORE_PINS = {"Q_N": (0, "mid"), "Q": (2, "IP.m"), "RESET_B": (9, "lo0-0.2857"), "CLK": (14, "lo2")}



CHAINS = dict(CORE_CHAINS)
CHAINS["A"] = {"align": {0: "K2"}, "stretch": {3: 3},
               "rows": {"ON": ["VSS", "MN31", "~n0", "MN32", "ym", "MN33", "~n1", "MN34", "VSS", "MN35", "dm"],
                        "OP": ["VDD", "MP31", "~p0", "MP32", "ym", "MP33", "~p1", "MP34", "VDD", "MP35", "dm"]}}
CHAINS["S"] = {"at": {0: 16.75}, "rows": {"IN": ["sb", "MN30", "VSS"], "IP": ["sb", "MP30", "VDD"]}}

JOINS = CORE_JOINS + [
    [("A7", "ON"), ("A7", "OP")],    # D through the empty inner tiers
    [("A9", "ON"), ("A9", "OP")],    # ym (dm inverter)
    [("S1", "IN"), ("S1", "IP")],    # DE (select inverter)
]
CONTACTS = CORE_CONTACTS + [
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
PADS = CORE_PADS
POLY = CORE_POLY
CONTACT_COUNT = dict(CORE_CONTACT_COUNT, **{"A8@ON": 1, "A10@ON": 1})
STRIPS = dict(CORE_STRIPS, **{
    "A4@ON": ["lo0"], "A4@OP": ["up1"], "A10@ON": ["ON.b"],
    "S0@IN": ["mid", "lo3"], "S0@IP": ["mid"], "S2@IN": ["VSS"], "S2@IP": ["VDD"],
})
WIRES = CORE_WIRES + [
    ("sq", ["A1@ON", ("t13", "lo0")], "pad"),
    ("sq", ["A1@OP", ("t13", "up1")], "pad"),
    ("ym", [("A4", "lo0"), "A9@ON"]),
    ("ym", [("A4", "up1"), "A9@OP"]),
    ("sb", ["A3@ON", ("S0", "lo3")]),
    ("sb", ["A5@OP", ("S0", "IP.m")]),
    ("DE", ["A3@OP", "S1@IP"]),
    ("DE", [("t14", "IN.m"), ("A5+1p", "IN.m")]),  # also area for the contact and Via1
    ("D", [("t15-1p", "mid"), "A7@ON"]),
    ("dm", [("A10", "ON.m"), ("t17", "ON.m")], "jog"), ("dm", [("A10", "OP.m"), ("t17", "OP.m")], "jog"),
]
VIAS = CORE_VIAS + [(2, "lo3")]           # sq: from the lower-band sq wire on to track 2
M2 = CORE_M2 + [
    ("sq", 13, "lo0", "up1"), ("D", 15, "mid", "mid"), ("DE", 14, "IN.m", "up0"), ("dm", 17, "ON.m", "OP.m"),
]
M2_BARE = [("sq", 2, "lo3", "mid-0.5")]     # track 2 from the lo3 Via1 up to the bridge Via2
BRIDGES = CORE_BRIDGES + [("sq", [2, 13]), ("dm", [5, 17], "m3_track_2")]
UPRIGHT_VIAS = CORE_UPRIGHT_VIAS
FLAT_VIAS = CORE_FLAT_VIAS
PINS = dict(CORE_PINS, **{"D": (15, "mid"), "DE": (14, "mid")})


def spec_dfrbpe_1(name="grpadff_dfrbpe_1", sites=19):
    return {"name": name, "cdl": "cells/dff/edff.cdl", "netlist_cell": name, "sites": sites,
            "tiers": CORE_TIERS, "band_tiers": {"lo": ("ON", "IN"), "up": ("IP", "OP")}, "chains": CHAINS,
            "joins": JOINS, "contacts": CONTACTS, "pads": PADS, "contact_count": CONTACT_COUNT,
            "strips": STRIPS, "wires": WIRES, "poly": POLY, "vias": VIAS, "upright_vias": UPRIGHT_VIAS,
            "flat_vias": FLAT_VIAS, "m2": M2, "m2_bare": M2_BARE, "bridges": BRIDGES, "pins": PINS,
            "master_storage": "B11@IN"}  # the m2 inverter's gate contact (damaged-copy test)


CELLS = [spec_dfrbpe_1()]

