"""grpadff_dfrbp_1_h (netlist cells/dff_h/dice.cdl) drawn in four tiers by grpadff.tiers, with tie rings; with
VARIANT "scan" (cells/dff_h/compact_h_scan.py) its scan twin grpadff_sdfrbp_1_h (cells/dff_h/dice_scan.cdl).

The 56 storage-latch devices (master and slave writers, both DICE rings, the eight resets) stand inside the tie
rings, which span the left RING_SITES sites; the 22 shared devices (two-finger clock inverters, reset, NAND and da
inverters, the NOR / inverter outputs; the scan twin adds its 12 multiplexer devices) stand right of the rings in
the periphery (see the periphery section below), drawn as a neighbour cell of the rings would be.
Tiers: ON outer NMOS = master NMOS, IN inner NMOS = slave NMOS, IP inner PMOS = master PMOS, OP outer PMOS =
slave PMOS. A p+ ring closes around the NMOS half and an n+ ring around the PMOS half (spec "rings", see
TierCell.ring_frame): no poly crosses between the halves, so every connection between them is Metal1 or Metal2.

Floorplan: four periods j = 1..4 of six Metal2 tracks each (t0..t5 of period j are tracks B_j .. B_j + 5).
Period j holds the master node m_j's n drain (ON) and the p drain of m_j (IP), and the slave writers of the
slave node a = SIGMA[j] (fed by m_j) with the drains of that node and of its ring neighbour:

  ON: VSS(t1) [w](t3) ~x [cb] m_j(t0'-1p) [MN_j g m_j+1](t0')          w = da (m1, m3) or dn (m2, m4)
  IN: VSS(t1) [MN3_a-1 g s_a](t1+1p) s_a-1(t1+2p) [c](t1+3p) ~x [src g m_j+1](t0')
  IP: [MP_j g m_j-1](t0-1p) m_j(t0) [c](t0+1p) ~a [w](t4) VDD(t0'-2p) [MP_j+1 g m_j](t0'-1p)
  OP: VDD(t0-2p) [src g m_j](t0-1p) ~a [cb] s_a(t0'-4p) [MP3_a g s_a-1](t0'-3p) VDD(t0'-2p)

(t0' = t0 of period j+1). In periods 2 and 4 the ON tier also holds the NMOS reset of the slave node drained in
IN there (s4, s2): VSS(t1) [rst] s(t2) on the U track, the writer on a VSS column of its own. The DICE pairs
cross-couple inside a period: the gate of MN_j-1 and of the slave writer fed by m_j (one poly through ON and IN,
"J") stands under the p drain of m_j (t0), the n drain of m_j (t0'-1p) under the gate of MP_j+1. Each node is
two such vertical clusters one period apart:
  Y (t0):  IP drain m_j, J contact above IN (md0), OP slave-writer gate (un1)
  X (t5):  ON drain m_j (jog at ON.m), IP MP_j+1 contact below IP (md3)            hop m_j: md1 from t0 to t5
  V (t1):  OP drain s_a (jog at OP.m), IN MN3 contact (md0)
  U (t2):  IN drain s_a-1 (IN.m), OP MP3 contact (un1)                             hop s: md2 from t2 to t1'
and the slave writer clock c (IN above IN at md0, IP below IP at md3) on t3, the master writer input on t4
(ON contact on its lane, IP contact at md3 on the track's Via1), supplies on t1 (VSS: inner n tier to outer) and
t5 (VDD: inner p tier to outer), their inner Via1 flat at levels between the lanes and the next Metal2
(supply_levels). The rings cut the cycle: m1's Y cluster and the IP writer of m1 stand right of period 4 (m1
crosses on the Metal3 bridge track m3_track_2), the OP writer of s2 left of period 1 (s2 crosses on un2).
Resets (each node's reset drain >= 2.75 um from the drains of the nodes it must not share a strike with): m2
(IN, left end, md1), m4 (IN, right end, md1), s4 / s2 (ON slots), s1 and m3 (IP, left of period 2; m3 reaches
them on the third Metal3 bridge track m3_track_3 from its Y track), m1 (OP, right end, on its Y track), s3 (OP,
right end: its Metal2 from the s3 lane on md2, which runs on to the output stage).
Metal1 levels: ln0 rst, ln1 da, ln2 dn, ln3 cb (lower band), md0..md3 (middle band; md2 s3 to the periphery),
un0 RESET_B, un1 local, un2 s2, un3 cb (upper band); Metal3: c on bridges.m3_track, m1 on m3_track_2, m3 on
m3_track_3.
"""
import math

from grpadff import kit
from grpadff.cmos import Rules
from grpadff.library import _load
from grpadff.template import site, track_x, value
from grpadff.tiers import cdl_devices, is_gate

CORE = _load("dff/tier_core.py")

SCAN = globals().get("VARIANT") == "scan"   # set by cells/dff_h/compact_h_scan.py: the scan twin, same core
NAME = "grpadff_sdfrbp_1_h" if SCAN else "grpadff_dfrbp_1_h"
CDL = "cells/dff_h/dice_scan.cdl" if SCAN else "cells/dff_h/dice.cdl"
K0 = 3                      # track of period 1's t0
PER = 6                     # tracks per period
SIGMA = {1: 2, 2: 1, 3: 4, 4: 3}     # slave node written from m_j
RING_SITES = 33            # the rings' span; right of it the periphery (shared devices), see PERIPHERY


def B(j, k=0):
    return K0 + PER * (j - 1) + k


def t(j, k=0, p=0):
    """x reference: track k of period j, p contact pitches beside it"""
    return f"t{B(j, k)}" + (f"{p:+g}p" if p else "")


