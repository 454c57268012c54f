"""The Verilog models with their specify blocks under Icarus: a setup violation is flagged, a clean
capture is not (the clean run is the check's counterpart that must stay silent)."""
import re

import pytest

from grpadff import procs, tools, views
from grpadff.template import REPO


def setup_limit():
    m = re.search(r"\$setuphold\(posedge CLK, D, ([\d.]+),", views.VERILOG.read_text())
    return float(m.group(1))


def icarus(tmp_path, bench, *defines):
    """the library models and one testbench of tests/cases compiled and run by Icarus: what it printed"""
    tools.need("iverilog", "vvp")
    exe = tmp_path / "tb.vvp"
    comp = procs.run(["iverilog", "-gspecify", *defines, "-o", exe, views.VERILOG, REPO / "tests" / "cases" / bench], tmp_path)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    res = procs.run(["vvp", exe], tmp_path)
    return res.stdout + res.stderr


def simulate(tmp_path, delta):
    return icarus(tmp_path, "tb_dfrbp_setup.v", f"-DDELTA={delta}")


@pytest.mark.parametrize("violates", [True, False])
def test_setup_violation_is_flagged_only_when_it_happens(tmp_path, violates):
    limit = setup_limit()
    out = simulate(tmp_path, round(limit / 2, 4) if violates else round(limit * 4 + 1, 4))
    flagged = "setup" in out.lower() and "violation" in out.lower()
    assert flagged == violates, out


def test_enable_flop_model_keeps_q_while_de_is_low(tmp_path):
    out = icarus(tmp_path, "tb_dfrbpe_enable.v")
    assert re.findall(r"q=(\S)", out) == ["0", "1", "1", "0"], out


def test_set_reset_flop_model_follows_the_priority(tmp_path):
    """reset wins while both are low; releasing RESET_B with SET_B still low sets Q at once"""
    out = icarus(tmp_path, "tb_sdfrsbp_priority.v")
    assert re.findall(r"q=(\S)", out) == ["0", "1", "1", "0", "1", "0"], out

