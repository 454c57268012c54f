"""grpadff.seu.rings: the tie rings of a layout found and proven closed, and every storage drain of a flop
inside a closed ring of the opposite tie. Planted: grpadff_dfrbp_1 with a p+ substrate-tie ring and an n+
well-tie ring drawn around it (kit layers, sizes from kit rules), each contacted and strapped to its rail;
then one fault at a time (a ring cut by one grid step, a ring without its contact or its strap, a drain
moved out) gives exactly its findings. The plain grpadff_dfrbp_1 has no ring: every storage drain is named."""
import klayout.db as db
import pytest

from grpadff import kit
from grpadff.seu import rings, sources, spacing

CELL = "grpadff_dfrbp_1"
STORAGE = ("m1", "m2", "s1", "sq")


def grid() -> float:
    return kit.manufacturing_grid()


def _snap(v: float) -> float:
    return round(v / grid()) * grid()


def _ring_geometry(cell_box: db.DBox) -> dict:
    """the boxes of both rings around the cell's extent (every layer, its NWell included), um: the p+ ring
    inside the n+ ring, each as wide as a contact with its Activ enclosure"""
    r = kit.rule
    w = r("Cnt_a") + 2 * r("Cnt_c")
    p_in = cell_box.enlarged(r("NW_f"), r("NW_f"))                 # NWell space to a substrate tie
    p_out = p_in.enlarged(w, w)
    n_in = p_out.enlarged(r("NW_f") + r("NW_e"), r("NW_f") + r("NW_e"))   # its NWell clear of the p+ ring
    n_out = n_in.enlarged(w, w)
    return {"w": w, "p": (p_in, p_out), "n": (n_in, n_out)}


def _annulus(inner: db.DBox, outer: db.DBox, gap: bool) -> list:
    """four boxes; gap: the left arm cut across by one grid step at mid height"""
    boxes = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             db.DBox(outer.left, inner.top, outer.right, outer.top),
             db.DBox(inner.right, inner.bottom, outer.right, inner.top)]
    if gap:
        mid = _snap(inner.center().y)
        boxes += [db.DBox(outer.left, inner.bottom, inner.left, mid),
                  db.DBox(outer.left, mid + grid(), inner.left, inner.top)]
    else:
        boxes.append(db.DBox(outer.left, inner.bottom, inner.left, inner.top))
    return boxes


def ringed(tmp_path, name: str, gap: str = None, no_contact: str = None, no_strap: str = None):
    """(GDS, top, ring geometry, dbu) of the cell with both rings; gap / no_contact / no_strap: the ring kind ('p' or 'n') cut by
    one grid step / left without its Cont / left without the Metal1 strap to its rail"""
    path, top = sources.gds_path(CELL)
    ly = db.Layout()
    ly.read(str(path))
    cell = ly.cell(top)
    labels = {s.text_string: s.dtext.trans.disp for s in cell.shapes(ly.layer(*kit.layer("Metal1.text"))).each()
              if s.is_text()}
    g = _ring_geometry(cell.dbbox())
    r = kit.rule

    def put(layer, box):
        cell.shapes(ly.layer(*kit.layer(layer))).insert(box)

    for kind in ("p", "n"):
        inner, outer = g[kind]
        for box in _annulus(inner, outer, gap == kind):
            put("Activ", box)
        if kind == "p":
            for box in _annulus(inner.enlarged(-r("pSD_c1"), -r("pSD_c1")), outer.enlarged(r("pSD_c1"), r("pSD_c1")), False):
                put("pSD", box)
        else:
            for box in _annulus(inner.enlarged(-r("NW_e"), -r("NW_e")), outer.enlarged(r("NW_e"), r("NW_e")), False):
                put("NWell", box)
        # a contact on the arm beside the rail (p+: below VSS, n+: above VDD), strapped to the rail label
        rail = labels[rings.SUPPLY[kind]]
        y = (outer.bottom + inner.bottom) / 2 if kind == "p" else (outer.top + inner.top) / 2
        half = r("Cnt_a") / 2
        if no_contact != kind:
            put("Cont", db.DBox(rail.x - half, y - half, rail.x + half, y + half))
        pad = half + r("M1_c1")
        put("Metal1", db.DBox(rail.x - pad, y - pad, rail.x + pad, y + pad))
        if no_strap != kind:
            put("Metal1", db.DBox(rail.x - pad, min(y, rail.y), rail.x + pad, max(y, rail.y)))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out, top, g, ly.dbu