# ---- devices per period ----------------------------------------------------------------------------------
# master node j: ON writer (w gate, cb gate), x node; DICE MN_j (g m_j+1); IP writer (c gate, w gate), a node;
# DICE MP_j (g m_j-1)
ON_W = {1: ("MN6", "MN7", "x1"), 2: ("MN17", "MN18", "x2"), 3: ("MN8", "MN9", "x3"), 4: ("MN19", "MN20", "x4")}
ON_DICE = {1: "MN11", 2: "MN12", 3: "MN13", 4: "MN14"}          # MN_j: drain m_j, gate m_j+1
IP_W = {1: ("MP7", "MP6", "a1"), 2: ("MP18", "MP17", "a2"), 3: ("MP9", "MP8", "a3"), 4: ("MP20", "MP19", "a4")}  # (c, w)
IP_DICE = {1: "MP11", 2: "MP12", 3: "MP13", 4: "MP14"}          # MP_j: drain m_j, gate m_j-1
W_NET = {1: "da", 2: "dn", 3: "da", 4: "dn"}
# slave node a: IN writer (src gate, c gate), x node; OP writer (src, cb), a node; DICE MN3a (g s_a+1), MP3a (g s_a-1)
IN_W = {1: ("MN21", "MN22", "x5"), 2: ("MN25", "MN26", "x6"), 3: ("MN23", "MN24", "x7"), 4: ("MN27", "MN28", "x8")}
OP_W = {1: ("MP21", "MP22", "a5"), 2: ("MP25", "MP26", "a6"), 3: ("MP23", "MP24", "a7"), 4: ("MP27", "MP28", "a8")}
IN_DICE = {1: "MN31", 2: "MN32", 3: "MN33", 4: "MN34"}          # MN3a: drain s_a, gate s_a+1
OP_DICE = {1: "MP31", 2: "MP32", 3: "MP33", 4: "MP34"}          # MP3a: drain s_a, gate s_a-1
# reset devices: NMOS (gate rst) of m2, m4, s2, s4; PMOS (gate RESET_B) of m1, m3, s1, s3
RST_N = {"m2": "MN15", "m4": "MN16", "s2": "MN35", "s4": "MN36"}
RST_P = {"m1": "MP15", "m3": "MP16", "s1": "MP35", "s3": "MP36"}
ON_SLOT = {2: "s4", 4: "s2"}   # the slave reset in period j's ON tier, on the U track (t2) of that period


# ---- rows ----------------------------------------------------------------------------------------------------
CHAINS = {}
COLS = {}     # (tier, label) -> column name; label: a device, or a net column (its first occurrence; "m2r" etc.
#               a reset's node column)


class Piece:
    """one Activ chain in one tier: items appended with optional x references, labels recorded in COLS"""
    def __init__(self, name, tier, at=None, **place):
        self.name, self.tier, self.items, self.at = name, tier, [], dict(at or {})
        CHAINS[name] = {"rows": {tier: self.items}, "at": self.at, **place}

    def add(self, item, at=None, label=None):
        i = len(self.items)
        self.items.append(item)
        if at is not None:
            self.at[i] = at
        lab = label or (None if item[0] == "~" or item in ("VSS", "VDD") else item)
        if lab and (self.tier, lab) not in COLS:
            COLS[(self.tier, lab)] = f"{self.name}{i}"
        return self


def col(label, tier):
    return COLS[(tier, label)]


def rows():
    # ON: master NMOS. Period j: VSS(t1) [w] ~x [cb] m_j [MN_j] VSS(t1'); in periods 2 and 4 the slave reset
    # of the U node follows the VSS column (VSS(t1) [rst] s) and the writer starts on a VSS column of its own
    on = Piece("Na", "ON").add("VSS", t(1, 1))
    for j in range(1, 5):
        w, cb, x = ON_W[j]
        if j in ON_SLOT:
            s = ON_SLOT[j]
            on.add(RST_N[s]).add(s, label=s + "r")
            on = Piece("N" + "xyzw"[j - 1], "ON", after=on.name).add("VSS")
            on.add(w)
        else:
            on.add(w, t(j, 3))
        on.add("~" + x).add(cb, t(j + 1, 0, -2)).add(f"m{j}").add(ON_DICE[j]).add("VSS", t(j + 1, 1))
    # IN: slave NMOS, with m2's reset left of period 1 and m4's right of period 4
    inn = Piece("Ni", "IN").add("m2", t(1, 1, -2), label="m2r").add(RST_N["m2"]).add("VSS", t(1, 1))
    for j in range(1, 5):
        b = SIGMA[j % 4 + 1]                       # the slave node drained in IN here (= SIGMA[j] - 1)
        src, c, xs = IN_W[b]
        inn.add(IN_DICE[b], t(j, 1, 1)).add(f"s{b}", t(j, 1, 2)).add(c, t(j, 1, 3)).add("~" + xs)
        inn.add(src, t(j + 1, 0)).add("VSS", t(j + 1, 1))
    inn.add(RST_N["m4"]).add("m4", label="m4r")
    # IP: master PMOS, m1's writer right of period 4; left of period 2 the resets of s1 (on s1's U track) and
    # m3 (on to m3's Y track by the third bridge), their VDD column strapped to the rail
    Piece("Pl", "IP").add("s1", t(2, 0, -8), label="s1r").add(RST_P["s1"]).add("VDD", label="VDDl") \
        .add(RST_P["m3"]).add("m3", label="m3r")
    ip = Piece("Pi", "IP").add("VDD", t(2, 0, -2))
    for j in (2, 3, 4, 1):
        c, w, a = IP_W[j]
        if j > 1:   # the writer input gate on its Metal2 track t4 (contact and Via1 stacked at md3)
            ip.add(IP_DICE[j], t(j, 0, -1)).add(f"m{j}", t(j, 0)).add(c).add("~" + a)
            ip.add(w, t(j, 4)).add("VDD", t(j + 1, 0, -2))
        else:       # m1 right of period 4: c on Metal2 t1 and w on t2 of the next period, contacts at md3
            ip.add(IP_DICE[j], t(5, 0, -1)).add("m1", t(5, 0)).add(c).add("~" + a).add(w, t(5, 2))
            ip.add("VDD", t(5, 4, -2), label="VDDr")
    # OP: slave PMOS, period j writes s_a (a = SIGMA[j]) from m_j; m1's reset right of period 4
    op = Piece("Pa", "OP").add("VDD", t(1, 0, -2))
    for j in range(1, 5):
        a = SIGMA[j]
        src, cb, xa = OP_W[a]
        op.add(src, t(j, 0, -1)).add("~" + xa).add(cb, t(j + 1, 0, -5)).add(f"s{a}", t(j + 1, 0, -4)).add(OP_DICE[a])
        op.add("VDD", t(j + 1, 0, -2))
    op.add(RST_P["m1"]).add("m1", label="m1r")
    # s3's reset PMOS right of m1's, as far right as the n+ ring allows; its VDD column takes the IP VDD strap
    Piece("Pr", "OP", at={0: x_track(RING_RIGHT_P - 2 * RL.pitch)}).add("VDD", label="VDDp").add(RST_P["s3"]).add("s3", label="s3r")
    periphery_rows()


