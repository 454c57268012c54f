"""make views: lib/grpadff.cdl, lib/grpadff.lef, lib/grpadff.v and the Liberty of every corner.
LEF pins are read back from the generated GDS; Liberty and Verilog delays from build/char."""
import re
import sys


import jinja2
import klayout.db as kdb

from grpadff import flowspec, kit
from grpadff.char.axes import constraint_slews, kit_axes
from grpadff.char.procedures import load
from grpadff.library import generators
from grpadff.logic import STATE, asynchronous_pins, function, pins, sequential
from grpadff.schematic import CDL, library_text
from grpadff.template import BUILD, REPO, site, value

LIB = REPO / "lib"
LEF = LIB / "grpadff.lef"
VERILOG = LIB / "grpadff.v"
SPECIFY_POINT = (1, 1)  # (slew index, load index) of the kit's delay axes: the point of every cell's tables (interpolated
                        # in its own load axis) used in the Verilog specify blocks


def liberty_path(corner):
    return LIB / f"{value('corners')[corner]['lib']}.lib"


def fmt(x):
    return f"{x:.6g}"


def table_text(rows):
    return ", \\\n            ".join('"' + ", ".join(fmt(v) for v in r) + '"' for r in rows)


def load_gds(cell):
    ly = kdb.Layout()
    ly.read(str(BUILD / "gds" / f"{cell}.gds"))
    return ly, ly.cell(cell)


def cell_size(cell):
    ly, c = load_gds(cell)
    box = c.dbbox_per_layer(ly.layer(*kit.layer("prBoundary.boundary")))
    return box.width(), box.height()


def physical_only(cell):
    return not function(cell)


FOOTPRINT_DRIVE = re.compile(r"_\d+(?=(_h)?$)")


def footprint(cell):
    """cell_footprint: the name without the library prefix and the drive (grpadff_dfrbp_2 -> dfrbp), so
    that OpenROAD's match_footprint swaps only cells of one function"""
    return FOOTPRINT_DRIVE.sub("", cell.removeprefix(value("library") + "_"))


def joined(values):
    return ", ".join(fmt(v) for v in values)


def constraint_groups(groups):
    """Liberty constraint timing groups from the characterization: setup/hold/recovery/removal tables"""
    out = []
    for g in groups:
        out.append({"related": g["related"], "type": g["type"], "template": "constraint_3x3",
                    "index_1": joined(g["index_1"]), "index_2": joined(g["index_2"]),
                    "tables": {f"{e}_constraint": table_text(g[e]) for e in ("rise", "fall") if e in g}})
    return out


def width_groups(pin, widths):
    """min_pulse_width timing groups (rise_constraint: the high pulse, fall_constraint: the low one)"""
    if not widths:
        return []
    tables = {f"{e}_constraint": '"' + joined(widths[level]) + '"'
              for e, level in (("rise", "high"), ("fall", "low")) if level in widths}
    return [{"related": pin, "type": "min_pulse_width", "template": "mpw_3", "index_1": joined(widths["index"]),
             "index_2": None, "tables": tables}]


ARC_TABLES = {"cell_rise": "rise_delay", "rise_transition": "rise_slew", "cell_fall": "fall_delay",
              "fall_transition": "fall_slew"}
POWER_TABLES = {"rise_power": "rise_energy", "fall_power": "fall_energy"}


def liberty_cells(corner, names=None):
    cells = []
    for name in names or generators():
        w, h = cell_size(name)
        ins, outs = pins(name)
        ff = sequential(name)
        entry = {"name": name, "area": fmt(w * h), "footprint": footprint(name), "physical": physical_only(name),
                 "inputs": [], "outputs": [], "ff": ff or None}
        if physical_only(name):
            entry.update(leakage=[], leakage_avg=0)
            cells.append(entry)
            continue
        res = load(name, corner)
        entry["leakage"] = [(w_, fmt(v)) for w_, v in res["leakage"]]
        entry["leakage_avg"] = fmt(sum(v for _, v in res["leakage"]) / len(res["leakage"]))
        for p in ins:
            c = res["pins"][p]
            power = res.get("pin_power", {}).get(p)
            entry["inputs"].append({
                "name": p, "cap": fmt((c["rise_capacitance"] + c["fall_capacitance"]) / 2),
                "rise": fmt(c["rise_capacitance"]), "fall": fmt(c["fall_capacitance"]), "clock": p == res.get("clock"),
                "timing": width_groups(p, res.get("min_pulse_width", {}).get(p)) + constraint_groups(res.get("constraints", {}).get(p, [])),
                "power": power and {"index_1": joined(power["index"]), "rise": '"' + joined(power["rise"]) + '"',
                                    "fall": '"' + joined(power["fall"]) + '"'}})
        slews = joined(res["slews"])
        for o in outs:
            arcs = []
            for a in (a for a in res.get("arcs", []) if a["to"] == o):
                # an arc with one output edge only (a clear or preset) carries that edge's tables; its other
                # power edge is a scalar 0, as in the kit
                arcs.append({"from": a["from"], "sense": a["sense"], "type": a.get("type", "combinational"),
                             "tables": {lib: table_text(a[key]) for lib, key in ARC_TABLES.items() if key in a},
                             "power": {lib: table_text(a[key]) if key in a else None for lib, key in POWER_TABLES.items()}
                             if any(k in a for k in POWER_TABLES.values()) else None})
            entry["outputs"].append({"name": o, "function": function(name)[o], "arcs": arcs, "index_1": slews,
                                     "index_2": joined(res["loads"][o]) if arcs else None,
                                     "max_capacitance": fmt(res["max_capacitance"][o]) if arcs else None})
        cells.append(entry)
    return cells


