import yaml

from grpadff import kit
from grpadff.template import REPO, table
from grpadff.template_check import errors


def test_template_agrees_with_the_kit():
    assert errors(table()) == []


def test_damaged_template_is_caught():
    bad = yaml.safe_load((REPO / "tests" / "cases" / "bad_template.yaml").read_text())
    errs = errors(bad)
    assert any("Metal2 pitch" in e for e in errs)
    assert any("LU.a" in e for e in errs)
    assert any("receiver strap track" in e for e in errs)


def test_slice_width_comes_from_the_kit_lef():
    assert kit.pad_slice_width() == kit._lef_macro_size(kit.kit_file("libs.ref/sg13g2_io/lef/sg13g2_io.lef"), "sg13g2_IOPadIn")[0]
    assert kit.pad_slice_width() > 0
