"""Checks on the views: LEF against GDS, committed against regenerated, OpenSTA reading, Liberty
against a fresh simulation, and no grpadff cell equal to a kit cell (XOR of Activ, GatPoly, Metal1)."""
import random
import re
import tempfile
from pathlib import Path

import klayout.db as kdb

from grpadff import kit, procs
from grpadff.logic import asynchronous_pins, function, sequential
from grpadff.template import BUILD
from grpadff.tools import need

NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


# ---- LEF against GDS

def lef_pins(lef_text: str) -> dict:
    """(macro, pin) -> [(layer, x0, y0, x1, y1)]"""
    out = {}
    for m in re.finditer(r"^MACRO (\S+)(.*?)^END \1", lef_text, re.S | re.M):
        for p in re.finditer(r"^  PIN (\S+)(.*?)^  END \1", m.group(2), re.S | re.M):
            layer = None
            for line in p.group(2).splitlines():
                lm = re.match(r"\s*LAYER (\S+) ;", line)
                if lm:
                    layer = lm.group(1)
                rm = re.match(r"\s*RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", line)
                if rm:
                    out.setdefault((m.group(1), p.group(1)), []).append((layer, *map(float, rm.groups())))
    return out


def lef_vs_gds(lef_text: str, gds_dir: Path = None) -> list:
    """every LEF pin rectangle must be a labelled pin shape of that net in the cell's GDS"""
    gds_dir = gds_dir or BUILD / "gds"
    errors = []
    for (macro, pin), rects in lef_pins(lef_text).items():
        ly = kdb.Layout()
        ly.read(str(gds_dir / f"{macro}.gds"))
        cell = ly.cell(macro)
        for layer, x0, y0, x1, y1 in rects:
            pin_li = ly.layer(*kit.layer(f"{layer}.pin"))
            txt_li = ly.layer(*kit.layer(f"{layer}.text"))
            box = kdb.DBox(x0, y0, x1, y1).to_itype(ly.dbu)
            shapes = kdb.Region(cell.begin_shapes_rec(pin_li)).merged()
            inside = shapes & kdb.Region(box)
            if inside.area() != box.area():
                errors.append(f"{macro}: LEF pin {pin} {x0},{y0} {x1},{y1} is not covered by {layer}.pin in the GDS")
                continue
            labels = [s.text.string for s in cell.shapes(txt_li).each()
                      if s.is_text() and shapes.interacting(kdb.Region(box)).bbox().contains(s.text.trans.disp)]
            if pin not in labels:
                errors.append(f"{macro}: LEF pin {pin} sits on a {layer} shape labelled {labels or 'nothing'}")
    return errors


# ---- committed views against regenerated ones

def same_text(a: str, b: str, rel: float = 1e-4) -> list:
    """differences between two view texts: words must be equal, numbers equal to rel"""
    ta, tb = re.findall(r"[^\s,;()\"\\]+", a), re.findall(r"[^\s,;()\"\\]+", b)
    if len(ta) != len(tb):
        return [f"{len(ta)} words against {len(tb)}"]
    diffs = []
    for i, (x, y) in enumerate(zip(ta, tb)):
        if NUM.match(x) and NUM.match(y):
            fx, fy = float(x), float(y)
            if abs(fx - fy) > rel * max(abs(fx), abs(fy)) + 1e-12:
                diffs.append(f"word {i}: {x} against {y}")
        elif x != y:
            diffs.append(f"word {i}: {x} against {y}")
    return diffs[:10]


# ---- OpenSTA

