"""OpenROAD's scan_replace recognises the scan flops from their Liberty test_cell and swaps each in for its
non-scan twin, the plain scan flop for the plain flop and the hardened one for the hardened flop (OpenROAD picks,
among the scan cells of the same function, the one whose Q drive resistance in the Liberty is nearest); a Liberty
without the test_cell groups leaves both flops in place (the damaged copy)."""
import re

from grpadff import kit, procs, tools, views
from grpadff.template import REPO, value

CORNER = next(iter(value("corners")))


def replaced_cell(tmp_path, lib):
    tcl = tmp_path / "scan.tcl"
    tcl.write_text("\n".join([
        f"read_lef {kit.kit_file('libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef')}",
        f"read_lef {views.LEF}", f"read_liberty {lib}",
        f"read_verilog {REPO / 'tests' / 'cases' / 'scan_top.v'}", "link_design top",
        "scan_replace", *[f"puts \"REF {ff} [get_property [get_cells {ff}] ref_name]\"" for ff in ("ff0", "ff1")], ""]))
    res = procs.run([tools.need("openroad")["openroad"], "-exit", "-no_init", tcl], tmp_path)
    refs = dict(re.findall(r"^REF (\S+) (\S+)", res.stdout, re.M))
    assert set(refs) == {"ff0", "ff1"}, res.stdout + res.stderr
    return refs


def test_scan_replace_picks_the_scan_flop_of_each_kind(tmp_path):
    assert replaced_cell(tmp_path, views.liberty_path(CORNER)) == {"ff0": "grpadff_sdfrbp_1", "ff1": "grpadff_sdfrbp_1_h"}


def test_liberty_without_test_cell_is_not_scan_replaced(tmp_path):
    text = views.liberty_path(CORNER).read_text()
    bad = re.sub(r"\n    test_cell \(\) \{.*?\n    \}", "", text, flags=re.S)
    assert bad != text
    lib = tmp_path / "no_test_cell.lib"
    lib.write_text(bad)
    assert replaced_cell(tmp_path, lib) == {"ff0": "grpadff_dfrbp_1", "ff1": "grpadff_dfrbp_1_h"}
