"""Row-cell generator: a chain of vertical gates shared by an NMOS row (bottom) and a PMOS row (top).

A cell is data (see cells/<family>/cells.py):
  diffs      one (nmos_net, pmos_net) per diffusion column; len(gates) + 1
  gates      one dict per gate: net, wn, wp, pad ('left'/'right': side of its poly contact, facing
             a column that keeps Metal1 out of the middle band), level (poly contact), or contact=False
  poly_links gates joined by a GatPoly bar in the middle band: gates, level
  links      Metal1 bars in the middle band: net, level, columns ('d0', 'g1', ...)
  pins       Metal2 pins: net, track (Metal2 track index), level, column the Metal1 bar starts from
The flip-flops are drawn in four device tiers by grpadff.tiers, which takes its rule values from Rules here.
A level is a height in the middle band, counted from its centre in Metal2 pitches.
Rule values come from the kit (grpadff.kit), template values from the table (grpadff.template).
"""
import math

from grpadff import kit
from grpadff.draw import CellDrawing, snap
from grpadff.template import site, track_x, value

RAILS = ("VDD", "VSS")
EPS = 1e-6  # um: lengths closer than this are equal (float sums of grid values)


class Rules:
    """The kit rule values this generator uses, named by what they mean."""

    def __init__(self):
        r = kit.rule
        self.cnt = r("Cnt_a")
        self.cnt_space = r("Cnt_b")
        self.activ_enc_cnt = r("Cnt_c")
        self.poly_enc_cnt = r("Cnt_d")
        self.cnt_to_gate = r("Cnt_f")
        self.endcap = r("Gat_c")
        self.m1_space = r("M1_b")
        self.m1_endcap = r("M1_c1")
        self.m1_area = r("M1_d")
        self.via1 = r("V1_a")
        self.m1_endcap_via1 = r("V1_c1")
        self.m2_endcap_via1 = r("M2_c1")
        self.m2_enc_via1 = r("M2_c")
        self.psd_enc_pactiv = r("pSD_c")
        self.l = value("devices.l")
        self.pitch = snap(self.cnt / 2 + self.cnt_to_gate + self.l / 2)  # contact centre to gate centre
        self.poly_pad = snap(self.cnt + 2 * self.poly_enc_cnt)
        self.pad_offset = snap(self.poly_pad / 2 - self.l / 2)        # poly pad flush with one gate edge
        self.cnt_m1_half = snap(self.cnt / 2 + self.m1_endcap)         # Metal1 end beyond a contact centre
        self.via_m1_half = snap(self.via1 / 2 + self.m1_endcap_via1)   # Metal1 end beyond a via centre
        self.bar = value("pins.via_bar_height")
        # gate centre to a Metal1-carrying diffusion column on the side away from its pad
        self.sd_extension = r("Act_c")  # Activ beyond a gate edge
        self.activ_space = r("Act_b")
        self.poly_space = r("Gat_b")
        self.m2_width = r("M2_a")
        self.via2 = r("V2_a")
        self.m2_endcap_via2 = r("V2_c1")
        self.m3_width = r("M3_a")
        self.m3_endcap_via2 = r("M3_c1")


def through_net(diff) -> bool:
    n, p = diff
    return n == p and n not in RAILS


def gate_index(col: str) -> int:
    return int(col[1:])


def item_columns(item) -> list:
    return item["columns"] if "columns" in item else [item["column"]]


def middle_columns(spec) -> set:
    cols = {f"d{i}" for i, d in enumerate(spec["diffs"]) if through_net(d)}
    for item in spec.get("links", []) + spec.get("pins", []):
        cols.update(c for c in item_columns(item) if c.startswith("d"))
    return cols


