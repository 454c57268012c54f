"""grpadff_sdfrbp_1 (netlist cells/dff/sdff.cdl) drawn in four tiers by grpadff.tiers, 19 sites.

The grpadff_dfrbp_1 arrangement of cells/dff/compact.py (copied below as CORE_*; its D track 5 now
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
CORE_CONTACT_COUNT = {"N0@ON": 1, "N6@ON": 1, "N12@ON": 1}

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
    ("Q", [("O4", "mid"), ("t2", "mid")]),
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
    ("Q_N", 0, "ON.m", "OP.m"), ("VSS", 1, "ON.m", "IN.m"), ("Q", 2, "mid", "mid"),
    ("m1", 3, "lo2", "OP.m"), ("VSS", 4, "ON.m-0.12", "IN.m"), ("VDD", 4, "up0b", "OP.m"),
    ("dm", 5, "lo1-0.06", "up1"), ("m1", 7, "ON.m", "OP.m"), ("VSS", 8, "ON.m-0.12", "IN.m"),
    ("VDD", 8, "IP.m", "OP.m"), ("RESET_B", 9, "lo0-0.2857", "lo0-0.2857"), ("CLK", 14, "lo2", "lo2"),
]
CORE_BRIDGES = []
CORE_UPRIGHT_VIAS = [(5, "up1"), (4, "up0b")]
CORE_FLAT_VIAS = [(7, "ON.m")]
CORE_PINS = {"Q_N": (0, "mid"), "Q": (2, "mid"), "RESET_B": (9, "lo0-0.2857"), "CLK": (14, "lo2")}



CHAINS = dict(CORE_CHAINS)
# Second finger of the CLK -> cb pull-down, MN0B, in the inner n tier right of MN0 (chain KN on the cb column
# K4; cb falls on the rising CLK edge). Its gate KN1 joins K3 by a poly bar just below the inner NMOS (CLK keeps
# its K3 contact at lo2, its Metal1 to track 14 a little higher); its VSS column KN2 reaches the K2 VSS strip by
# Metal1 just above lo3. So in the lower band sb moves to lo1 (A3 contact at lo1), SCE reaches MN33 above the
# inner NMOS (A5 contact in the middle band, Metal2 track 14 from there up) and SCD gets its contact right of A7
# at lo3 (Metal2 track 15).
CHAINS["KN"] = {"align": {0: "K4"}, "rows": {"IN": ["cb", "MN0B", "VSS"]}}
CHAINS["A"] = {"align": {0: "K2"}, "stretch": {3: 3},
               "rows": {"ON": ["VSS", "MN31", "~n0", "MN32", "ym", "MN33", "~n1", "MN34", "VSS", "MN35", "dm"],
                        "OP": ["VDD", "MP31", "~p0", "MP32", "ym", "MP33", "~p1", "MP34", "VDD", "MP35", "dm"]}}
CHAINS["S"] = {"at": {0: 16.75}, "rows": {"IN": ["sb", "MN30", "VSS"], "IP": ["sb", "MP30", "VDD"]}}

JOINS = CORE_JOINS + [
    [("A7", "ON"), ("A7", "OP")],    # SCD through the empty inner tiers
    [("A9", "ON"), ("A9", "OP")],    # ym (dm inverter)
    [("S1", "IN"), ("S1", "IP")],    # SCE (select inverter)
]
SCE_MID = "mid-0.2143"               # Cnt.e above the inner NMOS Activ, in the middle band
VSS_KN = "lo3+0.0714"                # M1.b above the CLK Via1, below the K4 contacts
CLK_LV = "lo2+0.0714"                # CLK Metal1 and Via1: M1.b below the VSS wire, above sb
SB_LV = "lo1+0.0595"                 # sb: M1.b above the D pad (A1), below the CLK Via1
CLK_BAR = "IN.b-0.3214"              # Gat.d + half a gate length below the inner NMOS Activ
CONTACTS = CORE_CONTACTS + [
    ("A1", "ON", "lo0", "rv"),       # D below
    ("A1", "OP", "up1", "rv"),       # D above
    ("A3", "ON", SB_LV, "c"),        # sb: MN32
    ("A3", "OP", "up0", "c"),        # SCE: MP32
    ("A5", "ON", SCE_MID, "l"),      # SCE: MN33, above the inner n tier (MN0B stands left of it)
    ("A5", "OP", "IP.m", "l"),       # sb: MP33, in the empty inner p tier
    ("A7", "ON", "lo3", "r"),        # SCD
    ("A9", "ON", "lo0", "c"),        # ym below
    ("A9", "OP", "up1", "c"),        # ym above
    ("S1", "IP", "up0", "lv"),       # SCE: select inverter
]
PADS = CORE_PADS
POLY = CORE_POLY + [[("K3", CLK_BAR), ("KN1", CLK_BAR)]]   # CLK: MN0/MP0 to MN0B
CONTACT_COUNT = dict(CORE_CONTACT_COUNT, **{"A8@ON": 1, "A10@ON": 1})
STRIPS = dict(CORE_STRIPS, **{
    "A4@ON": ["lo0"], "A4@OP": ["up1"], "A10@ON": ["ON.b"],
    "KN2@IN": [VSS_KN],
    "S0@IN": ["mid", SB_LV], "S0@IP": ["mid"], "S2@IN": ["VSS"], "S2@IP": ["VDD"],
})
WIRES = [w for w in CORE_WIRES if w[0] != "CLK"] + [
    ("CLK", [("K3+0.3333p", CLK_LV), ("t14", CLK_LV)]),
    ("VSS", [("K2", VSS_KN), ("KN2", VSS_KN)]),
    ("D", ["A1@ON", ("t13", "lo0")], "pad"),
    ("D", ["A1@OP", ("t13", "up1")], "pad"),
    ("ym", [("A4", "lo0"), "A9@ON"]),
    ("ym", [("A4", "up1"), "A9@OP"]),
    ("sb", ["A3@ON", ("S0", SB_LV)]),
    ("SCE", [("t14-1p", SCE_MID), ("t14", SCE_MID)], "via"),   # M1.d: area for the A5 contact and Via1
    ("SCD", [("t15", "lo3"), ("t15+1p", "lo3")], "via"),       # M1.d
    ("sb", ["A5@OP", ("S0", "IP.m")]),
    ("SCE", ["A3@OP", "S1@IP"]),
    ("dm", [("A10", "ON.m"), ("t17", "ON.m")], "jog"), ("dm", [("A10", "OP.m"), ("t17", "OP.m")], "jog"),
]
VIAS = CORE_VIAS
M2 = [m for m in CORE_M2 if m[0] != "CLK"] + [
    ("CLK", 14, CLK_LV, CLK_LV),
    ("D", 13, "lo0", "up1"), ("SCD", 15, "lo3", "lo3"), ("SCE", 14, SCE_MID, "up0"), ("dm", 17, "ON.m", "OP.m"),
]
BRIDGES = CORE_BRIDGES + [("dm", [5, 17])]
UPRIGHT_VIAS = CORE_UPRIGHT_VIAS
FLAT_VIAS = CORE_FLAT_VIAS
PINS = dict(CORE_PINS, **{"CLK": (14, CLK_LV), "D": (13, "mid"), "SCD": (15, "lo3"), "SCE": (14, "mid")})


def spec_sdfrbp_1(name="grpadff_sdfrbp_1", sites=19):
    return {"name": name, "cdl": "cells/dff/sdff.cdl", "netlist_cell": name, "sites": sites,
            "tiers": CORE_TIERS, "band_tiers": {"lo": ("ON", "IN"), "up": ("IP", "OP")}, "chains": CHAINS,
            "joins": JOINS, "contacts": CONTACTS, "pads": PADS, "contact_count": CONTACT_COUNT,
            "strips": STRIPS, "wires": WIRES, "poly": POLY, "vias": VIAS, "upright_vias": UPRIGHT_VIAS,
            "flat_vias": FLAT_VIAS, "m2": M2, "bridges": BRIDGES, "pins": PINS,
            "master_storage": "B11@IN"}  # the m2 inverter's gate contact (damaged-copy test)


CELLS = [spec_sdfrbp_1()]
