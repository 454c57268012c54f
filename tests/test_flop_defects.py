"""The five defects of the old flop Liberty (tests/cases/old_flop_values.yaml), each caught by the independent
bench grpadff/verify/flopbench.py on the extracted netlists at tt, and the committed Liberty checked at the
same points; the bench's gates (bracket margin, clear tolerance, clk->Q push-out, settle levels) each with a
case just inside that passes and one just past that fails. No random draw: no seed to print.

Simulations are kept in module-scoped benches: a point simulated by one test is not simulated again."""
from pathlib import Path

import numpy as np
import pytest
import yaml

from grpadff.verify import flopbench as fb

CASES = Path(__file__).parent / "cases"
GATE_STEPS = 6                 # halvings of the gate bisection: 0.2 ns / 2**6 = 3.1 ps, well under the 2 x 15 ps bracket
GATE_RANGE = (-0.2, 0.0)       # ns: the falling-D hold of grpadff_dfrbp_1 at the smallest slews lies inside


@pytest.fixture(scope="module")
def old():
    cases = yaml.safe_load((CASES / "old_flop_values.yaml").read_text())
    assert cases["source"]["corner"] == "tt"
    return cases


@pytest.fixture(scope="module")
def corner(old):
    return old["source"]["corner"]


@pytest.fixture(scope="module")
def benches(corner):
    made = {}

    def bench(cell):
        if cell not in made:
            made[cell] = fb.FlopBench(cell, corner)
        return made[cell]
    return bench


def committed(corner, read, *args):
    """a table of the committed Liberty; a missing table (the old scalar format) fails the test with the reader's
    message, not a traceback"""
    try:
        return read(fb.committed_liberty(corner), *args)
    except fb.TableMissing as err:
        missing = str(err)
    pytest.fail(f"committed Liberty: {missing}", pytrace=False)


def show(verdict):
    print(verdict.why)
    for line in verdict.details:
        print("   ", line)
    return verdict


# ---------------------------------------------------------------- 1. hold rise / fall swapped

def test_old_hold_pair_is_caught(old, benches):
    """the falling-D hold of the old Liberty is optimistic: the bracket fails, and at the value itself the flop
    captures the new data; that number is the rising-D hold (it passes the bracket as a rise_constraint): the
    pair was swapped. (The old rise_constraint, printed, lies within the margin of the true rising-D hold too;
    as a falling-D hold it sits on the edge of the margin, so it is not asserted either way.)"""
    case = old["hold_swapped"]
    bench = benches(case["cell"])
    sd, sc = case["data_slew"], case["clock_slew"]
    fall = show(bench.check_constraint(case["timing_type"], "fall_constraint", case["pin"], case["fall_constraint"], sd, sc))
    assert not fall.ok and "optimistic" in fall.why, fall.why
    at_value = bench.constraint("hold", case["pin"], "fall", case["fall_constraint"], (), sd, sc)
    print(f"D falls {case['fall_constraint'] * 1e3:.1f} ps after CLK: {at_value.why}")
    assert not at_value.ok and at_value.why.startswith("Q ends at"), at_value.why
    swapped = show(bench.check_constraint(case["timing_type"], "rise_constraint", case["pin"], case["fall_constraint"], sd, sc))
    assert swapped.ok, f"the old falling-D value is not the rising-D hold either: {swapped.why}"
    show(bench.check_constraint(case["timing_type"], "rise_constraint", case["pin"], case["rise_constraint"], sd, sc))


@pytest.mark.parametrize("which", ["rise_constraint", "fall_constraint"])
def test_committed_hold_passes(old, corner, benches, which):
    case = old["hold_swapped"]
    table = committed(corner, fb.read_constraint, case["cell"], case["pin"], case["timing_type"], which)
    v = show(benches(case["cell"]).check_constraint(case["timing_type"], which, case["pin"], table,
                                                    case["data_slew"], case["clock_slew"]))
    assert v.ok, v.why


# ---------------------------------------------------------------- 2. SCE setup at the easy data setting

def test_old_scan_enable_setup_is_caught(old, benches):
    """fails with D=1, SCD=0 at L + m; with the easy setting D=0, SCD=1 alone the old value would pass"""
    case = old["scan_enable_setup"]
    bench = benches(case["cell"])
    sd, sc, L = case["data_slew"], case["clock_slew"], case["rise_constraint"]
    v = show(bench.check_constraint(case["timing_type"], "rise_constraint", case["pin"], L, sd, sc))
    assert not v.ok and "optimistic" in v.why and "D=1,SCD=0" in v.why, v.why
    easy = (("D", 0), ("SCD", 1))
    assert easy in bench.settings(case["pin"])
    alone = show(fb.bracket(lambda x, s: bench.constraint("setup", case["pin"], "rise", x, s, sd, sc), L, [easy],
                            "the easy setting alone"))
    assert alone.ok, alone.why


def test_committed_scan_enable_setup_passes(old, corner, benches):
    case = old["scan_enable_setup"]
    table = committed(corner, fb.read_constraint, case["cell"], case["pin"], case["timing_type"], "rise_constraint")
    v = show(benches(case["cell"]).check_constraint(case["timing_type"], "rise_constraint", case["pin"], table,
                                                    case["data_slew"], case["clock_slew"]))
    assert v.ok, v.why