def gate_m1_reach(spec, k, xg, rl: Rules) -> tuple:
    """Metal1 of gate k's contact (and of a pin via on it) beyond the gate centre: (left, right)"""
    gate = spec["gates"][k]
    sign = 1 if gate["pad"] == "right" else -1
    xc = xg + sign * rl.pad_offset
    lo, hi = xc - rl.cnt_m1_half, xc + rl.cnt_m1_half
    for pin in spec.get("pins", []):
        if pin["column"] == f"g{k}":
            xt = track_x(pin["track"])
            lo, hi = min(lo, xt - rl.via_m1_half), max(hi, xt + rl.via_m1_half)
    return xg - lo, hi - xg


def column_x(spec, rl: Rules) -> dict:
    """x of every column (d0, g0, d1, ...). A gate moves away from a diffusion column that carries
    Metal1 through the middle band until its own contact Metal1 keeps M1.b from it; a diffusion
    column moves right until no Metal1 bar of another net comes within M1.b of it."""
    extra = {}
    for _ in range(50):
        xs = _place(spec, rl, extra)
        clash = _bar_clash(spec, xs, rl)
        if clash is None:
            return xs
        col, need = clash
        extra[col] = snap(extra.get(col, 0) + need)
    raise SystemExit(f"{spec['name']}: cannot place the columns clear of the Metal1 bars")


def _place(spec, rl, extra):
    mid = middle_columns(spec)
    grid = kit.manufacturing_grid()
    x = snap(value("devices.activ_edge_inset") + rl.activ_enc_cnt + rl.cnt / 2)
    xs = {"d0": x}
    for k, gate in enumerate(spec["gates"]):
        contact = gate.get("contact", True)
        xg = snap(x + rl.pitch)
        while contact and f"d{k}" in mid and xg - gate_m1_reach(spec, k, xg, rl)[0] < x + rl.cnt / 2 + rl.m1_space:
            xg = snap(xg + grid)
            if xg > x + 4 * rl.pitch:
                raise SystemExit(f"{spec['name']}: gate g{k} cannot clear the Metal1 of d{k}: move its pin to a track further right")
        xs[f"g{k}"] = xg
        xd = snap(xg + rl.pitch)
        if contact and f"d{k+1}" in mid:
            xd = max(xd, snap(xg + gate_m1_reach(spec, k, xg, rl)[1] + rl.m1_space + rl.cnt / 2))
        xs[f"d{k+1}"] = x = snap(xd + extra.get(f"d{k+1}", 0))
    return xs


def point_x(spec, xs, col, rl):
    """(x, Metal1 half extent) of a column reference: dN diffusion, gN gate contact, tN Metal2 track"""
    if col.startswith("g"):
        k = gate_index(col)
        sign = 1 if spec["gates"][k]["pad"] == "right" else -1
        return snap(xs[f"g{k}"] + sign * rl.pad_offset), rl.cnt_m1_half
    if col.startswith("t"):
        return track_x(int(col[1:])), rl.via_m1_half
    return xs[col], rl.cnt / 2


def bars(spec):
    """(net, level, columns) of every Metal1 bar in the middle band"""
    out = [(it["net"], it["level"], it["columns"]) for it in spec.get("links", [])]
    out += [(p["net"], p["level"], [p["column"], f"t{p['track']}"]) for p in spec.get("pins", [])]
    return out


def _bar_clash(spec, xs, rl):
    """(column, shift) for the first through diffusion column that a bar of another net comes within
    M1.b of, the bar reaching it from the left; None when every bar is clear"""
    reach = rl.cnt / 2 + rl.m1_space - EPS  # a bar exactly M1.b from the column is clear
    for net, level, cols in bars(spec):
        pts = [point_x(spec, xs, c, rl) for c in cols]
        x0, x1 = min(x - e for x, e in pts), max(x + e for x, e in pts)
        for d, diff in enumerate(spec["diffs"]):
            xd = xs[f"d{d}"]
            if not through_net(diff) or diff[0] == net or not (x0 < xd + reach and x1 > xd - reach):
                continue
            if x0 >= xd:
                raise SystemExit(f"{spec['name']}: the {net} bar at level {level} crosses the {diff[0]} Metal1 of d{d}")
            return f"d{d}", snap(x1 + reach - xd)
    return None


