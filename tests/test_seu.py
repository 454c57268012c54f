"""The upset bench (grpadff/seu): storage nodes found from the schematic and a damaged one, the mapping to
the extraction, the bisection's limits, the committed table against the independent bench
(grpadff/verify/qcrit.py), and damaged netlists that must move the critical charge."""
import os
import re

import pytest

os.environ["PDK"] = "ihp-sg13g2"

from grpadff import seeds  # noqa: E402
from grpadff.seu import nodes, search, sources, strike, table, xref  # noqa: E402
from grpadff.seu.netlist import read, read_file  # noqa: E402
from grpadff.template import BUILD, REPO, value  # noqa: E402
from grpadff.verify import qcrit, seu_table  # noqa: E402

PLAIN = ("grpadff_dfrbp_1", "grpadff_dfrbp_2", "grpadff_dfsbp_1", "grpadff_sdfrbp_1", "grpadff_dfrbpe_1",
         "grpadff_sdfrbp_2", "grpadff_sdfrsbp_1")


def latch_sets(cell, circuit=None):
    return {(x.level, x.nodes) for x in nodes.of_cell(cell, circuit)}


@pytest.mark.parametrize("cell", PLAIN)
def test_plain_flops_store_on_two_loops(cell):
    assert latch_sets(cell) == {(1, ("m1", "m2")), (0, ("s1", "sq"))}


def test_kit_flops_nodes_found_in_their_spice():
    assert latch_sets("sg13g2_dfrbp_1") == {(1, ("net4", "net6")), (0, ("net2", "net5"))}
    assert latch_sets("sg13g2_sdfbbp_1") == {(1, ("DbLatchM", "DbbTG")), (0, ("DbbLatch2", "pre_q"))}


HARDENED = ("grpadff_dfrbp_1_h", "grpadff_sdfrbp_1_h")


def test_every_table_cell_is_in_the_list():
    """each hardened twin right after its plain cell, the kit cells last"""
    order = [x for c in PLAIN for x in (c, f"{c}_h") if x in PLAIN + HARDENED]
    assert table.flops() == order + list(value("seu.kit_cells"))
    assert table.layouts() == [c for c in table.flops() if sources.is_kit(c) or sources.drawn(c)]


@pytest.mark.parametrize("cell, device, gone", [
    ("grpadff_dfrbp_1", "MN7", (1, ("m1", "m2"))),       # master feedback NAND: its m2 NMOS
    ("grpadff_dfrbp_1", "MP14", (0, ("s1", "sq"))),      # slave feedback NAND: its sq PMOS
    ("grpadff_sdfrsbp_1", "MN16", (0, ("s1", "sq"))),    # slave inverter sq = !s1: its NMOS
    ("sg13g2_dfrbp_1", "XN6", (1, ("net4", "net6"))),    # kit master feedback: its net4 NMOS
])
def test_a_feedback_device_removed_changes_the_node_list(cell, device, gone):
    whole = sources.schematic(cell)
    damaged = whole.without(device)
    before, after = latch_sets(cell, whole), latch_sets(cell, damaged)
    print(cell, "without", device, ":", sorted(after))
    assert after == before - {gone}


def test_a_loop_free_netlist_is_refused_naming_the_cell():
    inv = read(".subckt inv A Y CLK VDD VSS\nMN Y A VSS VSS sg13_lv_nmos W=1u L=0.13u\n"
               "MP Y A VDD VDD sg13_lv_pmos W=1u L=0.13u\n.ends\n", "inv")
    with pytest.raises(SystemExit, match="^inv: no feedback loop"):
        nodes.latches(inv)
    with pytest.raises(SystemExit, match="^inv: clock CK is not a pin"):
        nodes.latches(inv, "CK")


def test_printed_nodes_name_their_drivers(capsys, extracted):
    nodes.main(["grpadff_dfrbp_1"])
    out = capsys.readouterr().out
    print(out)
    assert re.search(r"^  m1 +driven by MN6 MN7 MN8 MP6 MP7 \(extracted: a_\d+_\d+#\)$", out, re.M)
    assert re.search(r"^  sq +driven by MN16 MP16 \(extracted: a_\d+_\d+#\)$", out, re.M)


def test_nodes_map_to_the_extraction_and_a_damaged_one_is_refused(extracted, tmp_path):
    cell = "grpadff_dfrbp_1"
    path = sources.extracted_path(cell)
    names = xref.net_map(sources.schematic(cell), read_file(path, cell))
    ext = read_file(path, cell)
    m1, m2 = names["m1"], names["m2"]
    assert any(d.g == m1 and m2 in d.terminals() for d in ext.devices)   # m2 = !m1 in the extraction too
    cut = next(d.name for d in ext.devices if d.g == m1 and m2 in d.terminals() and d.kind == "n")
    with pytest.raises(SystemExit, match=f"^{cell}: schematic against extraction: the netlists do not match"):
        xref.net_map(sources.schematic(cell), ext.without(cut))


