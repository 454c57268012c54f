"""Receiver family layout generator: run under KLayout with the kit technology (SG13_dev PCells):

  KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cells=grpadff_drecl -rd out=build/gds \
      -r cells/receiver/layout_gen.py

Floorplan of one cell (y up): tie strip | resistor/MOS row | routing channel (one Metal3 track per net,
VCC_RX on the template's receiver strap track) | npn13G2 row (and the PMOS of a cell with npn13G2, drawn
mirrored beside them under their own NWell: two rows, shorter nets) | tie strip. Every device terminal drops a
Metal2 stub (own x) onto its net's Metal3 track; signal pins are Metal2 stubs to the bottom edge
(Metal2 pin + text), VCC_RX is the Metal3 strap across the cell (Metal3 pin + text).
Optional damage (tests): -rd damage=r3_contact | q3_base_fixed
"""
import os
import re
import sys

import pya

REPO = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, REPO)
from grpadff import kit  # noqa: E402  (pure-python kit reader)
import yaml  # noqa: E402

T = yaml.safe_load(open(os.path.join(REPO, "template", "grpadff.yaml")))
G = kit.manufacturing_grid()
R = kit.rule
PITCH3 = kit.routing_pitch()["Metal3"]
STUB = 0.30                      # Metal2 stub width (>= M2.a, encloses Via1/Via2 with the end-of-line margin)
TRACK_W = T["receiver"]["strap_width"]
SIG_W = R("M3_a")                # signal tracks at minimum width (less area and side capacitance)
TRACK_STEP = 1.5 * PITCH3        # channel track step: a Via2 landing pad clears the next track (M3.b)
DEV_PITCH_NPN = 7.6
MOS_PITCH = 3.4                  # MOS cursor step: S via clears the previous PMOS tie stub by the 0.65 stub spacing
NWELL_GAP = 2.5                  # cursor gap before the first PMOS of a row (NWell clear of NMOS, resistors, npn13G2)
PINS = ("VIN", "Q", "QB", "VCS", "INP", "INN", "OUT", "VDD", "VSS")


def sn(x):
    return round(round(x / G) * G, 4)


