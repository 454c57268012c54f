"""Hand-drawn xschem schematics against the hand-written CDL (netlisted by xschem, compared by netgen)."""
import re
import shutil
from pathlib import Path

import pytest

from grpadff import tools, xschem


def test_xschem_and_netgen_are_there():
    """a missing one fails here (and in every check below) in one line naming it"""
    tools.need("xschem", "netgen")


@pytest.mark.parametrize("cell", list(xschem.CELLS))
def test_schematic_matches_cdl(cell, tmp_path):
    r = xschem.check(cell, outdir=tmp_path)
    assert r.ok, f"{cell}: {r.verdict}\n" + "\n".join(r.details)


def test_every_dff_subckt_has_a_schematic():
    """each .subckt in cells/dff/*.cdl and cells/dff_h/*.cdl (the hardened DICE flops) has
    <folder>/xschem/<cell>.sch and is checked (in CELLS)"""
    assert {"cells/dff", "cells/dff_h"} <= set(xschem.COVERED)
    assert {"grpadff_dfrbp_1_h", "grpadff_sdfrbp_1_h"} <= set(xschem.CELLS)
    assert xschem.missing() == []


def test_missing_schematic_is_reported(tmp_path):
    """a CDL subcircuit without a schematic is reported, one with a schematic is not"""
    (tmp_path / "cells/dff/xschem").mkdir(parents=True)
    (tmp_path / "cells/dff/a.cdl").write_text(".subckt cell_a A VDD VSS\n.ends\n"
                                             ".subckt cell_b A VDD VSS\n.ends cell_b\n")
    (tmp_path / "cells/dff/xschem/cell_a.sch").write_text("")
    cells = {"cell_a": ("cells/dff/xschem/cell_a.sch", "cells/dff/a.cdl"),
             "cell_b": ("cells/dff/xschem/cell_b.sch", "cells/dff/a.cdl")}
    assert xschem.missing(tmp_path, cells=cells) == [("cell_b", "cells/dff/a.cdl")]
    assert xschem.missing(tmp_path, cells={k: cells[k] for k in ["cell_b"]}) == \
        [("cell_a", "cells/dff/a.cdl"), ("cell_b", "cells/dff/a.cdl")]


def _gate_labels(lines, device):
    """indices of the wires and lab_pins on the gate of an unrotated, unflipped MOS instance"""
    inst = next(l for l in lines if l.startswith("C {") and re.search(rf"\bname={device}\b", l))
    x, y, rot, flip = (float(v) for v in inst.split("}", 1)[1].split()[:4])
    assert rot == 0 and flip == 0, "the damage helper expects an unrotated device"
    points, found, grew = {(x - 20, y)}, set(), True      # gate pin of sg13_lv_nmos/pmos at (-20, 0)
    while grew:
        grew = False
        for i, l in enumerate(lines):
            if l.startswith("N ") and i not in found:
                x1, y1, x2, y2 = (float(v) for v in l.split()[1:5])
                if (x1, y1) in points or (x2, y2) in points:
                    found.add(i)
                    points |= {(x1, y1), (x2, y2)}
                    grew = True
    for i, l in enumerate(lines):
        if l.startswith("C {lab_pin.sym}"):
            px, py = (float(v) for v in l.split("}", 1)[1].split()[:2])
            if (px, py) in points:
                found.add(i)
    return found


def _relabel(lines, idx, old, new):
    for i in idx:
        assert f"lab={old}" in lines[i]
        lines[i] = re.sub(rf"\blab={old}\b", f"lab={new}", lines[i])


def test_swapped_gates_are_caught(tmp_path):
    """copy of the flop schematic with D and RESET_B exchanged between MN4 and MN3 (the series stack)"""
    cell = "grpadff_dfrbp_1"
    src = xschem.ROOT / xschem.CELLS[cell][0]
    work = tmp_path / "damaged"
    work.mkdir()
    shutil.copy(src.with_suffix(".sym"), work)
    lines = src.read_text().splitlines()
    mn4, mn3 = _gate_labels(lines, "MN4"), _gate_labels(lines, "MN3")
    _relabel(lines, mn4, "D", "RESET_B")
    _relabel(lines, mn3, "RESET_B", "D")
    (work / src.name).write_text("\n".join(lines) + "\n")

    r = xschem.check(cell, sch=work / src.name, outdir=tmp_path / "out")
    assert not r.ok
    assert r.verdict == "Netlists do not match.", r.verdict      # netgen itself sees the swap
    assert any("MN4" in d for d in r.details) and any("MN3" in d for d in r.details), r.details


def test_cdl_size_drift_is_reported(tmp_path):
    """the CDL is read at run time: a size change there (here an Nx) fails the cell"""
    cell = "grpadff_drecl"
    cdl = (xschem.ROOT / xschem.CELLS[cell][1]).read_text()
    body = cdl.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    line = next(l for l in body.splitlines() if l.startswith("Q5 "))
    changed = re.sub(r"Nx=\d+", "Nx=3", line)
    (tmp_path / "drift.cdl").write_text(cdl.replace(line, changed))
    r = xschem.check(cell, cdl=tmp_path / "drift.cdl", outdir=tmp_path / "out")
    assert not r.ok and "property errors" in r.verdict
    assert any(d.strip().startswith("Q5:") and "nx" in d for d in r.details), r.details


def test_a_drawing_whose_cell_no_cdl_defines_is_refused(tmp_path):
    """the checked cells are read from the drawings: a schematic of a cell that no CDL of its family
    defines is refused naming it (a checked list typed by hand could leave it out silently)"""
    (tmp_path / "cells/dff/xschem").mkdir(parents=True)
    (tmp_path / "cells/dff/a.cdl").write_text(".subckt cell_a A VDD VSS\n.ends\n")
    (tmp_path / "cells/dff/xschem/cell_a.sch").write_text("")
    assert xschem.schematics(tmp_path) == {"cell_a": ("cells/dff/xschem/cell_a.sch", "cells/dff/a.cdl")}
    (tmp_path / "cells/dff/xschem/cell_z.sch").write_text("")
    with pytest.raises(SystemExit, match="cell_z: drawn in cells/dff/xschem/cell_z.sch, but no CDL"):
        xschem.schematics(tmp_path)


def test_xschem_runs_together_with_a_home_of_its_own(tmp_path, monkeypatch):
    """xschem runs with a HOME under build/ whose .xschem is made first, whatever the caller's HOME (the kit
    notes: xschem runs that start together exit 1 where HOME has no .xschem): eight exports at once all
    write their netlist, and nothing is written in the caller's HOME"""
    from concurrent.futures import ThreadPoolExecutor
    monkeypatch.setenv("HOME", str(tmp_path / "caller_home"))
    assert Path(xschem.env()["HOME"]) == xschem.HOME and (xschem.HOME / ".xschem").is_dir()
    sch = xschem.ROOT / xschem.CELLS["grpadff_inv_1"][0]
    with ThreadPoolExecutor(8) as pool:
        netlists = list(pool.map(lambda i: xschem.export(sch, tmp_path / f"out{i}"), range(8)))
    assert all(n.exists() for n in netlists)
    assert not (tmp_path / "caller_home").exists()
