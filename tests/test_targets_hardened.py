"""The hardened-flop targets of grpadff.targets (issue 12) on a planted reports/seu.md: each gate passes just
inside its limit and fails just past it, and a failing row names exactly the one cell and target."""
import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"

from grpadff import targets  # noqa: E402
from grpadff.template import value  # noqa: E402

SPEC = value("targets.hardened")
H, T = next(iter(SPEC["twins"].items()))
AREA = {T: 50.0, H: 100.0}
for other_h, other_t in list(SPEC["twins"].items())[1:]:
    AREA[other_t], AREA[other_h] = 60.0, 120.0


def report(h_charge=2560, t_charge=18.0, spacing=3.0, twin_spacing=1.375, rings="1 | 1 | 0 | 0 | 0", pair_upsets=True,
           pn_extra=0.5):
    """a seu.md with one latch per cell, every twin meeting its targets unless changed"""
    corners = SPEC["corners"]
    def node_row(cell, node, q):
        qs = q if isinstance(q, dict) else {k: q for k in corners}
        return f"| {cell} | master (CLK=1) | {node} | `n` | 1 | " + " | ".join(f"{qs[k]} | +0 | {qs[k]}" for k in corners) + " |"
    cells = list(SPEC["twins"].items())
    lines = ["# Critical charge", "", "## Every storage node", "",
             "| cell | latch | node | extracted net | node at | " + " | ".join(f"{k} min fC | {k} strike ps | {k} settled fC"
                                                                             for k in corners) + " |",
             "|---|---|---|---|---|" + "---|---|---|" * len(corners)]
    for h, t in cells:
        lines += [node_row(t, "m1", t_charge), node_row(t, "m2", t_charge * 1.5)]
        hq = f"> {h_charge}" if h is H and h_charge == 2560 else (h_charge if h is H else "> 2560")
        if h is H and isinstance(h_charge, dict):
            hq = h_charge
        lines += [node_row(h, n, hq) for n in ("m1", "m2", "m3", "m4")]
    lines += ["", "## Pair strikes", "", "| cell | latch | pair | stored | levels | tt +0 ps | ss +0 ps |",
              "|---|---|---|---|---|---|---|"]
    for h, t in cells:
        q = "40.0" if (pair_upsets or h is not H) else "> 2560"
        lines += [f"| {h} | master (CLK=1) | m1 + m3 | 0 | 11 | {q} | {q} |",       # counts n-n
                  f"| {h} | master (CLK=1) | m2 + m1 | 1 | 10 | {q} | {q} |",       # counts n(m2)-p(m1): p-n of row m1/m2
                  f"| {h} | master (CLK=1) | m1 + m2 | 0 | 10 | > 2560 | > 2560 |"]   # never upsets: n-p not counted
    lines += ["", "## Drain spacing of the storage nodes", "",
              "| cell | latch | node a | node b | n-n um | p-p um | n-p um | p-n um | any um |", "|---|---|---|---|---|---|---|---|---|"]
    for h, t in cells:
        sp = spacing if h is H else 3.0
        w = twin_spacing
        lines += [f"| {t} | master | m1 | m2 | {w} | {w} | {w} | {w} | {w} |",
                  f"| {h} | master | m1 | m3 | {sp} | {sp - 1} | {sp - 1} | {sp - 1} | {sp - 1} |",
                  f"| {h} | master | m1 | m2 | 0.4 | 0.4 | 0.4 | {sp + pn_extra} | 0.4 |"]
    lines += ["", "## Guard rings", "", "| cell | p+ rings | n+ rings | n drains outside | p drains outside | other findings |",
              "|---|---|---|---|---|---|"]
    for h, t in cells:
        lines += [f"| {t} | 0 | 0 | 4 | 4 | 0 |", f"| {h} | {rings if h is H else '1 | 1 | 0 | 0 | 0'} |"]
    return "\n".join(lines) + "\n"


def failing(text, area=AREA):
    return [row.what for met, row in targets.hardened(SPEC, text, area.get) if not met]


