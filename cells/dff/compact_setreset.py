"""grpadff_sdfrsbp_1 (netlist cells/dff/sdfrs.cdl) drawn in four tiers by grpadff.tiers, 27 sites.

The grpadff_sdfrbp_1 arrangement (cells/dff/compact_scan.py, core from cells/dff/tier_core.py, MN0B as there)
with the set: the core chains B, N, P move right by SHIFT tracks and the clock inverters, MN0B, multiplexer and
select inverter by SHIFT_MUX (core() renumbers the tier_core track references, RENAME its moved columns).
- Chain B (inner tiers): m2 = NAND(m1, se): after the MN11/MP11 supply column B10 the se gate B11 (MN18 in
  series, MP18 in parallel), the m2 column B12 (IP; bare k1 in IN), the m1 gate B13 (the old B11) and B14
  (m2 in IN, VDD in IP). B11's poly runs up through the upper band into the empty outer p tier, where its
  contact reaches Metal2 track 16. m2 joins B9's contact at mid over B12 (IP) and B14 (IN). B14's VDD goes
  by Metal2 track 17 to a Metal1 stub into the VDD rail over the empty outer p tier.
- Left edge, inner tiers (chain O): the sq NAND and the Q inverter, IN sq, MN16 s1, ~k2, MN19 se, VSS, MN17
  s1, Q; IP VDD, MP16 s1, sq, MP19 se, VDD, MP17 s1, Q. The s1 bar starts at O5 (as at O1 in sdfrbp_1);
  O1 takes s1 from O5 by a lower-band wire (S1_LV). The se gate O3 has its contact below (SE_LV) on track
  3. sq: O0 (IN) down to the lo3 wire to B3 and to the MN20 pad, O2 (IP) up to the MP20 pad, both joined at
  mid. The O4 VSS goes by track 2 to a stub into the VSS rail (VSS_LAND), the IP VDD columns O0, O4 by
  strips into the rail. Q leaves O6 at mid on track 5.
- Left edge, outer tiers: the Q_N inverter (E, X), Q_N on track 1.
- Outer p tier left of the core (chain F): sn inverter MP40, se NAND pull-ups MP42 (sn) and MP41
  (RESET_B), then MP3/MP8 as in sdfrbp_1; the RESET_B bar runs MP41..MP8. Outer n tier: sn inverter MN40
  (chain H, under MP40) and the se NAND pull-down MN42/MN41 (chain G, its VSS the core's N0, MN41 joined to
  MN3 by a poly bar below the outer n tier).
- Metal2: 1 Q_N, 2 VSS strap, 3 se (MN19/MP19), 4 sn, 5 Q, 6 SET_B, 8 se (set chain outputs), 16 se (MN18/
  MP18), 17 VDD (B14); the core's tracks moved. se crosses on the second bridge track (m3_track_2), dm on
  the first.
"""
import re

from grpadff.library import _load

CORE = _load("dff/tier_core.py")  # the core shared with the other four-tier flops

SHIFT = 6        # the core (chains B, N, P and their Metal2 tracks) moves right by this many tracks
SHIFT_MUX = 8    # the clock inverters, MN0B, multiplexer and select inverter: two more (chain B is longer)
RENAME = {"B11": "B13", "B12": "B14", "F4": "F8", "F5": "F9", "F6": "F10"}


def track(t):
    """a Metal2 track of tier_core in this cell (tier_core's core tracks are 0..9, its multiplexer's 13..17)"""
    return t + (SHIFT if t < 10 else SHIFT_MUX)


