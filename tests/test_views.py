import pytest

from grpadff import checks, damage, flowspec, seeds, views
from grpadff.library import generators
from grpadff.logic import function
from grpadff.template import value

CORNERS = list(value("corners"))


def test_committed_views_equal_regenerated(fresh):
    """CDL and LEF whole; Liberty and Verilog cell by cell for the cells characterized in this run, each at the
    corners it was characterized at (every cell of the library must be in the committed file)"""
    partial = views.partial_targets(fresh)
    for path, make in views.targets().items():
        assert path.exists(), f"{path.name} is not committed"
        if path not in partial:
            assert checks.same_text(path.read_text(), make()) == [], f"{path.name} differs from the regenerated view"
            continue
        kind, text, corner = partial[path]
        committed, regenerated = views.cell_blocks(path.read_text(), kind), views.cell_blocks(text, kind)
        here = [n for n, cs in fresh.items() if (corner or views.verilog_corner()) in cs]
        assert set(regenerated) == set(here), f"{path.name}: regenerated {sorted(regenerated)}"
        missing = [n for n in generators() if n not in committed]
        assert not missing, f"{path.name} lacks {missing}"
        head = text[:text.index(regenerated[here[0]])]
        assert checks.same_text(path.read_text()[:len(head)], head) == [], f"{path.name}: header differs"
        for name, block in regenerated.items():
            assert checks.same_text(committed[name], block) == [], f"{path.name}: {name} differs from the regenerated one"


def test_damaged_liberty_differs_from_regenerated(fresh, damages):
    case = damages["liberty_halved"]
    text = views.liberty_path(CORNERS[0]).read_text()
    bad = damage.liberty_delay_scaled(text, case["cell"], case["table"], case["factor"])
    regenerated = views.cell_blocks(views.liberty_text(CORNERS[0], [case["cell"]]), "lib")[case["cell"]]
    assert checks.same_text(views.cell_blocks(bad, "lib")[case["cell"]], regenerated)


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_the_liberty_without_warnings(corner):
    out = checks.sta_messages(views.liberty_path(corner))
    assert "Warning" not in out and "Error" not in out, out
    assert f"cells {len(list(generators()))}" in out, out


def test_opensta_check_catches_a_timing_arc_from_a_missing_pin(damages, tmp_path):
    case = damages["sta_bad_related_pin"]
    text = views.liberty_path(CORNERS[0]).read_text()
    at = text.index(f"cell ({case['cell']})")
    bad = text[:at] + text[at:].replace(case["old"], case["new"], 1)
    path = tmp_path / "bad.lib"
    path.write_text(bad)
    out = checks.sta_messages(path)
    assert "Warning" in out or "Error" in out


def test_lef_pins_sit_on_their_gds_pin_shapes(fresh):
    assert checks.lef_vs_gds(views.LEF.read_text()) == []


def test_moved_lef_pin_is_caught(fresh, damages):
    case = damages["lef_pin_moved"]
    bad = damage.lef_pin_moved(views.LEF.read_text(), case["cell"], case["pin"], case["dx"])
    errs = checks.lef_vs_gds(bad)
    assert any(case["cell"] in e and f"pin {case['pin']}" in e for e in errs), errs


SEED = seeds.seed()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [n for n in generators() if function(n) and n.startswith(("grpadff_inv", "grpadff_buf", "grpadff_df", "grpadff_sdf"))])
def test_one_arc_resimulates_within_10_percent(fresh, cell, corner):
    r = checks.resim(views.liberty_path(corner).read_text(), cell, corner, SEED)
    print(f"seed {SEED}: {r}")
    assert r["error"] <= 0.10, r


def test_halved_liberty_delay_is_caught_by_resim(fresh, damages):
    case = damages["liberty_halved"]
    text = views.liberty_path(CORNERS[0]).read_text()
    bad = damage.liberty_delay_scaled(text, case["cell"], case["table"], case["factor"])
    # the re-simulated arc must be the damaged one: draws k = 0, 1, ... of the fixed seed until one picks the rise edge
    for k in range(50):
        seed = f"{SEED}-{k}"
        r = checks.resim(bad, case["cell"], CORNERS[0], seed)
        print(f"seed {seed}: {r}")
        if r["arc"].endswith("rise"):
            assert r["error"] > 0.10, r
            return
    pytest.fail("no seed picked the damaged edge")


def test_liberty_table_reads_the_named_output_pin():
    """a two-output flop: the CLK->Q and CLK->Q_N tables are told apart (reading the first CLK table for
    both once made the re-simulation check compare Q_N against Q's numbers)"""
    text = views.liberty_path(CORNERS[0]).read_text()
    q = checks.liberty_table(text, "grpadff_dfrbp_1", "Q", "CLK", "cell_fall")[2]
    qn = checks.liberty_table(text, "grpadff_dfrbp_1", "Q_N", "CLK", "cell_fall")[2]
    assert q != qn


FLOPS = [n for n in generators() if n.startswith(("grpadff_df", "grpadff_sdf"))]


@pytest.mark.parametrize("cell", FLOPS)
def test_one_constraint_resimulates(fresh, cell):
    """a random setup, hold, recovery or removal table entry of each flop at tt: every data setting passes with
    the pin moved the Liberty value plus a margin from the clock edge, and not every one with it minus the margin"""
    r = checks.constraint_resim(views.liberty_path(CORNERS[0]).read_text(), cell, CORNERS[0], SEED)
    print(f"seed {SEED}: {r}")
    assert r["ok"], r