def sta_messages(lib: Path) -> str:
    """what OpenSTA prints while reading the Liberty and listing its cells"""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as fh:
        fh.write(f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    res = procs.run([need("sta")["sta"], "-no_splash", "-exit", fh.name], timeout=procs.HANG_GUARD_S)
    return res.stdout + res.stderr


# ---- Liberty against a fresh simulation (the characterizer's own benches at a drawn point)

def _cell_body(lib_text, cell):
    return re.search(rf"cell \({re.escape(cell)}\) \{{(.*?)\n  \}}", lib_text, re.S).group(1)


def _pin_body(lib_text, cell, pin):
    return re.search(rf"\n    pin \({re.escape(pin)}\) \{{(.*?)\n    \}}", _cell_body(lib_text, cell), re.S).group(1)


def _index(lib_text, group, table, which):
    """a table's own index_1/index_2, else its template's"""
    m = re.search(rf"{table} \((\w+)\) \{{(.*?)\}}", group, re.S)
    own = re.search(rf'{which} \("([^"]+)"\);', m.group(2))
    if own is None:
        tpl = re.search(rf"_template \({m.group(1)}\) \{{([^}}]*)\}}", lib_text)
        own = tpl and re.search(rf'{which} \("([^"]+)"\);', tpl.group(1))
    if own is None:
        raise LookupError(f"{table}: no {which}")
    return [float(x) for x in own.group(1).split(",")]


def _values(group, table):
    t = re.search(rf"{table} \(\w+\) \{{.*?values \((.*?)\);", group, re.S).group(1)
    return [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]+)"', t)]


def liberty_table(lib_text: str, cell: str, pin: str, related: str, table: str) -> tuple:
    """(index_1, index_2, values) of one table of one output pin of one cell"""
    body = _pin_body(lib_text, cell, pin)
    group = next(g for g in body.split("timing ()") if f'related_pin : "{related}";' in g and f"{table} (" in g)
    return _index(lib_text, group, table, "index_1"), _index(lib_text, group, table, "index_2"), _values(group, table)


def liberty_arcs(lib_text: str, cell: str) -> list:
    """[{from, to, type, edges}] of the delay arcs of one cell, read from the Liberty (edges: rise/fall tables)"""
    arcs = []
    for pin, body in re.findall(r"\n    pin \((\w+)\) \{(.*?)\n    \}", _cell_body(lib_text, cell), re.S):
        for group in body.split("timing ()")[1:]:
            edges = [e for e in ("rise", "fall") if f"cell_{e} (" in group]
            if edges:
                arcs.append({"from": re.search(r'related_pin : "(\w+)";', group).group(1), "to": pin,
                             "type": re.search(r"timing_type : (\w+);", group).group(1), "edges": edges})
    return arcs


def simulated_delay(cell, corner, arc, edge, slew, loads, netlist=None, tag="resim"):
    """the delay (ns) of one arc and output edge at (slew, loads {output: pF}) by the characterizer's bench"""
    from grpadff.char import async_arc, delay
    from grpadff.char.bench import Dut
    dut = Dut(cell, corner, netlist or BUILD / "pex" / f"{cell}.spice", tag)
    if arc["type"] == "combinational":
        rows = delay.run_arc(dut, arc["from"], arc["to"], slew, [loads[arc["to"]]])
        return rows[0][edge]["delay"]
    if arc["type"] == "rising_edge":
        m, free = delay.clock_point(dut, slew, loads)
        stored = int(edge == "rise") if arc["to"] == "Q" else int(edge == "fall")   # the level the edge stores
        return m[f"d{arc['to']}_{'r1' if stored == free else 'r3'}"] * 1e9   # r1 stores the free level, r3 the forced
    forced = dict(asynchronous_pins(sequential(cell)))[arc["from"]]
    return max(async_arc.point(dut, arc["from"], forced, slew, loads, lv)[f"d{arc['to']}"] for lv in async_arc.LEVELS) * 1e9