class Cell:
    def __init__(self, ly, name):
        self.ly, self.name = ly, name
        self.cell = ly.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        li = self.ly.layer(*kit.layer(layer))
        self.cell.shapes(li).insert(pya.DBox(sn(min(x0, x1)), sn(min(y0, y1)), sn(max(x0, x1)), sn(max(y0, y1))))

    def text(self, layer, s, x, y):
        li = self.ly.layer(*kit.layer(layer + ".text"))
        self.cell.shapes(li).insert(pya.DText(s, pya.DTrans(sn(x), sn(y))))

    def via(self, n, x, y):
        """Via<n> square at (x, y) with its Metal<n> / Metal<n+1> landing pads (rule V<n>_c1 end margin)"""
        h = R(f"V{n}_a") / 2
        self.box(f"Via{n}", x - h, y - h, x + h, y + h)
        e = h + R(f"V{n}_c1")
        self.box(f"Metal{n}", x - e, y - e, x + e, y + e)
        self.box(f"Metal{n + 1}", x - e, y - e, x + e, y + e)

    def via1(self, x, y):
        self.via(1, x, y)

    def via2(self, x, y):
        self.via(2, x, y)

    def flipped(self, yc):
        """the same cell drawn mirrored about y = yc (an upper-row device drawn with the lower-row code)"""
        return Flipped(self, yc)

    def stub(self, x, y0, y1):
        self.box("Metal2", x - STUB / 2, min(y0, y1) - STUB / 2, x + STUB / 2, max(y0, y1) + STUB / 2)

    def tie(self, x0, x1, y):
        """substrate tie strip (VSS): Activ in pSD, a row of contacts, Metal1; returns Metal1 centre y"""
        c, s, enc = R("Cnt_a"), R("Cnt_b"), R("Cnt_c")
        h = c + 2 * enc
        self.box("Activ", x0, y, x1, y + h)
        self.box("pSD", x0 - R("pSD_c"), y - R("pSD_c"), x1 + R("pSD_c"), y + h + R("pSD_c"))
        n = int((x1 - x0 - 2 * enc + s) // (c + s))
        start = (x0 + x1) / 2 - (n * (c + s) - s) / 2
        for i in range(n):
            cx = start + i * (c + s)
            self.box("Cont", cx, y + enc, cx + c, y + enc + c)
        self.box("Metal1", x0, y + enc - 0.05, x1, y + enc + c + 0.05)
        return y + h / 2


class Flipped(Cell):
    def __init__(self, base, yc):
        self.ly, self.name, self.cell, self.yc = base.ly, base.name, base.cell, yc

    def y(self, y):
        return 2 * self.yc - y

    def box(self, layer, x0, y0, x1, y1):
        Cell.box(self, layer, x0, self.y(y0), x1, self.y(y1))


def parse_cdl(path, cell):
    text = open(path).read()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    pins = m.group(1).split()
    devs = []
    for ln in m.group(2).splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        devs.append(t)
    return pins, devs


def kv(tokens):
    return {a.split("=")[0].lower(): a.split("=")[1] for a in tokens if "=" in a}


def pcell(ly, name, params):
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise SystemExit(f"layout_gen: SG13_dev has no PCell {name} (KLAYOUT_PATH?)")
    return c


def mos_terminals(C, t, ox, oy, w, l, stubs, pwell_boxes):
    """sg13_lv MOS PCell at (ox, oy): S/D Metal1 strips at x 0.07..0.23 / 0.58..0.74, gate poly at 0.34..0.47.
    Gate: poly up to a contacted pad, via; S (left) and D (right): Metal1 jogs below the device to vias."""
    d_net, g_net, s_net, b_net = t[1], t[2], t[3], t[4]
    gx = ox + 0.405
    ytop = oy + w + 0.18
    pad = R("Cnt_a") + 2 * R("Cnt_d")
    yp = ytop + 0.45
    C.box("GatPoly", gx - 0.065, ytop - 0.01, gx + 0.065, yp)
    C.box("GatPoly", gx - pad / 2, yp - pad / 2, gx + pad / 2, yp + pad / 2)
    C.box("Cont", gx - 0.08, yp - 0.08, gx + 0.08, yp + 0.08)
    C.box("Metal1", gx - 0.145, yp - 0.145, gx + 0.145, yp + 0.6)
    C.via1(gx, yp + 0.5)
    stubs.append((g_net, gx, yp + 0.5))
    yj = oy - 0.5
    C.box("Metal1", ox + 0.07, yj - 0.13, ox + 0.23, oy + 0.2)
    C.box("Metal1", ox - 0.7 - 0.145, yj - 0.13, ox + 0.23, yj + 0.13)
    C.via1(ox - 0.7, yj)
    stubs.append((s_net, ox - 0.7, yj))
    C.box("Metal1", ox + 0.58, yj - 0.13, ox + 0.74, oy + 0.2)
    C.box("Metal1", ox + 0.58, yj - 0.13, ox + 1.5 + 0.145, yj + 0.13)
    C.via1(ox + 1.5, yj)
    stubs.append((d_net, ox + 1.5, yj))
    if "pmos" in t[5]:
        # n+ tie in the NWell below the jogs, to the body net (VDD)
        ty = yj - 0.13 - 0.35 - 0.3
        c, enc = R("Cnt_a"), R("Cnt_c")
        C.box("Activ", ox + 0.9, ty - 0.15, ox + 2.2, ty + 0.15)
        C.box("Cont", ox + 0.9 + enc, ty - 0.08, ox + 0.9 + enc + c, ty + 0.08)
        C.box("Metal1", ox + 0.9 + enc - 0.05, ty - 0.13, ox + 2.2, ty + 0.13)
        C.via1(ox + 2.05, ty)
        stubs.append((b_net, ox + 2.05, ty))
        pwell_boxes.append((ox - 0.31, ty - 0.15 - 0.31, ox + 2.2 + 0.31, oy + w + 0.31))


POWER = ("VCC_RX", "VDD", "VSS")


def _stub_offsets(t, w):
    """(net, x offset from the placement cursor) of a lower-row device's Metal2 stubs, and the cursor advance
    (the same geometry as the drawing code in generate: resistor contacts, MOS S/G/D vias, PMOS n+ tie)"""
    if t[0][0].upper() == "R":      # PCell left edge -0.2: body at +0.2, top contact at the centre, jog beyond
        ox = 0.2
        return [(t[2], ox + w / 2), (t[1], ox + w + 0.8)], w + 2.4
    ox = 0.31 if "pmos" in t[5] else 0.0
    out = [(t[3], ox - 0.7), (t[2], ox + 0.405), (t[1], ox + 1.5)] + ([(t[4], ox + 2.05)] if "pmos" in t[5] else [])
    return out, ox + MOS_PITCH


def _is_pmos(t):
    return t[0][0].upper() == "M" and "pmos" in t[5]


def _row_cursor(seq, x0, at):
    """stub x estimates of one row (npn13G2 at their pitch; resistors and MOS as drawn, the first PMOS after
    the NWell gap) into at; returns the row's right end"""
    xs, first_p = x0, True
    for t, w in seq:
        if t[0][0].upper() == "Q":
            ox = xs + 3.35
            for n, dx in ((t[1], 2.0), (t[2], -2.0), (t[3], 0.0)):
                at.setdefault(n, []).append(ox + dx)
            xs += DEV_PITCH_NPN
            continue
        if _is_pmos(t) and first_p:
            xs += NWELL_GAP
            first_p = False
        offs, adv = _stub_offsets(t, w)
        for n, dx in offs:
            at.setdefault(n, []).append(xs + dx)
        xs += adv
    return xs


def _estimate(lower, upper, x_low, x_up):
    """net -> estimated stub x positions for a lower-row order, an upper-row order (npn13G2, then any PMOS
    moved up beside them) and the upper row's start"""
    at = {}
    lw = _row_cursor(lower, x_low, at)
    uw = _row_cursor(upper, x_up, at)
    return at, lw, uw


def _cost(at):
    return sum(max(v) - min(v) for n, v in at.items() if n not in POWER)


def plan(lower, upper, x0):
    """Placement order that keeps every signal net short: pairwise swaps within the lower row (resistors and
    NMOS mixed, PMOS kept together at the right end under one NWell) and within the npn row, and the npn row's
    start, until no swap shortens the summed estimated net spans. Deterministic."""
    lower, upper = list(lower), list(upper)
    is_p = lambda e: _is_pmos(e[0])
    kind = lambda e: (e[0][0][0].upper(), is_p(e))
    lower.sort(key=is_p)                       # stable: PMOS at the end, schematic order otherwise
    upper.sort(key=is_p)
    def best_offset(lo, up):
        at, lw, uw = _estimate(lo, up, x0, x0)
        span = max(0.0, lw - uw)
        cands = [x0 + 0.5 * k for k in range(int(span / 0.5) + 1)]
        return min(((_cost(_estimate(lo, up, x0, c)[0]), c) for c in cands))
    cost, xu = best_offset(lower, upper)
    improved = True
    while improved:
        improved = False
        for seq in (lower, upper):
            for i in range(len(seq)):
                for j in range(i + 1, len(seq)):
                    if kind(seq[i]) != kind(seq[j]) if seq is upper else is_p(seq[i]) != is_p(seq[j]):
                        continue
                    seq[i], seq[j] = seq[j], seq[i]
                    c, x = best_offset(lower, upper)
                    if c < cost - 1e-9:
                        cost, xu, improved = c, x, True
                    else:
                        seq[i], seq[j] = seq[j], seq[i]
    return lower, upper, xu


def generate(ly, cell, cdl, damage=""):
    pins, devs = parse_cdl(cdl, cell)
    C = Cell(ly, cell)
    sig_pins = [p for p in pins if p in PINS]
    lower = []
    pwell_boxes = []
    upper_wells = []
    for t in devs:
        k = t[0][0].upper()
        if k == "R":
            p = kv(t[5:])
            w, l = float(p["w"].rstrip("u")), float(p["l"].rstrip("u"))
            lower.append((t, pcell(ly, t[4], {"w": f"{w}u", "l": f"{l}u", "b": 0}), w, l))
        elif k == "M":
            p = kv(t[6:])
            w, l = float(p["w"].rstrip("u")), float(p["l"].rstrip("u"))
            kind = "pmos" if "pmos" in t[5] else "nmos"
            lower.append((t, pcell(ly, kind, {"w": f"{w}u", "l": f"{l}u", "ng": 1}), w, l))
    lower_all = list(lower)
    upper = [(t, 0.0) for t in devs if t[0][0].upper() == "Q"]
    if upper:        # PMOS go up beside the npn13G2 (two rows: shorter nets than one long lower row)
        upper += [(t, w) for t, _, w, _ in lower if _is_pmos(t)]
        lower = [e for e in lower if not _is_pmos(e[0])]
    up_names = {t[0] for t, _ in upper}
    # pins: power pins in the left column; a signal pin goes to the left or the right column, whichever is
    # nearer its devices (decided on the first plan, with every signal pin counted on the left)
    x_all = 0.8 + 1.2 * (len(sig_pins) + 1)
    lo_e = [(t, w) for t, _, w, _ in lower]
    lo_e, up_e, xu = plan(lo_e, upper, x_all)
    at, lw, uw = _estimate(lo_e, up_e, x_all, xu)
    mid = (x_all + max(lw, uw)) / 2
    right_pins = [p for p in sig_pins if p not in POWER and p in at and sum(at[p]) / len(at[p]) > mid]
    left_pins = [p for p in sig_pins if p not in right_pins]
    x = 0.8 + 1.2 * (len(left_pins) + 1)         # left column reserved for pin and strap stubs
    lo_e, up_e, xu = plan(lo_e, upper, x)
    order = {id(t): i for i, (t, _) in enumerate(lo_e)}
    lower.sort(key=lambda e: order[id(e[0])])
    upper = up_e
    mos_of = {id(t): (pc, w, l) for t, pc, w, l in lower_all}
    # channel tracks, one per net, bottom to top by the share of the net's stubs that come from the npn row
    # above (the cell is shifted afterwards so that its bottom edge is y = 0)
    nets = []
    for t in devs:
        for n in (t[1:3] if t[0][0].upper() == "R" else t[1:4]):
            if n not in nets:
                nets.append(n)
    for p in pins:
        if p not in nets:
            nets.append(p)
    if "VSS" not in nets:
        nets.append("VSS")
    up_share = {n: 0 for n in nets}
    n_stubs = {n: 0 for n in nets}
    for t in devs:
        for n in (t[1:4] if t[0][0].upper() == "Q" else (t[1:3] if t[0][0].upper() == "R" else t[1:5])):
            n_stubs[n] += 1
            up_share[n] += t[0] in up_names
    nets.sort(key=lambda n: up_share[n] / max(1, n_stubs[n] + (n in sig_pins)))
    track = {n: i * TRACK_STEP for i, n in enumerate(nets)}
    track_w = {n: TRACK_W if n in POWER else SIG_W for n in nets}
    ch_lo = min(track.values()) - TRACK_W / 2 - 0.6
    ch_hi = max(track.values()) + TRACK_W / 2 + 0.6
    # upper row: npn13G2 above the channel
    xs = xu
    row_top = ch_hi
    stubs = []           # (net, x, y_terminal)
    npn_proto = {}
    for t, _ in upper:
        if t[0][0].upper() == "M":      # PMOS beside the npn13G2: the lower-row drawing mirrored about the channel
            pc, w, l = mos_of[id(t)]
            if not upper_wells:
                xs += NWELL_GAP
            ox = xs - pc.dbbox().left
            oy = ch_lo - 1.8 - w
            F = C.flipped((ch_lo + ch_hi) / 2)
            C.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(sn(ox), sn(F.y(oy))))))
            mine, wells = [], []
            mos_terminals(F, t, ox, oy, w, l, mine, wells)
            stubs += [(n, sx, F.y(sy)) for n, sx, sy in mine]
            upper_wells += [(x0, F.y(y1), x1, F.y(y0)) for x0, y0, x1, y1 in wells]
            row_top = max(row_top, F.y(oy - 2.4) + 0.4)
            xs = ox + MOS_PITCH
            continue
        nx = int(kv(t[6:]).get("nx", 1))
        pc = npn_proto.get(nx) or pcell(ly, "npn13G2", {"Nx": nx})
        npn_proto[nx] = pc
        bb = pc.dbbox()
        ox = xs - bb.left
        oy = ch_hi + 0.8 - bb.bottom
        C.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DVector(sn(ox), sn(oy)))))
        c_net, b_net, e_net = t[1], t[2], t[3]
        if damage == "q3_base_fixed" and t[0] == "Q3":
            b_net = "VCS"
        # C: top Metal1 strip (y 1.01..1.25), jog right; B: bottom strip (-1.26..-1.02), jog left; E: Metal2 centre
        yc, yb = oy + 1.13, oy - 1.14
        hw = bb.width() / 2
        C.box("Metal1", ox + 0.5, yc - 0.12, ox + 2.0 + 0.145, yc + 0.12)
        C.via1(ox + 2.0, yc)
        stubs.append((c_net, ox + 2.0, yc))
        C.box("Metal1", ox - 2.0 - 0.145, yb - 0.12, ox - 0.5, yb + 0.12)
        C.via1(ox - 2.0, yb)
        stubs.append((b_net, ox - 2.0, yb))
        stubs.append((e_net, ox, oy - 0.5))
        row_top = max(row_top, oy + bb.top)
        xs = ox + hw + (DEV_PITCH_NPN - bb.width())
    upper_right = xs
    # Metal2 stubs already drawn: (x, net, from the upper row). An upper-row stub runs down only to its own
    # track and a lower-row stub up only to its own, so the two may share an x when the upper net's track lies
    # far enough above the lower net's (Metal2 end or Via2 pad, plus M2 spacing); lower stubs never share an x.
    taken = [(sx, n, True) for n, sx, _ in stubs]
    reach = max(STUB / 2, R("V2_a") / 2 + R("V2_c1"))

    def clear(mine):
        return all(abs(mx - sx) >= 0.65 or (up and track[n] - track[mn] >= 2 * reach + R("M2_b"))
                   for mx, mn in mine for sx, n, up in taken)
    # lower row hangs below the channel
    xs = x
    row_bottom = ch_lo
    for t, pc, w, l in lower:
        bb = pc.dbbox()
        if t[0][0].upper() == "M" and "pmos" in t[5] and not pwell_boxes:
            xs += NWELL_GAP    # NMOS / resistors to the NWell
        while True:      # keep both stubs of this device clear of every npn-row stub (they share the channel)
            ox = xs - bb.left
            mine = (((ox + w / 2, t[2]), (ox + w + 0.8, t[1])) if t[0][0].upper() == "R" else
                    ((ox - 0.7, t[3]), (ox + 0.405, t[2]), (ox + 1.5, t[1])) + (((ox + 2.05, t[4]),) if "pmos" in t[5] else ()))
            if clear(mine):
                break
            xs += 0.1
        oy = ch_lo - 0.8 - bb.top if t[0][0].upper() == "R" else ch_lo - 1.8 - w
        C.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DVector(sn(ox), sn(oy)))))
        if t[0][0].upper() == "M":
            mos_terminals(C, t, ox, oy, w, l, stubs, pwell_boxes)
            row_bottom = min(row_bottom, oy - (2.4 if 'pmos' in t[5] else 0.9))
            taken += [(mx, mn, False) for mx, mn in mine]
            xs = ox + MOS_PITCH
            continue
        a_net, b_net = t[1], t[2]
        # terminal 1 = bottom contact (y ~ -0.3), terminal 2 = top contact (y ~ l + 0.3)
        ytop = oy + l + 0.28
        ybot = oy - 0.28
        xc = ox + w / 2
        # top terminal: via on the contact, stub straight up
        if not (damage == "r3_contact" and t[0] == "R3"):
            C.via1(xc, ytop)
            stubs.append((b_net, xc, ytop))
        # bottom terminal: Metal1 jog to the right of the body, via, stub up beside the resistor
        xj = ox + w + 0.2 + 0.6
        C.box("Metal1", ox + 0.02, ybot - 0.13, xj + 0.145, ybot + 0.13)
        C.via1(xj, ybot)
        stubs.append((a_net, xj, ybot))
        row_bottom = min(row_bottom, oy + bb.bottom)
        taken += [(mx, mn, False) for mx, mn in mine]
        xs = xj + 0.6 + 0.8
    lower_right = xs
    # right pin column after the last device, then the tie stubs
    px_of = {}
    xr = max(upper_right, lower_right)
    for i, p in enumerate(right_pins):
        px_of[p] = xr + 0.2 + 1.2 * i
    width = (xr + 0.2 + 1.2 * len(right_pins) + 1.2 if right_pins else xr) + 2.4
    if width > kit.pad_slice_width():
        print(f"layout_gen: ERROR {cell} is {width:.2f} um wide", flush=True)
        raise SystemExit(f"layout_gen: {cell} is {width:.2f} um wide, over the pad slice ({kit.pad_slice_width()} um)")
    # PMOS: one NWell over each PMOS with its own n+ tie to VDD
    for boxes in (pwell_boxes, upper_wells):     # the PMOS of a row sit side by side: one NWell (body = VDD)
        if boxes:
            C.box("NWell", min(b[0] for b in boxes), min(b[1] for b in boxes),
                  max(b[2] for b in boxes), max(b[3] for b in boxes))
    # ties (VSS): bottom and top strips across the cell
    yt_b = C.tie(0.6, width - 0.6, row_bottom - 1.2)
    yt_t = C.tie(0.6, width - 0.6, row_top + 0.8)
    y_bottom = row_bottom - 1.2 - 0.6
    y_top = row_top + 0.8 + 0.6
    # tie stubs to the VSS track, at the far right
    stubs.append(("VSS", width - 0.9, yt_b))
    stubs.append(("VSS", width - 1.8, yt_t))
    C.via1(width - 0.9, yt_b)
    C.via1(width - 1.8, yt_t)
    # tracks
    px = 0.8
    for p in left_pins:
        px_of[p] = px
        px += 1.2
    vx = 0.8 + 1.2 * len(left_pins)
    for n, y in track.items():
        # each track spans only its own stubs (short tracks: little coupling between nets)
        xs_n = [sx for m, sx, _ in stubs if m == n] + ([px_of[n]] if n in px_of else []) + ([vx] if n == "VCC_RX" else [])
        x0, x1 = min(xs_n) - 0.3, max(xs_n) + 0.3
        C.box("Metal3", x0, y - track_w[n] / 2, x1, y + track_w[n] / 2)
        if n not in pins:     # inner nets named as in the schematic (extracted netlists keep the names)
            C.text("Metal3", n, (x0 + x1) / 2, y)
    used = {n for n, _, _ in stubs}
    for n, xx, yy in stubs:
        C.stub(xx, yy, track[n])
        C.via2(xx, track[n])
    # pins: Metal2 stubs from the track to the bottom edge (left or right column), VCC_RX = Metal3 strap
    for p in pins:
        if p == "VCC_RX":
            # receiver supply: the Metal3 strap on the template's strap track (from the cell's bottom edge),
            # across the whole cell, fed up to the VCC_RX channel track by its own Metal2 stub
            ys = y_bottom + (T["receiver"]["strap_track"] + 0.5) * PITCH3
            C.box("Metal3", 0.0, ys - TRACK_W / 2, width, ys + TRACK_W / 2)
            C.box("Metal3.pin", 0.0, ys - TRACK_W / 2, width, ys + TRACK_W / 2)
            C.text("Metal3", p, 0.5, ys)
            C.via2(vx, ys)
            C.stub(vx, ys, track[p])
            C.via2(vx, track[p])
            continue
        if p not in PINS:
            continue
        px = px_of[p]
        C.stub(px, y_bottom + STUB / 2, track[p])
        C.via2(px, track[p])
        C.box("Metal2.pin", px - STUB / 2, y_bottom, px + STUB / 2, y_bottom + 1.0)
        C.text("Metal2", p, px, y_bottom + 0.5)
    C.box("prBoundary.boundary", 0.0, y_bottom, width, y_top)
    C.cell.transform(pya.DTrans(pya.DVector(0, sn(-y_bottom))))
    track = {n: y - y_bottom for n, y in track.items()}
    y_top -= y_bottom
    y_bottom = 0.0
    return C.cell, {"width": width, "y_bottom": y_bottom, "y_top": y_top, "tracks": track, "unused_nets": sorted(set(nets) - used)}


def main():
    cells = (globals().get("cells") or "grpadff_drecl").split(",")
    out = globals().get("out") or os.path.join(REPO, "build", "gds")
    damage = globals().get("damage") or ""
    cdl = globals().get("cdl") or os.path.join(REPO, "cells", "receiver", "receiver.cdl")
    os.makedirs(out, exist_ok=True)
    for cell in cells:
        ly = pya.Layout()
        ly.technology_name = "sg13g2"
        ly.dbu = 0.001
        top, info = generate(ly, cell, cdl, damage)
        name = cell + (f"_{damage}" if damage else "")
        path = os.path.join(out, f"{name}.gds")
        ly.write(path)
        print(f"[layout] {cell} -> {path}  {info['width']:.2f} x {info['y_top'] - info['y_bottom']:.2f} um  "
              f"unrouted nets: {info['unused_nets']}")


main()
