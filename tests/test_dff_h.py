"""grpadff_dfrbp_1_h drawn: damaged copies of its layout, each caught by its check (issue 12, must show 5).
  - a tie ring opened by one grid step: the ring check names every storage drain that ring guarded;
  - two storage nodes moved closer than the spacing target: the spacing target names the cell's least distance;
  - one redundant node's feedback cut (MP33's gate, s3 pulled up from s2, parted from its contact): kit LVS fails
    (the critical-charge bench on that cut is tests/test_seu.py::test_a_dice_node_with_its_feedback_cut_...).
The intact cell passes all three (its LVS is make lvs / tests/test_lvs.py)."""
import klayout.db as db
import pytest

from grpadff import kit, lvs, targets
from grpadff.library import _load
from grpadff.seu import report, rings, sources, spacing
from grpadff.template import REPO, site, value
from grpadff.tiers import report as tier_report

CELL = "grpadff_dfrbp_1_h"
TWIN = "grpadff_dfrbp_1"


def _layout():
    path, top = sources.gds_path(CELL)
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.cell(top), top


def _positions():
    data = _load("dff_h/compact_h.py")
    x, levels = tier_report(data.CELLS[0])
    return data, x, levels


def _opened(tmp_path, kind):
    """the cell with its p+ (kind 'p') or n+ ('n') ring's middle strip cut across by one grid step at mid-length"""
    ly, cell, top = _layout()
    data, x, levels = _positions()
    g = kit.manufacturing_grid()
    li = ly.layer(*kit.layer("Activ"))
    half = value("taps.tie_half_height")      # the rail strips reach this far from the rails: the middle ones do not
    strips = [s.dbox for s in cell.shapes(li).each()
              if s.dbox.width() > 0.5 * data.RING and s.dbox.bottom > half and s.dbox.top < site()["height"] - half]
    strip = next(b for b in strips if (b.center().y < levels["mid"]) == (kind == "p"))
    xc = round(strip.center().x / g) * g
    cut = db.Region(db.DBox(xc, strip.bottom - g, xc + g, strip.top + g).to_itype(ly.dbu))
    kept = db.Region(cell.shapes(li)) - cut
    cell.shapes(li).clear()
    cell.shapes(li).insert(kept)
    out = tmp_path / f"{CELL}_open_{kind}.gds"
    ly.write(str(out))
    return out, top, xc


def test_intact_rings_give_no_finding(gds):
    assert rings.check(CELL) == []


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_opened_by_one_grid_step_names_every_drain_it_guarded(tmp_path, kind, gds):
    path, top, xc = _opened(tmp_path, kind)
    findings = rings.check(CELL, (path, top))
    print("\n".join(findings))
    guarded = "n" if kind == "p" else "p"
    _, shapes, _ = spacing.storage_drains(CELL)
    expect = sorted(f"{node} {guarded} drain" for node in shapes if not shapes[node][guarded].is_empty())
    assert expect and sorted(f.split(": ")[1] for f in findings) == expect
    assert all(f.startswith(f"{CELL}: ") for f in findings)


def _spacing_verdict(monkeypatch, moved=None):
    """the issue-12 spacing row of CELL from reports/seu.md with its drain-spacing table measured afresh (moved:
    (node a, node b, kind) whose drains of that kind are put one Act.b from each other before measuring)"""
    real = spacing.storage_drains

    def storage_drains(cell, gds=None):
        found, shapes, dbu = real(cell, gds)
        if cell == CELL and moved:
            a, b, k = moved
            ra, rb = shapes[a][k], shapes[b][k]
            gap = round(kit.rule("Act_b") / dbu)
            dx = rb.bbox().left - gap - ra.bbox().right
            shapes[a] = dict(shapes[a], **{k: ra.moved(dx, rb.bbox().bottom - ra.bbox().bottom)})
        return found, shapes, dbu
    monkeypatch.setattr(spacing, "storage_drains", storage_drains)
    text = (REPO / "reports" / "seu.md").read_text()
    sec = targets.sections(text)
    head = "Drain spacing of the storage nodes"
    fresh = "\n".join(report.spacing_lines([TWIN, CELL]))
    old = "\n".join([f"## {head}"] + sec[head])
    text = text.replace(old, fresh.strip("\n"))
    spec = value("targets.hardened")
    rows = [r for met, r in targets.hardened(spec, text) if r.what == f"{CELL} storage-node spacing"]
    assert len(rows) == 1
    met = next(m for m, r in targets.hardened(spec, text) if r.what == f"{CELL} storage-node spacing")
    return met, rows[0]