def test_a_report_meeting_every_target_lists_nothing():
    assert failing(report()) == []


def test_critical_charge_at_the_twins_strongest_node_and_just_below():
    strongest = 18.0 * 1.5
    assert failing(report(h_charge=strongest)) == [f"{H} no single-node upset, {k}" for k in SPEC["corners"]]
    below = failing(report(h_charge=strongest - 0.1))
    assert below == [x for k in SPEC["corners"] for x in (f"{H} critical charge, master, {k}", f"{H} no single-node upset, {k}")]


def test_no_upset_gate_at_its_limit_and_just_below():
    lim = SPEC["no_upset_fc"]
    assert failing(report(h_charge=lim)) == []
    assert failing(report(h_charge=lim - 0.1)) == [f"{H} no single-node upset, {k}" for k in SPEC["corners"]]


def test_spacing_gate_at_its_limit_just_past_and_the_floor():
    lim = max(SPEC["spacing_factor"] * 1.375, SPEC["spacing_floor"])
    assert failing(report(spacing=lim)) == []
    assert failing(report(spacing=lim - 0.001)) == [f"{H} storage-node spacing"]
    small_twin = SPEC["spacing_floor"] / SPEC["spacing_factor"] / 2          # the floor rules then
    assert failing(report(spacing=SPEC["spacing_floor"], twin_spacing=small_twin)) == []
    assert failing(report(spacing=SPEC["spacing_floor"] - 0.001, twin_spacing=small_twin)) == [f"{H} storage-node spacing"]


def test_spacing_of_pairs_no_strike_upsets_does_not_count():
    """only the drains that collect for an upsetting pair count (m1 + m3 at 1: n-n; m2 at 1 + m1 at 0: n of m2 to
    p of m1); m1 + m2 with m1 at 1 never upsets, so its n-p of 0.4 um does not count; with no pair upsetting there
    is nothing to measure, which is not met either"""
    assert failing(report(pair_upsets=True)) == []
    assert failing(report(pair_upsets=False)) == [f"{H} storage-node spacing"]


def test_the_mixed_pair_distance_counts_just_past_its_limit():
    """the n(m2)-p(m1) distance of an upsetting mixed pair just below the limit fails alone"""
    lim = max(SPEC["spacing_factor"] * 1.375, SPEC["spacing_floor"])
    assert failing(report(spacing=lim, pn_extra=0.0)) == []
    assert failing(report(spacing=lim, pn_extra=-0.001)) == [f"{H} storage-node spacing"]


@pytest.mark.parametrize("rings", ["0 | 1 | 0 | 0 | 0", "1 | 0 | 0 | 0 | 0", "1 | 1 | 1 | 0 | 0", "1 | 1 | 0 | 1 | 0",
                                   "1 | 1 | 0 | 0 | 1"])
def test_each_ring_term_fails_alone(rings):
    assert failing(report(rings=rings)) == [f"{H} guard rings"]


def test_area_at_its_limit_and_just_past():
    lim = SPEC["area_factor"] * AREA[T]
    assert failing(report(), {**AREA, H: lim}) == []
    assert failing(report(), {**AREA, H: lim + 0.01}) == [f"{H} area"]
    assert failing(report(), {**AREA, H: None}) == [f"{H} area"]


def test_an_undrawn_cell_meets_nothing_but_is_listed_by_target():
    text = report().replace(f"| {H} |", f"| {H} (schematic, not drawn yet) |")
    got = failing(text)
    assert set(got) >= {f"{H} critical charge, master, {k}" for k in SPEC["corners"]}
    assert all(w.startswith(f"{H} ") for w in got)


@pytest.mark.parametrize("corner", SPEC["corners"])
def test_one_corner_alone_just_below_the_no_upset_limit_is_named_alone(corner):
    lim = SPEC["no_upset_fc"]
    charges = {k: (lim - 0.1 if k == corner else lim) for k in SPEC["corners"]}
    assert failing(report(h_charge=charges)) == [f"{H} no single-node upset, {corner}"]