def core(obj):
    """a tier_core constant (list, tuple, dict, string) with its track and column references moved to this cell"""
    if isinstance(obj, str):
        obj = re.sub(r"\bt(\d+)", lambda m: f"t{track(int(m.group(1)))}", obj)
        return re.sub(r"\b([A-Z]+\d+)\b", lambda m: RENAME.get(m.group(1), m.group(1)), obj)
    if isinstance(obj, dict):
        return {core(k): core(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return type(obj)(core(v) for v in obj)
    return obj


def m2(rows):
    """tier_core Metal2 entries (net, track, level, level) moved to this cell"""
    return [(n, track(t), core(a), core(b)) for n, t, a, b in rows]


def vias(rows):
    """tier_core Via1 entries (track, level) moved to this cell"""
    return [(track(t), core(lv)) for t, lv in rows]


VSS_LAND = "VSS+0.81"   # the Via1 of the inner VSS strap above the rail, below the Q_N drain of MN20
SE_LV = "lo1-0.4"       # se: the MN19/MP19 contact and its wire to track 3, below the s1 pads
S1_LV = "lo2-0.1"       # s1: the MN16 and MN17 contacts, M1.b below the lo3 sq wire

CHAINS = {
    # inner tiers, left: the sq NAND (MN16/MN19, MP16/MP19) and the Q inverter (MN17/MP17)
    "O": {"rows": {"IN": ["sq", "MN16", "~k2", "MN19", "VSS", "MN17", "Q"],
                   "IP": ["VDD", "MP16", "sq", "MP19", "VDD", "MP17", "Q"]}},
    # outer tiers, left: the Q_N inverter
    "E": {"rows": {"ON": ["VSS", "MN20", "Q_N"]}},
    "X": {"rows": {"OP": ["VDD", "MP20", "Q_N"]}},
    "B": {"at": {0: CORE.CHAIN_B["at"][0] + SHIFT}, "stretch": {9: 1, 11: 1},
          "rows": {"IN": CORE.CHAIN_B["rows"]["IN"][:11] + ["MN18", "~k1", "MN10", "m2"],
                   "IP": CORE.CHAIN_B["rows"]["IP"][:11] + ["MP18", "m2", "MP10", "VDD"]}},
    "K": dict(CORE.CHAIN_K, at={0: 10.5417 + SHIFT_MUX}),
    "N": CORE.CHAIN_N,
    # outer p tier left of the core: sn inverter, se NAND pull-ups, the RESET_B pull-ups of m1
    "F": {"anchor": {10: "B0"},
          "rows": {"OP": ["sn", "MP40", "VDD", "MP42", "se", "MP41", "VDD", "MP3", "m1", "MP8", "VDD"]}},
    "H": {"align": {0: "F0"}, "rows": {"ON": ["sn", "MN40", "VSS"]}},
    "G": {"at": {0: 7.6979}, "stretch": {3: 2}, "rows": {"ON": ["se", "MN42", "~k3", "MN41", "VSS"]}},
    "P": CORE.CHAIN_P,
    "KN": CORE.CHAIN_KN,
    "A": CORE.CHAIN_A,
    "S": dict(CORE.CHAIN_S, at={0: CORE.CHAIN_S["at"][0] + SHIFT_MUX}),
}

JOINS = [
    [("O1", "IN"), ("O1", "IP")], [("O3", "IN"), ("O3", "IP")], [("O5", "IN"), ("O5", "IP")],  # s1, se, s1
    [("B11", "IN"), ("B11", "IP")],                              # se: MN18/MP18
] + CORE.JOINS_K + core(CORE.JOINS) + CORE.JOINS_MUX + [
    [("S1", "IN"), ("S1", "IP")],    # SCE (select inverter)
]
CONTACTS = [
    ("E1", "ON", ">", "l"),          # sq: MN20 (on the sq strip of O0)
    ("X1", "OP", "<", "rv"),         # sq: MP20
    ("O1", "IN", S1_LV, "rv"),       # s1: MN16/MP16
    ("O5", "IN", S1_LV, "lv"),       # s1: MN17/MP17
    ("O3", "IN", SE_LV, "r"),        # se: MN19/MP19
    ("H1", "ON", "lo0", "c"),        # SET_B: MN40
    ("F1", "OP", "up0", "c"),        # SET_B: MP40
    ("F3", "OP", "up1", "lv"),       # sn: MP42
    ("G1", "ON", "lo1", "c"),        # sn: MN42
    ("B11", "IP", "OP.m", "r"),      # se: MN18/MP18, in the empty outer p tier above
] + [("F9", "OP", "up1", "l") if c == ("F9", "OP", "up1", "c") else c   # MP8 RESET_B: pad left (Gat.b, B1 pad)
      for c in core(CORE.CONTACTS)] + CORE.CONTACTS_K + [CORE.CONTACT_CLK] + core(CORE.CONTACTS_MUX_KN) + [
    ("A9", "ON", "lo0", "c"),        # ym below
    ("A9", "OP", "up1", "c"),        # ym above
    ("S1", "IP", "up0", "lv"),       # SCE: select inverter
]
PADS = CORE.PADS
POLY = [
    [("O5", "mid"), ("B0-1p", "mid")],      # s1 bar
    [("F5", "OP.cap"), ("F9", "OP.cap")],   # RESET_B: MP41, MP3, MP8
    [("G3", "ON.cap"), ("N1", "ON.cap")],   # RESET_B: MN41, MN3
    CORE.POLY_CLK_KN,
]
CONTACT_COUNT = dict(CORE.CONTACT_COUNT, **{"H0@ON": 1, "H2@ON": 1, "G4@ON": 1, "A8@ON": 1, "A10@ON": 1})
STRIPS = {
    "O0@IN": ["mid", "lo3", "lo0+0.045"], "O0@IP": ["VDD"], "O2@IP": ["mid", "up1b"], "O4@IP": ["VDD"],
    "O6@IN": ["mid"], "O6@IP": ["mid"], "F4@OP": ["up1"],
    "B0@IP": ["mid"], "B2@IP": ["up0b"], "B6@IN": ["mid"], "B6@IP": ["mid"], "B12@IP": ["mid"], "B14@IN": ["mid"],
    **CORE.STRIPS_K,
    "A4@ON": ["lo0"], "A4@OP": ["up1"], "A10@ON": ["ON.b"],
    "KN2@IN": [CORE.VSS_KN],
    "S0@IN": ["mid", CORE.SB_LV], "S0@IP": ["mid"], "S2@IN": ["VSS"], "S2@IP": ["VDD"],
}
WIRES = [
    ("sq", [("O0", "lo3"), core("B3@IN")]),
    ("sq", ["X1@OP", ("O2", "up1b")], "pad"), ("sq", [("O0", "mid"), ("O2", "mid")]),
    ("s1", ["O1@IN", "O5@IN"]),
    ("se", ["O3@IN", ("t3", SE_LV)]),
    ("Q_N", [("E2", "ON.m"), ("t1", "ON.m")], "jog"), ("Q_N", [("X2", "OP.m"), ("t1", "OP.m")], "jog"),
    ("VSS", [("O4", "IN.m"), ("t2", "IN.m")], "jog"), ("VSS", [("t2", VSS_LAND), ("t2", "VSS")], "jog"),
    ("Q", [("O6", "mid"), ("t5", "mid")], "via"),
    ("sn", [("F0", "OP.m"), ("t4", "OP.m")], "jog"), ("sn", [("H0", "ON.m"), ("t4", "ON.m")], "jog"),
    ("sn", [("t4", "up1"), "F3@OP"]), ("sn", [("t4", "lo1"), "G1@ON"]),
    ("SET_B", ["H1@ON", ("t6", "lo0")]), ("SET_B", ["F1@OP", ("t6", "up0")]),
    ("se", [("F4", "up1"), ("t8", "up1")]), ("se", [("G0", "ON.m"), ("t8", "ON.m")], "jog"),
    ("se", ["B11@IP", ("t16", "OP.m")]),
    ("VDD", [("B14", "IP.m"), ("t17", "IP.m")], "jog"), ("VDD", [("t17", "OP.m"), ("t17", "VDD")], "jog"),
] + core(CORE.WIRES_RESET_B) + core([
    ("dm", [("N1", "lo1-0.06"), "N3@ON"]),
    ("dm", [("t5", "up1"), ("t6", "up1")]),
]) + CORE.WIRES_CB_K + core(CORE.WIRES + CORE.WIRES_M1_JOGS + CORE.WIRES_SUPPLY_INNER + CORE.WIRES_SUPPLY_OUTER
                             + CORE.WIRES_KN + CORE.WIRES_MUX_D) \
    + CORE.WIRES_YM + core([
        ("sb", ["A3@ON", ("S0", CORE.SB_LV)]),
        ("SCE", [("t14-1p", CORE.SCE_MID), ("t14", CORE.SCE_MID)], "via"),
        ("SCD", [("t15", "lo3"), ("t15+1p", "lo3")], "via"),
        ("sb", ["A5@OP", ("S0", "IP.m")]),
        ("SCE", ["A3@OP", "S1@IP"]),
        ("dm", [("A10", "ON.m"), ("t17", "ON.m")], "jog"), ("dm", [("A10", "OP.m"), ("t17", "OP.m")], "jog"),
    ])
VIAS = vias(CORE.VIAS) + [(3, SE_LV), (4, "lo1"), (4, "up1")]
M2 = [("Q_N", 1, "ON.m", "OP.m"), ("VSS", 2, VSS_LAND, "IN.m"), ("Q", 5, "mid", "mid"),
      ("sn", 4, "ON.m", "OP.m"), ("SET_B", 6, "lo0", "up0"),
      ("se", 8, "ON.m", "up1"), ("se", 16, "OP.m", "OP.m"), ("VDD", 17, "IP.m", "OP.m"),
      ] + m2(CORE.M2_M1_4) + m2([("dm", 5, "lo1-0.06", "up1")]) \
    + m2(CORE.M2_M1_8) + m2([CORE.M2_RESET_B]) + m2(CORE.M2_MUX_KN) + m2([("dm", 17, "ON.m", "OP.m")])
M2_BARE = [("se", 3, SE_LV, "mid+1.5"), ("se", 16, "OP.m", "mid+1.5")]  # on to the bridge Via2 (m3_track_2)
BRIDGES = [("se", [3, 8, 16], "m3_track_2"), ("dm", [track(5), track(17)])]
UPRIGHT_VIAS = vias(CORE.UPRIGHT_VIAS)
FLAT_VIAS = vias(CORE.FLAT_VIAS) + [(6, "lo0"), (6, "up0"), (4, "lo1"), (4, "up1")]
PINS = {"Q_N": (1, "mid"), "Q": (5, "mid"), "SET_B": (6, "mid"),
        **{k: (track(t), lv) for k, (t, lv) in dict(CORE.PINS_MUX_KN, RESET_B=CORE.PIN_RESET_B).items()}}


def spec_sdfrsbp_1(name="grpadff_sdfrsbp_1", sites=27):
    return CORE.spec(name, "cells/dff/sdfrs.cdl", sites, globals(), master_storage=core(CORE.MASTER_STORAGE))


CELLS = [spec_sdfrsbp_1()]