# ---- periphery: the shared devices right of the rings ------------------------------------------------------------
# Outside the rings the cell is drawn as a neighbour cell abutting them: each gate one poly from the outer NMOS
# tier to the outer PMOS tier (the inner tiers stay empty), each output drain a Metal2 column from ON.m to OP.m, the
# core's lanes running on into it at their own levels (ln0 rst, ln1 da, ln2 dn, ln3 / un3 cb, un0 RESET_B, md2 s3,
# Metal3 c). Chains left to right (a lane passes only chains whose drain contacts stay M1.b from it; the rst lane
# rises to md3 before the clock inverters, whose NMOS are wider than ln0 allows):
#   Ka  clock inverters      ON: cb [MN0 CLK] VSS [MN1 cb] c               OP: cb [MP0 CLK] VDD [MP1 cb] c
#                            (second fingers MN0B, MN1B / MP0B, MP1B in the inner tiers, each gate one poly)
#   Ra  NAND + rst inverter  ON: rst [MN2 RB] VSS [MN4 RB] ~y [MN3 D] dn   OP: rst [MP2 RB] VDD [MP4 RB] dn [MP3 D] VDD
#   Qa  outputs              ON: Q_N [MN41 Q] VSS [MN42 rst] Q [MN40 s3] VSS   OP: Q_N [MP41 Q] VDD [MP42 rst] ~nq [MP40 s3] Q
#   Da  da inverter          ON: da [MN5 dn] VSS                           OP: da [MP5 dn] VDD
# Pins on Metal2 tracks: D and RESET_B right of Ra (middle band / un0), CLK on Ka's supply column, Q_N and Q on their
# drain columns (each at most PIN_SLIP off its column: the pin's Metal2 keeps M2.b from the next drain's).
SITE_W = site()["width"]
RL = Rules()
EXT = RL.cnt / 2 + RL.activ_enc_cnt                      # Activ beyond a diffusion column's centre
STEP = 2 * EXT + kit.rule("Act_b")                       # first column of a chain after the last of the one before
# a pin's Metal2 (M2.a wide) at most this far off its column: the router's Via2 landing on it (kit tech LEF) keeps M2.b
# from the next column's Metal2
PIN_SLIP = 2 * RL.pitch - kit.rule("M2_a") / 2 - kit.via_landing("Via2", "Metal2") / 2 - kit.rule("M2_b")
INSET = value("devices.activ_edge_inset")
RING = SITE_W * RING_SITES
# a PMOS inside the n+ ring keeps its Activ pSD.c inside the ring's pSD hole (tiers.TierCell.ring_frame)
RING_RIGHT_P = RING - (kit.rule("NW_e") + kit.rule("Act_a") + kit.rule("pSD_d1") + kit.rule("pSD_c")) - EXT


def x_track(x):
    """an x as a fractional Metal2 track index (the chains' "at", Metal2 off the tracks for internal nets)"""
    return (x - track_x(0)) / SITE_W


def pin_track(x):
    """the Metal2 track within PIN_SLIP of x, or None"""
    k = round(x_track(x))
    return k if abs(track_x(k) - x) <= PIN_SLIP + 1e-9 else None


def first_fit(x_min, offsets):
    """the leftmost column-0 x >= x_min putting every column offset within PIN_SLIP of a track"""
    x = x_min
    while any(pin_track(x + o) is None for o in offsets):
        x = round(x + kit.manufacturing_grid(), 6)
    return x


PER_X = {}
M2_PITCH_MIN = kit.rule("M2_a") + kit.rule("M2_b")
# the rst lane's way up: the first track M2.b clear of s3's Metal2 (on s3's reset drain, RING_RIGHT_P)
RST_TRACK = math.ceil(x_track(RING_RIGHT_P) + (kit.rule("M2_a") + kit.rule("M2_b")) / SITE_W - 1e-9)


def periphery_rows():
    p = RL.pitch
    ka = first_fit(RING + INSET + EXT, [2 * p])
    ra = first_fit(ka + 4 * p + STEP, [6 * p])
    qa = first_fit(ra + 6 * p + STEP, [0, 4 * p])
    da = qa + 6 * p + STEP
    PER_X.update(Ka=ka, Ra=ra, Qa=qa, Da=da, s3r=RING_RIGHT_P)
    CHAINS["Ka"] = {"at": {0: x_track(ka)}, "rows": {
        "ON": ["cb", "MN0", "VSS", "MN1", "c"], "IN": ["cb", "MN0B", "VSS", "MN1B", "c"],
        "IP": ["cb", "MP0B", "VDD", "MP1B", "c"], "OP": ["cb", "MP0", "VDD", "MP1", "c"]}}
    CHAINS["Ra"] = {"at": {0: x_track(ra)}, "rows": {
        "ON": ["rst", "MN2", "VSS", "MN4", "~y", "MN3", "dn"], "OP": ["rst", "MP2", "VDD", "MP4", "dn", "MP3", "VDD"]}}
    CHAINS["Qa"] = {"at": {0: x_track(qa)}, "rows": {
        "ON": ["Q_N", "MN41", "VSS", "MN42", "Q", "MN40", "VSS"], "OP": ["Q_N", "MP41", "VDD", "MP42", "~nq", "MP40", "Q"]}}
    CHAINS["Da"] = {"at": {0: x_track(da)}, "rows": {"ON": ["da", "MN5", "VSS"], "OP": ["da", "MP5", "VDD"]}}
    PER_X["end"] = da + 2 * p + EXT
    if SCAN:   # the scan multiplexer (SCAN_MUX) right of the da inverter
        sa = first_fit(da + 2 * p + STEP, [2 * p])
        ma = sa + 4 * p + STEP
        PER_X.update(Sa=sa, Ma=ma)
        CHAINS["Sa"] = {"at": {0: x_track(sa)}, "rows": {
            "ON": ["sb", "MN50", "VSS", "MN55", "dm"], "OP": ["sb", "MP50", "VDD", "MP55", "dm"]}}
        CHAINS["Ma"] = {"at": {0: x_track(ma)}, "rows": {
            "ON": ["VSS", "MN51", "n0", "MN52", "ym", "MN53", "n1", "MN54", "VSS"],
            "OP": ["VDD", "MP51", "p0", "MP52", "ym", "MP53", "p1", "MP54", "VDD"]}}