# --- the bisection's own limits: a fake flop that upsets at q >= qc ---

def fake(qc):
    seen = []

    def upsets(q):
        seen.append(q)
        return q >= qc
    return upsets, seen


def test_bound_just_inside_and_just_past_the_last_doubling():
    last = value("seu.first_bound") * 2 ** value("seu.bound_doublings")
    upsets, seen = fake(last)
    f = search.critical_charge(upsets, "fake node")
    assert f.bound == last and f.below < last <= f.charge
    assert f.runs == value("seu.bound_doublings") + 1 + value("seu.steps") == len(seen)
    with pytest.raises(search.NoUpset, match=rf"^fake node: no upset up to {last:g} fC"):
        search.critical_charge(fake(last * 1.001)[0], "fake node")


def test_steps_make_the_bracket_and_its_edges():
    steps = value("seu.steps")
    bound = value("seu.first_bound") * 4
    grid = bound / 2 ** steps
    qc = value("seu.first_bound") * 2 + 3 * grid      # past the second bound: the third one holds it
    f = search.critical_charge(fake(qc)[0], "fake")
    assert f.bound == bound and f.charge - f.below == pytest.approx(grid)
    assert f.below < qc <= f.charge
    on = grid * 300                        # a grid point of the same bound: upsets there, so it is the answer
    assert search.critical_charge(fake(on)[0], "fake").charge == pytest.approx(on)
    past = on * (1 + 1e-9)                 # just past it: the next grid point
    assert search.critical_charge(fake(past)[0], "fake").charge == pytest.approx(on + grid)
    f = search.critical_charge(fake(0.5)[0], "fake")        # below the first bound: bracket of the first bound
    assert f.bound == value("seu.first_bound") and f.charge - f.below == pytest.approx(f.bound / 2 ** steps)


def test_a_start_that_already_upsets_is_the_bound():
    f = search.critical_charge(fake(10.0)[0], "fake", start=12.5)
    assert f.bound == 12.5 and f.below < 10.0 <= f.charge


# --- the committed table against the independent bench ---

def committed_rows():
    return seu_table.committed_rows((REPO / "reports" / "seu.md").read_text())


def expected_nodes():
    return [(c, latch.level, n, lv) for c in PLAIN for latch in nodes.of_cell(c)
            for n in latch.nodes for lv in (0, 1)]


def test_committed_table_lists_every_node_of_every_plain_flop():
    assert seu_table.missing_nodes(committed_rows(), expected_nodes()) == []


def test_a_missing_node_row_is_named_alone():
    rows = committed_rows()
    drop = seeds.rng("seu", "drop").choice(sorted(rows))
    del rows[drop]
    found = seu_table.missing_nodes(rows, expected_nodes())
    print(found)
    assert found == [f"{drop[0]}: node {drop[2]} at {drop[3]} (latch holding at CLK={drop[1]}) is not in the table"]


agrees = seu_table.agrees


def test_agreement_gate_just_inside_and_just_past_each_side():
    s = value("seu.agreement")
    assert agrees(100 * (1 + s * 0.99), 100) and agrees(100 * (1 - s * 0.99), 100)
    assert not agrees(100 * (1 + s * 1.01), 100) and not agrees(100 * (1 - s * 1.01), 100)


def test_independent_bench_re_finds_a_committed_figure(extracted):
    """one (cell, node, level) of the table drawn by the seed, re-found at tt by grpadff/verify/qcrit.py at
    the table's worst strike time and in the settled state; the committed figure, doubled and halved, fails"""
    rows = committed_rows()
    key = seeds.rng("seu").choice(sorted(rows))
    cell, latch, node, level = key
    worst_fc, worst_t, settled_fc = rows[key]["tt"]
    print(f"[seu] seed {seeds.seed()}: {cell} {node} at {level} (CLK={latch} hold), tt: table {worst_fc} fC at "
          f"{worst_t * 1e3:+.1f} ps, {settled_fc} fC settled")
    for offset, committed in ((worst_t, worst_fc), (value("seu.offsets")[-1], settled_fc)):
        got = qcrit.critical_charge(cell, "tt", node, level, offset)
        print(f"  strike {offset * 1e3:+.1f} ps: independent {got:.2f} fC, table {committed} fC")
        assert agrees(got, committed), f"{cell} {node} at {level}, strike {offset * 1e3:+.1f} ps: {got:.2f} against {committed}"
        assert not agrees(got, 2 * committed) and not agrees(got, committed / 2)