def env():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(REPO / "grpadff" / "templates"), keep_trailing_newline=True)


def liberty_text(corner, names=None):
    """the Liberty of the library (names: of these cells only, for a partial characterization)"""
    c = value("corners")[corner]
    ax = kit_axes(corner)
    return env().get_template("liberty.lib.j2").render(
        name=c["lib"], corner=c, slews=joined(ax["slews"]), loads=joined(ax["loads"]), thresholds=ax["thresholds"],
        constraint_index=joined(constraint_slews(corner)), limits=flowspec.limits(corner),
        cells=liberty_cells(corner, names))


# ---- LEF

def shapes_by_label(ly, cell, layer, whole=False):
    """net -> [DBox] of pin shapes carrying that net's label; whole: the pin's metal of that layer in full (the
    drawn polygons that touch the pin shape), so that none of the pin's own metal is left to the OBS (a pin boxed
    in by its own net's obstruction above and below offers the router no access: grpadff_sdfrbp_1_h's SCE)"""
    pin_li = ly.layer(*kit.layer(f"{layer}.pin"))
    txt_li = ly.layer(*kit.layer(f"{layer}.text"))
    texts = [(s.text.string, s.text.trans.disp) for s in cell.shapes(txt_li).each() if s.is_text()]
    region = kdb.Region(cell.begin_shapes_rec(pin_li)).merged()
    drawn = kdb.Region(cell.begin_shapes_rec(ly.layer(*kit.layer(layer)))).merged()
    out = {}
    for net, pt in texts:
        for poly in region.each():
            if poly.bbox().enlarged(1, 1).contains(pt):
                if whole:
                    metal = drawn.interacting(kdb.Region(poly)).decompose_trapezoids_to_region()
                    out.setdefault(net, []).extend(p.bbox().to_dtype(ly.dbu) for p in metal.each())
                else:
                    out.setdefault(net, []).append(poly.bbox().to_dtype(ly.dbu))
    return out


OBS_LAYERS = ("Metal1", "Metal2", "Metal3")  # every routing layer a cell draws on


def obstructions(ly, cell, pin_boxes, layer="Metal1"):
    """metal of the layer that is not a pin (rails, signal pins), as merged rectangles"""
    li = ly.layer(*kit.layer(layer))
    reg = kdb.Region(cell.begin_shapes_rec(li)).merged()
    for b in pin_boxes:
        reg -= kdb.Region(b.to_itype(ly.dbu))
    return [p.to_dtype(ly.dbu) for p in reg.decompose_trapezoids_to_region().each()]


LEF_CLASS = {"grpadff_tap": "CORE WELLTAP", "grpadff_tiehi": "CORE TIEHIGH", "grpadff_tielo": "CORE TIELOW"}


def rect(b):
    return f"RECT {b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f} ;"