# SCAN_MUX (grpadff_sdfrbp_1_h): Sa  ON: sb [MN50 SCE] VSS [MN55 ym] dm   OP: the same with MP50, MP55
#                                 Ma  ON: VSS [MN51 D] n0 [MN52 sb] ym [MN53 SCE] n1 [MN54 SCD] VSS
#                                     OP: VDD [MP51 D] p0 [MP52 SCE] ym [MP53 sb] p1 [MP54 SCD] VDD
# D and SCD: one poly each, contacted at md1, stubs to their pins; Ma's middle gates carry sb and SCE below and SCE
# and sb above: split, the NMOS contacted at ln1 (sb) / ln2 (SCE), the PMOS at un1 (SCE) / un0 (sb: a 0.9 um PMOS
# leaves no contact room at un2), the stubs from sb's Metal2 (Sa0) and the SCE pin's (on Sa2); the series nodes n0,
# n1, p0, p1 contacted, so that the split gates' contact pads keep Gat.b from the next gate. ym (Ma4's Metal2) on md2
# to the dm inverter's gate, dm (Sa4's Metal2) on md1 to the NAND's (Ra5), where the plain cell's D comes in.


rows()
C_X = PER_X["Ka"] - M2_PITCH_MIN   # c's Metal2 to its bridge: M2.b from the cb Metal2 (Ka0) and from the rst one
if C_X < track_x(RST_TRACK) + M2_PITCH_MIN - 1e-9:
    raise SystemExit(f"{NAME}: no room for c's Metal2 between the rst track and the clock inverters")
if SCAN:   # the SCD pin right of the multiplexer
    PER_X["scd"] = track_x(math.ceil(x_track(PER_X["Ma"] + 8 * RL.pitch - PIN_SLIP) - 1e-9))
    PER_X["end"] = max(PER_X["Ma"] + 8 * RL.pitch + EXT, PER_X["scd"] + SITE_W / 2 - INSET)
SITES = math.ceil((PER_X["end"] + INSET) / SITE_W - 1e-9)
JOINS = [[(col(ON_DICE[j], "ON"), "ON"), (col(IN_W[SIGMA[j % 4 + 1]][0], "IN"), "IN")] for j in range(1, 5)]

# ---- contacts, wires, vias, Metal2 ---------------------------------------------------------------------------
CONTACTS, WIRES, VIAS, M2, M2_BARE, UPRIGHT, FLAT, BRIDGES, PADS, POLY = [], [], [], [], [], [], [], [], [], []
STRIPS = {}
# a Via1 pad on a gate contact at md3 between two Metal2 tracks' pads: Metal1 area upwards along the gate
W_UP = "md3+0.7"


def supply_levels():
    """the inner tiers' supply Via1 (flat pad), between the outer band's lane next to the tier (M1.b from the
    lane) and the Metal2 below / above on the same track (M2.b from its Via1 end): VSS below IN.m, VDD above
    IP.m, each the middle of its window; and the level of a strap ending at the VDD rail: its Metal2 end M2.b/2
    below the rail centre (a mirrored row's strap on the same track keeps M2.b)"""
    from grpadff import kit
    from grpadff.cmos import Rules
    from grpadff.draw import new_layout
    from grpadff.tiers import TierCell

    class Levels(TierCell):        # the levels only: the device list is checked when the cell is drawn
        def check_nets(self):
            pass
    rl = Rules()
    lv = Levels(new_layout(), spec()).levels
    pad = rl.via1 / 2 + kit.rule("V1_c")          # flat Via1 pad, half height
    end = rl.via1 / 2 + rl.m2_endcap_via1         # Metal2 beyond a Via1 centre
    m1, b1, b2 = kit.rule("M1_a") / 2, kit.rule("M1_b"), kit.rule("M2_b")
    pitch = kit.routing_pitch()["Metal1"]
    vss = (lv["ln3"] + m1 + b1 + pad + (lv["md0"] - 2 * end - b2)) / 2
    vdd = ((max(lv["md3"], lv["bridge2"]) + 2 * end + b2) + (lv["un0"] - m1 - b1 - pad)) / 2
    rail = lv["VDD"] - b2 / 2 - end
    return (f"IN.m-{(lv['IN.m'] - vss) / pitch:.6f}", f"IP.m+{(vdd - lv['IP.m']) / pitch:.6f}",
            f"VDD-{(lv['VDD'] - rail) / pitch:.6f}")


