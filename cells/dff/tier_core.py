"""The core that the four-tier flip-flops share (data for grpadff.tiers; the cells' own files are
cells/dff/compact.py, compact_drive.py, compact_scan.py, compact_scan2.py, compact_enable.py and
compact_setreset.py).

A cell file gets it with `from grpadff.library import _load` and `CORE = _load("dff/tier_core.py")`,
then builds its lists and dicts from these constants plus its own entries. The constants are shared
objects (one module for all cells): a cell file must copy before it changes one (list + list,
dict(CORE.X, ...)), never append to or assign into it.

Tiers: ON outer NMOS, IN/IP inner NMOS/PMOS, OP outer PMOS. Core: the master (chain N on the outer n
tier, chain P on the outer p tier), the slave and m1 inverter (chain B on the inner tiers), the clock
inverters (chain K right of B), the sq / Q (or Q_N) inverter pair (chain O on the inner tiers, left of B)
and the output inverter's first finger at the left edge of the outer tiers (chains E and F).
Metal2 tracks of the core: 3 m1, 4 VSS/VDD straps, 5 the master's data input (D, dn or dm),
7 m1, 8 VSS/VDD straps, 9 RESET_B (SET_B).
"""

TIERS = {"ON": ("n", "outer"), "IN": ("n", "inner"), "IP": ("p", "inner"), "OP": ("p", "outer")}
BAND_TIERS = {"lo": ("ON", "IN"), "up": ("IP", "OP")}
MASTER_STORAGE = "B11@IN"  # the m2 inverter's gate contact (damaged-copy test)

# ---- chains ------------------------------------------------------------------------------------------
CHAIN_B = {"at": {0: 3.76}, "stretch": {9: 1},
           "rows": {"IN": ["VSS", "MN15", "~y4", "MN14", "~x4", "MN13", "s1", "MN12", "~x3", "MN11", "VSS", "MN10", "m2"],
                    "IP": ["s1", "MP15", "VDD", "MP14", "~a4", "MP13", "s1", "MP12", "~a3", "MP11", "VDD", "MP10", "m2"]}}
CHAIN_N = {"anchor": {1: "B1"}, "align": {3: "B3", 9: "B9"},
           "rows": {"ON": ["VSS", "MN3", "~y", "MN4", "~x", "MN5", "m1", "MN6", "~x2", "MN7", "~z", "MN8", "VSS"]}}
CHAIN_P = {"anchor": {1: "B3"}, "align": {7: "B9"},
           "rows": {"OP": ["VDD", "MP4", "~a", "MP5", "m1", "MP6", "~a2", "MP7", "VDD"]}}
# clock inverters on the inner tiers, one finger each: MN1/MP1 (gate K1 cb, drain K0 c), MN0/MP0 (gate K3 CLK,
# drain K4 cb), their VSS/VDD column K2
CHAIN_K = {"after": "B", "rows": {"IN": ["c", "MN1", "VSS", "MN0", "cb"], "IP": ["c", "MP1", "VDD", "MP0", "cb"]}}

# output stage with Q_N at the left edge (dfrbp_1, sdfrbp_1, dfrbpe_1): the sq / Q inverter pair on the
# inner tiers, the Q_N inverter MN20 / MP20 at the left of the outer tiers
CHAIN_O_QN = {"rows": {"IN": ["sq", "MN16", "VSS", "MN17", "Q"], "IP": ["sq", "MP16", "VDD", "MP17", "Q"]}}
CHAIN_E_QN = {"rows": {"ON": ["Q_N", "MN20", "VSS"]}}
CHAIN_F_QN = {"at": {6: 3.76}, "rows": {"OP": ["Q_N", "MP20", "VDD", "MP3", "m1", "MP8", "VDD"]}}
# output stage with Q at the left edge (dfrbp_2, sdfrbp_2): the pair mirrored, Q one Metal1 column through
# all four tiers with its second finger MN18 / MP18 on the outer tiers
CHAIN_O_Q = {"rows": {"IN": ["Q", "MN17", "VSS", "MN16", "sq"], "IP": ["Q", "MP17", "VDD", "MP16", "sq"]}}
CHAIN_E_Q = {"rows": {"ON": ["Q", "MN18", "VSS"]}}
CHAIN_F_Q = {"at": {6: 3.76}, "rows": {"OP": ["Q", "MP18", "VDD", "MP3", "m1", "MP8", "VDD"]}}

