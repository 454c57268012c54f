from grpadff import damage, drc
from grpadff.arrays import abutment, flanked
from grpadff.library import generators


def test_every_cell_between_taps_and_the_abutment_array_are_drc_clean(fresh):
    names = list(generators())
    assert drc.check(*flanked(names), "flanked") == 0
    assert drc.check(*abutment(names), "abutment") == 0


def test_spacing_below_its_rule_is_caught(fresh, damages, tmp_path):
    case = damages["drc_spacing"]
    gds = getattr(damage, case["damage"])(case["cell"], tmp_path)
    v = drc.run_kit_drc(gds, case["cell"], tmp_path / "run")
    assert case["rule"] in {cat for cat, *_ in v}, v
