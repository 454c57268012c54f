"""grpadff_dfrbp_1 (netlist cells/dff/dff.cdl) drawn in four tiers by grpadff.tiers, 14 sites.

Tiers: ON outer NMOS (master, Q_N inverter), IN/IP inner NMOS/PMOS (sq and Q inverters, slave, m1
inverter, clock inverters; their gates cross the NWell edge), OP outer PMOS (master, Q_N inverter,
RESET_B pair). Shared poly columns: RESET_B (ON, IN, IP), m2 (all four tiers), and on the two slave
clock columns cb (ON+IN) / c (IP+OP) and c (ON+IN) / cb (IP+OP), sq (IN+IP).
Bands: lower (ON-IN) Metal1 levels lo0..lo3 plus a RESET_B level just below lo0, middle (IN-IP)
level mid (s1, m2, the inner drains that join NMOS and PMOS), upper (IP-OP) up0/up1.
Clock inverters K: two fingers each, the second (MN1B/MN0B, MP1B/MP0B) on the outer tiers under and over
the first, their gates one poly through all four tiers. The cb drains (K4) are one Metal1 column through
all four tiers, reached by the cb wires of both bands (lower: N5 and the cb gate pad, upper: B7). The c
drains (K0) reach the c wires of both bands and each other by Metal2 track 10. The supply column K2 has
no Metal1 in the bands (inner to outer VSS / VDD by Metal2 on the column), so CLK reaches its gate pad
in the middle band from Metal2 track 11.
Metal2 tracks: 0 Q_N, 1 VSS strap, 2 Q, 3 m1, 4 VSS/VDD straps, 5 D, 7 m1, 8 VSS/VDD straps,
9 RESET_B, 10 c, 11 CLK.
"""

TIERS = {"ON": ("n", "outer"), "IN": ("n", "inner"), "IP": ("p", "inner"), "OP": ("p", "outer")}

CHAINS = {
    "O": {"rows": {"IN": ["sq", "MN16", "VSS", "MN17", "Q"], "IP": ["sq", "MP16", "VDD", "MP17", "Q"]}},
    "B": {"at": {0: 3.76}, "stretch": {9: 1},
          "rows": {"IN": ["VSS", "MN15", "~y4", "MN14", "~x4", "MN13", "s1", "MN12", "~x3", "MN11", "VSS", "MN10", "m2"],
                   "IP": ["s1", "MP15", "VDD", "MP14", "~a4", "MP13", "s1", "MP12", "~a3", "MP11", "VDD", "MP10", "m2"]}},
    # clock inverters, both fingers: MN1/MN0, MP1/MP0 on the inner tiers, MN1B/MN0B, MP1B/MP0B on the outer
    "K": {"after": "B", "rows": {"ON": ["c", "MN1B", "VSS", "MN0B", "cb"], "IN": ["c", "MN1", "VSS", "MN0", "cb"],
                                 "IP": ["c", "MP1", "VDD", "MP0", "cb"], "OP": ["c", "MP1B", "VDD", "MP0B", "cb"]}},
    "E": {"rows": {"ON": ["Q_N", "MN20", "VSS"]}},
    "N": {"anchor": {1: "B1"}, "align": {3: "B3", 9: "B9"},
          "rows": {"ON": ["VSS", "MN3", "~y", "MN4", "~x", "MN5", "m1", "MN6", "~x2", "MN7", "~z", "MN8", "VSS"]}},
    "F": {"at": {6: 3.76}, "rows": {"OP": ["Q_N", "MP20", "VDD", "MP3", "m1", "MP8", "VDD"]}},
    "P": {"anchor": {1: "B3"}, "align": {7: "B9"}, "rows": {"OP": ["VDD", "MP4", "~a", "MP5", "m1", "MP6", "~a2", "MP7", "VDD"]}},
}

