import klayout.db as kdb

from grpadff import checks, kit
from grpadff.library import generators
from grpadff.template import BUILD


def test_no_grpadff_cell_equals_a_kit_cell(fresh):
    assert checks.equal_to_kit(BUILD / "gds" / "grpadff.gds", list(generators())) == []


def test_a_renamed_kit_cell_is_caught(tmp_path):
    """a kit cell written under a grpadff name must be found (the damaged copy lives only in tmp)"""
    src = kdb.Layout()
    src.read(str(kit.kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    fake = ly.create_cell("grpadff_fake")
    fake.copy_tree(src.cell("sg13g2_inv_1"))
    path = tmp_path / "fake.gds"
    ly.write(str(path))
    assert ("grpadff_fake", "sg13g2_inv_1") in checks.equal_to_kit(path, ["grpadff_fake"])
