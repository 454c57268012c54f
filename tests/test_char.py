"""The characterizer's mechanisms (grpadff/char), each on a planted case that fails on the old behaviour:
count-limited searches, the worst data setting, both stored values of a pulse width, both CLK levels of a
clear arc, the arc type from the output edge, the hold edge, the capture verdict's gates. The committed
Liberty's entries are checked in tests/test_liberty_entries.py."""
import re

import pytest

from grpadff import kit, views
from grpadff.char import async_arc, axes, bench, constraint, pulse_width, search
from grpadff.char.bench import Dut
from grpadff.char.settings import constraint_settings, release_settings
from grpadff.library import generators
from grpadff.logic import asynchronous_pins, sequential
from grpadff.template import BUILD, value

CORNERS = list(value("corners"))
FLOPS = [n for n in generators() if sequential(n)]
RES = value("char.resolution")
SLEW0 = axes.kit_axes(CORNERS[0])["slews"][0]   # the kit's smallest slew


# ---- searches: limits by count, each gate with its just-past case

def test_bracket_finds_a_limit_within_the_resolution():
    calls = []

    def ok(x):
        calls.append(x)
        return x >= 0.1234
    found = search.bracket(ok, 0.0, -1.0, 1.0, "planted")
    assert 0.1234 <= found <= 0.1234 + RES
    assert len(calls) <= 1 + value("char.expand_steps") + value("char.search_steps")


@pytest.mark.parametrize("limit, fails", [(0.999, False), (1.001, True)])
def test_bracket_refuses_a_limit_past_its_bound(limit, fails):
    """the bench's bound 1.0 ns: a limit just inside is found, one just past is refused naming what"""
    if fails:
        with pytest.raises(RuntimeError, match="planted: fails up to the bench's bound"):
            search.bracket(lambda x: x >= limit, 0.0, -1.0, 1.0, "planted")
    else:
        assert abs(search.bracket(lambda x: x >= limit, 0.0, -1.0, 1.0, "planted") - limit) <= RES


def test_bracket_expansion_is_limited_by_count():
    """first_step doubled expand_steps times reaches first_step * (2**(n+1) - 1) above the guess: a limit just
    inside is found, one just past is refused"""
    n, step = value("char.expand_steps"), value("char.first_step")
    reach = step * (2 ** (n + 1) - 1)
    assert abs(search.bracket(lambda x: x >= reach - 1e-6, 0.0, -100.0, 100.0, "planted") - reach) <= RES
    with pytest.raises(RuntimeError, match="doublings"):
        search.bracket(lambda x: x >= reach + 1e-6, 0.0, -100.0, 100.0, "planted")


def test_bisect_stops_by_count():
    """search_steps halvings at most, whatever the resolution"""
    calls = []
    search.bisect(lambda x: calls.append(x) or x > 0.3, 0.0, 1e6)
    assert len(calls) == value("char.search_steps")


def test_worst_takes_the_hardest_setting_not_the_first():
    """the old bench measured one data setting (SCE with D = 0, SCD = 1, the easy one): the entry must be the
    worst over the settings, here the second one"""
    limits = {"easy": 0.25, "hard": 0.336, "middle": 0.30}
    got, which = search.worst(list(limits), lambda s, at: limits[s], lambda s, x: x >= limits[s], "planted")
    assert (got, which) == (0.336, "hard")


# ---- settings read from next_state

def test_scan_enable_setup_has_both_data_settings():
    """SCE decides next_state only where D != SCD: both such settings are measured (the old bench had one)"""
    got = {s.levels for s in constraint_settings("grpadff_sdfrbp_1", "SCE", "rise", "setup")}
    assert got == {(("D", 0), ("SCD", 1)), (("D", 1), ("SCD", 0))}


def test_hold_rise_is_the_data_rising_after_the_clock_edge():
    """Liberty's rise_constraint of a hold is the constrained pin rising after the clock edge: the edge stores
    the old 0 and the state before it was 1 (the old bench had D falling after the edge under 'rise')"""
    (s,) = constraint_settings("grpadff_dfrbp_1", "D", "rise", "hold")
    assert (s.state, s.target) == (1, 0)
    dut = Dut("grpadff_dfrbp_1", CORNERS[0], BUILD / "pex" / "grpadff_dfrbp_1.spice", "test_char")
    deck = constraint.data_deck(dut, s, "hold", "rise", SLEW0, SLEW0, 0.1)
    clk = [float(x) for x in re.findall(r"([\d.e+-]+)n", re.search(r"^VCLK .*$", deck, re.M).group(0))]
    d = re.search(r"^VD D 0 PWL\((.*)\)$", deck, re.M).group(1).split()
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(d[::2], d[1::2])]
    edge = (clk[-2] + clk[-1]) / 2                       # the measured CLK edge's 50 % time
    after = [(t, v) for t, v in points if t > edge]
    assert after and after[0][1] == 0 and after[-1][1] > 0, points


