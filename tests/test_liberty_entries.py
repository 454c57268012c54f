"""The flop Liberty entries of issue 10 (grpadff/verify/liberty.py) on every committed corner, and each term of
the check on a planted copy where one item alone fails and is named: a constraint index short of the kit's
range, a table of 2 points, a missing table, internal power, pulse width, a leakage state, the leakage mean
just past its tolerance (and just inside), a footprint, a Verilog check just past its tolerance (and inside)."""
import re

import pytest

from grpadff import views
from grpadff.char.axes import kit_axes
from grpadff.template import value
from grpadff.verify import liberty

CORNERS = list(value("corners"))
TT = CORNERS[0]


@pytest.fixture(scope="module")
def lib_tt():
    return views.liberty_path(TT).read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_has_every_entry(corner):
    assert liberty.entry_errors(views.liberty_path(corner).read_text(), corner) == []


def test_committed_verilog_checks_follow_the_liberty(lib_tt):
    assert liberty.specify_errors(lib_tt, views.VERILOG.read_text(), views.verilog_corner()) == []


def in_pin(text, cell, pin, old, new, after=None):
    """text with the first `old` in the cell's own pin group (after `after` there, when given) replaced by `new`"""
    start = text.index(f"\n    pin ({pin}) {{", text.index(f"cell ({cell})"))
    at = text.index(after, start) if after else start
    i = text.index(old, at)
    return text[:i] + new + text[i + len(old):]


def in_cell(text, cell, old, new):
    i = text.index(old, text.index(f"cell ({cell})"))
    return text[:i] + new + text[i + len(old):]


def kit_first():
    return f"{kit_axes(TT)['constraint_index'][0]}"


def kit_points():
    """the constraint axis of the Liberty as printed (the template's points of the kit's index)"""
    from grpadff.char.axes import constraint_slews
    return [f"{x:g}" for x in constraint_slews(TT)]


PLANTED = {
    "index short of the kit's range": (
        lambda t: in_pin(t, "grpadff_sdfrbp_1", "SCE", f'index_1 ("{kit_first()}', f'index_1 ("{float(kit_first()) + 1e-4:.4f}',
                         "timing_type : setup_rising;"),
        "grpadff_sdfrbp_1 SCE setup_rising rise_constraint: index"),
    "two points": (
        lambda t: in_pin(t, "grpadff_dfrbp_1", "RESET_B", 'index_2 ("' + ", ".join(kit_points()[:2]), 'index_2 ("' + kit_points()[0],
                         "timing_type : removal_rising;"),
        "grpadff_dfrbp_1 RESET_B removal_rising rise_constraint: 3 x 2 points"),
    "missing table": (
        lambda t: in_pin(t, "grpadff_dfrbp_1", "D", "fall_constraint (", "fall_limit (", "timing_type : hold_rising;"),
        "grpadff_dfrbp_1 D hold_rising fall_constraint: no table"),
    "internal power": (
        lambda t: in_pin(t, "grpadff_dfrbp_2", "D", "internal_power ()", "internal_energy ()"),
        "grpadff_dfrbp_2 D: no internal_power"),
    "pulse width": (
        lambda t: in_pin(t, "grpadff_dfsbp_1", "SET_B", "fall_constraint (mpw_3)", "fall_limit (mpw_3)"),
        "grpadff_dfsbp_1 SET_B: no min_pulse_width fall_constraint"),
    "leakage state": (
        lambda t: in_cell(t, "grpadff_dfrbpe_1", '&RESET_B&Q";', '&RESET_B&!Q";'),
        "grpadff_dfrbpe_1: leakage states"),
    "footprint": (
        lambda t: in_cell(t, "grpadff_inv_2", 'cell_footprint : "inv";', 'cell_footprint : "inv2";'),
        "grpadff_inv_2: cell_footprint inv2"),
}


@pytest.mark.parametrize("case", list(PLANTED))
def test_one_planted_entry_is_named_alone(lib_tt, case):
    plant, named = PLANTED[case]
    errors = liberty.entry_errors(plant(lib_tt), TT)
    assert len(errors) == 1 and errors[0].startswith(named), errors


def leakage_mean(text, cell):
    body = views.cell_blocks(text, "lib")[cell]
    vals = [float(v) for v in re.findall(r'leakage_power \(\) \{\s*value : ([-\d.e+]+);', body)]
    return sum(vals) / len(vals)


@pytest.mark.parametrize("share, named", [(0.9, False), (1.1, True)])
def test_leakage_mean_just_inside_and_just_past(lib_tt, share, named):
    cell = "grpadff_sdfrsbp_1"
    mean = leakage_mean(lib_tt, cell)
    old = re.search(r"cell_leakage_power : ([-\d.e+]+);", views.cell_blocks(lib_tt, "lib")[cell]).group(0)
    bad = in_cell(lib_tt, cell, old, f"cell_leakage_power : {mean * (1 + share * liberty.MEAN_REL):.12g};")
    errors = liberty.entry_errors(bad, TT)
    if named:
        assert len(errors) == 1 and errors[0].startswith(f"{cell}: cell_leakage_power"), errors
    else:
        assert errors == []


@pytest.mark.parametrize("shift, named", [(0.4, False), (2.0, True)])
def test_verilog_check_just_inside_and_just_past(lib_tt, shift, named):
    """a $setuphold setup moved by shift x SPECIFY_ABS (the printed 4 decimals are within half of it already)"""
    text = views.VERILOG.read_text()
    m = re.search(r"(\$setuphold\(posedge CLK, D, )([-\d.]+)", views.cell_blocks(text, "v")["grpadff_dfrbp_1"])
    moved = f"{float(m.group(2)) + shift * liberty.SPECIFY_ABS:.6f}"
    at = text.index(m.group(0), text.index("module grpadff_dfrbp_1 "))
    bad = text[:at] + m.group(1) + moved + text[at + len(m.group(0)):]
    errors = liberty.specify_errors(lib_tt, bad, views.verilog_corner())
    if named:
        assert len(errors) == 1 and errors[0].startswith("grpadff_dfrbp_1 D setup_rising"), errors
    else:
        assert errors == []