def build():
    global VIAS, WIRES
    for j in range(1, 5):
        jn = j % 4 + 1                 # next node
        a, b = SIGMA[j], SIGMA[jn]     # slave written here, slave drained in IN here (b = a - 1)
        # --- Y cluster of m_jn at t0 of period j+1 (m1: right of period 4): J above IN, IP drain ------------
        J = col(ON_DICE[j], "ON")
        CONTACTS.append((J, "IN", "md0", "c"))
        VIAS.append((B(j + 1), "IP.m"))
        WIRES.append((f"m{jn}", [(t(j + 1, 0), "IP.m"), (t(j + 1, 0, 1.8), "IP.m")], "jog"))
        if j < 4:      # the Y track's lowest via is the hop's at md1: a Metal1 stub from the J contact
            WIRES.append((f"m{jn}", [f"{J}@IN", (t(j + 1, 0), "md1")]))
        else:          # m1's Y track (right end) has no hop: its via on the J contact, Metal1 area along md0
            VIAS.append((B(5), "md0"))
            WIRES.append(("m1", [(t(5, 0, -1.4), "md0"), (t(5, 0), "md0")], "via"))
        # --- X cluster of m_j at t5 of period j: ON drain (jog), MP_j+1 below IP ------------------------------
        mcol = col(f"m{j}", "ON")
        WIRES.append((f"m{j}", [(mcol, "ON.m"), (t(j, 5), "ON.m")], "jog"))
        mp = col(IP_DICE[jn], "IP")                    # MP_j+1 g m_j
        CONTACTS.append((mp, "IP", "md3", "c"))
        WIRES.append((f"m{j}", [f"{mp}@IP", (t(j, 5), "md3")], "via"))
        VIAS += [(B(j, 5), "ON.m"), (B(j, 5), "md3")]
        M2_BARE.append((f"m{j}", B(j, 5), "ON.m", "bridge2" if j == 1 else "md3"))
        if j > 1:                                      # hop m_j on md1 (m1 crosses on Metal3)
            end = col("m4r", "IN") if j == 4 else t(j, 5)      # m4 on to its reset right of period 4
            WIRES.append((f"m{j}", [(t(j, 0), "md1"), (end, "md1")]))
            VIAS += [(B(j, 0), "md1"), (B(j, 5), "md1")]
            M2_BARE.append((f"m{j}", B(j, 0), "md1", "un1"))
        # --- V cluster of s_a at t1: MN3_a-1 above IN, OP drain (jog) --------------------------------------------
        mn3 = col(IN_DICE[b], "IN")                    # MN3_a-1 g s_a
        CONTACTS.append((mn3, "IN", "md0", "c"))
        WIRES.append((f"s{a}", [(t(j, 1), "md0"), f"{mn3}@IN"], "via"))
        scol = col(f"s{a}", "OP")
        WIRES.append((f"s{a}", [(t(j, 1), "OP.m"), (scol, "OP.m")], "jog"))
        VIAS += [(B(j, 1), "md0"), (B(j, 1), "OP.m")]
        M2_BARE.append((f"s{a}", B(j, 1), "md0", "OP.m"))
        # --- U cluster of s_b at t2: IN drain (jog), MP3_a below OP; in periods 2, 4 the ON slot reset ---------
        sb = col(f"s{b}", "IN")
        WIRES.append((f"s{b}", [(sb, "IN.m"), (t(j, 2), "IN.m")], "jog"))
        mp3 = col(OP_DICE[a], "OP")                    # MP3_a g s_a-1 = s_b
        CONTACTS.append((mp3, "OP", "un1", "c"))
        if j < 4:
            WIRES.append((f"s{b}", [(t(j, 2), "un1"), f"{mp3}@OP"], "via"))
            VIAS += [(B(j, 2), "IN.m"), (B(j, 2), "un1")]
        else:
            WIRES.append((f"s{b}", [(t(j, 2), "un2"), (t(j, 2), "un1"), f"{mp3}@OP"]))
            VIAS.append((B(j, 2), "IN.m"))
        low = "IN.m"
        if j in ON_SLOT:
            rcol = col(f"s{b}r", "ON")
            WIRES.append((f"s{b}", [(t(j, 2, -0.45), "ON.m"), (f"{rcol}+0.6p", "ON.m")], "jog"))
            VIAS.append((B(j, 2), "ON.m"))
            CONTACTS.append((col(RST_N[f"s{b}"], "ON"), "ON", "ln0", "c"))
            low = "ON.m"
        M2_BARE.append((f"s{b}", B(j, 2), low, "un2" if j == 4 else "un1"))
        if j < 4:                                      # hop s_b on md2 (s2 crosses on un2)
            WIRES.append((f"s{b}", [(t(j, 2), "md2"), (t(j + 1, 1), "md2")]))
            VIAS += [(B(j, 2), "md2"), (B(j + 1, 1), "md2")]
        # --- OP slave-writer gate fed by m_j, from the Y track at un1 -----------------------------------------------
        src = col(OP_W[a][0], "OP")
        CONTACTS.append((src, "OP", "un1", "c"))
        WIRES.append((f"m{j}", [f"{src}@OP", (t(j, 0), "un1")], "via"))
        VIAS.append((B(j, 0), "un1"))
        # --- c on t3: IN c above IN (md0), IP c below IP (md3); Via2 to the c bridge ---------------------------
        inc = col(IN_W[b][1], "IN")
        CONTACTS.append((inc, "IN", "md0", "c"))
        WIRES.append(("c", [f"{inc}@IN", (t(j, 3), "md0")], "via"))
        VIAS.append((B(j, 3), "md0"))
        if j > 1:
            ipc = col(IP_W[j][0], "IP")
            CONTACTS.append((ipc, "IP", "md3", "c"))
            WIRES.append(("c", [f"{ipc}@IP", (t(j, 3), "md3")], "via"))
            VIAS.append((B(j, 3), "md3"))
        M2_BARE.append(("c", B(j, 3), "md0", "md3"))
        # --- w on t4: ON w on its lane (ln1 da, ln2 dn), IP w below IP on the track's Via1 -----------------------
        lane = "ln1" if W_NET[j] == "da" else "ln2"
        CONTACTS.append((col(ON_W[j][0], "ON"), "ON", lane, "c"))
        if j > 1:
            CONTACTS.append((col(IP_W[j][1], "IP"), "IP", "md3", "c"))
            M2.append((W_NET[j], B(j, 4), lane, "md3"))
            WIRES.append((W_NET[j], [(t(j, 4), "md3"), (t(j, 4), W_UP)]))
        # --- cb: ON on ln3, OP on un3 ----------------------------------------------------------------------------
        CONTACTS.append((col(ON_W[j][1], "ON"), "ON", "ln3", "c"))
        CONTACTS.append((col(OP_W[a][1], "OP"), "OP", "un3", "c"))
        # --- supplies: VSS strap t1 (IN to ON), VDD strap t5 (IP to OP) --------------------------------------
        # Metal1 area on the single-contact inner columns carrying a Via1: a jog over the neighbouring gate
        WIRES.append((f"s{b}", [(t(j, 2, -0.2), "IN.m"), (t(j, 2, 1.4), "IN.m")], "jog"))
        # (period 1: short to the left, clear of m2's reset column)
        WIRES.append(("VSS", [(t(j, 1, -1.4 if j > 1 else -0.67), VSS_V), (t(j, 1, 0.2 if j > 1 else 0.35), VSS_V)], "via"))
        M2.append(("VSS", B(j, 1), "ON.m", VSS_V))
        M2.append(("VDD", B(j, 5), VDD_V, "OP.m"))
        # (short both ways: M1.b from the w Via1's Metal1 on t4 and from the Y Via1 on t0')
        WIRES.append(("VDD", [(t(j, 5, -0.45), VDD_V), (t(j, 5, 0.45), VDD_V)], "via"))
    # lanes: cb below (ln3, ON) and above (un3, OP), the master writer inputs da (ln1) and dn (ln2)
    on_cb = [col(ON_W[j][1], "ON") for j in range(1, 5)]
    WIRES.append(("cb", [(on_cb[0], "ln3"), ("Ka3", "ln3")]))         # on to the clock inverters (periphery)
    op_cb = [col(OP_W[SIGMA[j]][1], "OP") for j in range(1, 5)]
    WIRES.append(("cb", [(op_cb[0], "un3"), ("Ka0", "un3")]))
    WIRES.append(("da", [(col(ON_W[1][0], "ON"), "ln1"), ("Da0", "ln1")]))
    WIRES.append(("dn", [(col(ON_W[2][0], "ON"), "ln2"), ("Da1", "ln2")]))
    # s2 crosses on un2 from its U cluster (period 4, t2) to its V cluster (period 1, t1)
    WIRES.append(("s2", [(t(4, 2), "un2"), (t(1, 1), "un2")]))
    VIAS += [(B(4, 2), "un2"), (B(1, 1), "un2")]
    # m1: X cluster (period 1, t5), the OP writer gate of s2 (period 1, t0), Y cluster (right, t0 of period 5)
    # on to its reset column in OP
    M2_BARE.append(("m1", B(5, 0), "md0", "OP.m"))
    VIAS.append((B(5, 0), "OP.m"))
    WIRES.append(("m1", [(t(5, 0, -0.45), "OP.m"), (t(5, 0, 0.6), "OP.m")], "jog"))
    M2_BARE.append(("m1", B(1, 0), "bridge2", "un1"))
    BRIDGES.append(("m1", [B(1, 0), B(1, 5), B(5, 0)], "m3_track_2"))
    M2.append(("VSS", B(5, 1), "ON.m", VSS_V))
    WIRES.append(("VSS", [(t(5, 1, -1.4), VSS_V), (t(5, 1, 0.2), VSS_V)], "via"))
    # m1's writer right of period 4: c (md3) on t1 of period 5 down to the bridge, da (md3) on t2 from ln1
    CONTACTS.append((col(IP_W[1][0], "IP"), "IP", "md3", "c"))
    WIRES.append(("c", [f"{col(IP_W[1][0], 'IP')}@IP", (t(5, 1), "md3")], "via"))
    VIAS.append((B(5, 1), "md3"))
    M2_BARE.append(("c", B(5, 1), "bridge", "md3"))
    BRIDGES.append(("c", [B(j, 3) for j in range(1, 5)] + [B(5, 1), x_track(C_X)], "m3_track"))
    CONTACTS.append((col(IP_W[1][1], "IP"), "IP", "md3", "c"))
    M2.append(("da", B(5, 2), "ln1", "md3"))
    WIRES.append(("da", [(t(5, 2), "md3"), (t(5, 2), W_UP)]))
    # its VDD column strapped on t3 of period 5 to the VDD column of s3's reset PMOS
    M2.append(("VDD", B(5, 3), VDD_V, "OP.m"))
    WIRES.append(("VDD", [(t(5, 3, -0.55), VDD_V), (t(5, 3, 0.45), VDD_V)], "via"))
    resets()


