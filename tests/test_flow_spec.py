"""The flow spec under test: what the routed block ACTUALLY used (the SDC OpenSTA held, the Liberty each corner
read and its limits, the RC of each corner as OpenROAD held it, the SPEF each corner was timed with) against the
template's block: section (grpadff.flowspec). Damaged copies (tests/cases/damages.yaml, caught_by flowspec)
must fail the comparison; every tolerance of it has a case just inside (passes) and just past it on each side
(fails)."""
import copy
import math
import re
import shutil

import pytest

from grpadff import flowspec
from grpadff.template import REPO, table

DESIGN = "grpadff_chain16"
CORNERS = flowspec.corners()


def dirs(work):
    return flowspec.orfs_dirs(work, DESIGN)


def mismatches(work):
    return flowspec.mismatches(flowspec.used_all(work, DESIGN), flowspec.spec_all(DESIGN))


def spef_mismatches(work, routed, tmp_path):
    """corner -> lines in which the SPEF the corner was timed with (6_corners.rpt) differs from the routed block
    extracted afresh with the corner's kit rules from the template"""
    report = flowspec.corner_report(dirs(work)["reports"] / flowspec.RCX_REPORT)
    out = {}
    for c in CORNERS:
        fresh = flowspec.extract(dirs(routed)["results"] / "6_final.odb", flowspec.rc(c)["rcx_rules"], tmp_path / f"{c}.spef")
        used = dirs(work)["results"] / report[c]["spef"][0][0]
        out[c] = flowspec.spef_differences(used.read_text(), fresh.read_text())
    return {c: d for c, d in out.items() if d}


def test_flow_used_the_spec(routed):
    assert mismatches(routed) == []


def test_orfs_timed_the_generated_sdc(routed):
    """ORFS copied the SDC grpadff.flowspec wrote (1_2_yosys.sdc is its copy as read); no SDC is typed by hand"""
    assert (dirs(routed)["results"] / "1_2_yosys.sdc").read_text() == flowspec.sdc_text(DESIGN)
    assert not list((REPO / "flow").rglob("*.sdc"))


def test_every_corner_was_timed_with_its_own_extraction(routed, tmp_path):
    assert spef_mismatches(routed, routed, tmp_path) == {}


def test_every_corner_reports_its_slack(routed):
    report = flowspec.corner_report(dirs(routed)["reports"] / flowspec.RCX_REPORT)
    for c in CORNERS:
        for key in ("worst_slack_max", "worst_slack_min", "limit_violations"):
            assert math.isfinite(float(report[c][key][0][0])), (c, key)


# ---- damaged copies

def work_copy(routed, tmp_path):
    """the files the comparison reads, copied out of the routed block's work directory"""
    work = tmp_path / "work"
    for kind, names in (("results", ["6_final.sdc"] + [f"6_final_{c}.spef" for c in CORNERS]),
                        ("logs", ["6_report.log"]), ("reports", [flowspec.RCX_REPORT])):
        dirs(work)[kind].mkdir(parents=True)
        for name in names:
            shutil.copy(dirs(routed)[kind] / name, dirs(work)[kind])
    return work


def scaled_pin_attribute(text, cell, pin, attr, factor):
    """a Liberty with one pin's attribute multiplied"""
    at = text.index(f"cell ({cell})")
    p = text.index(f"pin ({pin})", at)
    m = re.compile(rf"({attr} : )([-\d.eE+]+);").search(text, p)
    return text[:m.start()] + f"{m.group(1)}{float(m.group(2)) * factor:g};" + text[m.end():]


