"""Damaged copies of a fresh flip-flop, made by the tests (the flop counterpart of grpadff.damage)."""
import klayout.db as kdb

from grpadff import kit
from grpadff.draw import new_layout
from grpadff.library import tier_specs
from grpadff.template import BUILD
from grpadff.tiers import TierCell


def tier_spec_of(cell):
    return next((s for s in tier_specs() if s["name"] == cell), None)


def storage_link_cut(cell, out_dir, net="m1"):
    """the Metal1 that carries the master storage node m1 to the gate of the m2 inverter, removed: the
    wire to the m2 inverter's gate contact (the cell data name that contact in MASTER_STORAGE)"""
    ly = kdb.Layout()
    ly.read(str(BUILD / "gds" / f"{cell}.gds"))
    c = ly.cell(cell)
    li = ly.layer(*kit.layer("Metal1"))
    tier = tier_spec_of(cell)
    if not tier:
        raise SystemExit(f"{cell}: not a four-tier flop, no master storage wire to cut")
    tc = TierCell(new_layout(), tier)
    tc.draw()  # places the contacts the wire ends on
    boxes = tc.wire_boxes(net, tier["master_storage"])
    for box in boxes:
        want = kdb.DBox(*box)
        hit = [s for s in c.shapes(li).each() if s.dbox == want]
        if len(hit) != 1:
            raise SystemExit(f"{cell}: expected one {net} Metal1 box at {box}, found {len(hit)}")
        c.shapes(li).erase(hit[0])
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.gds"
    ly.write(str(path))
    return path


def pin_labels_swapped(cell, a, b, out_dir):
    """the pin texts of inputs a and b exchanged (each pin wired to the other's devices)"""
    ly = kdb.Layout()
    ly.read(str(BUILD / "gds" / f"{cell}.gds"))
    c = ly.cell(cell)
    swap = {a: b, b: a}
    found = set()
    for layer in ("Metal2.text", "Metal2.pin"):
        for s in c.shapes(ly.layer(*kit.layer(layer))).each():
            if s.is_text() and s.text.string in swap:
                found.add(s.text.string)
                s.text = kdb.Text(swap[s.text.string], s.text.trans)
    if found != {a, b}:
        raise SystemExit(f"{cell}: pin labels {a} and {b} not both found (found {sorted(found)})")
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.gds"
    ly.write(str(path))
    return path