# the core chains with the one-finger clock inverters, in drawing order (sdfrbp_1 and dfrbpe_1: Q_N at the left
# edge; sdfrbp_2: Q)
CHAINS_QN = {"O": CHAIN_O_QN, "B": CHAIN_B, "K": CHAIN_K, "E": CHAIN_E_QN, "N": CHAIN_N, "F": CHAIN_F_QN, "P": CHAIN_P}
CHAINS_Q = {"O": CHAIN_O_Q, "B": CHAIN_B, "K": CHAIN_K, "E": CHAIN_E_Q, "N": CHAIN_N, "F": CHAIN_F_Q, "P": CHAIN_P}

# scan / enable multiplexer right of the clock inverters (sdfrbp_1, sdfrbp_2, dfrbpe_1; column A0 is the clock
# inverters' VSS/VDD column K2): the stage of A1 (MN31/MN32, MP31/MP32), the stage of A7 (MN33/MN34, MP33/MP34)
# and the dm inverter MN35/MP35
CHAIN_A = {"align": {0: "K2"}, "stretch": {3: 3},
           "rows": {"ON": ["VSS", "MN31", "~n0", "MN32", "ym", "MN33", "~n1", "MN34", "VSS", "MN35", "dm"],
                    "OP": ["VDD", "MP31", "~p0", "MP32", "ym", "MP33", "~p1", "MP34", "VDD", "MP35", "dm"]}}
# second finger of the CLK -> cb pull-down, MN0B, in the inner n tier right of MN0 (sdfrbp_1, sdfrbp_2; chain
# KN on the cb column K4; cb falls on the rising CLK edge). Its gate KN1 joins K3 by a poly bar just below the
# inner NMOS (CLK keeps its K3 contact at lo2, its Metal1 to track 14 a little higher); its VSS column KN2
# reaches the K2 VSS strip by Metal1 just above lo3. So in the lower band sb moves to lo1 (A3 contact at lo1),
# SCE reaches MN33 above the inner NMOS (A5 contact in the middle band, Metal2 track 14 from there up) and SCD
# gets its contact right of A7 at lo3 (Metal2 track 15).
CHAIN_KN = {"align": {0: "K4"}, "rows": {"IN": ["cb", "MN0B", "VSS"]}}
# select inverter MN30/MP30 at the right of the inner tiers (sdfrbp_1: SCE, dfrbpe_1: DE)
CHAIN_S = {"at": {0: 16.75}, "rows": {"IN": ["sb", "MN30", "VSS"], "IP": ["sb", "MP30", "VDD"]}}
SCE_MID = "mid-0.2143"               # Cnt.e above the inner NMOS Activ, in the middle band
VSS_KN = "lo3+0.0714"                # M1.b above the CLK Via1, below the K4 contacts
CLK_LV = "lo2+0.0714"                # CLK Metal1 and Via1: M1.b below the VSS wire, above sb
SB_LV = "lo1+0.0595"                 # sb: M1.b above the D pad (A1), below the CLK Via1
CLK_BAR = "IN.b-0.3214"              # Gat.d + half a gate length below the inner NMOS Activ