def resim(lib_text: str, cell: str, corner: str, seed, netlist=None) -> dict:
    """one arc of the cell (a combinational, CLK -> Q or clear/preset arc) at a random table point: the
    Liberty value against a new ngspice run (the other outputs at the same load column)"""
    rng = random.Random(f"{seed}-{cell}-{corner}")
    arc = rng.choice(liberty_arcs(lib_text, cell))
    edge = rng.choice(arc["edges"])
    slews, loads, rows = liberty_table(lib_text, cell, arc["to"], arc["from"], f"cell_{edge}")
    i, j = rng.randrange(len(slews)), rng.randrange(len(loads))
    first = {}
    for a in liberty_arcs(lib_text, cell):
        first.setdefault(a["to"], a)
    column = {o: liberty_table(lib_text, cell, o, a["from"], f"cell_{a['edges'][0]}")[1][j] for o, a in first.items()}
    sim = simulated_delay(cell, corner, arc, edge, slews[i], column, netlist)
    return {"cell": cell, "arc": f"{arc['from']}->{arc['to']} {edge}", "slew": slews[i], "load": loads[j],
            "table": rows[i][j], "sim": sim, "error": abs(rows[i][j] - sim) / abs(sim)}


def liberty_constraint(lib_text: str, cell: str, pin: str, timing_type: str, edge: str) -> tuple:
    """(index_1, index_2 or None, values) of the rise_ or fall_constraint of one timing group (setup_rising,
    min_pulse_width, ...) of an input pin"""
    body = _pin_body(lib_text, cell, pin)
    group = next(g for g in body.split("timing ()") if f"timing_type : {timing_type};" in g)
    table = f"{edge}_constraint"
    if not re.search(rf"{table} \((\w+)\)", group):
        raise KeyError(f"{cell} {pin} {timing_type}: no {table}")
    if re.search(rf"{table} \(scalar\)", group):
        raise SystemExit(f"{cell} {pin} {timing_type}: {table} is a scalar, not a table over the slews")
    i1 = _index(lib_text, group, table, "index_1")
    try:
        i2 = _index(lib_text, group, table, "index_2")
    except LookupError:
        i2 = None
    vals = _values(group, table)
    return i1, i2, vals if i2 is not None else vals[0]


LIMIT_MARGIN = 0.10    # of the limit (setup, hold, recovery, removal, width), at least LIMIT_MARGIN_NS (a few search steps)
LIMIT_MARGIN_NS = 0.015

KIND = {"setup_rising": "setup", "hold_rising": "hold", "recovery_rising": "recovery", "removal_rising": "removal"}


def constraint_timing(lib_text, cell):
    """[(pin, timing_type, edge)] of every constraint table of the flop"""
    out = []
    for pin, body in re.findall(r"\n    pin \((\w+)\) \{(.*?)\n    \}", _cell_body(lib_text, cell), re.S):
        for group in body.split("timing ()")[1:]:
            m = re.search(r"timing_type : (\w+);", group)
            if m and m.group(1) in KIND:
                out += [(pin, m.group(1), e) for e in ("rise", "fall") if f"{e}_constraint (" in group]
    return out


def constraint_resim(lib_text: str, cell: str, corner: str, seed, netlist=None, pick=None, largest=False) -> dict:
    """one constraint table entry of the flop (random pin, type, edge, point; pick: (pin, type, edge); largest:
    the entry of the largest magnitude): every data setting passes with the Liberty value plus a margin, and
    not every one with it minus it"""
    from grpadff.char.bench import Dut
    from grpadff.char.constraint import Check
    rng = random.Random(f"constraint-{seed}-{cell}-{corner}")
    pin, ttype, edge = pick or rng.choice(constraint_timing(lib_text, cell))
    i1, i2, vals = liberty_constraint(lib_text, cell, pin, ttype, edge)
    i, j = rng.randrange(len(i1)), rng.randrange(len(i2))
    if largest:
        i, j = max(((a, b) for a in range(len(i1)) for b in range(len(i2))), key=lambda ab: abs(vals[ab[0]][ab[1]]))
    limit = vals[i][j]
    margin = max(LIMIT_MARGIN * abs(limit), LIMIT_MARGIN_NS)
    check = Check(Dut(cell, corner, netlist or BUILD / "pex" / f"{cell}.spice", "resim"), pin, KIND[ttype], edge)
    settings = check.settings()
    above = all(check.passes(s, i1[i], i2[j], limit + margin) for s in settings)
    below = all(check.passes(s, i1[i], i2[j], limit - margin) for s in settings)
    return {"cell": cell, "pin": pin, "type": ttype, "edge": edge, "slews": (i1[i], i2[j]), "limit": limit,
            "margin": margin, "passes_above": above, "passes_below": below, "ok": above and not below}