def items(findings: list) -> list:
    """the failing item each finding names ('cell: item: problem')"""
    assert all(f.startswith(f"{CELL}: ") for f in findings), findings
    return sorted(f.split(": ")[1] for f in findings)


def drains(kind: str) -> list:
    return sorted(f"{node} {kind} drain" for node in STORAGE)


def test_closed_rings_around_every_drain_give_no_finding(tmp_path, gds):
    path, top, g, dbu = ringed(tmp_path, "closed")
    found = rings.rings(path, top)
    print("\n".join(rings.summary(CELL, rings.survey(spacing.extract(path, top)))))
    assert sorted(r.kind for r in found) == ["n", "p"]
    for r in found:
        inner, _ = g[r.kind]
        assert r.width == pytest.approx(g["w"], abs=dbu)
        assert [h.bbox() for h in r.holes] == [inner.to_itype(dbu)]
        assert r.contacts == 1 and r.net == rings.SUPPLY[r.kind] and r.tied
    findings = rings.check(CELL, (path, top))
    print("\n".join(findings))
    assert findings == []


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_cut_by_one_grid_step_names_every_drain_it_guarded(tmp_path, kind, gds):
    path, top, g, dbu = ringed(tmp_path, f"gap_{kind}", gap=kind)
    assert sorted(r.kind for r in rings.rings(path, top)) == sorted({"p", "n"} - {kind})
    findings = rings.check(CELL, (path, top))
    print("\n".join(findings))
    guarded = "n" if kind == "p" else "p"
    assert items(findings) == drains(guarded)
    _, outer = g[kind]
    for f in findings:     # the hint locates the gap: one grid step wide, on the left arm
        assert f"gap {grid():.3f} um at ({outer.left:.3f}, " in f, f


def test_drain_moved_out_of_a_closed_ring_is_named_alone(tmp_path, gds):
    path, top, g, dbu = ringed(tmp_path, "moved")
    _, shapes, _ = spacing.storage_drains(CELL, (path, top))
    found = rings.survey(spacing.extract(path, top))
    assert rings.judge(CELL, shapes, found) == []
    _, outer = g["n"]
    shapes["sq"]["n"] = shapes["sq"]["n"].moved(-round(outer.width() / dbu), 0)   # left, past both rings
    findings = rings.judge(CELL, shapes, found)
    print("\n".join(findings))
    assert items(findings) == ["sq n drain"]


@pytest.mark.parametrize("fault", ["no_contact", "no_strap"])
def test_ring_without_contact_or_supply_is_named(tmp_path, fault, gds):
    path, top, g, dbu = ringed(tmp_path, fault, **{fault: "p"})
    findings = rings.check(CELL, (path, top))
    print("\n".join(findings))
    _, outer = g["p"]
    ring = f"p+ ring {rings.where(outer.to_itype(dbu), dbu)}"
    assert items(findings) == [ring]
    problem = "no contact" if fault == "no_contact" else "tied to a net without a label, not VSS"
    assert findings[0].startswith(f"{CELL}: {ring}: {problem}"), findings[0]
    assert "around m1 n, m2 n, s1 n, sq n" in findings[0]


def test_plain_flop_has_no_ring_and_every_drain_is_named(gds):
    findings = rings.check(CELL)
    print("\n".join(findings))
    assert rings.rings(*sources.gds_path(CELL)) == []
    assert items(findings) == sorted(drains("n") + drains("p"))


def test_command_prints_summary_and_findings_and_fails(capsys, gds):
    assert rings.main([CELL]) == 1
    out, err = capsys.readouterr()
    assert f"[rings] {CELL}" in err
    assert f"{CELL}: 0 p+ substrate-tie ring(s)" in out
    assert sum(line.startswith(f"{CELL}: ") and " drain: " in line for line in out.splitlines()) == 2 * len(STORAGE)