def damaged(work, recipe):
    d = dirs(work)
    if recipe["copy"] == "sdc":
        sdc = d["results"] / "6_final.sdc"
        text = sdc.read_text()
        if "old" in recipe:
            assert recipe["old"] in text
            text = text.replace(recipe["old"], recipe["new"])
        else:
            lines = text.splitlines(keepends=True)
            kept = [line for line in lines if not line.startswith(recipe["drop"])]
            assert len(kept) < len(lines)
            text = "".join(kept)
        sdc.write_text(text)
    elif recipe["copy"] == "liberty":
        log = d["logs"] / "6_report.log"
        read = flowspec.liberty_read(log)[recipe["corner"]]
        lib = work / "lib" / (read.rsplit("/", 1)[-1])
        lib.parent.mkdir()
        lib.write_text(scaled_pin_attribute((REPO / "lib" / lib.name).read_text(), recipe["cell"], recipe["pin"],
                                            recipe["attribute"], recipe["factor"]))
        log.write_text(log.read_text().replace(read, str(lib)))
    else:
        a, b = recipe["corners"]
        other = {a: b, b: a}
        rpt = d["reports"] / flowspec.RCX_REPORT
        lines = [line.split() for line in rpt.read_text().splitlines()]
        rules = {w[1]: w[3] for w in lines if w[2] == "rcx_rules"}
        rpt.write_text("".join(" ".join(w[:3] + [rules[other[w[1]]]] if w[2] == "rcx_rules" and w[1] in other else w)
                               + "\n" for w in lines))
        sa, sb = d["results"] / f"6_final_{a}.spef", d["results"] / f"6_final_{b}.spef"
        ta, tb = sa.read_text(), sb.read_text()
        sa.write_text(tb)
        sb.write_text(ta)
    return work


def test_an_undamaged_copy_agrees(routed, tmp_path):
    """the control of the damaged copies: the copy alone changes nothing"""
    assert mismatches(work_copy(routed, tmp_path)) == []


FLOWSPEC_DAMAGES = ["flowspec_period", "flowspec_derate_dropped", "flowspec_limit_doubled", "flowspec_rc_swapped"]


@pytest.mark.parametrize("name", FLOWSPEC_DAMAGES)
def test_damaged_copy_fails_the_comparison(routed, damages, name, tmp_path):
    """each damaged item is listed, and the undamaged copy does not list it (the damage alone makes it fail)"""
    recipe = damages[name]
    assert "flowspec" in recipe["caught_by"]
    clean = mismatches(work_copy(routed, tmp_path / "clean"))
    bad = mismatches(damaged(work_copy(routed, tmp_path), recipe))
    for item in recipe["items"]:
        assert not any(line.startswith(item + ":") for line in clean), f"{name}: {item} fails undamaged: {clean}"
        assert any(line.startswith(item + ":") for line in bad), f"{name}: {item} not caught: {bad}"


def test_swapped_rc_fails_the_extraction_check(routed, damages, tmp_path):
    recipe = damages["flowspec_rc_swapped"]
    assert "spef" in recipe["caught_by"]
    bad = spef_mismatches(damaged(work_copy(routed, tmp_path), recipe), routed, tmp_path)
    assert set(bad) == set(recipe["corners"]), bad


# ---- the gates of the comparison: just inside passes, just past fails, on each side

GATES = [  # item, spec, just inside (both sides), just past (both sides)
    ("sdc clock clk period", 2.0, [2.00004, 1.99996], [2.00006, 1.99994]),
    ("rc tt layer Metal2 res", 2535190.0, [2535190.0 * (1 + 0.9e-6), 2535190.0 * (1 - 0.9e-6)],
     [2535190.0 * (1 + 1.1e-6), 2535190.0 * (1 - 1.1e-6)]),
    ("lib tt default_max_transition", 2.5074, [2.5074], [math.nextafter(2.5074, 3), math.nextafter(2.5074, 2)]),
]


@pytest.mark.parametrize("item,spec,inside,past", GATES, ids=[g[0].split()[0] for g in GATES])
def test_comparison_tolerance_at_its_limit(item, spec, inside, past):
    for v in inside:
        assert flowspec.mismatches({item: v}, {item: spec}) == [], (item, v)
    for v in past:
        assert flowspec.mismatches({item: v}, {item: spec}) != [], (item, v)