def test_drawn_spacing_meets_the_target(monkeypatch, gds):
    met, row = _spacing_verdict(monkeypatch)
    print(row)
    assert met, row


def test_two_nodes_moved_closer_than_the_target_fail_it(monkeypatch, gds):
    met, row = _spacing_verdict(monkeypatch, moved=("m1", "m3", "n"))
    print(row)
    assert not met and row.measured == f"{kit.rule('Act_b'):g} um"


def test_feedback_cut_in_the_layout_fails_lvs(tmp_path, gds):
    """MP33's gate poly (slave DICE: s3 pulled up from s2, the feedback cut of tests/test_seu.py) cut between its
    contact below the outer PMOS tier and the tier: MP33's gate floats and LVS no longer matches"""
    ly, cell, top = _layout()
    data, x, levels = _positions()
    xg = x[data.col(data.OP_DICE[3], "OP")]
    g = kit.manufacturing_grid()
    li = ly.layer(*kit.layer("GatPoly"))
    pad = (kit.rule("Cnt_a") + 2 * kit.rule("Cnt_d")) / 2
    y0, y1 = levels["un1"] + pad + 2 * g, levels["OP.b"] - kit.rule("Gat_c") - 2 * g
    w = value("devices.l")                    # a cut a gate length either side of MP33's gate centre
    cut = db.Region(db.DBox(xg - w, y0, xg + w, y1).to_itype(ly.dbu))
    poly = db.Region(cell.shapes(li))
    assert not (poly & cut).is_empty(), "no MP33 gate poly between its contact and the tier"
    cell.shapes(li).clear()
    cell.shapes(li).insert(poly - cut)
    damaged = tmp_path / f"{CELL}.gds"
    ly.write(str(damaged))
    ok, why = lvs.run_one(CELL, (tmp_path / "lvs").resolve(), gds_cell=str(damaged))
    print(why)
    assert not ok and "P33" in why


def test_pin_slip_just_inside_and_just_past():
    """a pin may sit PIN_SLIP off its column (the router's Via2 landing keeps M2.b from the next drain's Metal2): a
    column that far from a track has a pin track, one grid step farther on either side has none"""
    data = _load("dff_h/compact_h.py")
    g, t = kit.manufacturing_grid(), data.track_x(40)
    for side in (1, -1):
        assert data.pin_track(t + side * data.PIN_SLIP) == 40
        assert data.pin_track(t + side * (data.PIN_SLIP + g)) is None
    landing_gap = 2 * data.RL.pitch - data.PIN_SLIP - kit.rule("M2_a") / 2 - kit.via_landing("Via2", "Metal2") / 2
    assert abs(landing_gap - kit.rule("M2_b")) < 1e-9


@pytest.mark.parametrize("kind", ["n", "p"])
def test_periphery_keep_out_just_inside_and_just_past(kind):
    """a device right of the rings keeps devices.activ_edge_inset from the rings' edge and from the cell's right edge:
    at the limit it passes, one grid step past on either side it is refused, naming the cell and the periphery"""
    from grpadff.draw import new_layout
    from grpadff.tiers import TierCell
    data = _load("dff_h/compact_h.py")
    tc = TierCell(new_layout(), data.CELLS[0])
    g, inset, wr, w = kit.manufacturing_grid(), value("devices.activ_edge_inset"), data.RING, tc.width
    tc.check_keep(kind, wr + inset, w - inset)
    for x0, x1 in ((wr + inset - g, w - inset), (wr + inset, w - inset + g)):
        with pytest.raises(SystemExit, match=f"{CELL}: {kind}MOS Activ .* crosses the periphery keep-out"):
            tc.check_keep(kind, x0, x1)
