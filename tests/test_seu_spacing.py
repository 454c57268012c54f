"""grpadff.seu.spacing: the drain-to-drain distance of storage node pairs, on a planted layout of known
geometry, on grpadff_dfrbp_1 and on the kit's sg13g2_dfrbp_1; a damaged layout refused by the cross-reference."""
import klayout.db as db
import pytest

from grpadff import kit
from grpadff.seu import nodes, sources, spacing
from grpadff.seu.netlist import read

PLANTED = "planted_pair"
KINDS = spacing.KINDS


def grid() -> float:
    return kit.manufacturing_grid()


def dbu() -> float:
    """KLayout's default database unit, the one of every GDS here (build/gds, the kit GDS, the planted one):
    KLayout's separation check reports whole database units"""
    return db.Layout().dbu


# --- a planted layout: two inverter-like nodes a and b, each with an n drain and a p drain; the n drains
# face each other across n_gap, the p drains across p_gap (Activ edge to Activ edge) ---

def _geometry():
    r = kit.rule
    sd = r("Cnt_f") + r("Cnt_a") + r("Cnt_c")      # source/drain length: contact to gate, contact, Activ enclosure
    return {"sd": sd, "w": r("Cnt_a") + 2 * r("Cnt_c"), "l": r("Gat_a"), "cont": r("Cnt_a"),
            "enc": r("Cnt_c"), "m1": r("M1_c1"), "cap": r("Gat_c"), "pad_gap": r("Cnt_e"), "pad_enc": r("Cnt_d")}


def _box(cell, ly, layer, x1, y1, x2, y2):
    cell.shapes(ly.layer(*kit.layer(layer))).insert(db.DBox(x1, y1, x2, y2))


def _label(cell, ly, text, x, y):
    cell.shapes(ly.layer(*kit.layer("Metal1.text"))).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def _contact(cell, ly, x, y, g, net=None):
    """a Cont centred at (x, y) under a Metal1 pad, labelled with net"""
    h = g["cont"] / 2
    _box(cell, ly, "Cont", x - h, y - h, x + h, y + h)
    e = h + g["m1"]
    _box(cell, ly, "Metal1", x - e, y - e, x + e, y + e)
    if net:
        _label(cell, ly, net, x, y)


def _transistor(cell, ly, x0, y0, g, source, gate, drain, drain_right, pad_below):
    """one transistor: Activ from x0, gate in the middle, source/drain contacts, a gate contact pad below or
    above; returns the x of the drain contact"""
    x_gate = x0 + g["sd"]
    x1 = x_gate + g["l"] + g["sd"]
    _box(cell, ly, "Activ", x0, y0, x1, y0 + g["w"])
    pad = g["cont"] + 2 * g["pad_enc"]
    if pad_below:
        py1 = y0 - g["pad_gap"] - g["cont"] - g["pad_enc"]
        _box(cell, ly, "GatPoly", x_gate, py1, x_gate + g["l"], y0 + g["w"] + g["cap"])
    else:
        py1 = y0 + g["w"] + g["pad_gap"] - g["pad_enc"]
        _box(cell, ly, "GatPoly", x_gate, y0 - g["cap"], x_gate + g["l"], py1 + pad)
    xc = x_gate + g["l"] / 2
    _box(cell, ly, "GatPoly", xc - pad / 2, py1, xc + pad / 2, py1 + pad)
    _contact(cell, ly, xc, py1 + pad / 2, g, gate)
    ym = y0 + g["w"] / 2
    x_left = x0 + g["enc"] + g["cont"] / 2
    x_right = x1 - g["enc"] - g["cont"] / 2
    x_drain, x_source = (x_right, x_left) if drain_right else (x_left, x_right)
    _contact(cell, ly, x_source, ym, g, source)
    _contact(cell, ly, x_drain, ym, g, drain if pad_below else None)    # the nodes are labelled on the n row
    return x_drain, x1