def test_spef_comparison_is_exact(routed):
    text = (dirs(routed)["results"] / "6_final_tt.spef").read_text()
    m = re.search(r"^(\*D_NET \S+ )(\d+\.\d+)$", text, re.M)
    value, digits = m.group(2), len(m.group(2).split(".")[1])
    step = 10 ** -digits
    assert flowspec.spef_differences(text.replace("*DATE", "*DATE x", 1), text) == []
    for v in (float(value) + step, float(value) - step):
        bad = text[:m.start(2)] + f"{v:.{digits}f}" + text[m.end(2):]
        assert flowspec.spef_differences(bad, text) != []


# ---- bad template input: errors name the value and the file

def with_block(monkeypatch, key, val, **others):
    """the template table with block.<key> = val (and others: block keys with __ for ., e.g. clock__uncertainty)"""
    t = copy.deepcopy(table())
    for k, v in {key: val, **{o.replace("__", "."): v for o, v in others.items()}}.items():
        node = t["block"]
        *path, last = k.split(".")
        for p in path:
            node = node[p]
        node[last] = v
    monkeypatch.setattr(flowspec, "table", lambda: t)


# the times bounded by the period, set to 0 where the period itself is at its limit
NO_TIMES = {"clock__uncertainty": 0, "clock__transition": 0, "input_delay": 0, "output_delay": 0}


BOUNDS = [  # key, just inside, just past (each limit of number())
    ("clock.period", 1e-6, 0.0),
    ("clock.uncertainty", 0.0, -1e-6), ("clock.uncertainty", 2.0, 2.000001),
    ("input_delay", 0.0, -1e-6), ("output_delay", 2.0, 2.000001),
    ("output_load", 0.0, -1e-9),
    ("derate.early", 1.0, 1.000001), ("derate.early", 1e-6, 0.0),
    ("derate.late", 1.0, 0.999999),
    ("limits.max_fanout", 1, 0),
    ("limits.max_capacitance.band", 1e-6, 0.0), ("limits.max_capacitance.band", 0.999999, 1.0),
]


@pytest.mark.parametrize("key,inside,past", BOUNDS)
def test_template_bounds_at_their_limit(monkeypatch, key, inside, past):
    others = NO_TIMES if key == "clock.period" else {}
    with_block(monkeypatch, key, inside, **others)
    flowspec.timing(), flowspec.design_limits()
    with_block(monkeypatch, key, past, **others)
    with pytest.raises(SystemExit, match=rf"template/grpadff.yaml: block.{re.escape(key)} = {re.escape(repr(past))}: "):
        flowspec.timing(), flowspec.design_limits()


@pytest.mark.parametrize("key,val,why", [
    ("clock.period", "2 ns", "not a number"),
    ("limits.max_capacitance", {"criterion": "measured", "band": 0.05}, "unknown criterion"),
    ("limits.max_capacitance", {"criterion": "last_load_index"}, "criterion last_load_index is refused"),
    ("limits.max_capacitance", {"criterion": "last_load_index", "band": 0.05}, "criterion last_load_index is refused"),
    ("limits.max_capacitance", {"criterion": "output_transition_at_max_transition"}, "band: <number in (0, 1)>"),
    ("limits.max_capacitance", {"criterion": "output_transition_at_max_transition", "band": 0.05, "max": 1.2},
     "band: <number in (0, 1)>"),
    ("limits.max_capacitance", {"criterion": "output_transition_at_max_transition", "band": "5 %"}, "not a number"),
    ("limits.max_capacitance", {"criterion": "output_transition_at_max_transition", "band": True}, "not a number"),
    ("limits.max_capacitance", {"criterion": ["output_transition_at_max_transition"], "band": 0.05}, "unknown criterion"),
    ("limits.max_capacitance", 0.3, "band: <number in (0, 1)>"),
    ("limits.max_transition", {"kit_liberty": "default_max_slew"}, "holds no default_max_slew"),
    ("rc.corners", {"tt": "nom", "ss": "max"}, "every template corner"),
    ("rc.rcx_rules", "libs.tech/librelane/openrcx/ihp-sg13g2.nom.magic.rules", "{setting}"),
])
def test_bad_template_value_is_named(monkeypatch, key, val, why):
    with_block(monkeypatch, key, val)
    with pytest.raises(SystemExit, match=re.escape(why)) as e:
        flowspec.spec_all(DESIGN)
    assert "template/grpadff.yaml" in str(e.value) and f"block.{key}" in str(e.value)