def test_release_settings_store_the_free_level():
    for cell in FLOPS:
        for pin, forced in asynchronous_pins(sequential(cell)):
            assert release_settings(cell, forced), cell
            assert all(s.target == 1 - forced and s.state == forced for s in release_settings(cell, forced))


# ---- pulse widths and clear arcs: the worse case kept

class FakeWidth:
    def __init__(self, limit):
        self.limit_ns = limit

    def limit(self, slew, guess):
        return self.limit_ns + slew

    def passes(self, slew, x):
        return x >= self.limit_ns + slew


def test_pulse_width_is_the_worse_stored_value():
    """storing 0 needs more than storing 1 (measured 218 against 163 ps, CLK low, tt): the table is the worse"""
    store0, store1 = FakeWidth(0.218), FakeWidth(0.163)
    assert pulse_width.table([store1, store0], [0.0, 0.5]) == [0.218, 0.718]


@pytest.fixture
def clear_arcs(monkeypatch):
    """async_arc.measure with a planted point(): CLK high 30 % slower than CLK low"""
    def point(dut, pin, forced, slew, loads, clk_level, axis=None):
        d = (1.3 if clk_level else 1.0) * 1e-10 * (1 + slew)
        return {"dQ": d, "sQ": d, "dQ_N": d, "sQ_N": d, "e_arc": -1e-15, "e_release": -1e-16, "e_again": -1e-16,
                "q_arc": 1e-15, "q_release": 1e-15, "q_again": -1e-15}
    monkeypatch.setattr(async_arc, "point", point)
    dut = Dut("grpadff_sdfrsbp_1", CORNERS[0], BUILD / "pex" / "grpadff_sdfrsbp_1.spice", "test_char")
    loads = {"Q": [0.001, 0.01], "Q_N": [0.001, 0.02]}
    return async_arc.measure(dut, {"loads": loads})["arcs"]


def test_clear_arc_keeps_the_slower_clk_level(clear_arcs):
    arc = next(a for a in clear_arcs if a["from"] == "RESET_B" and a["to"] == "Q")
    assert arc["fall_delay"][0][0] == pytest.approx(0.13 * (1 + SLEW0))
    assert {lv for row in arc["clk_level_worst"] for lv in row} == {1}


@pytest.mark.parametrize("pin, out, kind, edge", [("RESET_B", "Q", "clear", "fall"), ("RESET_B", "Q_N", "preset", "rise"),
                                                  ("SET_B", "Q", "preset", "rise"), ("SET_B", "Q_N", "clear", "fall")])
def test_arc_type_follows_the_output_edge(clear_arcs, pin, out, kind, edge):
    """Liberty's clear drives the output low, preset high: Q_N <- RESET_B is a preset arc with rise tables (the
    old Liberty had it as clear with rise tables, which OpenSTA does not time)"""
    arc = next(a for a in clear_arcs if a["from"] == pin and a["to"] == out)
    other = "rise" if edge == "fall" else "fall"
    assert arc["type"] == kind and f"{edge}_delay" in arc and f"{other}_delay" not in arc


# ---- names and template values the Liberty writer reads (the entries themselves: tests/test_liberty_entries.py)

def test_footprint_is_the_name_without_the_drive():
    """the header declares in_place_swap_mode match_footprint: inv_1, inv_2 and inv_4 swap among themselves"""
    assert views.footprint("grpadff_inv_4") == views.footprint("grpadff_inv_1") == "inv"
    assert views.footprint("grpadff_sdfrbp_2") == "sdfrbp" and views.footprint("grpadff_dfrbp_1_h") == "dfrbp_h"


@pytest.mark.parametrize("points, ok", [([0, 1, 3], True), ([0, 3], True), ([1, 3], False), ([0, 2], False),
                                        ([0, 3, 1, 3], False)])
def test_constraint_points_must_span_the_kit_index(monkeypatch, points, ok):
    from grpadff import template
    real = template.value
    monkeypatch.setattr(axes, "value", lambda k: points if k == "char.constraint_points" else real(k))
    if ok:
        assert len(axes.constraint_slews(CORNERS[0])) == len(points)
    else:
        with pytest.raises(SystemExit, match="char.constraint_points"):
            axes.constraint_slews(CORNERS[0])


def test_kit_constraint_index_is_read_from_the_kit():
    text = axes.kit_lib_path(CORNERS[0]).read_text()
    m = re.search(r"lu_table_template \(CONSTRAINT_4x4\) \{.*?index_1 \(\"([^\"]+)\"\)", text, re.S)
    assert axes.kit_axes(CORNERS[0])["constraint_index"] == [float(x) for x in m.group(1).split(",")]
    assert kit.kit_file("libs.ref/sg13g2_stdcell/lib").is_dir()