# --- damaged netlists move the critical charge the right way (the table's own bench) ---

def damaged(tmp_path, cell, name, edit):
    text = sources.extracted_path(cell).read_text()
    path = tmp_path / f"{cell}_{name}.spice"
    path.write_text(edit(text))
    return path


def found(path, point, tag):
    bench = strike.Bench(point.bench.cell, "extracted", "tt", path, tag=f"test_{tag}")
    return strike.critical_charge(strike.Runner(bench), strike.at(point, bench=bench))


def test_damaged_node_capacitance_and_feedback_move_the_charge(extracted, tmp_path):
    cell = "grpadff_dfrbp_1"
    path = sources.extracted_path(cell)
    names = xref.net_map(sources.schematic(cell), read_file(path, cell))
    m1, m2 = names["m1"], names["m2"]
    # m2 at 1 (the flop storing 1), settled: restored by the PMOS of the master's inverter m2 = !m1
    point = strike.Point(strike.Bench(cell, "extracted", "tt", path), "m2", m2, 1, 1, 1, value("seu.offsets")[-1],
                         value("seu.tau_fall"))
    nominal = found(path, point, "nominal")
    extra_c = 5.0   # fF on the struck node
    cap = damaged(tmp_path, cell, "cap", lambda t: t.replace(".ends", f"Cdamage {m2} VSS {extra_c}f\n.ends"))
    pullup = [d.name for d in read_file(path, cell).devices if d.g == m1 and m2 in d.terminals() and d.kind == "p"]
    assert pullup, f"{cell}: no PMOS of m2 = !m1 in the extraction"

    def shrink(text):
        for dev in pullup:
            text = re.sub(rf"^({re.escape(dev)} .*? w=)([0-9.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:g}u",
                          text, flags=re.M)
        return text
    weak = damaged(tmp_path, cell, "weak", shrink)
    assert weak.read_text() != path.read_text()
    more, less = found(cap, point, "cap"), found(weak, point, "weak")
    print(f"{cell} m2 at 1 settled, tt: {nominal.charge:.2f} fC; +{extra_c} fF: {more.charge:.2f}; "
          f"inverter PMOS halved: {less.charge:.2f}")
    assert more.below > nominal.charge          # brackets apart: higher beyond the resolution
    assert less.charge < nominal.below



@pytest.fixture(scope="module")
def measured_spacing(gds):
    """both measurements of every pair (the two tests below share them)"""
    from grpadff.seu import spacing
    ours = [r for c in table.layouts() for r in spacing.measure(c)]
    second = [r for c in table.layouts() for r in spacing.measure(c, how=spacing.klayout_distance)]
    return ours, second


def test_committed_spacing_equals_both_measurements(measured_spacing):
    """every row of the spacing table in reports/seu.md against our distance and KLayout's separation check (a
    second method) on the layout of today's build"""
    text = (REPO / "reports" / "seu.md").read_text()
    committed = seu_table.committed_spacing(text, table.layouts())
    assert {c for c, _, _ in committed} == set(table.layouts())
    ours, second = measured_spacing
    assert seu_table.spacing_findings(committed, ours, second) == []


@pytest.mark.parametrize("kind", ["nn", "pp", "np", "pn", "any"])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_spacing_figure_just_past_the_tolerance_is_named_alone(measured_spacing, kind, sign):
    """one committed figure moved just past the tolerance (either side, each kind) is the one finding; moved
    just inside it, none"""
    text = (REPO / "reports" / "seu.md").read_text()
    ours, second = measured_spacing
    committed = {(r["cell"], r["a"], r["b"]): [r[k] for k in seu_table.KINDS] for r in ours}
    key = seeds.rng("seu", "spacing", kind, sign).choice(sorted(committed))
    i = seu_table.KINDS.index(kind)
    tol = seu_table.SPACING_TOLERANCE
    worst_gap = max(abs(a[kind] - b[kind]) for a, b in zip(ours, second))   # the two methods differ this much
    inside = dict(committed)
    inside[key] = list(committed[key])
    inside[key][i] += sign * (tol - worst_gap - 1e-4)
    assert seu_table.spacing_findings(inside, ours, second) == []
    past = dict(committed)
    past[key] = list(committed[key])
    past[key][i] += sign * (tol + 1e-4)
    found = seu_table.spacing_findings(past, ours, second)
    print(found)
    assert found and all(f.startswith(f"{key[0]}: {key[1]}/{key[2]} {kind} committed ") for f in found)
    assert seu_table.committed_spacing(text, table.layouts()).keys() == committed.keys()