# ---- poly joins (one gate through several tiers) -----------------------------------------------------
JOINS_O_QN = [[("O1", "IN"), ("O1", "IP")], [("O3", "IN"), ("O3", "IP")]]   # sq / Q inverter pair
JOINS_O_Q = [
    [("E1", "ON"), ("O1", "IN"), ("O1", "IP"), ("F1", "OP")],  # s1: Q fingers
    [("O3", "IN"), ("O3", "IP")],                                # s1: sq inverter
]
JOINS_K = [[("K1", "IN"), ("K1", "IP")], [("K3", "IN"), ("K3", "IP")]]     # cb, CLK: clock inverters
JOINS = [
    [("N1", "ON"), ("B1", "IN"), ("B1", "IP")],                  # RESET_B (SET_B)
    [("B3", "IN"), ("B3", "IP")],                                # sq
    [("N5", "ON"), ("B5", "IN")], [("B5", "IP"), ("P3", "OP")],  # cb below, c above
    [("N7", "ON"), ("B7", "IN")], [("B7", "IP"), ("P5", "OP")],  # c below, cb above
    [("N9", "ON"), ("B9", "IN"), ("B9", "IP"), ("P7", "OP")],    # m2
    [("B11", "IN"), ("B11", "IP")],                              # m1 inverter
]
JOINS_MUX = [
    [("A7", "ON"), ("A7", "OP")],    # SCD (dfrbpe_1: D) through the empty inner tiers
    [("A9", "ON"), ("A9", "OP")],    # ym (dm inverter)
]

# ---- gate contacts: (column, tier of the gate, level, side): side l/c/r places the pad, a trailing v turns
# its Metal1. Their order matters: a wire point names a contact, and the first one that fits is taken.
CONTACTS_SQ_QN = [
    ("E1", "ON", ">", "c"),          # sq: MN20
    ("F1", "OP", "<", "lv"),         # sq: MP20
]
CONTACTS = [
    ("B3", "IN", "lo3", "l"),        # sq: MN14/MP14
    ("N1", "ON", "lo0", "l"),        # RESET_B (SET_B) below
    ("B1", "IP", "up1", "l"),        # RESET_B above
    ("F5", "OP", "up1", "c"),        # RESET_B: MP8 (MP3 by the top bar)
    ("N11", "ON", "lo0", "r"),       # RESET_B: MN8
    ("N3", "ON", "lo1-0.06", "l"),   # data input (D, dn or dm): MN4
    ("P1", "OP", "up1", "l"),        # data input: MP4
    ("N5", "ON", "lo1-0.06", "r"),   # cb below
    ("N7", "ON", "lo3", "l"),        # c below
    ("B5", "IP", "up0", "r"),        # c above
    ("B7", "IP", "up1", "c"),        # cb above
    ("B9", "IN", "mid", "r"),        # m2
    ("B11", "IN", "lo2", "c"),       # m1 inverter gate
    ("K1", "IN", "lo1-0.06", "lv"),  # cb: clock inverter 2 gate, below
]
CONTACTS_K = [
    ("K1", "IP", "up1", "lv"),       # cb above
    ("K1", "IN", "mid", "rv"),       # cb from the clock inverter 1 drain
]
CONTACT_CLK = ("K3", "IN", "lo2", "rv")    # CLK
CONTACTS_MUX_KN = [                  # the multiplexer beside MN0B (sdfrbp_1, sdfrbp_2)
    ("A1", "ON", "lo0", "rv"),       # D below
    ("A1", "OP", "up1", "rv"),       # D above
    ("A3", "ON", SB_LV, "c"),        # sb: MN32
    ("A3", "OP", "up0", "c"),        # SCE: MP32
    ("A5", "ON", SCE_MID, "l"),      # SCE: MN33, above the inner n tier (MN0B stands left of it)
    ("A5", "OP", "IP.m", "l"),       # sb: MP33, in the empty inner p tier
    ("A7", "ON", "lo3", "r"),        # SCD
]
PADS = [("B0-1p", "mid", "c")]       # s1: end of the poly bar from the sq and Q inverter gates
POLY = [
    [("O1", "mid"), ("B0-1p", "mid")],       # s1 bar
    [("F3", "OP.cap"), ("F5", "OP.cap")],    # RESET_B (SET_B): MP3 to MP8
]
POLY_CLK_KN = [("K3", CLK_BAR), ("KN1", CLK_BAR)]   # CLK: MN0/MP0 to MN0B
CONTACT_COUNT = {"N0@ON": 1, "N6@ON": 1, "N12@ON": 1}