@pytest.mark.parametrize("slack_min, slack_max, violations, fails", [
    ("0.000", "0.000", "0", []),
    ("-0.001", "0.000", "0", ["hold worst slack -0.001 ns < 0"]),
    ("0.000", "-0.001", "0", ["setup worst slack -0.001 ns < 0"]),
    ("0.000", "0.000", "1", ["1 slew/cap/fanout violations"]),
])
def test_timing_gate_at_its_limit(routed, tmp_path, slack_min, slack_max, violations, fails):
    """a copy of the routed block's corner report with ss's worst slacks set at 0 (passes) and just below it
    (fails), and one limit violation (fails); the other corners as routed (they meet timing)"""
    rpt = dirs(routed)["reports"] / flowspec.RCX_REPORT
    assert flowspec.timing_failures(flowspec.corner_report(rpt)) == []
    values = {"worst_slack_min": slack_min, "worst_slack_max": slack_max, "limit_violations": violations}
    lines = []
    for line in rpt.read_text().splitlines():
        w = line.split()
        if len(w) >= 4 and w[1] == "ss" and w[2] in values:
            line = f"corner ss {w[2]} {values[w[2]]}"
        lines.append(line)
    bad = tmp_path / flowspec.RCX_REPORT
    bad.write_text("\n".join(lines) + "\n")
    assert flowspec.timing_failures(flowspec.corner_report(bad)) == [f"corner ss: {f}" for f in fails]


# ---- each timed output pin's max_capacitance against the criterion (block.limits.max_capacitance), on a small
# Liberty written here: two cells, two timed outputs each, two arcs per output, tables with their own indexes

SYN_CORNER = CORNERS[0]
SYN_SLEWS = [0.0186, 0.3294, 2.5074]
SYN_CELLS = {  # cell -> (load indexes of its tables, arcs (related pins), outputs)
    "syn_a": ([0.001, 0.05, 0.2], ["A", "B"], ["X", "Y"]),
    "syn_b": ([0.001, 0.2, 0.9], ["CLK", "RESET_B"], ["Q", "QN"]),
}
SYN_PINS = [(c, p) for c, (_, _, outs) in SYN_CELLS.items() for p in outs]
SYN_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SYN_WORST_AT = {  # where each pin's worst output transition lies: (arc, edge, input slew row) at the last load
    ("syn_a", "X"): ("A", "rise", 2), ("syn_a", "Y"): ("B", "fall", 0),
    ("syn_b", "Q"): ("RESET_B", "fall", 1), ("syn_b", "QN"): ("CLK", "rise", 2)}


def syn_window():
    """(lo, hi) ns from the template and the kit: ((1 - band) x max_transition, max_transition)"""
    mt = flowspec.limits(SYN_CORNER)["max_transition"]
    band = table()["block"]["limits"]["max_capacitance"]["band"]
    return (1 - band) * mt, mt


def syn_spec():
    """pin -> {cap, worst, plant, index}: every pin meets the criterion (its worst transition mid-window, its
    max_capacitance the last load index of its tables)"""
    lo, hi = syn_window()
    return {(c, p): {"cap": SYN_CELLS[c][0][-1], "worst": (lo + hi) / 2, "plant": {},
                     "index": {(a, t): list(SYN_CELLS[c][0]) for a in SYN_CELLS[c][1] for t in SYN_TABLES}}
            for c, p in SYN_PINS}