class RowCell:
    def __init__(self, layout, spec):
        if len(spec["diffs"]) != len(spec["gates"]) + 1:
            raise SystemExit(f"{spec['name']}: needs one more diffusion column than gates")
        self.spec = spec
        self.rl = Rules()
        self.d = CellDrawing(layout, spec["name"])
        self.x = column_x(spec, self.rl)
        self.yn0 = value("devices.nmos_bottom")
        self.yp1 = value("devices.pmos_top")
        self.wn = max(g["wn"] for g in spec["gates"])
        self.wp = max(g["wp"] for g in spec["gates"])
        self.check_heights()
        mid = (self.yn0 + self.wn + self.yp1 - self.wp) / 2
        self.level_y = lambda lv: snap(mid + lv * site()["width"])

    def check_heights(self):
        name, rl = self.spec["name"], self.rl
        nw_space = kit.rule("NW_d")
        if self.yn0 + self.wn > value("wells.nwell_bottom") - nw_space:
            raise SystemExit(f"{name}: NMOS W {self.wn} crosses NW.d ({nw_space}) to the NWell edge")
        if self.yp1 - self.wp < value("wells.nwell_bottom") + kit.rule("NW_c"):
            raise SystemExit(f"{name}: PMOS W {self.wp} breaks NW.c (NWell enclosure of P+Activ)")

    def width(self) -> float:
        last = self.x[f"d{len(self.spec['gates'])}"]
        right = last + self.rl.cnt / 2 + self.rl.activ_enc_cnt + value("devices.activ_edge_inset")
        w = site()["width"]
        return snap(math.ceil(round(right / w, 6)) * w)

    def draw(self):
        self.d.frame(self.width())
        self.d.psd_band()
        for k, gate in enumerate(self.spec["gates"]):
            self.draw_gate(k, gate)
        for k, diff in enumerate(self.spec["diffs"]):
            self.draw_diff(k, diff)
        for pl in self.spec.get("poly_links", []):
            xs = [self.x[f"g{g}"] for g in pl["gates"]]
            y = self.level_y(pl["level"])
            self.d.box("GatPoly", min(xs) - self.rl.l / 2, y - self.rl.l / 2, max(xs) + self.rl.l / 2, y + self.rl.l / 2)
        for link in self.spec.get("links", []):
            self.bar(link["columns"], link["level"], None)
        for pin in self.spec.get("pins", []):
            self.draw_pin(pin)
        return self.d

    def gate_contact_x(self, k):
        return point_x(self.spec, self.x, f"g{k}", self.rl)[0]

    def draw_gate(self, k, gate):
        rl, xg = self.rl, self.x[f"g{k}"]
        self.d.box("GatPoly", xg - rl.l / 2, self.yn0 - rl.endcap, xg + rl.l / 2, self.yp1 + rl.endcap)
        for kind in ("wn", "wp"):
            x0, x1 = self.activ_span(k, kind)
            y0, y1 = (self.yn0, self.yn0 + gate[kind]) if kind == "wn" else (self.yp1 - gate[kind], self.yp1)
            self.d.box("Activ", x0, y0, x1, y1)
        if gate.get("contact", True):
            xc = self.gate_contact_x(k)
            yc = self.level_y(gate["level"])
            self.d.square("GatPoly", xc, yc, rl.poly_pad)
            self.d.square("Cont", xc, yc, rl.cnt)

    def activ_span(self, k, kind):
        """x extent of gate k's Activ: past its diffusion contacts, but only to the contact centre where
        the neighbouring gate is narrower (keeps Gat.d between that gate and this taller Activ)"""
        rl, gates = self.rl, self.spec["gates"]
        ext = rl.cnt / 2 + rl.activ_enc_cnt
        w = gates[k][kind]
        xg, sd = self.x[f"g{k}"], rl.l / 2 + rl.sd_extension
        x0, x1 = self.x[f"d{k}"] - ext, self.x[f"d{k+1}"] + ext
        if k > 0 and gates[k - 1][kind] < w:
            x0 = max(x0, xg - sd)
        if k + 1 < len(gates) and gates[k + 1][kind] < w:
            x1 = min(x1, xg + sd)
        return x0, x1

    def diff_height(self, k, kind):
        gates = self.spec["gates"]
        near = [gates[i][kind] for i in (k - 1, k) if 0 <= i < len(gates)]
        return min(near)

    def contact_column(self, x, y0, y1):
        """contacts along a diffusion column between y0 and y1 (Activ edges); returns (first, last) centre"""
        rl = self.rl
        usable = y1 - y0 - 2 * rl.activ_enc_cnt
        n = max(1, int((usable - rl.cnt) / (rl.cnt + rl.cnt_space) + 1e-9) + 1)
        span = (n - 1) * (rl.cnt + rl.cnt_space)
        first = snap((y0 + y1) / 2 - span / 2)
        for i in range(n):
            self.d.square("Cont", x, first + i * (rl.cnt + rl.cnt_space), rl.cnt)
        return first, snap(first + span)

    def draw_diff(self, k, diff):
        rl, x = self.rl, self.x[f"d{k}"]
        nnet, pnet = diff
        n_lo, n_hi = self.contact_column(x, self.yn0, self.yn0 + self.diff_height(k, "wn"))
        p_lo, p_hi = self.contact_column(x, self.yp1 - self.diff_height(k, "wp"), self.yp1)
        reach = self.column_reach(f"d{k}")
        h = site()["height"]
        if through_net(diff):
            self.strip(x, n_lo - rl.cnt_m1_half, p_hi + rl.cnt_m1_half)
            return
        n_top = max([n_hi + rl.cnt_m1_half] + [self.level_y(lv) + rl.bar / 2 for lv, net in reach if net == nnet])
        p_bot = min([p_lo - rl.cnt_m1_half] + [self.level_y(lv) - rl.bar / 2 for lv, net in reach if net == pnet])
        self.strip(x, 0 if nnet == "VSS" else n_lo - rl.cnt_m1_half, n_top)
        self.strip(x, p_bot, h if pnet == "VDD" else p_hi + rl.cnt_m1_half)

    def strip(self, x, y0, y1):
        self.d.box("Metal1", x - self.rl.cnt / 2, y0, x + self.rl.cnt / 2, y1)

    def column_reach(self, col):
        """(level, net) of every bar that ends on this column"""
        items = self.spec.get("links", []) + self.spec.get("pins", [])
        return [(it["level"], it["net"]) for it in items if col in item_columns(it)]

    def bar(self, columns, level, pad_side):
        pts = [point_x(self.spec, self.x, c, self.rl) for c in columns]
        x0 = min(x - e for x, e in pts)
        x1 = max(x + e for x, e in pts)
        y = self.level_y(level)
        short = self.rl.m1_area / self.rl.bar - (x1 - x0)
        if short > 0:  # meet M1.d by growing away from the first column's neighbours
            grow = snap(short + 0.01)
            x0, x1 = (x0 - grow, x1) if pad_side == "left" else (x0, x1 + grow)
        self.d.box("Metal1", x0, y - self.rl.bar / 2, x1, y + self.rl.bar / 2)

    def draw_pin(self, pin):
        rl = self.rl
        track = f"t{pin['track']}"
        side = None
        if pin["column"].startswith("g"):
            side = self.spec["gates"][gate_index(pin["column"])]["pad"]
        self.bar([pin["column"], track], pin["level"], side)
        x, y = track_x(pin["track"]), self.level_y(pin["level"])
        if x > self.d.width:
            raise SystemExit(f"{self.spec['name']}: pin {pin['net']} on track {pin['track']} lies outside the cell")
        self.d.square("Via1", x, y, rl.via1)
        pw, pl = value("pins.width"), value("pins.length")
        self.d.pin("Metal2", pin["net"], x - pw / 2, y - pl / 2, x + pw / 2, y + pl / 2)


def row_cell(layout, spec):
    return RowCell(layout, spec).draw()
