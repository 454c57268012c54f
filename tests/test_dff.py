"""The flip-flops alone: kit DRC between taps, kit LVS against the hand schematic, the sequential
bench on the extracted netlist at every corner, and damaged copies (master storage node cut on the
plain and the enable flop; data and scan inputs swapped on the scan flop; set and reset swapped on the
set-reset flop)."""
import pytest

from grpadff import drc, lvs, pex, seqbench, seqdamage
from grpadff.arrays import flanked
from grpadff.draw import new_layout
from grpadff.library import generators
from grpadff.template import BUILD, value

CELL = "grpadff_dfrbp_1"
SCAN = "grpadff_sdfrbp_1"
ENABLE = "grpadff_dfrbpe_1"
FLOPS = [CELL, "grpadff_dfrbp_2", "grpadff_dfsbp_1", SCAN, "grpadff_sdfrbp_2", ENABLE, "grpadff_sdfrsbp_1"]
CORNERS = list(value("corners"))


@pytest.fixture(scope="module")
def flop():
    for cell in FLOPS:  # these cells only: the library GDS is left to make cells
        gds = BUILD / "gds" / f"{cell}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        ly = new_layout()
        generators()[cell](ly)
        ly.write(str(gds))
        pex.extract(cell)
    return FLOPS


def test_flops_are_drc_clean_between_taps(flop):
    assert drc.check(*flanked(FLOPS, top_name="dff_flanked"), "dff_flanked") == 0


@pytest.mark.parametrize("cell", FLOPS)
def test_flop_matches_its_schematic(flop, tmp_path, cell):
    ok, why = lvs.run_one(cell, tmp_path / "lvs")
    assert ok, why


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_extracted_flop_follows_the_model(flop, tmp_path, cell, corner):
    net = seqbench.netlist_for(cell, "pex", tmp_path)
    assert seqbench.check(cell, net, corner, tmp_path / "run") == []


@pytest.mark.parametrize("other", ["SCD", "SCE"])
def test_scan_inputs_swapped_with_d_are_caught_by_lvs_and_bench(flop, tmp_path, other):
    gds = seqdamage.pin_labels_swapped(SCAN, "D", other, tmp_path / "damaged")
    ok, _ = lvs.run_one(SCAN, tmp_path / "lvs", gds_cell=str(gds))
    assert not ok, f"LVS passed the scan flop with D and {other} swapped"
    extracted = pex.extract(SCAN, gds=gds, out_dir=tmp_path / "pex")
    net = seqbench.netlist_for(SCAN, "pex", tmp_path / "bench", source=extracted)
    assert seqbench.check(SCAN, net, "tt", tmp_path / "run"), f"the sequential bench passed D and {other} swapped"


@pytest.mark.parametrize("cell", [CELL, ENABLE])
def test_master_storage_cut_is_caught_by_lvs_and_bench(flop, tmp_path, cell):
    gds = seqdamage.storage_link_cut(cell, tmp_path / "damaged")
    ok, _ = lvs.run_one(cell, tmp_path / "lvs", gds_cell=str(gds))
    assert not ok, f"LVS passed {cell} with its master storage node cut"
    extracted = pex.extract(cell, gds=gds, out_dir=tmp_path / "pex")
    net = seqbench.netlist_for(cell, "pex", tmp_path / "bench", source=extracted)
    assert seqbench.check(cell, net, "tt", tmp_path / "run"), f"the sequential bench passed the cut {cell}"


def test_set_and_reset_swapped_are_caught_by_lvs_and_bench(flop, tmp_path):
    cell = "grpadff_sdfrsbp_1"
    gds = seqdamage.pin_labels_swapped(cell, "SET_B", "RESET_B", tmp_path / "damaged")
    ok, _ = lvs.run_one(cell, tmp_path / "lvs", gds_cell=str(gds))
    assert not ok, "LVS passed the set-reset flop with SET_B and RESET_B swapped"
    extracted = pex.extract(cell, gds=gds, out_dir=tmp_path / "pex")
    net = seqbench.netlist_for(cell, "pex", tmp_path / "bench", source=extracted)
    assert seqbench.check(cell, net, "tt", tmp_path / "run"), "the sequential bench passed SET_B and RESET_B swapped"