def resets():
    """the reset devices' nodes and gates (the ON slot resets are in build)"""
    global VIAS, WIRES
    # m2 (IN, left of period 1): its column up to md1, on md1 to m2's Y track
    STRIPS[f"{col('m2r', 'IN')}@IN"] = ["md1"]
    WIRES.append(("m2", [(col("m2r", "IN"), "md1"), (t(2, 0), "md1")]))
    # m4 (IN, right of period 4): its column up to md1, where m4's hop ends (build)
    STRIPS[f"{col('m4r', 'IN')}@IN"] = ["md1"]
    # s1 (IP, left of period 2): a jog at IP.m to s1's U track (period 1, t2); the VDD column strapped to the
    # rail on t3; m3 on t4 up to the third bridge, over to m3's Y track (period 3, t0)
    WIRES.append(("s1", [(t(1, 2, -1.2), "IP.m"), (t(1, 2), "IP.m"), (col("s1r", "IP"), "IP.m")], "jog"))
    VIAS.append((B(1, 2), "IP.m"))
    WIRES.append(("VDD", [(col("VDDl", "IP"), VDD_V), (t(1, 3), VDD_V)], "via"))
    STRIPS[f"{col('VDDl', 'IP')}@IP"] = ["md3"]
    STRIPS[f"{col('m3r', 'IP')}@IP"] = ["md3"]
    M2.append(("VDD", B(1, 3), VDD_V, RAIL_V))
    WIRES.append(("m3", [(col("m3r", "IP"), "IP.m"), (t(1, 4), "IP.m")], "jog"))
    VIAS.append((B(1, 4), "IP.m"))
    M2_BARE.append(("m3", B(1, 4), "md3+0.5", "bridge3"))     # (M2.d: on below the Via1)
    BRIDGES.append(("m3", [B(1, 4), B(3, 0)], "m3_track_3"))
    # m1 (OP, right end): on its Y track (build)
    # rst: the NMOS reset gates on ln0; RESET_B: the PMOS reset gates on un0 (an OP gate by a contact at un1
    # and a Metal1 stub: an un0 pad would reach the inner tier's gate below)
    rst_cols = [(col(RST_N[n], "IN"), "IN") for n in ("m2", "m4")]
    for c_, tier in rst_cols:
        CONTACTS.append((c_, tier, "ln0", "c"))
    WIRES.append(("rst", [(rst_cols[0][0], "ln0"), (f"t{RST_TRACK}", "ln0")]))     # on to the periphery
    for n in ("s1", "m3"):
        CONTACTS.append((col(RST_P[n], "IP"), "IP", "un0", "c"))
    g = col(RST_P["m1"], "OP")
    CONTACTS.append((g, "OP", "un1", "c"))
    WIRES.append(("RESET_B", [f"{g}@OP", (g, "un0")]))
    WIRES.append(("RESET_B", [(col(RST_P["s1"], "IP"), "un0"), (g, "un0")]))
    # s3 (OP, right end): its Metal2 from the s3 lane (md2) up to the drain; the gate as m1's
    g3 = col(RST_P["s3"], "OP")
    CONTACTS.append((g3, "OP", "un1", "c"))
    WIRES.append(("RESET_B", [f"{g3}@OP", (g3, "un0")]))
    s3 = x_track(PER_X["s3r"])
    M2.append(("s3", s3, "md2", "OP.m"))
    WIRES.append(("s3", [(col("s3r", "OP"), "OP.m"), (col("s3r", "OP") + "+0.6p", "OP.m")], "jog"))   # M1.d
    WIRES.append(("s3", [(t(4, 1), "md2"), ("Qa5", "md2")]))      # on to the output stage (periphery)
    periphery()