def planted(path, n_gap: float, p_gap: float, split: bool = False, rename: str = None):
    """GDS of the planted cell; split: the wire joining a's n and p drains is left out"""
    g = _geometry()
    ly = db.Layout()
    cell = ly.create_cell(PLANTED)
    r = kit.rule
    n_y = 0.0
    xa, a_end = _transistor(cell, ly, 0.0, n_y, g, "sa", "ga", rename or "a", True, True)
    xb, _ = _transistor(cell, ly, a_end + n_gap, n_y, g, "sb", "gb", "b", False, True)
    # p row above, well clear of the n row: NWell space to n Activ and its enclosure of p Activ
    p_y = n_y + g["w"] + r("NW_e") + r("NW_c") + r("pSD_c")
    xpa, pa_end = _transistor(cell, ly, 0.0, p_y, g, "psa", "pga", None, True, False)
    xpb, pb_end = _transistor(cell, ly, pa_end + p_gap, p_y, g, "psb", "pgb", None, False, False)
    top = p_y + g["w"] + g["pad_gap"] + g["cont"] + g["pad_enc"]
    _box(cell, ly, "pSD", -r("pSD_c"), p_y - r("pSD_c"), pb_end + r("pSD_c"), top + r("pSD_c"))
    _box(cell, ly, "NWell", -r("NW_c") - r("pSD_c"), p_y - r("NW_c"), pb_end + r("NW_c") + r("pSD_c"), top + r("NW_c"))
    half = g["cont"] / 2 + g["m1"]
    ym_n, ym_p = n_y + g["w"] / 2, p_y + g["w"] / 2
    for x_n, x_p, net in ((xa, xpa, "a"), (xb, xpb, "b")):     # each node's n drain wired to its p drain
        if split and net == "a":
            continue
        _box(cell, ly, "Metal1", x_n - half, ym_n, x_n + half, ym_p)
        _box(cell, ly, "Metal1", min(x_n, x_p) - half, ym_p - half, max(x_n, x_p) + half, ym_p + half)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def planted_cdl():
    g = _geometry()
    w, l = f"{g['w']:.3f}u", f"{g['l']:.3f}u"
    return read("\n".join([
        f".subckt {PLANTED} a b ga gb sa sb pga pgb psa psb",
        f"MNA a ga sa VSS sg13_lv_nmos w={w} l={l}",
        f"MNB b gb sb VSS sg13_lv_nmos w={w} l={l}",
        f"MPA a pga psa VDD sg13_lv_pmos w={w} l={l}",
        f"MPB b pgb psb VDD sg13_lv_pmos w={w} l={l}",
        ".ends"]), PLANTED)


def planted_distances(path):
    ext = spacing.extract(path, PLANTED)
    nets = spacing.layout_nets(PLANTED, ext, planted_cdl())
    a, b = spacing.drains(ext, nets["a"]), spacing.drains(ext, nets["b"])
    out = {}
    for how in (spacing.distance, spacing.klayout_distance):
        out[how.__name__] = {"nn": how(a["n"], b["n"], ext.dbu), "pp": how(a["p"], b["p"], ext.dbu),
                             "np": how(a["n"], b["p"], ext.dbu), "pn": how(a["p"], b["n"], ext.dbu),
                             "any": how(a["n"] + a["p"], b["n"] + b["p"], ext.dbu)}
    return out


def test_planted_distance_is_the_drawn_gap(tmp_path):
    n_gap, p_gap = 2 * kit.rule("Act_b"), 3 * kit.rule("Act_b")
    got = planted_distances(planted(tmp_path / "planted.gds", n_gap, p_gap))
    ours, theirs = got["distance"], got["klayout_distance"]
    print(f"drawn nn {n_gap:.3f} pp {p_gap:.3f}; measured {ours}; KLayout {theirs}")
    assert ours["nn"] == pytest.approx(n_gap, abs=grid() / 2)
    assert ours["pp"] == pytest.approx(p_gap, abs=grid() / 2)
    assert ours["any"] == pytest.approx(min(n_gap, p_gap), abs=grid() / 2)
    for k in KINDS:
        assert ours[k] == pytest.approx(theirs[k], abs=dbu())
    # one grid step closer: the n distance drops by that step, the p distance stays
    closer = planted_distances(planted(tmp_path / "closer.gds", n_gap - grid(), p_gap))["distance"]
    assert ours["nn"] - closer["nn"] == pytest.approx(grid(), abs=dbu())
    assert closer["pp"] == pytest.approx(ours["pp"], abs=dbu())


def test_distance_of_touching_overlapping_and_diagonal_regions():
    def region(*boxes):
        return db.Region([db.Box(*b) for b in boxes])
    unit = dbu()
    cases = [(region((0, 0, 100, 100)), region((100, 0, 200, 100)), 0.0),          # touching
             (region((0, 0, 100, 100)), region((50, 50, 150, 150)), 0.0),          # overlapping
             (region((0, 0, 300, 300)), region((100, 100, 200, 200)), 0.0),        # one inside the other
             (region((0, 0, 100, 100)), region((130, 140, 200, 200)), 50 * unit),  # corner to corner, 30-40-50
             (region((0, 0, 100, 100)), region((250, 20, 300, 80)), 150 * unit)]
    for a, b, want in cases:
        assert spacing.distance(a, b, unit) == pytest.approx(want, abs=1e-9)
        assert spacing.klayout_distance(a, b, unit) == pytest.approx(want, abs=unit)
    assert spacing.distance(db.Region(), region((0, 0, 1, 1)), unit) is None