# ---------------------------------------------------------------- 3. CLK pulse widths storing a 1 only

@pytest.mark.parametrize("which", ["rise_constraint", "fall_constraint"])
def test_old_clock_pulse_width_is_caught(old, benches, which):
    """fails storing 0 at L + m; storing 1 alone the old value would pass"""
    case = old["clock_pulse_widths"]
    bench = benches(case["cell"])
    sc, L = case["clock_slew"], case[which]
    v = show(bench.check_width(which, L, sc))
    assert not v.ok and "optimistic" in v.why and "store=0" in v.why, v.why
    pulse = {"rise_constraint": "high", "fall_constraint": "low"}[which]
    alone = show(fb.bracket(lambda w, s: bench.width(pulse, dict(s)["store"], w, sc), L, [(("store", 1),)],
                            "storing 1 alone"))
    assert alone.ok, alone.why


@pytest.mark.parametrize("which", ["rise_constraint", "fall_constraint"])
def test_committed_clock_pulse_width_passes(old, corner, benches, which):
    case = old["clock_pulse_widths"]
    table = committed(corner, fb.read_min_pulse_width, case["cell"], case["pin"], which)
    v = show(benches(case["cell"]).check_width(which, table, case["clock_slew"]))
    assert v.ok, v.why


# ---------------------------------------------------------------- 4. RESET_B -> Q with CLK low only

@pytest.fixture(scope="module")
def clear_delays(old, benches):
    case = old["clear_arc"]
    bench = benches(case["cell"])
    return {c: bench.clear_delay(c, case["slew"], case["load"]) for c in (0, 1)}


def test_old_clear_arc_is_caught(old, benches, clear_delays):
    """outside the tolerance of the CLK-high delay, the worse; within it of the CLK-low one it was measured at"""
    case = old["clear_arc"]
    v = show(benches(case["cell"]).check_clear(case["cell_fall"], case["slew"], case["load"]))
    assert clear_delays[1] > clear_delays[0], "CLK high is not the worse case here"
    assert not v.ok, v.why
    assert abs(case["cell_fall"] / clear_delays[0] - 1) <= fb.CLEAR_TOLERANCE, "the old value does not match CLK low either"


def test_committed_clear_arc_passes(old, corner, benches):
    case = old["clear_arc"]
    table = committed(corner, fb.read_arc, case["cell"], case["pin"], case["related_pin"], case["timing_type"], "cell_fall")
    v = show(benches(case["cell"]).check_clear(table, case["slew"], case["load"]))
    assert v.ok, v.why


# ---------------------------------------------------------------- 5. setup a scalar at the smallest slew

def test_old_setup_at_large_data_slew_is_caught(old, benches):
    case = old["setup_large_slew"]
    v = show(benches(case["cell"]).check_constraint(case["timing_type"], "rise_constraint", case["pin"],
                                                    case["rise_constraint"], case["data_slew"], case["clock_slew"]))
    assert not v.ok and "optimistic" in v.why, v.why


def test_committed_setup_at_large_data_slew_passes(old, corner, benches):
    case = old["setup_large_slew"]
    table = committed(corner, fb.read_constraint, case["cell"], case["pin"], case["timing_type"], "rise_constraint")
    v = show(benches(case["cell"]).check_constraint(case["timing_type"], "rise_constraint", case["pin"], table,
                                                    case["data_slew"], case["clock_slew"]))
    assert v.ok, v.why


# ---------------------------------------------------------------- gates

@pytest.fixture(scope="module")
def hold_limit(old, benches):
    """(last failing, first passing) falling-D hold of the bench itself, one bisection shared by the gate tests"""
    case = old["hold_swapped"]
    lo, hi = benches(case["cell"]).constraint_limit("hold", case["pin"], "fall", (), case["data_slew"],
                                                    case["clock_slew"], GATE_STEPS, *GATE_RANGE)
    print(f"falling-D hold between {lo * 1e3:.2f} (fails) and {hi * 1e3:.2f} ps (passes)")
    assert hi - lo < 1.9 * fb.MARGIN_FLOOR_NS
    return lo, hi


def off_by(b, k):
    """L with L = b + k x margin(L) (margin depends on L: a few fixed-point turns)"""
    L = b
    for _ in range(20):
        L = b + k * fb.margin(L)
    return L


GATE_CASES = {   # name: (end of the bisection, margins off it, ok?)
    "just inside, below the limit": ("pass", -0.95, True),
    "just past, below the limit (optimistic)": ("fail", -1.05, False),
    "just inside, above the limit": ("fail", +0.95, True),
    "just past, above the limit (pessimistic)": ("pass", +1.05, False),
}


