"""Every asynchronous arc of every flop is typed right (clear: fall tables, preset: rise tables) and timed by
OpenSTA: on the committed Liberty of each corner, on a corrected copy, and on copies with one arc planted wrong
(tests/cases/arcs_damages.yaml), each of which both checks must name exactly."""
import re
from pathlib import Path

import pytest
import yaml

from grpadff import views
from grpadff.template import value
from grpadff.verify import arcs

CASES = yaml.safe_load((Path(__file__).parent / "cases" / "arcs_damages.yaml").read_text())
PATH_CELL, PATH_FROM, PATH_TO = "grpadff_dfrbp_1", "RESET_B", "Q_N"   # the path the issue asks report_checks for


def group_span(text: str, cell: str, pin: str, related: str) -> tuple:
    """(start, end) of the one timing group of output pin <- related pin of the cell"""
    c = re.search(rf"^  cell \({cell}\) \{{.*?^  \}}$", text, re.S | re.M)
    p = re.compile(rf"^    pin \({pin}\) \{{.*?^    \}}$", re.S | re.M).search(text, c.start(), c.end())
    groups = [g.span() for g in re.compile(r"^      timing \(\) \{.*?^      \}\n", re.S | re.M).finditer(text, p.start(), p.end())
              if f'related_pin : "{related}";' in g.group(0)]
    assert len(groups) == 1, f"{cell} {pin} <- {related}: {len(groups)} timing groups"
    return groups[0]


def retyped(text: str, cell: str, pin: str, related: str, timing_type: str) -> str:
    a, b = group_span(text, cell, pin, related)
    group, n = re.subn(r"timing_type : \w+;", f"timing_type : {timing_type};", text[a:b])
    assert n == 1
    return text[:a] + group + text[b:]


def planted(text: str, case: dict) -> str:
    if case.get("delete"):
        a, b = group_span(text, case["cell"], case["pin"], case["related"])
        return text[:a] + text[b:]
    return retyped(text, case["cell"], case["pin"], case["related"], case["timing_type"])


@pytest.fixture(scope="module")
def good_text() -> str:
    """the committed Liberty with each Q_N <- asynchronous pin group given the type the kit uses (tables kept)"""
    text = views.liberty_path(CASES["corner"]).read_text()
    for cell, flop in arcs.flops(text).items():
        for kind in ("clear", "preset"):
            for related in flop[kind]:
                for pin, types in CASES["good"].items():
                    text = retyped(text, cell, pin, related, types[kind])
    return text


def checked(text: str, name: str, folder: Path) -> tuple:
    path = folder / f"{name}.lib"    # the run folder is build/verify_arcs/<name>
    path.write_text(text)
    return arcs.arc_type_errors(text), arcs.untimed_async_arcs(path)


@pytest.mark.parametrize("corner", list(value("corners")))
def test_committed_liberty(corner):
    path = views.liberty_path(corner)
    assert arcs.flops(path.read_text()), f"{path.name}: no flop (ff group): nothing to check"
    errors, untimed = arcs.arc_type_errors(path.read_text()), arcs.untimed_async_arcs(path)
    assert (errors, untimed) == ([], []), "\n".join([path.name] + errors + untimed)


def test_good_copy(good_text, tmp_path):
    errors, untimed = checked(good_text, f"good_{CASES['corner']}", tmp_path)
    assert (errors, untimed) == ([], [])


@pytest.mark.parametrize("name", list(CASES["damages"]))
def test_planted(good_text, tmp_path, name):
    case = CASES["damages"][name]
    text = planted(good_text, case)
    assert text != good_text
    errors, untimed = checked(text, name, tmp_path)
    assert [e.split(":")[0] for e in errors] == case["lint"], errors
    assert untimed == case["untimed"]


def test_reset_to_qn_path():
    """report_checks through RESET_B -> Q_N of a flop in the committed typ Liberty prints that path"""
    reports = arcs.async_reports(views.liberty_path("tt"), [PATH_CELL], run_dir=arcs.RUN_ROOT / "reset_qn_path")
    report = reports[(PATH_CELL, PATH_FROM, PATH_TO)]
    print(report)
    assert re.search(rf"^Startpoint: {PATH_FROM} ", report, re.M) and re.search(rf"^Endpoint: {PATH_TO} ", report, re.M)
    assert re.search(rf"\s{arcs.INSTANCE}/{PATH_TO} \({PATH_CELL}\)$", report, re.M)