JOINS = [
    [("O1", "IN"), ("O1", "IP")], [("O3", "IN"), ("O3", "IP")],
    [("K1", "ON"), ("K1", "IN"), ("K1", "IP"), ("K1", "OP")],    # cb: clock inverter 2, both fingers
    [("K3", "ON"), ("K3", "IN"), ("K3", "IP"), ("K3", "OP")],    # CLK: clock inverter 1, both fingers
    [("N1", "ON"), ("B1", "IN"), ("B1", "IP")],                  # RESET_B
    [("B3", "IN"), ("B3", "IP")],                                # sq
    [("N5", "ON"), ("B5", "IN")], [("B5", "IP"), ("P3", "OP")],  # cb below, c above
    [("N7", "ON"), ("B7", "IN")], [("B7", "IP"), ("P5", "OP")],  # c below, cb above
    [("N9", "ON"), ("B9", "IN"), ("B9", "IP"), ("P7", "OP")],    # m2
    [("B11", "IN"), ("B11", "IP")],                              # m1 inverter
]

# (column, tier of the gate, level, side): side l/c/r places the pad, a trailing v turns its Metal1
CONTACTS = [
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
    ("K1", "IN", "lo1-0.06", "lv"),  # cb: clock inverter 2 gate, on the cb wire from the K4 drains
    ("K3", "IN", "mid", "lv"),       # CLK, to Metal2 track 11
]
PADS = [("B0-1p", "mid", "c")]       # s1: end of the poly bar from the sq and Q inverter gates
POLY = [
    [("O1", "mid"), ("B0-1p", "mid")],       # s1 bar
    [("F3", "OP.cap"), ("F5", "OP.cap")],    # RESET_B: MP3 to MP8
]
# the outer PMOS c and VDD columns of the clock inverters keep their Metal1 clear of the cb wire at up1
CONTACT_COUNT = {"N0@ON": 1, "N6@ON": 1, "N12@ON": 1, "K0@OP": 2, "K2@OP": 2}
K2 = 11.6042  # Metal2 (off the tracks) on the clock inverters' supply column K2: inner to outer VSS / VDD;
# its VSS Via1 sits low in the inner NMOS tier (IN.m-0.4) to keep that strap M2.b clear of the CLK pin

STRIPS = {
    "O0@IN": ["mid", "lo3"], "O0@IP": ["mid", "up1b"], "O4@IN": ["mid"], "O4@IP": ["mid"],
    "O2@IP": ["VDD"], "B0@IP": ["mid"], "B2@IP": ["up0b"], "B6@IN": ["mid"], "B6@IP": ["mid"],
    "B12@IN": ["mid"], "B12@IP": ["mid"], "K0@IN": ["lo3"], "K0@IP": ["up0"],
    "K4@ON": ["lo1-0.06"], "K4@IN": ["lo1-0.06", "mid"], "K4@IP": ["mid", "up1"], "K4@OP": ["up1"],
}