@pytest.mark.parametrize("case", list(GATE_CASES))
def test_bracket_margin_gate(old, benches, hold_limit, case):
    end, k, ok = GATE_CASES[case]
    b = hold_limit[1] if end == "pass" else hold_limit[0]
    L = off_by(b, k)
    c = old["hold_swapped"]
    v = show(benches(c["cell"]).check_constraint(c["timing_type"], "fall_constraint", c["pin"], L, c["data_slew"], c["clock_slew"]))
    assert v.ok == ok, f"{case}: L = {L * 1e3:.2f} ps ({k:+} m off the {end}ing end {b * 1e3:.2f} ps): {v.why}"


@pytest.mark.parametrize("factor, ok", [(1 + 0.95 * fb.CLEAR_TOLERANCE, True), (1 + 1.05 * fb.CLEAR_TOLERANCE, False),
                                        (1 - 0.95 * fb.CLEAR_TOLERANCE, True), (1 - 1.05 * fb.CLEAR_TOLERANCE, False)])
def test_clear_tolerance_gate(clear_delays, factor, ok):
    worst = max(clear_delays.values())
    got, why = fb.judge_clear(factor * worst, clear_delays[0], clear_delays[1])
    print(why)
    assert got == ok, why


VDD = 1.2


def wave(points):
    """a Q waveform through (t ns, fraction of VDD) points, finely sampled"""
    t = np.linspace(0.0, points[-1][0], 4001)
    return t, VDD * np.interp(t, [p[0] for p in points], [p[1] for p in points])


@pytest.mark.parametrize("factor, ok", [(0.99 * fb.DELAY_FACTOR, True), (1.01 * fb.DELAY_FACTOR, False)])
def test_clk_to_q_push_out_gate(factor, ok):
    nominal, edge = 0.2, 1.0
    t, q = wave([(0, 0), (edge + factor * nominal - 0.01, 0), (edge + factor * nominal + 0.01, 1), (4, 1)])
    o = fb.judge(t, q, VDD, edge, 0.5, 1, nominal)
    print(o.why)
    assert o.ok == ok, o.why


@pytest.mark.parametrize("end, ok", [(fb.SETTLE_HIGH + 0.005, True), (fb.SETTLE_HIGH - 0.005, False)])
def test_end_level_gate(end, ok):
    t, q = wave([(0, 0), (1.19, 0), (1.21, end), (4, end)])
    o = fb.judge(t, q, VDD, 1.0, 0.5, 1, 0.2)
    print(o.why)
    assert o.ok == ok, o.why


@pytest.mark.parametrize("bump, ok", [(fb.SETTLE_LOW - 0.005, True), (fb.SETTLE_LOW + 0.005, False)])
def test_hold_settle_gate(bump, ok):
    """a hold capture that settled low and then bumps back: below SETTLE_LOW passes, past it fails"""
    t, q = wave([(0, 1), (1.19, 1), (1.21, 0), (2.0, 0), (2.1, bump), (2.2, 0), (4, 0)])
    o = fb.judge(t, q, VDD, 1.0, 0.5, 0, 0.2, glitch=True)
    print(o.why)
    assert o.ok == ok, o.why


# ---------------------------------------------------------------- the readers

NEW_FORMAT = """library (t) {
  lu_table_template (constraint_3x3) { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("1, 2, 3"); index_2 ("1, 2, 3"); }
  cell (f) {
    pin (CLK) { direction : input;
      timing () { related_pin : "CLK"; timing_type : min_pulse_width;
        rise_constraint (mpw_3) { index_1 ("0.1, 0.5, 2.5"); values ("1, 2, 4"); }
        fall_constraint (mpw_3) { index_1 ("0.1, 0.5, 2.5"); values ("3, 5, 9"); } } }
    pin (D) { direction : input;
      timing () { related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (constraint_3x3) { index_1 ("0.1, 0.5, 2.5"); index_2 ("0.1, 0.5, 2.5");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9"); }
        fall_constraint (scalar) { values ("0.25"); } } }
    pin (Q) { direction : output;
      timing () { related_pin : "RESET_B"; timing_type : clear;
        cell_fall (delay_2x2) { index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 2", "3, 4"); } } }
  }
}
"""


def test_readers_interpolate_and_refuse_scalars(tmp_path):
    lib = tmp_path / "t.lib"
    lib.write_text(NEW_FORMAT)
    setup = fb.read_constraint(lib, "f", "D", "setup_rising", "rise_constraint")
    assert fb.value_at(setup, 0.5, 2.5) == 6
    assert fb.value_at(setup, 0.3, 0.3) == pytest.approx(3.0)      # (1 + 2 + 4 + 5) / 4
    assert fb.value_at(fb.read_min_pulse_width(lib, "f", "CLK", "fall_constraint"), 1.5) == pytest.approx(7.0)
    assert fb.value_at(fb.read_arc(lib, "f", "Q", "RESET_B", "clear", "cell_fall"), 0.2, 0.02) == pytest.approx(2.5)
    assert fb.value_at(0.125, 1.0, 2.0) == 0.125                   # a bare number is a scalar value
    with pytest.raises(fb.TableMissing, match="scalar.*table .* is missing"):
        fb.read_constraint(lib, "f", "D", "setup_rising", "fall_constraint")
    with pytest.raises(fb.TableMissing, match="no such group"):
        fb.read_constraint(lib, "f", "D", "hold_rising", "rise_constraint")