def lef_macro(cell):
    ly, c = load_gds(cell)
    w, h = cell_size(cell)
    ins, outs = pins(cell) if function(cell) else ([], [])
    lines = [f"MACRO {cell}",
             f"  CLASS {LEF_CLASS.get(cell, 'CORE SPACER' if cell.startswith('grpadff_fill') else 'CORE')} ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;", f"  SIZE {w:.3f} BY {h:.3f} ;",
             "  SYMMETRY X Y ;", f"  SITE {site()['name']} ;"]
    rails = shapes_by_label(ly, c, "Metal1")
    sig = shapes_by_label(ly, c, "Metal2", whole=True)
    for net in ins + outs:
        if net not in sig:
            raise SystemExit(f"[views] {cell}: pin {net} has no labelled Metal2 pin shape in the GDS")
        d = "INPUT" if net in ins else "OUTPUT"
        lines += [f"  PIN {net}", f"    DIRECTION {d} ;", "    USE SIGNAL ;", "    PORT", "      LAYER Metal2 ;"]
        lines += [f"        {rect(b)}" for b in sig[net]] + ["    END", f"  END {net}"]
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                  "      LAYER Metal1 ;"]
        lines += [f"        {rect(b)}" for b in rails[net]] + ["    END", f"  END {net}"]
    pin_boxes = {"Metal1": [b for bs in rails.values() for b in bs], "Metal2": [b for bs in sig.values() for b in bs]}
    obs = []
    for layer in OBS_LAYERS:
        boxes = obstructions(ly, c, pin_boxes.get(layer, []), layer)
        obs += [f"    LAYER {layer} ;"] * bool(boxes) + [f"      {rect(p.bbox())}" for p in boxes]
    if obs:
        lines += ["  OBS", *obs, "  END"]
    return "\n".join(lines + [f"END {cell}", ""])


def lef_text():
    s = site()
    head = [f"# grpadff cell abstracts: generated by grpadff.views from build/gds (make views)",
            "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
            f"SITE {s['name']}", "  CLASS CORE ;", "  SYMMETRY X Y ;", f"  SIZE {s['width']:.3f} BY {s['height']:.3f} ;",
            f"END {s['name']}", ""]
    return "\n".join(head) + "\n".join(lef_macro(c) for c in generators()) + "\nEND LIBRARY\n"


# ---- Verilog

def _between(index, x):
    """(k, fraction) of x between index[k] and index[k + 1], clamped to the ends"""
    k = max(0, min(len(index) - 2, sum(1 for v in index[1:-1] if v <= x)))
    return k, min(1.0, max(0.0, (x - index[k]) / (index[k + 1] - index[k])))


def interpolated(index_1, index_2, values, x1, x2=None):
    """a table's value at (x1, x2) (a 1-D table: index_2 None), linear between its points"""
    i, a = _between(index_1, x1)
    if index_2 is None:
        return values[i] + a * (values[i + 1] - values[i])
    j, b = _between(index_2, x2)
    row = lambda r: values[r][j] + b * (values[r][j + 1] - values[r][j])  # noqa: E731
    return row(i) + a * (row(i + 1) - row(i))


def verilog_text(names=None):
    """the Verilog models of the library (names: of these cells only)"""
    tt = verilog_corner()
    out = [f"// grpadff behavioural models: generated by grpadff.views (make views).",
           f"// specify delays: corner {tt}, input slew {specify_point(tt)[0]} ns, load {specify_point(tt)[1]} pF (the kit's "
           f"delay axes at {SPECIFY_POINT}), interpolated in each cell's tables.",
           "`timescale 1ns/1ps", ""]
    for cell in names or generators():
        ins, outs = pins(cell) if function(cell) else ([], [])
        ports = outs + ins
        out.append(f"module {cell} ({', '.join(ports)});")
        out += [f"  output {o};" for o in outs] + [f"  input {i};" for i in ins]
        ff = sequential(cell)
        if ff:
            out += verilog_flop(cell, ff, outs, tt)
            continue
        for o in outs:
            expr = function(cell)[o].replace("!", "~")
            expr = {"1": "1'b1", "0": "1'b0"}.get(expr, expr)
            out.append(f"  assign {o} = {expr};")
        res = load(cell, tt) if ins else None
        out.append("  specify")
        for a in (res or {}).get("arcs", []):
            out.append(f"    ({a['from']} => {a['to']}) = ({at_point(res, a, 'rise_delay', tt):.4f}, "
                       f"{at_point(res, a, 'fall_delay', tt):.4f});")
        out += ["  endspecify", "endmodule", ""]
    return "\n".join(out)


def verilog_expr(expr: str, fixed: dict = None) -> str:
    """a Liberty boolean expression in Verilog, with some pins replaced by constants"""
    for pin, v in (fixed or {}).items():
        expr = re.sub(rf"\b{pin}\b", f"1'b{v}", expr)
    return re.sub(rf"\b{STATE}\b", "iq", expr).replace("!", "~")


def specify_point(corner):
    """(slew ns, load pF) of the Verilog specify delays and checks: the kit's delay axes at SPECIFY_POINT"""
    ax = kit_axes(corner)
    return ax["slews"][SPECIFY_POINT[0]], ax["loads"][SPECIFY_POINT[1]]