def test_a_dice_node_with_its_feedback_cut_upsets_below_the_target():
    """grpadff_dfrbp_1_h (extracted) with the PMOS that pulls s3 up from s2 removed (one redundant node's feedback
    cut; s3 drives Q): a strike of hardened.no_upset_fc on s3 at 1 while the slave holds then upsets it; the intact
    cell holds that strike. (A master node's feedback cut is masked: the slave takes all four master nodes.)"""
    cell = "grpadff_dfrbp_1_h"
    view = table.views(cell)[0]
    path = table.snapshot(cell, view)
    names = table.net_names(strike.Bench(cell, view, "tt", path))
    s2, s3 = names["s2"], names["s3"]
    circuit = read_file(path, cell)
    cut = [d.name for d in circuit.devices if d.kind == "p" and d.g == s2 and s3 in d.terminals()]
    assert len(cut) == 1, cut
    text = path.read_text()
    damaged = BUILD / "seu" / "test" / f"{cell}_cut.spice"
    damaged.parent.mkdir(parents=True, exist_ok=True)
    damaged.write_text(re.sub(rf"^{re.escape(cut[0])} .*\n", "", text, flags=re.M))
    q = value("targets.hardened.no_upset_fc")
    settled = value("seu.offsets")[-1]
    for netlist, tag, expect in ((path, "intact", False), (damaged, "cut", True)):
        bench = strike.Bench(cell, view, "tt", netlist, tag=f"test_{tag}")
        runner = strike.Runner(bench)
        levels = strike.node_levels(runner, 0, [names[n] for n in ("s1", "s2", "s3", "s4")])
        stored = next(v for v in (0, 1) if levels[v][s3] == 1)
        point = strike.Point(bench, "s3", s3, 0, 1, stored, settled, value("seu.tau_fall"))
        got = strike.upsets(runner, point, q)
        print(f"{cell} {tag}: s3 at 1, {q} fC: {'upset' if got else 'held'}")
        assert got == expect, f"{cell} {tag}: s3 at 1 {'held' if expect else 'upset'} at {q} fC"


class FakeRunner:
    """a strike Runner whose probe runs print planted node voltages (no ngspice)"""

    def __init__(self, bench, levels):
        self.bench, self.levels = bench, levels

    def run(self, text, name):
        v = int(name.rsplit("_v", 1)[1])
        return "P " + " ".join(f"{x:.6g}" for x in self.levels[v]) + "\n"


@pytest.mark.parametrize("node, rail", [("na", 0), ("nb", 1)])
def test_a_probe_node_off_its_rail_is_named_alone_just_past_the_glitch_band(node, rail, extracted):
    """node_levels: a node char.glitch x VDD less 1 mV from its rail passes; 1 mV past it only that node is
    named; a node at one level for both stored values is named"""
    bench = strike.Bench("grpadff_dfrbp_1", "extracted", "tt", sources.extracted_path("grpadff_dfrbp_1"))
    vdd, g, eps = bench.vdd, value("char.glitch") * bench.vdd, 1e-3
    nets = ["na", "nb"]

    def planted(off):   # storing 0: na at 0, nb at VDD; `node` moved off its rail by `off`
        at = {"na": 0.0, "nb": vdd}
        at[node] = at[node] + off if rail == 0 else at[node] - off
        return {0: [at["na"], at["nb"]], 1: [vdd, 0.0]}
    assert strike.node_levels(FakeRunner(bench, planted(g - eps)), 1, nets)[0] == {"na": 0, "nb": 1}
    with pytest.raises(SystemExit, match=rf"storage node {node} sits at .* mid-rail"):
        strike.node_levels(FakeRunner(bench, planted(g + eps)), 1, nets)
    with pytest.raises(SystemExit, match="storage node nb is at 0 whichever value is stored"):
        strike.node_levels(FakeRunner(bench, {0: [0.0, 0.0], 1: [vdd, 0.0]}), 1, nets)


@pytest.mark.parametrize("share, match", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_xref_width_tolerance_just_inside_and_just_past(share, match, sign):
    """xref pairs an extracted device with the drawn one within W_TOLERANCE of its width, either side"""
    cell = "grpadff_dfrbp_1"
    sch = sources.schematic(cell)
    dev = next(d for d in sch.devices if d.name == "MN10")
    other = sch.scaled("MN10", 1 + sign * share * xref.W_TOLERANCE)
    assert other.devices != sch.devices and dev.w > 0
    if match:
        assert xref.net_map(sch, other)["m1"] == "m1"
    else:
        with pytest.raises(SystemExit, match=f"^{cell}: "):
            xref.net_map(sch, other)