@pytest.mark.parametrize("case", ["setup_halved", "setup_doubled", "recovery_halved", "removal_negated"])
def test_damaged_constraint_is_caught_by_resim(fresh, damages, case):
    """a constraint table scaled by a factor (the entry of the largest magnitude re-simulated)"""
    c = damages[case]
    text = views.liberty_path(CORNERS[0]).read_text()
    bad = damage.liberty_constraint_scaled(text, c["cell"], c["pin"], c["timing_type"], c["edge"], c["factor"])
    r = checks.constraint_resim(bad, c["cell"], CORNERS[0], SEED, pick=(c["pin"], c["timing_type"], c["edge"]), largest=True)
    print(r)
    assert not r["ok"], r


@pytest.mark.parametrize("cell", FLOPS)
def test_one_pulse_width_resimulates(fresh, cell):
    """a random minimum pulse width of each flop at tt (CLK high or low, a clear/preset pin low): the pulse does
    its work for every stored value at the Liberty width plus a margin, and not for every one at it minus the margin"""
    r = checks.width_resim(views.liberty_path(CORNERS[0]).read_text(), cell, CORNERS[0], SEED, first=True)
    print(f"seed {SEED}: {r}")
    assert r["ok"], r


def test_damaged_pulse_width_is_caught_by_resim(fresh, damages):
    c = damages["clk_width_halved"]
    text = views.liberty_path(CORNERS[0]).read_text()
    bad = damage.liberty_constraint_scaled(text, c["cell"], c["pin"], c["timing_type"], c["edge"], c["factor"])
    r = checks.width_resim(bad, c["cell"], CORNERS[0], SEED, pick=(c["pin"], c["edge"]), first=True)
    print(r)
    assert not r["ok"], r


@pytest.mark.parametrize("kind", ["lib", "v"])
def test_partial_views_splice_back_in_library_order(kind):
    """python -m grpadff.views <cell...>: a cell group left out of a committed view comes back where the
    library order puts it, with the view's own separator (a one-cell regeneration once glued Verilog
    modules together), and a changed group replaces its old one and nothing else"""
    path = views.liberty_path(CORNERS[0]) if kind == "lib" else views.VERILOG
    committed = path.read_text()
    blocks = views.cell_blocks(committed, kind)
    names = list(blocks)
    name = names[len(names) // 2]
    head = committed[:committed.index(blocks[names[0]])]
    sep = views.separator(committed, kind)
    partial = head + blocks[name] + "\n"
    without = committed.replace(blocks[name] + sep, "", 1)
    assert name not in views.cell_blocks(without, kind)
    assert views.spliced(without, partial, kind) == committed
    changed = blocks[name].replace(";", " ;", 1)
    out = views.spliced(committed, head + changed + "\n", kind)
    assert list(views.cell_blocks(out, kind)) == names
    assert out == committed.replace(blocks[name], changed, 1)
    with pytest.raises(SystemExit, match="header differs"):
        views.spliced(committed, "// another header\n" + blocks[name] + "\n", kind)


def test_partial_liberty_takes_the_regenerated_limit_defaults(monkeypatch):
    """python -m grpadff.views <cell...> when the template limits changed: a header that differs only in its
    design-rule defaults (default_max_*) is taken from the regeneration and every kept group stays as committed
    (a committed file from before the default_max_fanout line, or a changed max_fanout); a header that differs
    beyond them (a table axis) is refused, and so is a changed pin limit the kept groups of other cells lack"""
    corner = CORNERS[0]
    committed = views.liberty_path(corner).read_text()
    blocks = views.cell_blocks(committed, "lib")
    name = list(blocks)[len(blocks) // 2]
    head = views.header(committed, "lib")
    lim = flowspec.limits(corner)
    fanout = f"default_max_fanout : {lim['max_fanout']};"
    before = head.replace(f"  {fanout}\n", "")
    assert before != head
    assert views.spliced_liberty(before + committed[len(head):], head + blocks[name] + "\n", corner) == committed
    monkeypatch.setattr(flowspec, "limits", lambda c: {**lim, "max_fanout": 2 * lim["max_fanout"]})
    wider = head.replace(fanout, f"default_max_fanout : {2 * lim['max_fanout']};")
    assert views.spliced_liberty(committed, wider + blocks[name] + "\n", corner) == wider + committed[len(head):]
    axis = head.replace("0.0186, ", "0.0187, ", 1)
    assert axis != head
    with pytest.raises(SystemExit, match="header differs"):
        views.spliced(committed, axis + blocks[name] + "\n", "lib")
    slower = lim["max_transition"] * 2
    monkeypatch.setattr(flowspec, "limits", lambda c: {**lim, "max_transition": slower})
    regenerated = (head.replace(f"default_max_transition : {lim['max_transition']};", f"default_max_transition : {slower};")
                   + blocks[name].replace(f"max_transition : {lim['max_transition']};", f"max_transition : {slower};"))
    with pytest.raises(SystemExit, match="pin limits differ from the template"):
        views.spliced_liberty(committed, regenerated + "\n", corner)
