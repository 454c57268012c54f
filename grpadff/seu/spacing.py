"""How far apart the two storage nodes of each latch collect charge: for every pair of storage nodes, the
minimum edge-to-edge distance between their drain diffusions (n to n, p to p, any), measured on the layout.

The layout's own connectivity is extracted here with klayout.db (flat), the way the kit's LVS deck derives its
MOS layers (rule_decks/general_derivations.lvs): n active = Activ not (pSD or nSD.block), p active = Activ and
pSD; a gate is active under GatPoly (thin oxide only); a drain diffusion is n active outside NWell, or p active
inside NWell, in an Activ polygon that carries a gate, minus the gate. Substrate and well ties are active
regions without a gate: they conduct (the deck's tap layers, butted ties included) but are never drains.
The extracted netlist is compared with the schematic CDL (grpadff.seu.xref, KLayout's netlist comparer), which
names each layout net by its schematic net. A kit cell comes from the kit GDS and the kit CDL: measurement only.

    python -m grpadff.seu.spacing [cells...]   the table (default: every grpadff flop and the kit cells of
                                               template seu.kit_cells)
"""
import math
import sys
from dataclasses import dataclass
from itertools import combinations

import klayout.db as db

from grpadff import kit
from grpadff.seu import nodes, sources, xref
from grpadff.seu.netlist import Circuit

# layers read from the layout (kit names); Via2/Metal3 are taken when present
DRAWN = {"activ": "Activ", "poly": "GatPoly", "cont": "Cont", "psd": "pSD", "nsd_block": "nSD.block",
         "nwell": "NWell", "thick": "ThickGateOx", "m1": "Metal1", "via1": "Via1", "m2": "Metal2",
         "via2": "Via2", "m3": "Metal3"}
LABELS = {"m1": ("Metal1.text", "Metal1.pin"), "m2": ("Metal2.text", "Metal2.pin"), "m3": ("Metal3.text", "Metal3.pin")}
STACK = ("cont", "m1", "via1", "m2", "via2", "m3")   # each conducts to the next
ABUTMENT = 1   # database units (the deck's 1 nm): a drain diffusion butted to a tie of the other type conducts
#                across their common edge, widened this much to each side
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


@dataclass
class Extraction:
    l2n: db.LayoutToNetlist
    top: str
    sd: dict           # 'n'/'p' -> the registered drain diffusion region (transistor source/drain, ties excluded)
    dbu: float

    def circuit(self) -> db.Circuit:
        return self.l2n.netlist().circuit_by_name(self.top)