# ---- Metal1 strips on the device columns (column@tier: levels) ----------------------------------------
STRIPS_O_QN = {"O0@IN": ["mid", "lo3"], "O0@IP": ["mid", "up1b"], "O4@IN": ["mid"], "O4@IP": ["mid"]}
STRIPS_O_Q = {"O0@IN": ["mid", "ON.m"], "O0@IP": ["mid", "OP.m"], "O4@IN": ["mid", "lo3"], "O4@IP": ["mid"],
              "O2@IN": ["VSS"]}
STRIPS = {
    "O2@IP": ["VDD"], "B0@IP": ["mid"], "B2@IP": ["up0b"], "B6@IN": ["mid"], "B6@IP": ["mid"],
    "B12@IN": ["mid"], "B12@IP": ["mid"],
}
STRIPS_K = {
    "K0@IN": ["mid", "lo3"], "K0@IP": ["mid", "up0"],
    "K4@IN": ["mid"], "K4@IP": ["mid"], "K2@IN": ["VSS"], "K2@IP": ["VDD"],
}

# ---- Metal1 wires (net, points[, kind]) ----------------------------------------------------------------
WIRES_SQ_QN = [
    ("sq", [("O0", "lo3"), "B3@IN"]),
    ("sq", ["E1@ON", ("E1", "lo3")]),
    ("sq", [("O0", "up1b"), "F1@OP"], "pad"),
]
WIRES_RESET_B = [
    ("RESET_B", ["N1@ON", ("N1-1p", "lo0-0.2857"), ("t9", "lo0-0.2857")]),
    ("RESET_B", ["N11@ON", ("N11", "lo0-0.2857")]),
    ("RESET_B", ["F5@OP", "B1@IP"]),
]
WIRES_CB_K = [
    ("cb", ["N5@ON", "K1@IN:lo1-0.06"]),
    ("cb", ["B7@IP", "K1@IP"]),
    ("cb", ["K1@IN:mid", ("K4", "mid")]),
]
WIRES = [
    ("c", ["N7@ON", ("K0", "lo3")]),
    ("c", ["B5@IP", ("K0", "up0")]),
    ("m1", [("t3", "lo2"), "B11@IN"]),
    ("m2", ["B9@IN", ("B12", "mid")]),
    ("s1", [("B0-1p", "mid"), ("B6", "mid")]),
]
WIRES_Q_N_JOGS = [("Q_N", [("E0", "ON.m"), ("t0", "ON.m")], "jog"), ("Q_N", [("F0", "OP.m"), ("t0", "OP.m")], "jog")]
WIRES_Q_JOGS = [("Q", [("E0", "ON.m"), ("t0", "ON.m")], "jog"), ("Q", [("F0", "OP.m"), ("t0", "OP.m")], "jog")]
# jogs inside the tiers to the Metal2 tracks
WIRES_M1_JOGS = [
    ("m1", [("N6", "ON.m"), ("t7", "ON.m")], "via"), ("m1", [("P4", "OP.m"), ("t7", "OP.m")], "jog"),
    ("m1", [("F4", "OP.m"), ("t3", "OP.m")], "jog"),
]
WIRES_SUPPLY_INNER = [
    ("VSS", [("B0", "IN.m"), ("t4", "IN.m")], "jog"),
    ("VSS", [("B10", "IN.m"), ("t8", "IN.m")], "jog"), ("VDD", [("B10", "IP.m"), ("t8", "IP.m")], "jog"),
    ("VDD", [("B2", "up0b"), ("t4", "up0b")], "via"),
]
# supply straps end on the outer tiers' supply columns, not in the rails (no Via1 in a rail: the mirrored
# row's strap on the same track would put its rail Via1 within V1.b of ours)
WIRES_SUPPLY_OUTER = [
    ("VSS", [("N0", "ON.m-0.12"), ("t4", "ON.m-0.12")], "via"), ("VDD", [("F6", "OP.m"), ("t4", "OP.m")], "jog"),
    ("VSS", [("N12", "ON.m-0.12"), ("t8", "ON.m-0.12")], "via"), ("VDD", [("P8", "OP.m"), ("t8", "OP.m")], "jog"),
]
WIRES_KN = [                         # beside MN0B (sdfrbp_1, sdfrbp_2)
    ("CLK", [("K3+0.3333p", CLK_LV), ("t14", CLK_LV)]),
    ("VSS", [("K2", VSS_KN), ("KN2", VSS_KN)]),
]
WIRES_MUX_D = [                      # D: the A1 contacts to Metal2 track 13 (sdfrbp_1, sdfrbp_2)
    ("D", ["A1@ON", ("t13", "lo0")], "pad"),
    ("D", ["A1@OP", ("t13", "up1")], "pad"),
]
WIRES_YM = [                         # ym: A4 to the dm inverter gate A9 in both bands
    ("ym", [("A4", "lo0"), "A9@ON"]),
    ("ym", [("A4", "up1"), "A9@OP"]),
]