def test_split_net_is_refused_naming_the_cell(tmp_path):
    gap = 2 * kit.rule("Act_b")
    for name, kw in (("split", {"split": True}), ("renamed", {"rename": "x"})):
        path = planted(tmp_path / f"{name}.gds", gap, gap, **kw)
        with pytest.raises(SystemExit) as err:
            planted_distances(path)
        print(name, err.value)
        assert str(err.value).startswith(f"{PLANTED}:")


def _same(rows, check):
    for r, c in zip(rows, check):
        for k in KINDS:
            assert r[k] is not None and r[k] > 0, f"{r['cell']} {r['a']}/{r['b']} {k}"
            assert r[k] == pytest.approx(c[k], abs=dbu()), f"{r['cell']} {r['a']}/{r['b']} {k}: {r[k]} against {c[k]}"


def test_grpadff_dfrbp_1_pairs(gds):
    cell = "grpadff_dfrbp_1"
    rows = spacing.measure(cell)
    print("\n".join(spacing.table(rows)))
    assert [(r["latch"], r["a"], r["b"]) for r in rows] == [("master", "m1", "m2"), ("slave", "s1", "sq")]
    _same(rows, spacing.measure(cell, how=spacing.klayout_distance))


def test_kit_dfrbp_1_from_the_kit_layout():
    cell = "sg13g2_dfrbp_1"
    found, shapes, _ = spacing.storage_drains(cell)
    storage = sorted(n for latch in found for n in latch.nodes)
    assert storage == nodes.storage_nodes(sources.schematic(cell), sources.clock_pin(cell), sources.quiet(cell))
    assert len(storage) == 4 and sorted(shapes) == storage
    for node in storage:
        assert not shapes[node]["n"].is_empty() and not shapes[node]["p"].is_empty(), node
    rows = spacing.measure(cell)
    print("\n".join(spacing.table(rows)))
    assert [r["latch"] for r in rows] == ["master", "slave"]
    _same(rows, spacing.measure(cell, how=spacing.klayout_distance))


def _damaged_flop(cell, tmp_path, damage):
    """the cell's GDS damaged: 'renamed' (the CLK label names another net) or 'split' (the Via1s of the
    master latch's first storage net removed: its Metal2 wire no longer joins its pieces)"""
    path, top = sources.gds_path(cell)
    ly = db.Layout()
    ly.read(str(path))
    shapes = ly.cell(top).shapes
    if damage == "renamed":
        label = next(s for li in ly.layer_indexes() for s in shapes(li).each()
                     if s.is_text() and s.text_string == "CLK")
        label.text_string = "CLK_renamed"
    else:
        ext = spacing.extract(path, top)
        node = spacing.nodes_latches(cell, sources.schematic(cell))[0].nodes[0]
        net = spacing.layout_nets(cell, ext, sources.schematic_cdl(cell))[node]
        vias = ext.l2n.shapes_of_net(net, ext.l2n.layer_by_name("Via1"), True)
        via1 = ly.layer(*kit.layer("Via1"))
        cut = [s for s in shapes(via1).each() if not vias.interacting(db.Region(s.polygon)).is_empty()]
        assert cut, f"{cell}: storage net {node} has no Via1 to cut"
        for s in cut:
            shapes(via1).erase(s)
    damaged = tmp_path / f"{cell}_{damage}.gds"
    ly.write(str(damaged))
    return damaged, top


@pytest.mark.parametrize("damage", ["renamed", "split"])
def test_damaged_flop_layout_is_refused_naming_the_cell(tmp_path, damage, gds):
    cell = "grpadff_dfrbp_1"
    with pytest.raises(SystemExit) as err:
        spacing.measure(cell, gds=_damaged_flop(cell, tmp_path, damage))
    print(err.value)
    assert str(err.value).startswith(f"{cell}:")


def test_storage_net_without_drain_is_refused_naming_cell_and_net(monkeypatch):
    cell = "sg13g2_dfrbp_1"
    monkeypatch.setattr(spacing, "drains", lambda ext, net: {"n": db.Region(), "p": db.Region()})
    with pytest.raises(SystemExit) as err:
        spacing.measure(cell)
    print(err.value)
    first = spacing.nodes_latches(cell, sources.schematic(cell))[0].nodes[0]
    assert str(err.value).startswith(f"{cell}: storage net {first} ")


def test_command_prints_a_row_per_pair(capsys, gds):
    cell = "sg13g2_dfrbp_1"
    spacing.main([cell])
    out, err = capsys.readouterr()
    assert f"[spacing] {cell}" in err
    assert [line.split()[:2] for line in out.splitlines()[1:]] == [[cell, "master"], [cell, "slave"]]
