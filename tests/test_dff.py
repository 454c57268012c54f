"""grpadff_dfrbp_1 alone: kit DRC between taps, kit LVS against the hand schematic, the sequential
bench on the extracted netlist at every corner, and a damaged copy (master storage node cut)."""
import pytest

from grpadff import drc, lvs, pex, seqbench, seqdamage
from grpadff.arrays import flanked
from grpadff.draw import new_layout
from grpadff.library import generators
from grpadff.template import BUILD, value

CELL = "grpadff_dfrbp_1"
CORNERS = list(value("corners"))


@pytest.fixture(scope="module")
def flop():
    gds = BUILD / "gds" / f"{CELL}.gds"  # this cell only: the library GDS is left to make cells
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    generators()[CELL](ly)
    ly.write(str(gds))
    pex.extract(CELL)
    return gds


def test_flop_is_drc_clean_between_taps(flop):
    assert drc.check(*flanked([CELL], top_name="dff_flanked"), "dff_flanked") == 0


def test_flop_matches_its_schematic(flop, tmp_path):
    ok, why = lvs.run_one(CELL, tmp_path / "lvs")
    assert ok, why


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_flop_follows_the_model(flop, tmp_path, corner):
    net = seqbench.netlist_for(CELL, "pex", tmp_path)
    assert seqbench.check(CELL, net, corner, tmp_path / "run") == []


def test_master_storage_cut_is_caught_by_lvs_and_bench(flop, tmp_path):
    gds = seqdamage.storage_link_cut(CELL, tmp_path / "damaged")
    ok, _ = lvs.run_one(CELL, tmp_path / "lvs", gds_cell=str(gds))
    assert not ok, "LVS passed the flop with its master storage node cut"
    extracted = pex.extract(CELL, gds=gds, out_dir=tmp_path / "pex")
    net = seqbench.netlist_for(CELL, "pex", tmp_path / "bench", source=extracted)
    assert seqbench.check(CELL, net, "tt", tmp_path / "run"), "the sequential bench passed the cut flop"
