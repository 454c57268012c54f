"""Damaged copies of fresh cells, made by the tests: each one must be caught by its check.
What to damage is data (tests/cases/damages.yaml); how, is here."""
import klayout.db as kdb

from grpadff import kit
from grpadff.template import BUILD, value


def _open(cell):
    ly = kdb.Layout()
    ly.read(str(BUILD / "gds" / f"{cell}.gds"))
    return ly, ly.cell(cell)


def _save(ly, cell, out_dir):
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}.gds"
    ly.write(str(path))
    return path


def _shapes(ly, cell, layer):
    return list(cell.shapes(ly.layer(*kit.layer(layer))).each())


def poly_spacing(cell, out_dir):
    """a GatPoly square beside the first gate's lower end cap, one grid step closer than Gat.b"""
    ly, c = _open(cell)
    gate = min((s.dbox for s in _shapes(ly, c, "GatPoly") if s.dbox.height() > 1.0), key=lambda b: b.left)
    gap = kit.rule("Gat_b") - kit.manufacturing_grid()
    side = kit.rule("Gat_e") ** 0.5 + 0.1
    c.shapes(ly.layer(*kit.layer("GatPoly"))).insert(
        kdb.DBox(gate.right + gap, gate.bottom, gate.right + gap + side, gate.bottom + side))
    return _save(ly, cell, out_dir)


def gate_contact_removed(cell, out_dir):
    """the only contact of the input net (the Cont on the first gate's poly pad)"""
    ly, c = _open(cell)
    activ = kdb.Region(c.begin_shapes_rec(ly.layer(*kit.layer("Activ"))))
    li = ly.layer(*kit.layer("Cont"))
    off = [s for s in c.shapes(li).each() if activ.interacting(kdb.Region(s.bbox())).is_empty()]
    if not off:
        raise SystemExit(f"{cell}: no contact off Activ to remove")
    c.shapes(li).erase(min(off, key=lambda s: s.bbox().left))
    return _save(ly, cell, out_dir)


def link_cut(cell, out_dir):
    """the Metal1 bar that joins an inner node to the next gate (a bar without a Via1)"""
    ly, c = _open(cell)
    li = ly.layer(*kit.layer("Metal1"))
    vias = kdb.Region(c.begin_shapes_rec(ly.layer(*kit.layer("Via1"))))
    bar_h = round(value("pins.via_bar_height") / ly.dbu)
    h = value("rails.width")
    bars = [s for s in c.shapes(li).each() if s.bbox().height() == bar_h and s.bbox().width() > 2 * bar_h
            and vias.interacting(kdb.Region(s.bbox())).is_empty() and s.dbbox().height() != h]
    if len(bars) != 1:
        raise SystemExit(f"{cell}: expected one inner link bar, found {len(bars)}")
    c.shapes(li).erase(bars[0])
    return _save(ly, cell, out_dir)


def lef_pin_moved(lef_text, cell, pin, dx):
    """the first RECT of a LEF pin moved by dx um"""
    head, rest = lef_text.split(f"MACRO {cell}\n", 1)
    pre, pin_part = rest.split(f"  PIN {pin}\n", 1)
    i = pin_part.index("RECT ")
    j = pin_part.index(";", i)
    x0, y0, x1, y1 = map(float, pin_part[i + 5:j].split())
    moved = f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} "
    return head + f"MACRO {cell}\n" + pre + f"  PIN {pin}\n" + pin_part[:i] + moved + pin_part[j:]


def liberty_delay_scaled(lib_text, cell, table, factor):
    """every value of one delay table of one cell multiplied by factor"""
    start = lib_text.index(f"cell ({cell})")
    t = lib_text.index(f"{table} (", start)
    v0 = lib_text.index("values (", t) + len("values (")
    v1 = lib_text.index(");", v0)
    import re
    scaled = re.sub(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", lib_text[v0:v1])
    return lib_text[:v0] + scaled + lib_text[v1:]


def liberty_constraint_scaled(lib_text, cell, pin, timing_type, edge, factor):
    """every value of the rise_/fall_constraint table of one timing group (setup_rising, min_pulse_width, ...)
    of one input pin multiplied by factor"""
    import re
    start = lib_text.index(f"cell ({cell})")
    p = lib_text.index(f"\n    pin ({pin}) {{", start)  # the cell's own pin group, not its test_cell's
    g = lib_text.index(f"timing_type : {timing_type};", p)
    t = lib_text.index(f"{edge}_constraint (", g)
    v0 = lib_text.index("values (", t) + len("values (")
    v1 = lib_text.index(");", v0)
    scaled = re.sub(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) * factor:.6g}", lib_text[v0:v1])
    return lib_text[:v0] + scaled + lib_text[v1:]
