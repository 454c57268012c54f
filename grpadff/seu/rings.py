"""Tie rings around the storage latches of a flop: every storage-latch NMOS drain inside a closed p+
substrate-tie ring, every storage-latch PMOS drain inside a closed n+ well-tie ring, found on the layout
and proven closed.

The ties are those of grpadff.seu.spacing's extraction, derived as the kit LVS deck does
(rule_decks/general_derivations.lvs): n active = Activ not (pSD or nSD.block), p active = Activ and pSD;
a p+ substrate tie (the deck's ptap) is p active outside NWell (the deck's pwell) not under GatPoly; an n+
well tie (the deck's ntap) is n active inside NWell not under GatPoly. (The deck also takes the ptap1/ntap1
marker devices and diode recognition out; a flop has neither.)

A ring is a merged tie polygon with at least one hole, and the hole is the proof that it is closed: a ring
cut by a gap of any width, down to one grid step, or by a gate crossing it, is one polygon without a hole
(the deck's own ptap_holes / ntap_holes are found the same way). Its width is the smallest width of the
annulus (KLayout's width check, Euclidian). It is contacted when a Cont overlaps it; it is tied when the net
the extraction gives it carries the supply's label: VSS for a p+ ring, VDD for an n+ ring.

A storage node's n drain diffusion (grpadff.seu.spacing.storage_drains) must lie, every piece of it, inside a
hole of a closed p+ ring, its p drain inside a hole of a closed n+ ring. Findings, one line each, naming the
cell and the failing item (a storage node's n or p drain, or a ring): a drain piece outside every closed ring
of its tie (with, as a hint, the gaps of an open tie that would enclose it if gaps up to NEAR_GAP were
filled); a ring without a contact; a contacted ring whose net is not its supply.

    python -m grpadff.seu.rings [cells...]   ring summary and findings per cell (default: every grpadff flop
                                             and the kit cells of template seu.kit_cells); exit 1 on findings
"""
import sys
from dataclasses import dataclass

import klayout.db as db

from grpadff import kit
from grpadff.seu import sources, spacing

TIE = {"p": "p+ substrate-tie", "n": "n+ well-tie"}      # ring kind -> name
SUPPLY = {"p": "VSS", "n": "VDD"}
RING_FOR = {"n": "p", "p": "n"}                           # drain kind -> the ring kind that must enclose it
LAYER = {"p": "ptap", "n": "ntap"}                        # spacing.extract's registered tie layers
NEAR_GAP = ("Act_b", 2)   # an open tie is reported as nearly enclosing a drain when filling gaps up to twice
#                           the minimum Activ space (a DRC-clean gap is at least Act_b) closes it around it


@dataclass
class Ring:
    kind: str              # 'p' (p+ substrate tie) or 'n' (n+ well tie)
    polygon: db.Polygon    # the merged tie polygon, database units
    holes: list            # db.Polygon of each hole
    width: float           # um, the smallest width of the annulus
    contacts: int          # Cont shapes overlapping it
    net: str               # the name of its extracted net, None when unnamed or not found
    dbu: float

    @property
    def name(self) -> str:
        return f"{self.kind}+ ring {where(self.polygon.bbox(), self.dbu)}"

    @property
    def tied(self) -> bool:
        return self.net == SUPPLY[self.kind]

    def hole_region(self) -> db.Region:
        return db.Region(self.holes)


@dataclass
class Survey:
    rings: list            # Ring, both kinds
    near: dict             # kind -> [(hole region, [gap boxes])] of the ties closed by filling gaps up to NEAR_GAP
    dbu: float

    def of(self, kind: str) -> list:
        return [r for r in self.rings if r.kind == kind]


def where(box: db.Box, dbu: float) -> str:
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def _inner_point(poly: db.Polygon) -> db.Point:
    """a point inside the polygon: the vertex mean of one trapezoid of it (a convex piece)"""
    piece = next(iter(poly.decompose_trapezoids()))
    pts = list(piece.each_point())
    return db.Point(round(sum(p.x for p in pts) / len(pts)), round(sum(p.y for p in pts) / len(pts)))


def min_width(poly: db.Polygon) -> int:
    """the smallest width of a polygon in database units (KLayout's width check, Euclidian, a limit beyond it)"""
    box = poly.bbox()
    pairs = db.Region(poly).width_check(box.width() + box.height() + 1, False, db.Region.Euclidian)
    return min(p.distance() for p in pairs.each())


def _net_name(ext: spacing.Extraction, layer: db.Region, point: db.Point):
    net = ext.l2n.probe_net(layer, point)
    name = net.name if net is not None else ""
    return name or None


def near_gaps(ties: db.Region, dbu: float, rings_found: list) -> list:
    """[(hole region, [gap boxes])]: the holes that appear when gaps up to NEAR_GAP in `ties` are filled
    (a morphological closing), less the holes of the rings already closed, with the filled gaps that border
    each (the sizing keeps right-angled corners: only the gaps and notches are filled)"""
    rule, times = NEAR_GAP
    half = round(times * kit.rule(rule) / dbu / 2)
    closed = ties.sized(half).sized(-half).merged()
    filled = closed - ties
    already = db.Region()
    for r in rings_found:
        already += r.hole_region()
    out = []
    for poly in closed.each():
        for i in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(i))))
            if not (hole - already).is_empty():
                out.append((hole, [g.bbox() for g in filled.interacting(hole).each()]))
    return out


