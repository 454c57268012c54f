"""The row cells in a real block: OpenROAD-flow-scripts places and routes flow/designs on grpadff_site rows."""
import os
import shutil
import subprocess
import sys

import klayout.rdb as rdb
import pytest

from grpadff.template import BUILD, REPO

WORK = BUILD / "flow"
DESIGN = "grpadff_chain16"


def run_check(work, out):
    return subprocess.run([sys.executable, str(REPO / "flow" / "check_flow.py"), "--work", str(work), "--design", DESIGN,
                           "--root", str(REPO), "--out", str(out)], capture_output=True, text=True)


@pytest.fixture(scope="module")
def routed(fresh):
    cores = str(min(os.cpu_count() or 2, 4))
    res = subprocess.run(["make", "-C", str(REPO / "flow"), "orfs", "kit-drc", f"NUM_CORES={cores}"],
                         capture_output=True, text=True, timeout=1800)
    assert res.returncode == 0, res.stdout[-3000:] + res.stderr[-2000:]
    return WORK


def test_block_is_placed_and_routed_on_grpadff_rows(routed, tmp_path):
    res = run_check(routed, tmp_path / "flow.md")
    assert res.returncode == 0, res.stdout


def test_routed_block_is_clean_in_the_kit_drc(routed):
    items = 0
    for f in (routed / "kit_drc").glob("*.lyrdb"):
        db = rdb.ReportDatabase("")
        db.load(str(f))
        items += sum(1 for _ in db.each_item())
    assert list((routed / "kit_drc").glob("*.lyrdb")), "the kit DRC wrote no report"
    assert items == 0


def test_flow_check_catches_a_foreign_cell(routed, tmp_path):
    """a damaged copy of the final DEF with one inverter swapped for the kit's must fail the check"""
    res_dir = tmp_path / "results" / "ihp-sg13g2" / DESIGN / "base"
    res_dir.mkdir(parents=True)
    src = routed / "results" / "ihp-sg13g2" / DESIGN / "base" / "6_final.def"
    text = src.read_text()
    assert " grpadff_inv_1 " in text
    (res_dir / "6_final.def").write_text(text.replace(" grpadff_inv_1 ", " sg13g2_inv_1 ", 1))
    for sub in ("logs", "reports"):
        shutil.copytree(routed / sub, tmp_path / sub)
    res = run_check(tmp_path, tmp_path / "flow.md")
    assert res.returncode != 0 and "sg13g2_inv_1" in res.stdout, res.stdout