# ---- vias and Metal2 (net, track, from level, to level) ---------------------------------------------------
VIAS = [(7, "lo2")]
M2_M1_4 = [("m1", 3, "lo2", "OP.m"), ("VSS", 4, "ON.m-0.12", "IN.m"), ("VDD", 4, "up0b", "OP.m")]
M2_M1_8 = [("m1", 7, "ON.m", "OP.m"), ("VSS", 8, "ON.m-0.12", "IN.m"), ("VDD", 8, "IP.m", "OP.m")]
M2_RESET_B = ("RESET_B", 9, "lo0-0.2857", "lo0-0.2857")
# the scan inputs beside MN0B (sdfrbp_1, sdfrbp_2): CLK on track 14 in the lower band, SCE on track 14 from the
# middle band up, D on track 13, SCD on track 15
M2_MUX_KN = [("CLK", 14, CLK_LV, CLK_LV),
             ("D", 13, "lo0", "up1"), ("SCD", 15, "lo3", "lo3"), ("SCE", 14, SCE_MID, "up0")]
UPRIGHT_VIAS = [(5, "up1"), (4, "up0b")]
FLAT_VIAS = [(7, "ON.m")]
PIN_RESET_B = (9, "lo0-0.2857")
PINS_MUX_KN = {"CLK": (14, CLK_LV), "D": (13, "mid"), "SCD": (15, "lo3"), "SCE": (14, "mid")}


# ---- a cell spec from a data module --------------------------------------------------------------------
FIELDS = ("chains", "joins", "contacts", "pads", "contact_count", "strips", "wires", "poly", "vias",
          "upright_vias", "flat_vias", "m2", "m2_bare", "bridges", "pins")


def spec(name, cdl, sites, data, netlist_cell=None, **override):
    """the tiers.py spec of one cell: each field from the data module's upper-case name (CHAINS, JOINS, ...),
    then the overrides (None drops a field)"""
    out = {"name": name, "cdl": cdl, "netlist_cell": netlist_cell or name, "sites": sites,
           "tiers": TIERS, "band_tiers": BAND_TIERS, "master_storage": MASTER_STORAGE}
    out.update({k: data[k.upper()] for k in FIELDS if k.upper() in data})
    out.update(override)
    return {k: v for k, v in out.items() if v is not None}

