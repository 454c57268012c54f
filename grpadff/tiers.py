"""Four-tier row-cell generator: two NMOS tiers (outer near VSS, inner below the NWell edge) and two PMOS
tiers (inner above the NWell edge, outer near VDD) in the double-height site, with Metal1 in the three
bands between the tiers, Metal2 on the template tracks and Metal3 only on the template bridge track.

A cell is data (see cells/dff/compact.py):
  tiers      name -> (kind 'n'/'p', 'outer'/'inner')
  chains     name -> {"rows": {tier: [item, ...]}, placement keys}; items alternate diffusion (net, or
             "~net" for an uncontacted series node) and gate (CDL device name); the rows of a chain
             share their column x. Placement: "after" (a chain: start Act.b after its last column),
             "anchor" {column: column name, or ("gap", chain): the gate just left of that chain at
             Gat.d}, "at" {column: track index, or an x reference "tN+kp"}, "align" {column: column name}
             (both only move right),
             "stretch" {column: pad offsets added before it}
  joins      groups of (column, tier) gates drawn as one poly (same x, same net)
  contacts   (column, tier, level, side): a poly contact on that gate; side l/c/r puts the pad flush
             with the gate's left edge, centred, flush with its right edge, a trailing v turns the
             contact's Metal1 end caps along y; level '<' / '>' is just below / above the gate's Activ
  pads       (x, level, side): a poly contact on a poly path (not on a gate)
  contact_count  {column@tier: n}: at most n diffusion contacts (a short strip under a band wire)
  strips     {column@tier: [level, ...]}: that diffusion's Metal1 drawn on to those levels
  wires      (net, [point, ...], width): Metal1 path; a point is (x, level) or "column@tier[:level]",
             that gate's contact centre; width None (M1.a), "via" (a Via1 pad across), "jog" (its
             length), "pad" (a contact's Metal1 with end caps)
  poly       [[point, ...]]: GatPoly paths of gate length width
  vias       (track, level): Via1 with its Metal1 pad (end caps along x; along y inside a tier, for
             upright_vias, never for flat_vias)
  m2         (net, track, level, level): Metal2 on a track, a Via1 at each end (supply straps end on an
             outer tier's supply column, never on a Via1 in a rail: a mirrored row's strap on the same
             track would put its rail Via1 within V1.b)
  bridges    (net, [track, ...]): Metal3 on the template bridge track, a Via2 on each Metal2 track
  m2_bare    (net, track, level, level): Metal2 on a track without Via1 (optional)
  pins       net -> (track, level)
x: a column name, a track "tN", or either with "+kp" / "-kp" (k contact-to-gate pitches beside it).
A level is a name from make_levels() with an optional offset in Metal1 pitches ("lo0+1", "up1-0.5").
A hardened cell (spec "rings": tie rings, see ring_frame) has its tiers anchored by the rings and the levels
md0..md3 (middle band), ln0..ln3 / un0..un3 (lower / upper band, laid out for spec "band_w" {tier: width}
when given) and bridge / bridge2 / bridge3 (the Metal3 bridge tracks' heights).
Device W and nets come from the CDL subcircuit; rule values from grpadff.kit, template values from
grpadff.template.
"""
import re

from grpadff import kit
from grpadff.cmos import Rules
from grpadff.draw import CellDrawing, snap
from grpadff.template import REPO, site, track_x, value


def cdl_devices(path, cell) -> dict:
    """device name -> {d, g, s, w, kind} of one subcircuit"""
    text = (REPO / path).read_text()
    body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    out = {}
    for line in body.splitlines():
        f = line.split()
        if not f or not f[0].startswith("M"):
            continue
        w = float(re.search(r"W=([0-9.]+)u", line).group(1))
        out[f[0]] = {"d": f[1], "g": f[2], "s": f[3], "w": w, "kind": "p" if "pmos" in f[5] else "n"}
    return out


def is_gate(item) -> bool:
    return item is not None and item[0] == "M"


def bare(item) -> bool:
    return item.startswith("~")


def net_of(item) -> str:
    return item.lstrip("~")