WIRES = [
    ("sq", [("O0", "lo3"), "B3@IN"]),
    ("sq", ["E1@ON", ("E1", "lo3")]),
    ("sq", [("O0", "up1b"), "F1@OP"], "pad"),
    ("RESET_B", ["N1@ON", ("N1-1p", "lo0-0.2857"), ("t9", "lo0-0.2857")]),
    ("RESET_B", ["N11@ON", ("N11", "lo0-0.2857")]),
    ("RESET_B", ["F5@OP", "B1@IP"]),
    ("D", [("N1", "lo1-0.06"), "N3@ON"]),
    ("D", [("t5", "up1"), ("t6", "up1")]),
    ("cb", ["N5@ON", ("K4", "lo1-0.06")]),
    ("cb", ["B7@IP", ("K4", "up1")]),
    ("c", ["N7@ON", ("K0", "lo3")]),
    ("c", ["B5@IP", ("K0", "up0")]),
    ("m1", [("t3", "lo2"), "B11@IN"]),
    ("m2", ["B9@IN", ("B12", "mid")]),
    ("s1", [("B0-1p", "mid"), ("B6", "mid")]),
    ("Q", [("O4", "mid"), ("t2", "mid")]),
    ("CLK", ["K3@IN", ("t11", "mid")]),
    # jogs inside the tiers to the Metal2 tracks
    ("Q_N", [("E0", "ON.m"), ("t0", "ON.m")], "jog"), ("Q_N", [("F0", "OP.m"), ("t0", "OP.m")], "jog"),
    ("m1", [("N6", "ON.m"), ("t7", "ON.m")], "via"), ("m1", [("P4", "OP.m"), ("t7", "OP.m")], "jog"),
    ("m1", [("F4", "OP.m"), ("t3", "OP.m")], "jog"),
    ("c", [("t10", "lo3"), ("K0", "lo3")], "via"), ("c", [("t10", "up0"), ("K0", "up0")], "via"),  # Via1 pad to strip
    ("c", [("K0", "ON.m"), ("t10", "ON.m")], "jog"), ("c", [("K0", "OP.m"), ("t10", "OP.m")], "jog"),
    ("VSS", [("O2", "IN.m"), ("t1", "IN.m")], "jog"), ("VSS", [("B0", "IN.m"), ("t4", "IN.m")], "jog"),
    ("VSS", [("B10", "IN.m"), ("t8", "IN.m")], "jog"), ("VDD", [("B10", "IP.m"), ("t8", "IP.m")], "jog"),
    ("VDD", [("B2", "up0b"), ("t4", "up0b")], "via"),
    # supply straps end on the outer tiers' supply columns, not in the rails: the mirrored row's
    # strap on the same track would put its rail Via1 within V1.b of ours
    ("VSS", [("E2", "ON.m"), ("t1", "ON.m")], "jog"),
    ("VSS", [("N0", "ON.m-0.12"), ("t4", "ON.m-0.12")], "via"), ("VDD", [("F6", "OP.m"), ("t4", "OP.m")], "jog"),
    ("VSS", [("N12", "ON.m-0.12"), ("t8", "ON.m-0.12")], "via"), ("VDD", [("P8", "OP.m"), ("t8", "OP.m")], "jog"),
]
VIAS = [(7, "lo2"), (10, "lo3"), (10, "up0")]
M2 = [
    ("Q_N", 0, "ON.m", "OP.m"), ("VSS", 1, "ON.m", "IN.m"), ("Q", 2, "mid", "mid"),
    ("m1", 3, "lo2", "OP.m"), ("VSS", 4, "ON.m-0.12", "IN.m"), ("VDD", 4, "up0b", "OP.m"),
    ("D", 5, "lo1-0.06", "up1"), ("m1", 7, "ON.m", "OP.m"), ("VSS", 8, "ON.m-0.12", "IN.m"),
    ("VDD", 8, "IP.m", "OP.m"), ("RESET_B", 9, "lo0-0.2857", "lo0-0.2857"), ("CLK", 11, "mid", "mid"),
    ("c", 10, "ON.m", "OP.m"), ("VSS", K2, "ON.m", "IN.m-0.4"), ("VDD", K2, "IP.m", "OP.m"),
]
BRIDGES = []
UPRIGHT_VIAS = [(5, "up1"), (4, "up0b")]
FLAT_VIAS = [(7, "ON.m")]
PINS = {"Q_N": (0, "mid"), "Q": (2, "mid"), "D": (5, "mid"), "RESET_B": (9, "lo0-0.2857"), "CLK": (11, "mid")}


def spec(name="grpadff_dfrbp_1"):
    return {"name": name, "cdl": "cells/dff/dff.cdl", "netlist_cell": "grpadff_dfrbp_1", "sites": 14,
            "tiers": TIERS, "band_tiers": {"lo": ("ON", "IN"), "up": ("IP", "OP")}, "chains": CHAINS,
            "joins": JOINS, "contacts": CONTACTS, "pads": PADS, "contact_count": CONTACT_COUNT,
            "strips": STRIPS, "wires": WIRES, "poly": POLY, "vias": VIAS, "upright_vias": UPRIGHT_VIAS, "flat_vias": FLAT_VIAS, "m2": M2, "bridges": BRIDGES,
            "pins": PINS, "master_storage": "B11@IN"}  # the m2 inverter's gate contact (damaged-copy test)


CELLS = [spec()]