def at_point(res, arc, table, corner):
    """an arc's table (a characterization result's) at the specify point, interpolated in the cell's own axes"""
    slew, load = specify_point(corner)
    return interpolated(res["slews"], res["loads"][arc["to"]], arc[table], slew, load)


def verilog_flop(cell, ff, outs, corner):
    """behavioural flop with the Liberty's clk->Q delays, its setup/hold, recovery/removal and pulse
    widths as timing checks"""
    res = load(cell, corner)
    slew = specify_point(corner)[0]   # the checks at the slew of the specify delays
    clk, d = ff["clocked_on"], ff["data"]
    forcing = asynchronous_pins(ff)  # in priority order
    q, qn = outs
    lines = ["  reg iq;", "  reg notifier;",
             f"  always @(posedge {clk} or {' or '.join(f'negedge {p}' for p, _ in forcing)})"]
    lines += [f"    {'else if' if k else 'if'} (!{p}) iq <= 1'b{f};" for k, (p, f) in enumerate(forcing)]
    lines += [f"    else iq <= {verilog_expr(ff['next_state'])};"]
    for k, (p, _) in enumerate(forcing[:-1]):  # a higher-priority pin released while a lower one still forces
        lines += [f"  always @(posedge {p})"] + [f"    {'else if' if j else 'if'} (!{lo}) iq <= 1'b{f};"
                                                 for j, (lo, f) in enumerate(forcing[k + 1:])]
    lines += [f"  assign {q} = iq;", f"  assign {qn} = ~iq;", "  specify"]
    released = " && ".join(f"{p} === 1'b1" for p, _ in forcing)
    for a in res["arcs"]:
        pol = "+" if a["to"] == q else "-"
        if a["type"] in ("clear", "preset"):  # one output edge: the same delay for both
            t = at_point(res, a, "fall_delay" if "fall_delay" in a else "rise_delay", corner)
            lines.append(f"    (negedge {a['from']} => ({a['to']} {pol}: 1'b{int(a['type'] == 'preset')})) = ({t:.4f}, {t:.4f});")
            continue
        lines.append(f"    (posedge {a['from']} => ({a['to']} {pol}: {d})) = ({at_point(res, a, 'rise_delay', corner):.4f}, "
                     f"{at_point(res, a, 'fall_delay', corner):.4f});")
    checks = {p: {g["type"]: max(interpolated(g["index_1"], g["index_2"], g[e], slew, slew) for e in ("rise", "fall") if e in g)
                  for g in groups} for p, groups in res.get("constraints", {}).items()}
    setups = {p: c for p, c in checks.items() if "setup_rising" in c}
    if not setups:
        return lines + ["  endspecify", "endmodule", ""]
    for p, c in setups.items():
        lines.append(f"    $setuphold(posedge {clk}, {p}, {c['setup_rising']:.4f}, {c['hold_rising']:.4f}, notifier);")
    for clr, _ in forcing:
        rec = checks.get(clr, {})
        if rec:
            lines.append(f"    $recrem(posedge {clr}, posedge {clk}, {rec['recovery_rising']:.4f}, "
                         f"{rec['removal_rising']:.4f}, notifier);")
    edge_of = {"high": "posedge", "low": "negedge"}
    for pin, widths in res.get("min_pulse_width", {}).items():
        lines += [f"    $width({edge_of[level]} {pin}, {interpolated(widths['index'], None, widths[level], slew):.4f}, 0, notifier);"
                  for level in ("high", "low") if level in widths]
    lines += ["  endspecify",
              "  // the setup checks in procedural form, for simulators without timing checks (Icarus); a pin is",
              "  // checked when next_state depends on it at the edge"]
    for p, c in setups.items():
        setup = c["setup_rising"]
        selects = (f" && ({verilog_expr(ff['next_state'], {p: 1})}) !== ({verilog_expr(ff['next_state'], {p: 0})})"
                   if ff["next_state"] != p else "")
        lines += [f"  realtime t_{p};", f"  initial t_{p} = -1.0e9;", f"  always @({p}) t_{p} = $realtime;",
                  f"  always @(posedge {clk})",
                  f"    if ({released}{selects} && $realtime - t_{p} < {setup:.4f})",
                  f"      $display(\"%t %m: setup violation: {p} changed %.4f ns before posedge {clk} (limit {setup:.4f} ns)\", $realtime, $realtime - t_{p});"]
    return lines + ["endmodule", ""]


CELL_BLOCK = {"lib": re.compile(r"^  cell \((\w+)\) \{.*?^  \}$", re.M | re.S),
              "v": re.compile(r"^module (\w+) .*?^endmodule$", re.M | re.S)}