def syn_values(spec, pin, arc, kind, loads):
    """rows: input slews, columns: loads (the cell's, whatever the table's index says); a transition table's values stay below the pin's worst but at its
    place (SYN_WORST_AT), where they equal it; plant: {(arc, edge, row): value} at the last load"""
    s = spec[pin]
    rows = []
    for i in range(len(SYN_SLEWS)):
        row = []
        for j in range(len(loads)):
            v = s["worst"] * 0.9 * (0.2 + 0.8 * j / (len(loads) - 1)) * (0.8 + 0.2 * i / (len(SYN_SLEWS) - 1))
            if kind.endswith("_transition") and j == len(loads) - 1:
                at = (arc, kind.split("_")[0], i)
                v = s["plant"].get(at, s["worst"] if at == SYN_WORST_AT[pin] else v)
            row.append(v if kind.endswith("_transition") else 0.5 * v)
        rows.append(row)
    return rows


def syn_liberty(spec):
    lim = flowspec.limits(SYN_CORNER)
    nums = lambda xs: ", ".join(repr(float(x)) for x in xs)
    out = ["library (syn) {", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  time_unit : "1ns";',
           f"  default_max_fanout : {lim['max_fanout']};", f"  default_max_transition : {lim['max_transition']!r};",
           "  lu_table_template (delay_3x3) {", "    variable_1 : input_net_transition;",
           "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{nums(SYN_SLEWS)}");',
           f'    index_2 ("{nums(SYN_CELLS["syn_a"][0])}");', "  }"]
    for cell, (loads, arcs, outs) in SYN_CELLS.items():
        out.append(f"  cell ({cell}) {{")
        for a in arcs:
            out += [f"    pin ({a}) {{", '      direction : "input";', f"      max_transition : {lim['max_transition']!r};",
                    "    }"]
        for p in outs:
            s = spec[(cell, p)]
            out += [f"    pin ({p}) {{", '      direction : "output";']
            if s["cap"] is not None:
                out.append(f"      max_capacitance : {s['cap']!r};")
            for a in arcs:
                out += ["      timing () {", f'        related_pin : "{a}";']
                for kind in SYN_TABLES:
                    index = s["index"][(a, kind)]
                    out += [f"        {kind} (delay_3x3) {{", f'          index_1 ("{nums(SYN_SLEWS)}");']
                    if index is not None:
                        out.append(f'          index_2 ("{nums(index)}");')
                    rows = syn_values(spec, (cell, p), a, kind, loads)
                    out += ["          values (" + ", ".join(f'"{nums(r)}"' for r in rows) + ");", "        }"]
                out.append("      }")
            out.append("    }")
        out.append("  }")
    return "\n".join(out + ["}", ""])


def syn_items(spec):
    """the pins liberty_items lists, with the reason"""
    return {k: v for k, v in flowspec.liberty_items(SYN_CORNER, syn_liberty(spec)).items() if "/" in k}


def key(cell, pin):
    return f"lib {SYN_CORNER} {cell}/{pin} max_capacitance"


def test_max_capacitance_criterion_met_lists_no_pin():
    lo, hi = syn_window()
    assert flowspec.transition_window(SYN_CORNER) == (lo, hi)
    items = flowspec.liberty_items(SYN_CORNER, syn_liberty(syn_spec()))
    spec = flowspec.spec_liberty(SYN_CORNER)
    assert items == {k: v for k, v in spec.items() if not k.endswith(" file")}


@pytest.mark.parametrize("pin", SYN_PINS, ids=lambda p: "/".join(p))
@pytest.mark.parametrize("where", ["worst", "other"])
def test_max_transition_gate_at_its_limit(pin, where):
    """one entry of one pin at the last load set to max_transition x 1.001 (that pin alone named) and to
    max_transition, x 0.999 (nothing); the entry is the pin's worst place or another arc, edge and slew row"""
    lo, hi = syn_window()
    arc, edge, row = SYN_WORST_AT[pin]
    arcs = SYN_CELLS[pin[0]][1]
    at = (arc, edge, row) if where == "worst" else (
        arcs[1 - arcs.index(arc)], {"rise": "fall", "fall": "rise"}[edge], (row + 1) % len(SYN_SLEWS))
    for v in (hi, hi * 0.999):
        spec = syn_spec()
        spec[pin]["plant"][at] = v
        assert syn_items(spec) == {}, (at, v)
    spec = syn_spec()
    spec[pin]["plant"][at] = hi * 1.001
    items = syn_items(spec)
    assert list(items) == [key(*pin)], items
    assert "> max_transition" in items[key(*pin)], items


