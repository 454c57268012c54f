import pytest

from grpadff import damage, lvs
from grpadff.library import generators

CELLS = [n for n in generators() if n != "grpadff_tap"]


def test_every_cell_matches_its_schematic(fresh):
    assert lvs.main() == 0


@pytest.mark.parametrize("case_name", ["lvs_contact", "lvs_inner_cut"])
def test_damaged_cell_fails_lvs(fresh, damages, tmp_path, case_name):
    case = damages[case_name]
    gds = getattr(damage, case["damage"])(case["cell"], tmp_path)
    ok, why = lvs.run_one(case["cell"], tmp_path / "run", gds_cell=str(gds))
    assert not ok, f"LVS passed a damaged {case['cell']} ({case['damage']})"