def extract(gds, top: str) -> Extraction:
    """own connectivity extraction of one cell's layout (flat): MOS3 devices named as the schematic's models,
    nets named by the Metal1..3 labels; the netlist has a pin per named net, parallel fingers combined"""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise SystemExit(f"{top}: no cell {top} in {getattr(gds, 'name', gds)}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    l2n.threads = 1

    def drawn(name):
        return l2n.make_polygon_layer(ly.layer(*kit.layer(name)), name)

    src = {key: drawn(name) for key, name in DRAWN.items()}

    def register(name, region):
        l2n.register(region, name)
        return region

    nactiv = src["activ"] - (src["psd"] + src["nsd_block"])
    pactiv = src["activ"] & src["psd"]
    gate = {"n": register("ngate", (nactiv & src["poly"]) - src["thick"]),
            "p": register("pgate", (pactiv & src["poly"]) - src["thick"])}
    outside_well = nactiv - src["nwell"]
    inside_well = pactiv & src["nwell"]
    sd = {"n": register("nsd", outside_well.interacting(gate["n"]) - gate["n"]),
          "p": register("psd_fet", inside_well.interacting(gate["p"]) - gate["p"])}
    ties = {"n": register("ntap", (nactiv & src["nwell"]) - src["poly"]),      # well ties (n in NWell)
            "p": register("ptap", (pactiv - src["nwell"]) - src["poly"])}      # substrate ties
    # a gate-less active region of a transistor's type (neither drain nor tie) is left out: it conducts nowhere
    butted = {k: register(f"{k}_butted", (sd[k].edges() & ties["p" if k == "n" else "n"].edges())
                          .extended(0, 0, ABUTMENT, ABUTMENT, False))
              for k in ("n", "p")}

    for kind in ("n", "p"):
        ex = db.DeviceExtractorMOS3Transistor(MODELS[kind])
        l2n.extract_devices(ex, {"SD": sd[kind], "G": gate[kind], "P": src["poly"]})   # terminals on SD and G
        l2n.connect(gate[kind], src["poly"])
    for layer in (sd["n"], sd["p"], ties["n"], ties["p"], src["poly"]) + tuple(src[k] for k in STACK):
        l2n.connect(layer)            # shapes of one conducting layer connect where they touch
    for layer in (sd["n"], sd["p"], ties["n"], ties["p"], src["poly"]):
        l2n.connect(layer, src["cont"])
    for k in ("n", "p"):
        l2n.connect(sd[k], butted[k])
        l2n.connect(butted[k], ties["p" if k == "n" else "n"])
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(src[a], src[b])
    for key, names in LABELS.items():
        for name in names:
            l2n.connect(src[key], l2n.make_text_layer(ly.layer(*kit.layer(name)), name))
    l2n.extract_netlist()
    nl = l2n.netlist()
    nl.combine_devices()
    nl.make_top_level_pins()
    nl.purge()
    return Extraction(l2n, top, sd, ly.dbu)


def layout_nets(cell: str, ext: Extraction, cdl: Circuit) -> dict:
    """schematic net -> layout net (db.Net) by the comparer; refused, naming the cell, unless they match.
    The comparer pairs nets by topology, pins included (the layout's pins are its labelled nets); a pin is
    then held to its name too (a strict port check): a pin label moved or renamed is refused, naming the pin"""
    pairs = xref.compare(xref.to_klayout(cdl), ext.l2n.netlist(), f"{cell}: layout against its CDL")
    for pin in cdl.pins:
        if pin in pairs and pairs[pin] != pin:
            raise SystemExit(f"{cell}: pin {pin} of the CDL pairs with the layout net {pairs[pin]}: "
                             f"the labels do not name the pins")
    by_name = {n.expanded_name(): n for n in ext.circuit().each_net()}
    return {s: by_name[l] for s, l in pairs.items()}


def drains(ext: Extraction, net: db.Net) -> dict:
    """'n'/'p' -> the drain diffusion of that net (transistor source/drain pieces connected to it), db.Region"""
    return {k: ext.l2n.shapes_of_net(net, ext.sd[k], True) for k in ("n", "p")}


# --- distance, our own way: the closest pair of boundary segments, zero when the regions touch or overlap ---

def _orientation(o, a, b) -> int:
    v = (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])
    return (v > 0) - (v < 0)


def _on_segment(p, a, b) -> bool:
    """p, collinear with a and b, lies between them"""
    return min(a[0], b[0]) <= p[0] <= max(a[0], b[0]) and min(a[1], b[1]) <= p[1] <= max(a[1], b[1])


def _segments_meet(p1, p2, q1, q2) -> bool:
    o1, o2 = _orientation(p1, p2, q1), _orientation(p1, p2, q2)
    o3, o4 = _orientation(q1, q2, p1), _orientation(q1, q2, p2)
    if o1 != o2 and o3 != o4:
        return True            # they cross (or one ends on the other)
    return any(o == 0 and _on_segment(pt, a, b)
               for o, pt, a, b in ((o1, q1, p1, p2), (o2, q2, p1, p2), (o3, p1, q1, q2), (o4, p2, q1, q2)))


def _segment_distance(p1, p2, q1, q2) -> float:
    """Euclidean distance between segments p1p2 and q1q2 (integer points), 0 when they meet"""
    if _segments_meet(p1, p2, q1, q2):
        return 0.0
    return min(_point_segment(p1, q1, q2), _point_segment(p2, q1, q2),
               _point_segment(q1, p1, p2), _point_segment(q2, p1, p2))


def _point_segment(p, a, b) -> float:
    dx, dy = b[0] - a[0], b[1] - a[1]
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((p[0] - a[0]) * dx + (p[1] - a[1]) * dy) / length2))
    return math.hypot(p[0] - a[0] - t * dx, p[1] - a[1] - t * dy)


def _polygons(region: db.Region) -> list:
    """(edges as point pairs, a vertex, the polygon) of each merged polygon"""
    out = []
    for poly in region.merged().each():
        edges = [((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)) for e in poly.each_edge()]
        out.append((edges, (edges[0][0][0], edges[0][0][1]), poly))
    return out


def distance(a: db.Region, b: db.Region, dbu: float) -> float:
    """minimum edge-to-edge distance in um between two regions (database units dbu um), 0 when they touch or
    overlap; None when either is empty"""
    pa, pb = _polygons(a), _polygons(b)
    if not pa or not pb:
        return None
    best = math.inf
    for ea, va, polya in pa:
        for eb, vb, polyb in pb:
            if polyb.inside(db.Point(*va)) or polya.inside(db.Point(*vb)):
                return 0.0          # one inside the other, edges apart
            for p1, p2 in ea:
                for q1, q2 in eb:
                    best = min(best, _segment_distance(p1, p2, q1, q2))
                    if best == 0:
                        return 0.0
    return best * dbu