def _flat(region: db.Region) -> db.Region:
    """a flat copy of an extraction layer (a deep region's merged polygons lose their holes once it has
    been used in a boolean operation)"""
    out = db.Region()
    out.insert(region)
    return out


def survey(ext: spacing.Extraction) -> Survey:
    """the tie rings of an extracted layout and the near-closed ties"""
    cont = _flat(ext.l2n.layer_by_name("Cont"))
    found, near = [], {}
    for kind in ("p", "n"):
        layer = ext.l2n.layer_by_name(LAYER[kind])
        ties = _flat(layer).merged()
        these = []
        for poly in ties.each():
            if poly.holes() == 0:
                continue
            these.append(Ring(kind, db.Polygon(poly), [db.Polygon(list(poly.each_point_hole(i))) for i in range(poly.holes())],
                              min_width(db.Polygon(poly)) * ext.dbu, cont.overlapping(db.Region(poly)).count(),
                              _net_name(ext, layer, _inner_point(db.Polygon(poly))), ext.dbu))
        found += these
        near[kind] = near_gaps(ties, ext.dbu, these)
    return Survey(found, near, ext.dbu)


def rings(gds, top: str) -> list:
    """the tie rings (Ring) of a layout: each merged tie polygon with a hole"""
    return survey(spacing.extract(gds, top)).rings


def _pieces(region: db.Region) -> list:
    return list(region.merged().each())


def judge(cell: str, shapes: dict, found: Survey) -> list:
    """the findings for storage drains `shapes` ({node: {'n': Region, 'p': Region}}) against the rings found;
    each 'cell: item: problem', the item being '<node> <n|p> drain' or '<kind>+ ring (box)'"""
    dbu = found.dbu
    out = []
    for node in sorted(shapes):
        for kind in ("n", "p"):
            drain = shapes[node][kind]
            if drain.is_empty():
                continue
            ring_kind = RING_FOR[kind]
            holes = db.Region()
            for r in found.of(ring_kind):
                holes += r.hole_region()
            outside = drain.merged().not_inside(holes)
            if outside.is_empty():
                continue
            hint = []
            for hole, gaps in found.near[ring_kind]:
                if not outside.inside(hole).is_empty():
                    hint += [f"{min(g.width(), g.height()) * dbu:.3f} um at {where(g, dbu)}" for g in gaps]
            note = f" (an open {TIE[ring_kind]} polygon nearly encloses it: gap {', '.join(hint)})" if hint else ""
            out.append(f"{cell}: {node} {kind} drain: at {where(outside.bbox(), dbu)} um, outside every closed "
                       f"{TIE[ring_kind]} ring{note}")
    for r in found.rings:
        inside = [f"{node} {kind}" for node in sorted(shapes) for kind in ("n", "p")
                  if RING_FOR[kind] == r.kind and not shapes[node][kind].is_empty()
                  and not shapes[node][kind].inside(r.hole_region()).is_empty()]
        around = f"around {', '.join(inside)}" if inside else "around no storage drain"
        if r.contacts == 0:
            out.append(f"{cell}: {r.name}: no contact (Cont) on the {TIE[r.kind]} ring ({around})")
        elif not r.tied:
            net = f"net {r.net}" if r.net else "a net without a label"
            out.append(f"{cell}: {r.name}: tied to {net}, not {SUPPLY[r.kind]} ({around})")
    return out


def measure(cell: str, gds=None) -> tuple:
    """(survey, findings) of one cell; gds = (file, top) replaces the cell's own layout"""
    path, top = gds or sources.gds_path(cell)
    _, shapes, _ = spacing.storage_drains(cell, (path, top))
    found = survey(spacing.extract(path, top))
    return found, judge(cell, shapes, found)


def check(cell: str, gds=None) -> list:
    """the findings of one flop (strings, 'cell: item: problem'); empty when every storage node's n drain lies
    inside a hole of a closed p+ ring and its p drain inside a hole of a closed n+ ring, each ring contacted
    and tied to its supply"""
    return measure(cell, gds)[1]


def summary(cell: str, found: Survey) -> list:
    lines = []
    for kind in ("p", "n"):
        these = found.of(kind)
        widths = f", min width {min(r.width for r in these):.3f} um" if these else ""
        lines.append(f"{cell}: {len(these)} {TIE[kind]} ring(s){widths}")
        for r in these:
            holes = ", ".join(where(h.bbox(), found.dbu) for h in r.holes)
            lines.append(f"  {r.name}: width {r.width:.3f} um, {len(r.holes)} hole(s) {holes}, "
                         f"{r.contacts} contact(s), net {r.net or '-'}")
    return lines


def main(argv) -> int:
    bad = 0
    for cell in argv or spacing.default_cells():
        print(f"[rings] {cell}", file=sys.stderr, flush=True)
        found, findings = measure(cell)
        print("\n".join(summary(cell, found) + (findings or [f"{cell}: no finding"])))
        bad += bool(findings)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