def cell_blocks(text: str, kind: str) -> dict:
    """cell name -> its group of a Liberty (kind 'lib') or its module of the Verilog ('v')"""
    return {m.group(1): m.group(0) for m in CELL_BLOCK[kind].finditer(text)}


def partial_targets(names):
    """committed view -> (kind, text regenerated for some cells only, Liberty corner or None) of the views that
    need characterization data; names: the cells (at every corner), or cell -> the corners characterized (a
    corner's Liberty for the cells characterized there, the Verilog for those characterized at its corner)"""
    plan = names if isinstance(names, dict) else {n: list(value("corners")) for n in names}
    at = lambda corner: [n for n, cs in plan.items() if corner in cs]  # noqa: E731
    out = {}
    if at(verilog_corner()):
        out[VERILOG] = ("v", verilog_text(at(verilog_corner())), None)
    for corner in value("corners"):
        if at(corner):
            out[liberty_path(corner)] = ("lib", liberty_text(corner, at(corner)), corner)
    return out


def verilog_corner():  # noqa: N802
    """the corner whose delays the Verilog specify blocks carry: the template's first"""
    return next(iter(value("corners")))


def targets():
    """committed view -> text it must hold"""
    views = {CDL: library_text, LEF: lef_text, VERILOG: verilog_text}
    for corner in value("corners"):
        views[liberty_path(corner)] = lambda corner=corner: liberty_text(corner)
    return views


def separator(text: str, kind: str):
    """the text between the first two cell groups of a view, None with fewer than two"""
    blocks = list(cell_blocks(text, kind).values())
    if len(blocks) < 2:
        return None
    end = text.index(blocks[0]) + len(blocks[0])
    return text[end:text.index(blocks[1])]


# Liberty header lines that hold the template's design-rule limits (block.limits), no characterization data
HEADER_LIMITS = re.compile(r"^  default_max_\w+ : [^;\n]*;\n", re.M)


def header(text: str, kind: str) -> str:
    """a view's text before its first cell group"""
    blocks = list(cell_blocks(text, kind).values())
    return text[:text.index(blocks[0])] if blocks else text


def spliced(committed: str, text: str, kind: str) -> str:
    """the committed view with the cell groups of a partial regeneration (text) put in: a cell already
    there replaced, a new one inserted after the cell before it in library order. The headers must agree,
    but for a Liberty's design-rule defaults (HEADER_LIMITS), which are taken from the regenerated header"""
    blocks = cell_blocks(text, kind)
    head, old_head = header(text, kind), header(committed, kind)
    if head != old_head:
        if kind != "lib" or HEADER_LIMITS.sub("", head) != HEADER_LIMITS.sub("", old_head):
            raise SystemExit(f"[views] the {kind} header differs from the committed one (beyond the limit "
                             "defaults default_max_*): run make char views")
        committed = head + committed[len(old_head):]
    sep = separator(text, kind) or separator(committed, kind) or "\n"
    order = list(generators())
    for name, block in blocks.items():
        have = cell_blocks(committed, kind)
        if name in have:
            committed = committed.replace(have[name], block, 1)
            continue
        before = [n for n in order[:order.index(name)] if n in have]
        at = committed.index(have[before[-1]]) + len(have[before[-1]]) if before else len(head)
        committed = committed[:at] + (sep + block if before else block + sep) + committed[at:]
    return committed


def spliced_liberty(committed: str, text: str, corner: str) -> str:
    """spliced() for a corner's Liberty; every pin limit of the result, the groups kept from the committed
    file too, must be the template's (block.limits): a changed limit needs every cell's group anew"""
    out = spliced(committed, text, "lib")
    stale = [k for k, v in flowspec.liberty_items(corner, out).items() if "/" in k]
    if stale:
        raise SystemExit(f"[views] {liberty_path(corner).name}: {len(stale)} pin limits differ from the template's "
                         f"block.limits (first: {stale[0]}): run make char views")
    return out


def main(names=None):
    """every view from build/char; names: only these cells' Liberty groups and Verilog modules are
    regenerated and put into the committed files (the other cells need no characterization data)"""
    LIB.mkdir(exist_ok=True)
    partial = partial_targets(names) if names else {}
    for path, make in targets().items():
        if path in partial:
            kind, text, corner = partial[path]
            path.write_text(spliced_liberty(path.read_text(), text, corner) if corner else
                            spliced(path.read_text(), text, kind))
        else:
            path.write_text(make())
        print(f"[views] {path.relative_to(REPO)}", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:] or None)