def klayout_distance(a: db.Region, b: db.Region, dbu: float) -> float:
    """the same, the other way: KLayout's separation check (Euclidian metrics, a limit beyond both regions),
    0 when the regions interact (touch or overlap)"""
    if a.is_empty() or b.is_empty():
        return None
    if not a.interacting(b).is_empty():
        return 0.0
    box = a.bbox() + b.bbox()
    limit = box.width() + box.height() + 1
    pairs = a.separation_check(b, limit, metrics=db.Region.Euclidian, shielded=False)
    return min(p.distance() for p in pairs.each()) * dbu


def _any(region: dict) -> db.Region:
    return region["n"] + region["p"]


def storage_drains(cell: str, gds=None) -> tuple:
    """(latches, {storage net: drains}, dbu) of a flop: the latches from its schematic (grpadff.seu.nodes),
    the drains from its layout named through the cross-reference with its CDL; gds = (file, top) replaces
    the cell's own layout. Refused, naming the cell and the net, when a storage net is missing from the
    cross-reference or has no drain diffusion"""
    found = nodes_latches(cell, sources.schematic(cell))
    path, top = gds or sources.gds_path(cell)
    ext = extract(path, top)
    nets = layout_nets(cell, ext, sources.schematic_cdl(cell))
    shapes = {}
    for latch in found:
        for node in latch.nodes:
            if node not in nets:
                raise SystemExit(f"{cell}: storage net {node} has no layout net in the cross-reference")
            shapes[node] = drains(ext, nets[node])
            if all(r.is_empty() for r in shapes[node].values()):
                raise SystemExit(f"{cell}: storage net {node} (layout net {nets[node].expanded_name()}) "
                                 f"has no drain diffusion in the layout")
    return found, shapes, ext.dbu


def measure(cell: str, gds=None, how=None) -> list:
    """one row per pair of storage nodes of each latch: {'cell', 'latch', 'a', 'b', 'nn', 'pp', 'np', 'pn', 'any'}
    in um: n drains of a to n drains of b, p to p, n of a to p of b, p of a to n of b, any to any (None where a
    node has no drain of that type); how: the distance function (distance, or klayout_distance for the
    cross-check). A node at 1 collects a strike's charge at its n drains, a node at 0 at its p drains: which
    distance counts for a pair depends on the levels it stores (grpadff.seu.pairs)"""
    how = how or distance
    found, shapes, dbu = storage_drains(cell, gds)
    rows = []
    for latch in found:
        for a, b in combinations(latch.nodes, 2):
            sa, sb = shapes[a], shapes[b]
            rows.append({"cell": cell, "latch": latch.label, "a": a, "b": b,
                         "nn": how(sa["n"], sb["n"], dbu), "pp": how(sa["p"], sb["p"], dbu),
                         "np": how(sa["n"], sb["p"], dbu), "pn": how(sa["p"], sb["n"], dbu),
                         "any": how(_any(sa), _any(sb), dbu)})
    return rows


def nodes_latches(cell: str, circuit: Circuit) -> list:
    return nodes.of_cell(cell, circuit)


def default_cells() -> list:
    from grpadff.library import generators
    from grpadff.logic import sequential
    from grpadff.template import value
    return [n for n in generators() if sequential(n)] + list(value("seu.kit_cells"))


KINDS = ("nn", "pp", "np", "pn", "any")   # the distances of a row (measure)


def table(rows: list) -> list:
    def um(v):
        return "-" if v is None else f"{v:.3f}"
    lines = [f"{'cell':20s} {'latch':7s} {'a':10s} {'b':10s} {'nn um':>7s} {'pp um':>7s} {'np um':>7s} {'pn um':>7s} "
             f"{'any um':>7s}"]
    for r in rows:
        lines.append(f"{r['cell']:20s} {r['latch']:7s} {r['a']:10s} {r['b']:10s} " +
                     " ".join(f"{um(r[k]):>7s}" for k in KINDS))
    return lines


def main(argv):
    rows = []
    for cell in argv or default_cells():
        print(f"[spacing] {cell}", file=sys.stderr, flush=True)
        rows += measure(cell)
    print("\n".join(table(rows)))


if __name__ == "__main__":
    main(sys.argv[1:])
