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

from grpadff.library import _load

CORE = _load("dff/tier_core.py")  # the core shared with the other four-tier flops

CHAINS = {
    "O": CORE.CHAIN_O_QN,
    "B": CORE.CHAIN_B,
    # clock inverters, both fingers: MN1/MN0, MP1/MP0 on the inner tiers, MN1B/MN0B, MP1B/MP0B on the outer
    "K": {"after": "B", "rows": {"ON": ["c", "MN1B", "VSS", "MN0B", "cb"], "IN": ["c", "MN1", "VSS", "MN0", "cb"],
                                 "IP": ["c", "MP1", "VDD", "MP0", "cb"], "OP": ["c", "MP1B", "VDD", "MP0B", "cb"]}},
    "E": CORE.CHAIN_E_QN,
    "N": CORE.CHAIN_N,
    "F": CORE.CHAIN_F_QN,
    "P": CORE.CHAIN_P,
}

JOINS = CORE.JOINS_O_QN + [
    [("K1", "ON"), ("K1", "IN"), ("K1", "IP"), ("K1", "OP")],    # cb: clock inverter 2, both fingers
    [("K3", "ON"), ("K3", "IN"), ("K3", "IP"), ("K3", "OP")],    # CLK: clock inverter 1, both fingers
] + CORE.JOINS

# (column, tier of the gate, level, side): see tier_core.CONTACTS; here the K1 contact below (the core's
# last) lies on the cb wire from the K4 drains
CONTACTS = CORE.CONTACTS_SQ_QN + CORE.CONTACTS + [
    ("K3", "IN", "mid", "lv"),       # CLK, to Metal2 track 11
]
PADS = CORE.PADS
POLY = CORE.POLY
# the outer PMOS c and VDD columns of the clock inverters keep their Metal1 clear of the cb wire at up1
CONTACT_COUNT = dict(CORE.CONTACT_COUNT, **{"K0@OP": 2, "K2@OP": 2})
K2 = 11.6042  # Metal2 (off the tracks) on the clock inverters' supply column K2: inner to outer VSS / VDD;
# its VSS Via1 sits low in the inner NMOS tier (IN.m-0.4) to keep that strap M2.b clear of the CLK pin

STRIPS = dict(CORE.STRIPS_O_QN, **CORE.STRIPS, **{
    "K0@IN": ["lo3"], "K0@IP": ["up0"],
    "K4@ON": ["lo1-0.06"], "K4@IN": ["lo1-0.06", "mid"], "K4@IP": ["mid", "up1"], "K4@OP": ["up1"],
})

WIRES = CORE.WIRES_SQ_QN + CORE.WIRES_RESET_B + [
    ("D", [("N1", "lo1-0.06"), "N3@ON"]),
    ("D", [("t5", "up1"), ("t6", "up1")]),
    ("cb", ["N5@ON", ("K4", "lo1-0.06")]),
    ("cb", ["B7@IP", ("K4", "up1")]),
] + CORE.WIRES + [
    ("Q", [("O4", "mid"), ("t2", "mid")]),
    ("CLK", ["K3@IN", ("t11", "mid")]),
] + CORE.WIRES_Q_N_JOGS + CORE.WIRES_M1_JOGS + [
    ("c", [("t10", "lo3"), ("K0", "lo3")], "via"), ("c", [("t10", "up0"), ("K0", "up0")], "via"),  # Via1 pad to strip
    ("c", [("K0", "ON.m"), ("t10", "ON.m")], "jog"), ("c", [("K0", "OP.m"), ("t10", "OP.m")], "jog"),
    ("VSS", [("O2", "IN.m"), ("t1", "IN.m")], "jog"),
] + CORE.WIRES_SUPPLY_INNER + [
    ("VSS", [("E2", "ON.m"), ("t1", "ON.m")], "jog"),
] + CORE.WIRES_SUPPLY_OUTER
VIAS = CORE.VIAS + [(10, "lo3"), (10, "up0")]
M2 = [("Q_N", 0, "ON.m", "OP.m"), ("VSS", 1, "ON.m", "IN.m"), ("Q", 2, "mid", "mid")] + CORE.M2_M1_4 + [
    ("D", 5, "lo1-0.06", "up1")] + CORE.M2_M1_8 + [CORE.M2_RESET_B, ("CLK", 11, "mid", "mid"),
    ("c", 10, "ON.m", "OP.m"), ("VSS", K2, "ON.m", "IN.m-0.4"), ("VDD", K2, "IP.m", "OP.m"),
]
BRIDGES = []
UPRIGHT_VIAS = CORE.UPRIGHT_VIAS
FLAT_VIAS = CORE.FLAT_VIAS
PINS = {"Q_N": (0, "mid"), "Q": (2, "mid"), "D": (5, "mid"), "RESET_B": CORE.PIN_RESET_B, "CLK": (11, "mid")}


def spec(name="grpadff_dfrbp_1"):
    return CORE.spec(name, "cells/dff/dff.cdl", 14, globals(), netlist_cell="grpadff_dfrbp_1")


CELLS = [spec()]