def width_resim(lib_text: str, cell: str, corner: str, seed, netlist=None, pick=None, first=False) -> dict:
    """one minimum pulse width of the flop (random pin, level, slew; pick: (pin, edge)): the pulse passes
    for every stored value at the Liberty width plus a margin, and not for every one at it minus the margin"""
    from grpadff.char.bench import Dut
    from grpadff.char.pulse_width import Width
    rng = random.Random(f"width-{seed}-{cell}-{corner}")
    ff = sequential(cell)
    forced = dict(asynchronous_pins(sequential(cell)))
    choices = [(ff["clocked_on"], "rise"), (ff["clocked_on"], "fall")] + [(p, "fall") for p in forced]
    pin, edge = pick or rng.choice(choices)
    index, _, vals = liberty_constraint(lib_text, cell, pin, "min_pulse_width", edge)
    i = 0 if first else rng.randrange(len(index))   # first: the smallest slew (the larger ones sit at the ramp's own width)
    limit = vals[i]
    margin = max(LIMIT_MARGIN * abs(limit), LIMIT_MARGIN_NS)
    dut = Dut(cell, corner, netlist or BUILD / "pex" / f"{cell}.spice", "resim")
    level = 1 if edge == "rise" else 0
    widths = [Width(dut, pin, level, v) for v in (0, 1)] if pin == ff["clocked_on"] else [Width(dut, pin, 0, forced=forced[pin])]
    above = all(w.passes(index[i], limit + margin) for w in widths)
    below = all(w.passes(index[i], limit - margin) for w in widths)
    return {"cell": cell, "pin": pin, "level": "high" if level else "low", "slew": index[i], "limit": limit,
            "margin": margin, "passes_above": above, "passes_below": below, "ok": above and not below}


# ---- no kit cell copied: XOR of Activ, GatPoly, Metal1

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


def layer_regions(ly, cell):
    return [kdb.Region(cell.begin_shapes_rec(ly.layer(*kit.layer(name)))).merged() for name in XOR_LAYERS]


def equal_to_kit(our_gds: Path, our_cells, kit_gds: Path = None) -> list:
    """[(our cell, kit cell)] whose Activ, GatPoly and Metal1 XOR to nothing (as placed, or mirrored in x or y)"""
    kit_gds = kit_gds or kit.kit_file("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
    kly = kdb.Layout()
    kly.read(str(kit_gds))
    oly = kdb.Layout()
    oly.read(str(our_gds))
    kit_regs = {c.name: layer_regions(kly, c) for c in kly.each_cell() if c.name.startswith("sg13g2_")}
    hits = []
    for name in our_cells:
        ours = layer_regions(oly, oly.cell(name))
        for kname, kregs in kit_regs.items():
            for t in (kdb.ICplxTrans(), kdb.ICplxTrans(kdb.ICplxTrans.M0), kdb.ICplxTrans(kdb.ICplxTrans.M90)):
                moved = [r.transformed(t) for r in ours]
                # align lower-left corners before comparing
                if not all(m.is_empty() == k.is_empty() for m, k in zip(moved, kregs)):
                    break
                shift = [k.bbox().p1 - m.bbox().p1 for m, k in zip(moved, kregs) if not m.is_empty()]
                d = shift[0] if shift else kdb.Vector()
                if all((m.moved(d) ^ k).is_empty() for m, k in zip(moved, kregs)):
                    hits.append((name, kname))
                    break
    return hits


def logic_cells(names):
    return [n for n in names if function(n)]