class TierCell:
    def __init__(self, layout, spec):
        self.spec = spec
        self.rl = Rules()
        self.rl.m1_width = kit.rule("M1_a")
        self.dev = cdl_devices(spec["cdl"], spec["netlist_cell"])
        self.d = CellDrawing(layout, spec["name"])
        self.check_nets()
        self.place()
        self.tier_edges()
        self.levels = self.make_levels()
        self.pads = {}

    # ---- netlist consistency -------------------------------------------------------------
    def check_nets(self):
        used = []
        for cname, ch in self.spec["chains"].items():
            for tier, row in ch["rows"].items():
                for i, item in enumerate(row):
                    if not is_gate(item):
                        continue
                    dv, sides = self.dev[item], {net_of(row[i - 1]), net_of(row[i + 1])}
                    if sides != {dv["d"], dv["s"]} or dv["kind"] != self.spec["tiers"][tier][0]:
                        raise SystemExit(f"{cname}/{tier}: {item} sits between {sides}, CDL has {dv['d']} {dv['s']}")
                    used.append(item)
        missing = set(self.dev) - set(used)
        if missing or len(used) != len(set(used)):
            raise SystemExit(f"{self.spec['name']}: devices missing {sorted(missing)} or drawn twice")

    # ---- placement ----------------------------------------------------------------------
    def place(self):
        rl = self.rl
        self.x = {}
        edge = value("devices.activ_edge_inset")
        for cname, ch in self.spec["chains"].items():
            rows = list(ch["rows"].values())
            n = len(rows[0])
            if "after" in ch:
                prev = self.spec["chains"][ch["after"]]
                last = self.x[f"{ch['after']}{len(next(iter(prev['rows'].values()))) - 1}"]
                x = last + 2 * (rl.cnt / 2 + rl.activ_enc_cnt) + rl.activ_space
            else:
                x = edge + rl.activ_enc_cnt + rl.cnt / 2
            for k, ref in ch.get("anchor", {}).items():
                x = self.anchor_target(ref) - self.natural_offset(rows, k)
            at = ch.get("at", {})
            align = ch.get("align", {})
            for i in range(n):
                if i > 0:
                    contacted = any(not is_gate(r[i]) and not bare(r[i]) for r in rows) or \
                        any(not is_gate(r[i - 1]) and not bare(r[i - 1]) for r in rows)
                    x += rl.pitch if contacted else (rl.l + rl.poly_space) / 2
                    x += ch.get("stretch", {}).get(i, 0) * rl.pad_offset
                if i in at:
                    target = self.xref(at[i]) if isinstance(at[i], str) else track_x(0) + at[i] * site()["width"]
                    if target < x - 1e-6:
                        raise SystemExit(f"chain {cname} column {i}: track {at[i]} lies left of {x:.3f}")
                    x = target
                if i in align:
                    target = self.x[align[i]]
                    if target < x - 1e-6:
                        raise SystemExit(f"chain {cname} column {i}: {align[i]} lies left of {x:.3f}")
                    x = target
                x = snap(x)
                self.x[f"{cname}{i}"] = x
        self.width = site()["width"] * self.spec["sites"]
        for col, x in self.x.items():
            if x + rl.cnt / 2 + rl.activ_enc_cnt + edge > self.width + 1e-6:
                raise SystemExit(f"{self.spec['name']}: column {col} at {x} leaves the {self.width} um cell")

    def natural_offset(self, rows, k):
        """x of column k from column 0 at minimum spacing"""
        rl, off = self.rl, 0.0
        for i in range(1, k + 1):
            contacted = any(not is_gate(r[i]) and not bare(r[i]) for r in rows) or \
                any(not is_gate(r[i - 1]) and not bare(r[i - 1]) for r in rows)
            off += rl.pitch if contacted else (rl.l + rl.poly_space) / 2
        return off

    def anchor_target(self, ref):
        """a column's x, or ("gap", chain): a gate left of that chain's Activ at Gat.d from it"""
        if isinstance(ref, str):
            return self.x[ref]
        first = self.x[f"{ref[1]}0"]
        return snap(first - self.rl.cnt / 2 - self.rl.activ_enc_cnt - kit.rule("Gat_d") - self.rl.l / 2)

    def rows_at(self, col):
        """[(tier, item)] of a column"""
        cname, i = re.match(r"([A-Za-z]+)(\d+)", col).groups()
        return [(t, r[int(i)]) for t, r in self.spec["chains"][cname]["rows"].items()]

    def item(self, col, tier):
        return dict(self.rows_at(col))[tier]

    def tier_edges(self):
        """where each kind of tier keeps its Activ edge: outer NMOS on devices.nmos_bottom, inner NMOS
        NW.d below the NWell edge, inner PMOS NW.c above it, outer PMOS on devices.pmos_top"""
        h = site()["height"]
        well = value("wells.nwell_bottom")
        self.anchor = {
            "outer_n": ("bottom", value("devices.nmos_bottom")),
            "inner_n": ("top", well - kit.rule("NW_d")),
            "inner_p": ("bottom", well + kit.rule("NW_c")),
            "outer_p": ("top", value("devices.pmos_top")),
        }
        if self.spec.get("rings"):
            rg = self.ring_frame()
            self.anchor["inner_n"] = ("top", rg["inner_n_top"])
            self.anchor["inner_p"] = ("bottom", rg["inner_p_bottom"])
            # the outer tiers as close to the rail tie strips as their gates allow: an NMOS gate pSD.j from the
            # VSS tie's pSD (and its end cap Gat.d from the tie), a PMOS gate enclosed pSD.i in the ring's pSD
            half = value("taps.tie_half_height")
            cap = half + kit.rule("Gat_d") + kit.rule("Gat_c")
            self.anchor["outer_n"] = ("bottom", snap(max(cap, rg["p_psd"][0][3] + kit.rule("pSD_j"))))
            self.anchor["outer_p"] = ("top", snap(min(h - cap, rg["hole_psd"][3] - kit.rule("pSD_i"))))
        self.h = h

    def ring_frame(self) -> dict:
        """the tie rings of a hardened cell (spec "rings"): a p+ substrate-tie ring around the NMOS half (its
        bottom side the VSS-rail tie strip, as grpadff_tap draws it) and an n+ well-tie ring around the PMOS half
        (its top side the VDD-rail tie strip). Strips of minimum Activ width (Act.a), the p+ sides wide enough for
        a pSD of pSD.a; the p+ ring's pSD stays pSD.b from the cell edge (a neighbour's PMOS pSD band reaches
        the edge above the NWell edge), the n+ ring sits NW.e inside the cell edge as the tap's ntap. Between
        the inner tiers: the p+ strip NW.f below the NWell edge, the n+ strip NW.e above it, each far enough
        from the inner tier for pSD.j / pSD.i and for a gate contact pad (Cnt.e, Cnt.d) at Gat.d from it.
        Returns the Activ and pSD boxes and the keep-out of the devices inside."""
        r = kit.rule
        w_cell, h = self.ring_width(), site()["height"]
        well, half = value("wells.nwell_bottom"), value("taps.tie_half_height")
        strip = r("Act_a")
        side_p = r("pSD_a") - 2 * r("pSD_c1")          # p+ side Activ: its pSD exactly pSD.a wide
        pad_clear = r("Cnt_e") + r("Cnt_a") + r("Cnt_d") + r("Gat_d")   # gate edge to a strip past a contact pad
        out = {}
        # p+ ring
        px = r("pSD_b") + r("pSD_c1")                  # Activ left edge
        p_top = snap(well - r("NW_f"))
        p_bot = snap(p_top - strip)
        out["inner_n_top"] = snap(p_bot - max(r("pSD_c1") + r("pSD_j"), pad_clear))
        p_act = [(px, -half, w_cell - px, half),                          # VSS-rail tie strip
                 (px, p_bot, w_cell - px, p_top),                         # strip below the NWell edge
                 (px, -half, px + side_p, p_top), (w_cell - px - side_p, -half, w_cell - px, p_top)]
        enc = r("pSD_c1")
        psd_strip_top = max(p_top + enc, p_bot - enc + r("pSD_a"))
        p_sd = [(0, -half - max(enc, (r("pSD_a") - 2 * half) / 2), self.width_um(), half + max(enc, (r("pSD_a") - 2 * half) / 2)),
                (px - enc, p_bot - enc, w_cell - px + enc, psd_strip_top),
                (px - enc, -half, px + side_p + enc, psd_strip_top),
                (w_cell - px - side_p - enc, -half, w_cell - px + enc, psd_strip_top)]
        # n+ ring
        nx = r("NW_e")
        n_bot = snap(well + r("NW_e"))
        n_top = snap(n_bot + strip)
        out["inner_p_bottom"] = snap(n_top + max(r("pSD_d1") + r("pSD_i"), pad_clear))
        n_act = [(nx, h - half, w_cell - nx, h + half),                    # VDD-rail tie strip
                 (nx, n_bot, w_cell - nx, n_top),                          # strip above the NWell edge
                 (nx, n_bot, nx + strip, h + half), (w_cell - nx - strip, n_bot, w_cell - nx, h + half)]
        hole = (nx + strip + r("pSD_d1"), n_top + r("pSD_d1"), w_cell - nx - strip - r("pSD_d1"), h - half - r("pSD_d1"))
        out.update(p_activ=p_act, p_psd=p_sd, n_activ=n_act, hole_psd=hole)
        # keep-out of the devices inside: Activ and gate x limits of each kind
        p_in = px + side_p + enc
        out["keep"] = {"n": (p_in + r("pSD_d"), p_in + r("pSD_j")), "p": (hole[0] + r("pSD_c"), hole[0] + r("pSD_i"))}
        return out

    def width_um(self) -> float:
        return site()["width"] * self.spec["sites"]

    def ring_width(self) -> float:
        """the rings span the cell from its left edge over spec "ring_sites" sites (default: all); right of them
        the cell's periphery (devices outside the rings), drawn as a neighbour cell abutting the rings' edge"""
        return site()["width"] * self.spec.get("ring_sites", self.spec["sites"])

    def span(self, tier, w):
        kind, where = self.spec["tiers"][tier]
        side, y = self.anchor[f"{where}_{kind}"]
        return (y, y + w) if side == "bottom" else (y - w, y)

    def make_levels(self):
        """named heights: tier edges (T.b/T.t outermost Activ, T.b2/T.t2 innermost), T.m tier middle,
        contact rows next to the bands, and evenly spaced Metal1 levels lo0..lo3 (lower band) and
        up0..up1 (upper band)"""
        rl = self.rl
        off = kit.rule("Cnt_e") + rl.cnt / 2
        lv = {"VSS": 0.0, "VDD": self.h, "mid": value("wells.nwell_bottom")}
        bw = self.spec.get("band_w", {})     # the widest device the levels are laid out for, per tier
        for t in self.spec["tiers"]:
            ws = [self.dev[it]["w"] for ch in self.spec["chains"].values() for tt, r in ch["rows"].items()
                  if tt == t for it in r if is_gate(it)]
            ws = [w for w in ws if w <= bw.get(t, w) + 1e-9]
            spans = [self.span(t, w) for w in ws]
            lv[f"{t}.b"], lv[f"{t}.t"] = min(a for a, _ in spans), max(b for _, b in spans)
            lv[f"{t}.b2"], lv[f"{t}.t2"] = max(a for a, _ in spans), min(b for _, b in spans)
            lv[f"{t}.m"] = (lv[f"{t}.b"] + lv[f"{t}.t"]) / 2
        lo_t, lo_b = self.spec["band_tiers"]["lo"]
        up_b, up_t = self.spec["band_tiers"]["up"]
        first, last = lv[f"{lo_t}.t2"] + off, lv[f"{lo_b}.b"] - off
        for k in range(4):
            lv[f"lo{k}"] = snap(first + k * (last - first) / 3)
        lv["up0"] = snap(lv[f"{up_b}.t"] + off)
        lv["up0b"] = snap(lv[f"{up_b}.t2"] + off)
        lv["up1"] = snap(lv[f"{up_t}.b2"] - off)
        lv["up1b"] = snap(lv[f"{up_t}.b"] - off)
        bar = kit.rule("Gat_d") + rl.l / 2  # a poly bar just clear of the Activ
        lv[f"{up_t}.cap"] = snap(lv[f"{up_t}.t"] + bar)
        lv[f"{lo_t}.cap"] = snap(lv[f"{lo_t}.b"] - bar)
        if self.spec.get("rings"):   # the middle band between the rings' strips: md0 (gate contacts above the
            #                          inner n tier) .. md3 (below the inner p tier), evenly spaced
            first, last = lv[f"{lo_b}.t"] + off, lv[f"{up_b}.b"] - off
            for k in range(4):
                lv[f"md{k}"] = snap(first + k * (last - first) / 3)
            # four evenly spaced levels in each outer band: ln0 (gate contacts above the outer n tier) .. ln3
            # (below the inner n tier), un0 (above the inner p tier) .. un3 (below the outer p tier)
            for key, name in (("m3_track", "bridge"), ("m3_track_2", "bridge2"), ("m3_track_3", "bridge3")):
                lv[name] = snap((value(f"bridges.{key}") + 0.5) * kit.routing_pitch()["Metal3"])
            edge = {tr: (self.span(tr, bw[tr]) if tr in bw else (lv[f"{tr}.b"], lv[f"{tr}.t"])) for tr in self.spec["tiers"]}
            for name, lo, hi in (("ln", edge[lo_t][1] + off, edge[lo_b][0] - off),
                                 ("un", edge[up_b][1] + off, edge[up_t][0] - off)):
                for k in range(4):
                    lv[f"{name}{k}"] = snap(lo + k * (hi - lo) / 3)
        return lv

    def y(self, ref):
        if isinstance(ref, (int, float)):
            return ref
        m = re.match(r"^([A-Za-z][A-Za-z0-9.]*?)([+-][0-9.]+)?$", ref)
        base, offset = m.group(1), float(m.group(2) or 0)
        return snap(self.levels[base] + offset * kit.routing_pitch()["Metal1"])

    def xref(self, ref):
        """tN: Metal2 track; COL: column; COL+kp / COL-kp: k contact pitches beside a column"""
        m = re.match(r"^(.*?)([+-][0-9.]+)p$", ref)
        if m:
            return snap(self.xref(m.group(1)) + float(m.group(2)) * self.rl.pitch)
        if ref.startswith("t") and ref[1:].replace(".", "").isdigit():
            return track_x(0) + float(ref[1:]) * site()["width"]
        return self.x[ref]

    def point(self, p):
        if isinstance(p, str):
            ref, _, lvl = p.partition(":")
            col, tier = ref.split("@")
            pads = self.pads.get((col, tier))
            if not pads:
                raise SystemExit(f"{self.spec['name']}: {p} has no contact")
            if lvl:
                pads = [q for q in pads if abs(q[1] - self.y(lvl)) < 1e-6]
            return pads[0]
        return self.xref(p[0]), self.y(p[1])

    # ---- drawing ---------------------------------------------------------------------------
    def draw(self):
        self.d.frame(self.width)
        if self.spec.get("rings"):
            self.draw_rings()
        else:
            self.d.psd_band()
        self.draw_contacts_pads()
        for cname, ch in self.spec["chains"].items():
            for tier, row in ch["rows"].items():
                for i, item in enumerate(row):
                    col = f"{cname}{i}"
                    if is_gate(item):
                        self.draw_activ(cname, tier, row, i)
                    elif not bare(item):
                        self.draw_diff(col, tier, row, i)
        self.draw_gate_poly()
        for path in self.spec.get("poly", []):
            self.path("GatPoly", path, self.rl.l)
        widths = self.wire_widths()
        for net, path, *w in self.spec.get("wires", []):
            self.path("Metal1", path, widths[w[0] if w else None])
        for track, yref in self.spec.get("vias", []):
            self.via(track, self.y(yref), self.upright(track, yref))
        for net, track, y0, y1 in self.spec.get("m2", []):
            self.m2(track, y0, y1)
        for net, tracks, *key in self.spec.get("bridges", []):
            self.bridge(tracks, *key)
        for net, track, y0, y1 in self.spec.get("m2_bare", []):
            self.m2_bare(track, y0, y1)
        for net, (track, yref) in self.spec.get("pins", {}).items():
            x, yc = self.xref(f"t{track}"), self.y(yref)
            pw, pl = value("pins.width"), value("pins.length")
            y0, y1 = self.pin_span(net, track, yc - pl / 2, yc + pl / 2)
            self.d.pin("Metal2", net, x - pw / 2, y0, x + pw / 2, y1)
        return self.d

    def pin_span(self, net, track, y0, y1):
        """a pin's Metal2 box grown over the Metal2 of its net on its track that it touches: the pin is all of that
        metal (the LEF writes it so, and a router must not meet the pin's own metal as an obstruction)"""
        rl = self.rl
        segs = []
        for key, ext in (("m2", rl.via1 / 2 + rl.m2_endcap_via1),
                         ("m2_bare", max(rl.via1 / 2 + rl.m2_endcap_via1, rl.via2 / 2 + rl.m2_endcap_via2))):
            for n, t, r0, r1 in self.spec.get(key, []):
                if n == net and abs(float(t) - float(track)) < 1e-6:
                    ya, yb = sorted(self.y(r) for r in (r0, r1))
                    segs.append((ya - ext, yb + ext))
        grown = True
        while grown:
            grown = False
            for a, b in segs:
                if a <= y1 + 1e-9 and b >= y0 - 1e-9 and (a < y0 - 1e-9 or b > y1 + 1e-9):
                    y0, y1, grown = min(y0, a), max(y1, b), True
        return y0, y1

    def draw_rings(self):
        """the tie rings (ring_frame), contacted along both rail strips, and the PMOS pSD inside the n+ ring"""
        rg, rl = self.ring_frame(), self.rl
        for box in rg["p_activ"] + rg["n_activ"]:
            self.d.box("Activ", *box)
        for box in rg["p_psd"]:
            self.d.box("pSD", *box)
        self.d.box("pSD", *rg["hole_psd"])
        wr = self.ring_width()
        if wr < self.width - 1e-6:    # the periphery's PMOS: pSD as a neighbour cell's band, from the rings' edge
            self.d.box("pSD", wr, value("wells.psd_bottom"), self.width, rg["hole_psd"][3])
        # the rail strips' contacts on the site boundaries, where grpadff_tap has its own: a tap in the row above
        # or below shares the rail, and its contacts must fall exactly on these or a site away (Cnt.b, CntB)
        sw = site()["width"]
        for (x0, _, x1, _), y in ((rg["p_activ"][0], 0.0), (rg["n_activ"][0], site()["height"])):
            lo, hi = x0 + rl.activ_enc_cnt + rl.cnt / 2, x1 - rl.activ_enc_cnt - rl.cnt / 2
            for k in range(int(lo / sw - 1e-9) + 1, int(hi / sw + 1e-9) + 1):
                self.d.square("Cont", snap(k * sw), y, rl.cnt)

    def check_keep(self, kind, x0, x1, xg=None):
        """a hardened cell's device stays inside its ring (Activ and gate clear of the ring's pSD rules) or, right of
        the rings, in the periphery as a neighbour cell's device would (devices.activ_edge_inset from both edges)"""
        if not self.spec.get("rings"):
            return
        act, gate = self.ring_frame()["keep"][kind]
        w, wr = self.width, self.ring_width()
        if x0 >= wr - 1e-6:
            inset = value("devices.activ_edge_inset")
            bad, where = x0 < wr + inset - 1e-6 or x1 > w - inset + 1e-6, "periphery"
        else:
            bad, where = x0 < act - 1e-6 or x1 > wr - act + 1e-6, "ring"
            if xg is not None:
                bad |= xg - self.rl.l / 2 < gate - 1e-6 or xg + self.rl.l / 2 > wr - gate + 1e-6
        if bad:
            raise SystemExit(f"{self.spec['name']}: {kind}MOS Activ {x0:.3f}..{x1:.3f} (gate {xg}) crosses the {where} keep-out "
                             f"({act:.3f} / {gate:.3f} inside the rings of {wr:.3f} um, {value('devices.activ_edge_inset'):.3f} "
                             f"in the periphery)")

    def draw_activ(self, cname, tier, row, i):
        rl = self.rl
        w = self.dev[row[i]]["w"]
        ext = rl.cnt / 2 + rl.activ_enc_cnt
        xg, sd = self.x[f"{cname}{i}"], rl.l / 2 + rl.sd_extension
        x0, x1 = self.x[f"{cname}{i-1}"] - ext, self.x[f"{cname}{i+1}"] + ext
        if bare(row[i - 1]):
            x0 = self.x[f"{cname}{i-1}"]
        if bare(row[i + 1]):
            x1 = self.x[f"{cname}{i+1}"]
        # beside a narrower neighbour the Activ steps down past the shared diffusion, but never short of where
        # the neighbour's own Activ begins (a column stretched away from the gate)
        if i > 1 and self.dev[row[i - 2]]["w"] < w:
            x0 = max(x0, min(xg - sd, self.x[f"{cname}{i-1}"] + ext))
        if i + 2 < len(row) and self.dev[row[i + 2]]["w"] < w:
            x1 = min(x1, max(xg + sd, self.x[f"{cname}{i+1}"] - ext))
        y0, y1 = self.span(tier, w)
        self.check_keep(self.spec["tiers"][tier][0], x0, x1, xg)
        self.d.box("Activ", x0, y0, x1, y1)

    def diff_span(self, row, i, tier):
        ws = [self.dev[row[j]]["w"] for j in (i - 1, i + 1) if 0 <= j < len(row)]
        return self.span(tier, min(ws))

    def draw_diff(self, col, tier, row, i):
        rl, x = self.rl, self.x[col]
        y0, y1 = self.diff_span(row, i, tier)
        usable = y1 - y0 - 2 * rl.activ_enc_cnt
        n = max(1, int((usable - rl.cnt) / (rl.cnt + rl.cnt_space) + 1e-9) + 1)
        n = min(n, self.spec.get("contact_count", {}).get(f"{col}@{tier}", n))
        step = rl.cnt + rl.cnt_space
        first = snap((y0 + y1) / 2 - (n - 1) * step / 2)
        for k in range(n):
            self.d.square("Cont", x, first + k * step, rl.cnt)
        lo, hi = first - rl.cnt_m1_half, first + (n - 1) * step + rl.cnt_m1_half
        net = net_of(row[i])
        where = self.spec["tiers"][tier][1]
        if where == "outer" and net in ("VSS", "VDD"):
            lo, hi = (0, hi) if net == "VSS" else (lo, self.h)
        for ref in self.spec.get("strips", {}).get(f"{col}@{tier}", []):
            yy = self.y(ref)
            lo, hi = min(lo, yy), max(hi, yy)
        self.d.box("Metal1", x - rl.cnt / 2, lo, x + rl.cnt / 2, hi)

    def draw_contacts_pads(self):
        rl = self.rl
        off = kit.rule("Cnt_e") + rl.cnt / 2
        for col, tier, lvl, side in self.spec.get("contacts", []):
            xg = self.x[col]
            vertical = side.endswith("v")
            side = side.rstrip("v")
            if lvl in ("<", ">"):
                y0, y1 = self.span(tier, self.dev[self.item(col, tier)]["w"])
                yc = snap(y0 - off if lvl == "<" else y1 + off)
            else:
                yc = self.y(lvl)
            xc = snap(xg + {"l": -rl.pad_offset, "c": 0.0, "r": rl.pad_offset}[side])
            self.poly_contact(xc, yc, vertical)
            self.pads.setdefault((col, tier), []).append((xc, yc))
        for xref, yref, side in self.spec.get("pads", []):
            self.poly_contact(self.xref(xref), self.y(yref), side.endswith("v"))

    def poly_contact(self, xc, yc, vertical):
        """poly pad, contact and its Metal1 with the end caps along x (along y when vertical)"""
        rl = self.rl
        self.d.square("GatPoly", xc, yc, rl.poly_pad)
        self.d.square("Cont", xc, yc, rl.cnt)
        a, b = (rl.cnt / 2, rl.cnt_m1_half) if vertical else (rl.cnt_m1_half, rl.cnt / 2)
        self.d.box("Metal1", xc - a, yc - b, xc + a, yc + b)

    def gate_groups(self):
        """[(x, [(col, tier), ...])]: every gate alone, except the groups the cell joins into one poly"""
        joined = {m: tuple(g) for g in self.spec.get("joins", []) for m in g}
        out, seen = [], set()
        for cname, ch in self.spec["chains"].items():
            for tier, row in ch["rows"].items():
                for i, item in enumerate(row):
                    key = (f"{cname}{i}", tier)
                    if not is_gate(item) or key in seen:
                        continue
                    group = joined.get(key, (key,))
                    xs = {self.x[c] for c, _ in group}
                    nets = {self.dev[self.item(c, t)]["g"] for c, t in group}
                    if len(nets) != 1:
                        raise SystemExit(f"{self.spec['name']}: joined gates {group} carry {sorted(nets)}")
                    if len(xs) != 1:
                        raise SystemExit(f"{self.spec['name']}: joined gates {group} do not share x")
                    seen.update(group)
                    out.append((xs.pop(), list(group)))
        return out

    def draw_gate_poly(self):
        """each gate's poly over its Activ with end caps, stretched to its contacts; a joined group is
        one poly from its lowest to its highest point"""
        rl = self.rl
        for x, group in self.gate_groups():
            lo, hi = [], []
            for col, tier in group:
                y0, y1 = self.span(tier, self.dev[self.item(col, tier)]["w"])
                lo.append(y0 - rl.endcap)
                hi.append(y1 + rl.endcap)
                for _, py in self.pads.get((col, tier), []):
                    lo.append(py - rl.poly_pad / 2)
                    hi.append(py + rl.poly_pad / 2)
            self.d.box("GatPoly", x - rl.l / 2, min(lo), x + rl.l / 2, max(hi))

    def path(self, layer, pts, w):
        for box in self.path_boxes(layer, pts, w):
            self.d.box(layer, *box)

    def path_boxes(self, layer, pts, w):
        """segments of width w; each end reaches half the layer's minimum width beyond its point"""
        xy = [self.point(p) for p in pts]
        e = (self.rl.l if layer == "GatPoly" else self.rl.m1_width) / 2
        out = []
        for (xa, ya), (xb, yb) in zip(xy, xy[1:]):
            ex, ey = (e, w / 2) if abs(ya - yb) < 1e-9 else (w / 2, e)
            out.append((min(xa, xb) - ex, min(ya, yb) - ey, max(xa, xb) + ex, max(ya, yb) + ey))
        return out

    def wire_boxes(self, net, end):
        """the Metal1 boxes of the cell's wire of `net` that ends on point `end` (for damaged copies)"""
        widths = self.wire_widths()
        hits = [(path, w) for n, path, *w in self.spec.get("wires", []) if n == net and path[-1] == end]
        if len(hits) != 1:
            raise SystemExit(f"{self.spec['name']}: expected one {net} wire ending on {end}, found {len(hits)}")
        path, w = hits[0]
        return self.path_boxes("Metal1", path, widths[w[0] if w else None])

    def wire_widths(self):
        return {None: self.rl.m1_width, "via": self.rl.via1 + 2 * kit.rule("V1_c"),
                "jog": 2 * self.rl.via_m1_half, "pad": self.rl.cnt + 2 * self.rl.m1_endcap}

    def upright(self, track, yref):
        """a Via1 inside a tier (on a diffusion column jog) or listed upright gets its Metal1 end caps along y"""
        if [track, yref] in [list(v) for v in self.spec.get("flat_vias", [])]:
            return False
        return yref.endswith(".m") or [track, yref] in [list(v) for v in self.spec.get("upright_vias", [])]

    def via(self, track, y, upright=False):
        """Via1 with its Metal1 pad (end caps along x, or along y when upright)"""
        rl = self.rl
        x = self.xref(f"t{track}")
        self.d.square("Via1", x, y, rl.via1)
        side = rl.via1 / 2 + kit.rule("V1_c")
        a, b = (side, rl.via_m1_half) if upright else (rl.via_m1_half, side)
        self.d.box("Metal1", x - a, y - b, x + a, y + b)

    def m2(self, track, r0, r1):
        """Metal2 on a track between two levels, a Via1 at each end"""
        rl = self.rl
        x = self.xref(f"t{track}")
        ext = rl.via1 / 2 + rl.m2_endcap_via1
        for r in (r0, r1):
            self.via(track, self.y(r), self.upright(track, r))
        ya, yb = sorted(self.y(r) for r in (r0, r1))
        self.d.box("Metal2", x - rl.m2_width / 2, ya - ext, x + rl.m2_width / 2, yb + ext)

    def m2_bare(self, track, r0, r1):
        """Metal2 on a track between two levels without Via1 (e.g. from a Via1 on to a bridge Via2): each end
        reaches as far as a Via1 or Via2 end cap would"""
        rl = self.rl
        x = self.xref(f"t{track}")
        ext = max(rl.via1 / 2 + rl.m2_endcap_via1, rl.via2 / 2 + rl.m2_endcap_via2)
        ya, yb = sorted(self.y(r) for r in (r0, r1))
        self.d.box("Metal2", x - rl.m2_width / 2, ya - ext, x + rl.m2_width / 2, yb + ext)

    def bridge(self, tracks, key="m3_track"):
        """Metal3 on the template bridge track `key` (bridges.m3_track, m3_track_2 or m3_track_3), a Via2 on
        each Metal2 track"""
        rl = self.rl
        track = value(f"bridges.{key}")
        if track == value("receiver.strap_track"):
            raise SystemExit(f"{self.spec['name']}: bridge on Metal3 track {track}, the receiver strap track")
        y = snap((track + 0.5) * kit.routing_pitch()["Metal3"])
        xs = [self.xref(f"t{t}") for t in tracks]
        for x in xs:
            self.d.square("Via2", x, y, rl.via2)
        ext = rl.via2 / 2 + rl.m3_endcap_via2
        self.d.box("Metal3", min(xs) - ext, y - rl.m3_width / 2, max(xs) + ext, y + rl.m3_width / 2)


def tier_cell(layout, spec):
    return TierCell(layout, spec).draw()


def report(spec):
    """column x and levels, for writing the cell data"""
    from grpadff.draw import new_layout
    tc = TierCell(new_layout(), spec)
    return tc.x, tc.levels