def test_a_clock_edge_inside_the_reset_recovery_is_refused(monkeypatch):
    """the CLK -> Q bench releases the reset a settle time before its first edge; with the edge at the release (the
    bench's own first version had 0.2 ns, inside the ss recovery: clk->Q tables 0.8 to 13 ns) the capture moves to a
    later edge and the point is refused, naming the outputs; the bench as it is gives the committed ss table's value"""
    from grpadff import checks
    from grpadff.char import delay
    cell, corner = "grpadff_dfrbp_2", "ss"
    slew, load = axes.kit_axes(corner)["slews"][0], value("char.constraint_load")
    dut = Dut(cell, corner, BUILD / "pex" / f"{cell}.spice", "test_char")
    m, _ = delay.clock_point(dut, slew, {"Q": load, "Q_N": load})
    i1, i2, rows = checks.liberty_table(views.liberty_path(corner).read_text(), cell, "Q", "CLK", "cell_rise")
    assert i1[0] == slew
    assert m["dQ_r1"] * 1e9 == pytest.approx(views.interpolated(i1, i2, rows, slew, load), rel=0.05)
    monkeypatch.setattr(delay, "settle", lambda: 0.0)
    with pytest.raises(RuntimeError, match="dQ_r1.*later than half a clock period"):
        delay.clock_point(dut, slew, {"Q": load, "Q_N": load})


def test_a_re_run_procedure_keeps_the_arc_order():
    """make char PROCEDURES=clock: the re-measured arcs take their old places (the Liberty's timing groups keep the
    order of a full characterization, which the suite compares), pins are merged, other keys kept"""
    from grpadff.char.__main__ import updated
    old = {"arcs": [{"from": "CLK", "to": "Q", "v": 1}, {"from": "RESET_B", "to": "Q", "v": 1}],
           "pins": {"CLK": 1, "D": 1}, "leakage": [1]}
    new = {"arcs": [{"from": "CLK", "to": "Q", "v": 2}], "pins": {"CLK": 2}}
    got = updated(old, new)
    assert [(a["from"], a["v"]) for a in got["arcs"]] == [("CLK", 2), ("RESET_B", 1)]
    assert got["pins"] == {"CLK": 2, "D": 1} and got["leakage"] == [1]


# ---- the capture verdict's gates (char.pushout, char.glitch), each just inside and just past

class Rail:
    vdd = 1.2


NOMINAL = 0.2   # ns, a planted nominal clk->Q


@pytest.mark.parametrize("factor, ok", [(0.999, True), (1.001, False)])
def test_capture_within_the_pushout_passes_and_just_past_fails(factor, ok):
    t = value("char.pushout") * NOMINAL * factor
    m = {"tcq": t * 1e-9, "tfirst": 1e-9, "tlast": 1e-9, "qend": Rail.vdd}
    assert (bench.judged(Rail, m, 0, 1, NOMINAL) is not None) == ok


@pytest.mark.parametrize("target, factor, ok", [(1, 0.999, True), (1, 1.001, False), (0, 0.999, True), (0, 1.001, False)])
def test_capture_must_end_within_the_glitch_of_its_rail(target, factor, ok):
    """the end level of a visible capture: within char.glitch x VDD of the target rail (just inside passes, just
    past fails), for a rise and for a fall"""
    off = value("char.glitch") * Rail.vdd * factor
    q = Rail.vdd - off if target else off
    m = {"tcq": 0.1e-9, "tfirst": 1e-9, "tlast": 1e-9, "qend": q}
    assert (bench.judged(Rail, m, 1 - target, target) is not None) == ok


def test_capture_that_crosses_back_fails():
    m = {"tcq": 0.1e-9, "tfirst": 1e-9, "tlast": 2e-9, "qend": Rail.vdd}
    assert bench.judged(Rail, m, 0, 1) is None


@pytest.mark.parametrize("state, factor, ok", [(0, 0.999, True), (0, 1.001, False), (1, 0.999, True), (1, 1.001, False)])
def test_kept_level_may_not_move_past_the_glitch(state, factor, ok):
    """a level that must stay (hold, removal, a kept state): its excursion within char.glitch x VDD passes, just
    past fails, low and high; any crossing fails"""
    off = value("char.glitch") * Rail.vdd * factor
    m = {"tfirst": None, "qmax": off, "qmin": 0.0} if state == 0 else {"tfirst": None, "qmax": Rail.vdd, "qmin": Rail.vdd - off}
    assert (bench.judged(Rail, m, state, state) == 0.0) == ok
    assert bench.judged(Rail, {**m, "tfirst": 1e-9}, state, state) is None
