"""Pair strikes: two storage nodes of one latch struck at the same time, each with the same charge and
pulse, each toward its opposite rail, on the single-node bench (grpadff.seu.strike). The critical charge
of a pair is the charge per node by the same count-limited search; a pair that still holds at the last
bound cannot be upset together. The pairs that can are the ones a single charge-collection event must
not reach together: their drain spacing is what hardening widens (grpadff.seu.spacing)."""
from itertools import combinations

from grpadff.seu import search, strike
from grpadff.template import value


def upsets(runner, a, b, q) -> bool:
    """a, b: Points of one latch with the same stored value, offset and pulse"""
    bench = a.bench
    t = strike.edge_time() + a.offset
    text = strike.deck(bench, a.latch, a.stored, strikes=[(p.net, p.level, t, q, p.tau_fall) for p in (a, b)])
    (qr,) = strike.echoed(runner.run(text, f"pair_{a.node}_{b.node}_{a.stored}_{a.offset:+.4f}"), "R", 1)
    return (qr > bench.vdd / 2) != bool(a.stored)


def pair_points(points) -> list:
    """(a, b) for every pair of nodes of one latch and every stored value, at the reference pulse"""
    by = {}
    for p in points:
        by.setdefault((p.latch, p.stored), []).append(p)
    return [(a, b) for group in by.values() for a, b in combinations(sorted(group, key=lambda p: p.node), 2)]


def sweep(runner, a, b) -> list:
    """the pair's critical charge at each of seu.pair_offsets"""
    rows = []
    for off in value("seu.pair_offsets"):
        pa, pb = strike.at(a, offset=off), strike.at(b, offset=off)
        what = f"{pa.label()} with node {pb.node} at {pb.level}"
        try:
            f = search.critical_charge(lambda q: upsets(runner, pa, pb, q), what)
            rows.append({"offset": off, "charge": f.charge, "below": f.below, "bound": f.bound, "runs": f.runs})
        except search.NoUpset as e:
            rows.append({"offset": off, "charge": None, "below": e.bound, "bound": e.bound, "runs": None})
    return rows