def periphery():
    """the periphery's gates, drains, pins and the lanes' ends (see PERIPHERY above)"""
    global VIAS, M2, CONTACTS, WIRES, M2_BARE
    p = RL.pitch
    trk = {c: x_track(PER_X[c[:2]] + int(c[2:]) * p) for c in
           ("Ra0", "Ra2", "Ra4", "Ra6", "Ka0", "Ka2", "Ka4", "Qa0", "Qa4", "Qa6", "Da0")}
    JOINS.extend([[(f"{c}", "ON"), (f"{c}", "OP")] for c in ("Ra1", "Ra3", "Ra5", "Qa1", "Qa3", "Qa5", "Da1")])
    JOINS.extend([[(c, "ON"), (c, "IN"), (c, "IP"), (c, "OP")] for c in ("Ka1", "Ka3")])     # both fingers
    # rst: Ra0's drains on Metal2; the rst lane (ln0) up on the first free track right of s3's Metal2 (RST_TRACK) to
    # md3, which passes the clock inverters (their NMOS wider than ln0 allows) to it
    M2.append(("rst", trk["Ra0"], "ON.m", "OP.m"))
    M2.append(("rst", RST_TRACK, "ln0", "md3"))
    WIRES.append(("rst", [(f"t{RST_TRACK}", "md3"), ("Ra0", "md3")]))
    VIAS.append((trk["Ra0"], "md3"))
    # RESET_B: both gates on the un0 lane, on to the pin right of Ra; D: a middle-band stub to its pin on the same track
    pin_rd = pin_track(PER_X["Ra"] + 6 * p)
    for c in ("Ra1", "Ra3"):
        CONTACTS.append((c, "ON", "un0", "c"))
    WIRES.append(("RESET_B", [(col(RST_P["m1"], "OP"), "un0"), (f"t{pin_rd}", "un0")]))
    VIAS.append((pin_rd, "un0"))
    CONTACTS.append(("Ra5", "ON", "md1", "c"))
    if not SCAN:
        WIRES.append(("D", ["Ra5@ON", (f"t{pin_rd}", "md1")]))
        VIAS.append((pin_rd, "md1"))
        PINS["D"] = (pin_rd, "md1")
    # dn: Ra4's PMOS drain and Ra6's NMOS drain on Metal2 down / up to the dn lane (ln2), which runs on to Da1
    M2.append(("dn", trk["Ra4"], "ln2", "OP.m"))
    M2.append(("dn", trk["Ra6"], "ON.m", "ln2"))
    CONTACTS.append(("Da1", "ON", "ln2", "c"))
    # cb: Ka0's drains (four tiers) on Metal2, both cb lanes ending on it; the c inverter's gate on the lower one
    M2.append(("cb", trk["Ka0"], "ON.m", "OP.m"))
    VIAS += [(trk["Ka0"], "ln3"), (trk["Ka0"], "un3"), (trk["Ka0"], "IN.m"), (trk["Ka0"], "IP.m")]
    # the inner fingers' supply column strapped to the outer one (the CLK pin between the straps)
    M2 += [("VSS", trk["Ka2"], "ON.m", "IN.m"), ("VDD", trk["Ka2"], "IP.m", "OP.m")]
    # (M1.d: Metal1 area on the inner fingers' single-contact columns carrying a Via1, a jog over a gate beside it,
    # M1.b short of the next column's Via1 pad)
    for c, nets, jog in (("Ka0", ("cb", "cb"), "-0.6p"), ("Ka2", ("VSS", "VDD"), "+0.55p"), ("Ka4", ("c", "c"), "+0.6p")):
        WIRES += [(nets[0], [(c, "IN.m"), (c + jog, "IN.m")], "jog"), (nets[1], [(c, "IP.m"), (c + jog, "IP.m")], "jog")]
    CONTACTS.append(("Ka3", "ON", "ln3", "c"))
    # CLK: a middle-band stub to its pin on Ka's supply column
    pin_clk = pin_track(PER_X["Ka"] + 2 * p)
    CONTACTS.append(("Ka1", "ON", "md1", "c"))
    WIRES.append(("CLK", ["Ka1@ON", (f"t{pin_clk}", "md1")]))
    VIAS.append((pin_clk, "md1"))
    # c: Ka4's drains on Metal2, a Via2 to the c bridge
    M2.append(("c", trk["Ka4"], "ON.m", "OP.m"))
    VIAS += [(trk["Ka4"], "IN.m"), (trk["Ka4"], "IP.m")]
    # c reaches the bridge left of the clock inverters (C_X): Metal3 stays off the CLK pin, whose only Metal3 access
    # is the bridge track; from there on md0 to Ka4's Metal2
    M2_BARE.append(("c", x_track(C_X), "md0-0.25", "bridge"))    # (M2.d: on below the Via1)
    VIAS += [(x_track(C_X), "md0"), (trk["Ka4"], "md0")]
    WIRES.append(("c", [(f"t{x_track(C_X)}", "md0"), ("Ka4", "md0")]))
    # outputs: Q = NOR(s3, rst): its gates s3 (md2, the s3 lane) and rst (md3, the rst lane on from Ra0); Q on Qa4's
    # NMOS drain and Qa6's PMOS drain, their Metal2 down / up to md0, which links them and the Q_N inverter's gate
    CONTACTS += [("Qa3", "ON", "md3", "c"), ("Qa5", "ON", "md2", "c"), ("Qa1", "ON", "md0", "c")]
    WIRES.append(("rst", [("Ra0", "md3"), ("Qa3", "md3")]))
    pin_qn, pin_q = pin_track(PER_X["Qa"]), pin_track(PER_X["Qa"] + 4 * p)
    M2 += [("Q_N", pin_qn, "ON.m", "OP.m"), ("Q", pin_q, "ON.m", "md0"), ("Q", trk["Qa6"], "md0", "OP.m")]
    WIRES.append(("Q", ["Qa1@ON", ("Qa6", "md0")]))
    # da: Da0's drains on Metal2, the da lane (ln1) ending on it
    M2.append(("da", trk["Da0"], "ON.m", "OP.m"))
    VIAS.append((trk["Da0"], "ln1"))
    PINS.update({"RESET_B": (pin_rd, "un0"), "CLK": (pin_clk, "md1"), "Q_N": (pin_qn, "md1"), "Q": (pin_q, "ln2")})
    if SCAN:
        scan_mux()
    return trk