@pytest.mark.parametrize("pin", SYN_PINS, ids=lambda p: "/".join(p))
def test_band_gate_at_its_limit(pin):
    """a pin's worst transition at the last load at (1 - band) x max_transition x 0.999: that pin alone named;
    at the bound and x 1.001: nothing"""
    lo, hi = syn_window()
    for v in (lo, lo * 1.001):
        spec = syn_spec()
        spec[pin]["worst"] = v
        assert syn_items(spec) == {}, v
    spec = syn_spec()
    spec[pin]["worst"] = lo * 0.999
    items = syn_items(spec)
    assert list(items) == [key(*pin)], items
    assert "< (1 - band) x max_transition" in items[key(*pin)], items


@pytest.mark.parametrize("factor", [1.001, 0.999, None])
def test_max_capacitance_not_the_last_load_index_is_named(factor):
    """one pin's max_capacitance x 1.001, x 0.999 or missing: that pin alone named"""
    pin = ("syn_b", "Q")
    spec = syn_spec()
    spec[pin]["cap"] = None if factor is None else spec[pin]["cap"] * factor
    items = syn_items(spec)
    assert list(items) == [key(*pin)], items
    head = "none" if factor is None else f"{spec[pin]['cap']} pF"
    assert items[key(*pin)] == f"{head}: the last load index of its tables is {SYN_CELLS['syn_b'][0][-1]} pF", items


def test_doubled_max_capacitance_damage_is_named(damages):
    """the damage flowspec_limit_doubled (the routed block's test) applied here: that pin alone named, its
    max_capacitance no longer the last load index"""
    recipe = damages["flowspec_limit_doubled"]
    text = scaled_pin_attribute(syn_liberty(syn_spec()), "syn_a", "Y", recipe["attribute"], recipe["factor"])
    items = {k: v for k, v in flowspec.liberty_items(SYN_CORNER, text).items() if "/" in k}
    assert list(items) == [key("syn_a", "Y")], items
    assert "the last load index of its tables is 0.2 pF" in items[key("syn_a", "Y")]


@pytest.mark.parametrize("arc,kind", [("CLK", "cell_fall"), ("RESET_B", "rise_transition")])
@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_a_table_whose_last_load_index_differs_is_named(arc, kind, factor):
    """one table of one pin with its last load index x 1.001 or x 0.999: that pin alone named"""
    pin = ("syn_b", "QN")
    spec = syn_spec()
    spec[pin]["index"][(arc, kind)][-1] *= factor
    items = syn_items(spec)
    assert list(items) == [key(*pin)], items
    assert "the last load indexes of its tables differ" in items[key(*pin)], items


@pytest.mark.parametrize("pin,named", [(("syn_a", "X"), False), (("syn_b", "Q"), True)])
def test_a_table_without_its_load_index_takes_the_template_one(pin, named):
    """a table without index_2 has its template's (syn_a's loads): right for syn_a, a differing last load for
    syn_b (named)"""
    spec = syn_spec()
    spec[pin]["index"][(SYN_CELLS[pin[0]][1][0], "fall_transition")] = None
    items = syn_items(spec)
    assert list(items) == ([key(*pin)] if named else []), items


def test_transition_values_that_miss_the_load_index_are_named():
    """a transition table with 3 load columns of values under 2 load indexes (the same last one): that pin
    alone named"""
    pin = ("syn_a", "Y")
    spec = syn_spec()
    loads = SYN_CELLS["syn_a"][0]
    spec[pin]["index"][("B", "rise_transition")] = [loads[0], loads[-1]]
    items = syn_items(spec)
    assert list(items) == [key(*pin)], items
    assert "rise_transition of the arc from B: values do not match its 2 load indexes" in items[key(*pin)], items
