import pytest

from grpadff import damage, functional, pex
from grpadff.library import generators
from grpadff.template import value


@pytest.mark.parametrize("corner", list(value("corners")))
@pytest.mark.parametrize("cell", list(generators()))
def test_extracted_cell_follows_its_model(fresh, cell, corner):
    assert functional.check(cell, corner) == []


def test_inner_node_cut_fails_simulation(fresh, damages, tmp_path):
    case = damages["lvs_inner_cut"]
    gds = getattr(damage, case["damage"])(case["cell"], tmp_path)
    pex.extract(case["cell"], gds=gds, out_dir=tmp_path / "pex")
    fails = functional.check(case["cell"], "tt", pex_dir=tmp_path / "pex")
    assert fails, "the truth-table bench passed a buffer with its inner node cut"