def scan_mux():
    """SCAN_MUX: the multiplexer's gates, drains and pins"""
    global VIAS, M2, CONTACTS, WIRES
    p = RL.pitch
    trk = {c: x_track(PER_X[c[:2]] + int(c[2:]) * p) for c in ("Sa0", "Sa4", "Ma4")}
    JOINS.extend([[(c, "ON"), (c, "OP")] for c in ("Sa1", "Sa3", "Ma1", "Ma7")])
    # sb: Sa0's drains on Metal2, on ln1 to MN52's gate and on un0 to MP53's
    M2.append(("sb", trk["Sa0"], "ON.m", "OP.m"))
    VIAS += [(trk["Sa0"], "ln1"), (trk["Sa0"], "un0")]
    CONTACTS += [("Ma3", "ON", "ln1", "c"), ("Ma5", "OP", "un0", "c")]
    WIRES += [("sb", [("Sa0", "ln1"), "Ma3@ON"]), ("sb", [("Sa0", "un0"), "Ma5@OP"])]
    # SCE: its pin on Sa's supply column, Metal2 from ln2 to un1: MN53's gate on ln2, MP52's on un1, MN50 / MP50's on md3
    pin_sce = pin_track(PER_X["Sa"] + 2 * p)
    M2.append(("SCE", pin_sce, "ln2", "un1"))
    VIAS.append((pin_sce, "md3"))
    CONTACTS += [("Ma5", "ON", "ln2", "c"), ("Ma3", "OP", "un1", "c"), ("Sa1", "ON", "md3", "c")]
    WIRES += [("SCE", [(f"t{pin_sce}", "ln2"), "Ma5@ON"]), ("SCE", [(f"t{pin_sce}", "un1"), "Ma3@OP"]),
              ("SCE", ["Sa1@ON", (f"t{pin_sce}", "md3")])]
    # ym: Ma4's drains on Metal2, on md2 to the dm inverter's gate; dm: Sa4's drains on Metal2, on md1 to the NAND
    M2 += [("ym", trk["Ma4"], "ON.m", "OP.m"), ("dm", trk["Sa4"], "ON.m", "OP.m")]
    VIAS += [(trk["Ma4"], "md2"), (trk["Sa4"], "md1")]
    CONTACTS.append(("Sa3", "ON", "md2", "c"))
    WIRES += [("ym", [("Ma4", "md2"), "Sa3@ON"]), ("dm", ["Ra5@ON", ("Sa4", "md1")])]
    # D and SCD: md1 stubs to their pins (D on the first track from Ma0 on, SCD right of the multiplexer)
    pin_d = math.ceil(x_track(PER_X["Ma"] - PIN_SLIP) - 1e-9)
    pin_scd = round(x_track(PER_X["scd"]))
    CONTACTS += [("Ma1", "ON", "md1", "c"), ("Ma7", "ON", "md1", "c")]
    WIRES += [("D", ["Ma1@ON", (f"t{pin_d}", "md1")]), ("SCD", ["Ma7@ON", (f"t{pin_scd}+0.5p", "md1")])]   # (M1.d)
    VIAS += [(pin_d, "md1"), (pin_scd, "md1")]
    PINS.update({"SCE": (pin_sce, "md1"), "D": (pin_d, "md1"), "SCD": (pin_scd, "md1")})


VSS_V = VDD_V = RAIL_V = None
CONTACT_COUNT = {}
PINS = {}
UPRIGHT_VIAS = UPRIGHT
FLAT_VIAS = FLAT
TIERS = CORE.TIERS
BAND_TIERS = CORE.BAND_TIERS


def spec(name=NAME):
    return CORE.spec(name, CDL, SITES, globals(), netlist_cell=NAME, rings=True, master_storage=None,
                     ring_sites=RING_SITES, band_w={t: STORAGE_W for t in TIERS})


# the widest device inside the rings (from the CDL): the levels are laid out for it (the periphery's wider devices end
#   the lanes they would reach)
STORAGE_W = max(cdl_devices(CDL, NAME)[it]["w"] for name, ch in CHAINS.items() if name not in PER_X
                for row in ch["rows"].values() for it in row if is_gate(it))


VSS_V, VDD_V, RAIL_V = supply_levels()
build()
CELLS = [spec()]
