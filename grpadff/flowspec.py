"""The flow block's timing spec (template table, section block:): the SDC, the RC setting of every corner
and the Liberty limits are written from it, and what the flow used is read back and compared with it.

python -m grpadff.flowspec DIR DESIGN  (run by flow/Makefile before ORFS) writes into DIR:
  DESIGN.sdc      clock, uncertainty, clock transition, input/output delay, load, derates, design limits
  rc_layers.tcl   ORFS LAYER_PARASITICS_FILE: the kit's layer and via RC for every corner (estimates before routing)
  flowspec.mk     ORFS variables: SDC_FILE, CORNERS and <CORNER>_LIB_FILES, LAYER_PARASITICS_FILE, RCX_RULES and
                  the per-corner OpenRCX rules that flow/corners.tcl extracts the routed block with
Kit values (max transition, RC files) are read from the kit files the template names, never retyped."""
import fnmatch
import functools
import math
import re
import sys
import tempfile
from pathlib import Path

from grpadff import kit, procs
from grpadff.char.axes import kit_lib_path
from grpadff.template import REPO, table, value
from grpadff.tools import need

TEMPLATE = "template/grpadff.yaml"
SDC_DIGITS = 4          # OpenSTA write_sdc prints times, loads and derates with 4 decimals
RC_REL = 1e-6           # OpenROAD holds layer RC in single precision (7 significant digits)
RCX_REPORT = "6_corners.rpt"   # written by flow/corners.tcl into the ORFS reports directory


def bad(key: str, val, why: str):
    raise SystemExit(f"[flowspec] {TEMPLATE}: block.{key} = {val!r}: {why}")


def block() -> dict:
    if "block" not in table():
        raise SystemExit(f"[flowspec] {TEMPLATE}: no block: section (the flow block's timing spec)")
    return table()["block"]


def field(key: str):
    node = block()
    for k in key.split("."):
        if not isinstance(node, dict) or k not in node:
            raise SystemExit(f"[flowspec] {TEMPLATE}: block.{key} is missing")
        node = node[k]
    return node


def number(key: str, lo: float = None, hi: float = None, above: float = None, below: float = None) -> float:
    """a number of the block section: lo <= v <= hi, v > above, v < below"""
    v = field(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        bad(key, v, "not a number")
    if ((lo is not None and v < lo) or (hi is not None and v > hi) or (above is not None and v <= above)
            or (below is not None and v >= below)):
        rng = " and ".join(s for s in (lo is not None and f">= {lo}", hi is not None and f"<= {hi}",
                                        above is not None and f"> {above}", below is not None and f"< {below}") if s)
        bad(key, v, f"must be {rng}")
    return float(v)


def corners() -> list:
    return list(value("corners"))


def liberty_file(corner: str) -> Path:
    """the project's Liberty of a corner (lib/, named in the template corners)"""
    return REPO / "lib" / f"{value('corners')[corner]['lib']}.lib"


def kit_suffix(corner: str) -> str:
    """the kit Liberty name of a corner without its library: typ_1p20V_25C"""
    return kit_lib_path(corner).stem.removeprefix("sg13g2_stdcell_")


# ---- the spec, resolved (kit values read)

def timing() -> dict:
    """the SDC values of the block section, checked"""
    period = number("clock.period", above=0)
    port = field("clock.port")
    if not isinstance(port, str) or not re.fullmatch(r"\w+", port):
        bad("clock.port", port, "not a port name")
    return {"port": port, "period": period,
            "uncertainty": number("clock.uncertainty", lo=0, hi=period),
            "transition": number("clock.transition", lo=0, hi=period),
            "input_delay": number("input_delay", lo=0, hi=period),
            "output_delay": number("output_delay", lo=0, hi=period),
            "output_load": number("output_load", lo=0),
            "early": number("derate.early", above=0, hi=1), "late": number("derate.late", lo=1)}


def kit_liberty_attribute(corner: str, attr: str) -> float:
    path = kit_lib_path(corner)
    m = re.search(rf"^\s*{re.escape(attr)}\s*:\s*([-+\d.eE]+)\s*;", path.read_text(), re.M)
    if not m:
        bad("limits.max_transition", {"kit_liberty": attr}, f"the kit Liberty {path.name} holds no {attr}")
    return float(m.group(1))


# the criteria of a timed output pin's max_capacitance (block.limits.max_capacitance), checked by liberty_items
MAX_CAP_CRITERIA = {
    "output_transition_at_max_transition": "the last load index of the pin's tables, where its worst output "
                                           "transition lies within [1 - band, 1] x max_transition"}
MAX_CAP_REFUSED = {  # criteria no longer accepted, and why
    "last_load_index": "the last load index of the kit table axes is below the kit's own ranges of the larger drives"}
MAX_CAP_FORM = f"{{criterion: {', '.join(MAX_CAP_CRITERIA)}, band: <number in (0, 1)>}}"


def max_capacitance_spec() -> dict:
    """block.limits.max_capacitance, checked: {criterion, band}"""
    key = "limits.max_capacitance"
    mc = field(key)
    if not isinstance(mc, dict) or "criterion" not in mc:
        bad(key, mc, f"must be {MAX_CAP_FORM}")
    crit = mc["criterion"]
    if isinstance(crit, str) and crit in MAX_CAP_REFUSED:
        bad(f"{key}.criterion", crit, f"criterion {crit} is refused ({MAX_CAP_REFUSED[crit]}): use {MAX_CAP_FORM}")
    if not isinstance(crit, str) or crit not in MAX_CAP_CRITERIA:
        bad(f"{key}.criterion", crit, f"unknown criterion: must be one of {sorted(MAX_CAP_CRITERIA)}")
    if set(mc) != {"criterion", "band"}:
        bad(key, mc, f"must be {MAX_CAP_FORM}")
    return {"criterion": crit, "band": number(f"{key}.band", above=0, below=1)}


def limits(corner: str) -> dict:
    """max_transition (ns) and max_fanout of a corner's Liberty, and the criterion of every timed output pin's
    max_capacitance ({criterion, band}: liberty_items checks a Liberty against it, transition_window gives
    its bounds)"""
    mt = field("limits.max_transition")
    if not isinstance(mt, dict) or set(mt) != {"kit_liberty"}:
        bad("limits.max_transition", mt, "must be {kit_liberty: <attribute of the kit Liberty>}")
    mc = max_capacitance_spec()
    fanout = number("limits.max_fanout", lo=1)
    if fanout != int(fanout):
        bad("limits.max_fanout", fanout, "not a whole number")
    return {"max_transition": kit_liberty_attribute(corner, mt["kit_liberty"]), "max_capacitance": mc,
            "max_fanout": int(fanout)}


def transition_window(corner: str, lim: dict = None) -> tuple:
    """(lo, hi) ns: a timed output pin's worst output transition at its max_capacitance (the last load index of
    its tables) must lie within them, both included: ((1 - band) x max_transition, max_transition); lim: the
    corner's limits() when the caller has them"""
    lim = lim or limits(corner)
    return (1 - lim["max_capacitance"]["band"]) * lim["max_transition"], lim["max_transition"]


def design_limits() -> dict:
    """the SDC design limits: the strictest over the corners"""
    per = [limits(c) for c in corners()]
    return {"max_transition": min(p["max_transition"] for p in per), "max_fanout": min(p["max_fanout"] for p in per)}


@functools.cache
def kit_rc_dicts(rel: str) -> dict:
    """dict name -> [(corner pattern, layer, quantity, text)] of the kit's LibreLane config
    (dict set ::env(LAYERS_RC) "*" Metal1 res 8.54576E-03)"""
    out = {}
    for m in re.finditer(r'^\s*dict set ::env\((\w+)\) "([^"]+)" (\S+) (res|cap) (\S+)\s*$',
                         kit.kit_file(rel).read_text(), re.M):
        out.setdefault(m.group(1), []).append(m.groups()[1:])
    return out


def rc(corner: str) -> dict:
    """a corner's RC setting: {setting, rcx_rules (kit path), layers {layer: {res, cap}}, vias {via: res}},
    res in kohm/um (via kohm), cap in pF/um, as the kit's config writes them (text kept)"""
    pairs = field("rc.corners")
    if not isinstance(pairs, dict) or sorted(pairs) != sorted(corners()):
        bad("rc.corners", pairs, f"must map every template corner {corners()} to an RC setting")
    setting = pairs[corner]
    rules_rel = field("rc.rcx_rules")
    if not isinstance(rules_rel, str) or "{setting}" not in rules_rel:
        bad("rc.rcx_rules", rules_rel, "must be a kit path holding {setting}")
    lrc = field("rc.layer_rc")
    if not isinstance(lrc, dict) or set(lrc) != {"kit_file", "layers", "vias"}:
        bad("rc.layer_rc", lrc, "must be {kit_file: <kit config>, layers: <dict>, vias: <dict>}")
    dicts = kit_rc_dicts(lrc["kit_file"])
    # the kit config names its corners <setting>_<kit Liberty suffix>, e.g. nom_typ_1p20V_25C
    name = f"{setting}_{kit_suffix(corner)}"
    out = {"setting": setting, "rcx_rules": kit.kit_file(rules_rel.format(setting=setting)), "layers": {}, "vias": {}}
    for key in ("layers", "vias"):
        entries = [(layer, q, v) for pat, layer, q, v in dicts.get(lrc[key], []) if fnmatch.fnmatchcase(name, pat)]
        if not entries:
            bad(f"rc.layer_rc.{key}", lrc[key], f"no entry of {lrc['kit_file']} matches corner {name}")
        for layer, q, v in entries:
            if key == "vias":
                out["vias"][layer] = v
            else:
                out["layers"].setdefault(layer, {})[q] = v
    for layer, q in out["layers"].items():
        if set(q) != {"res", "cap"}:
            raise SystemExit(f"[flowspec] {lrc['kit_file']}: {lrc['layers']} of {layer} lacks res or cap")
    return out


# ---- the files the flow reads

def sdc_text(design: str) -> str:
    t, lim = timing(), design_limits()
    clk = t["port"]
    return "\n".join([
        f"# {design}: the block's timing spec, written by grpadff.flowspec from {TEMPLATE} (block:). Do not edit.",
        f"create_clock -name {clk} -period {t['period']} [get_ports {clk}]",
        f"set_clock_uncertainty {t['uncertainty']} [get_clocks {clk}]",
        f"set_clock_transition {t['transition']} [get_clocks {clk}]",
        f"set_input_delay {t['input_delay']} -clock {clk} [delete_from_list [all_inputs] [get_ports {clk}]]",
        f"set_output_delay {t['output_delay']} -clock {clk} [all_outputs]",
        f"set_load {t['output_load']} [all_outputs]",
        f"set_timing_derate -early {t['early']}",
        f"set_timing_derate -late {t['late']}",
        f"set_max_transition {lim['max_transition']} [current_design]",
        f"set_max_fanout {lim['max_fanout']} [current_design]", ""])


WIRE_LAYERS = """\
# wire RC of the estimates: the average of the routing layers from MIN_ROUTING_LAYER to MAX_ROUTING_LAYER
# (GRPADFF_WIRE_LAYERS: ORFS erases the routing-layer variables in the stages that do not route)
lassign $::env(GRPADFF_WIRE_LAYERS) grpadff_lo grpadff_hi
set grpadff_wire_layers {}
foreach grpadff_layer [[ord::get_db_tech] getLayers] {
  if {[$grpadff_layer getType] != "ROUTING"} { continue }
  if {[$grpadff_layer getName] == $grpadff_lo || [llength $grpadff_wire_layers]} {
    lappend grpadff_wire_layers [$grpadff_layer getName]
  }
  if {[$grpadff_layer getName] == $grpadff_hi} { break }
}
"""


def rc_tcl_text() -> str:
    lines = [f"# RC per corner, written by grpadff.flowspec from {TEMPLATE} (block.rc) and the kit's "
             f"{field('rc.layer_rc.kit_file')}. Do not edit.", WIRE_LAYERS]
    for c in corners():
        r = rc(c)
        lines.append(f"# corner {c}: RC setting {r['setting']}")
        lines += [f"set_layer_rc -corner {c} -layer {layer} -resistance {q['res']} -capacitance {q['cap']}"
                  for layer, q in r["layers"].items()]
        lines += [f"set_layer_rc -corner {c} -via {via} -resistance {res}" for via, res in r["vias"].items()]
        lines += [f"set_wire_rc -corner {c} -{kind} -layers $grpadff_wire_layers" for kind in ("signal", "clock")]
    return "\n".join(lines + [""])


def make_text(work: Path, design: str) -> str:
    cs = corners()
    rcx_rules = {c: rc(c)["rcx_rules"] for c in cs}
    lines = [f"# ORFS variables of the block's timing spec, written by grpadff.flowspec from {TEMPLATE} (block:).",
             f"export SDC_FILE = {work / f'{design}.sdc'}",
             f"export CORNERS = {' '.join(cs)}"]
    for c in cs:
        # ORFS reads <CORNER>_LIB_FILES per corner; TYP/SLOW/FAST_LIB_FILES (the kit Liberty's kind) name the same file
        kind = kit_suffix(c).split("_")[0].upper()
        lines += [f"export {c.upper()}_LIB_FILES = {liberty_file(c)}",
                  f"export {kind}_LIB_FILES = $({c.upper()}_LIB_FILES)"]
    lines.append(f"export LIB_FILES = $({cs[0].upper()}_LIB_FILES)")
    lines += [f"export LAYER_PARASITICS_FILE = {work / 'rc_layers.tcl'}",
              "export GRPADFF_WIRE_LAYERS = $(MIN_ROUTING_LAYER) $(MAX_ROUTING_LAYER)",
              "# ORFS's own final extraction (one model for every corner) with the first corner's rules;",
              "# flow/corners.tcl then extracts each corner with its own (the platform config sets RCX_RULES: override)",
              f"override export RCX_RULES = {rcx_rules[cs[0]]}",
              f"export GRPADFF_RCX_CORNERS = {' '.join(f'{c} {rules}' for c, rules in rcx_rules.items())}",
              f"export POST_FINAL_REPORT_TCL = {REPO / 'flow' / 'corners.tcl'}", ""]
    return "\n".join(lines)


def write(work: Path, design: str) -> list:
    work.mkdir(parents=True, exist_ok=True)
    files = {work / f"{design}.sdc": sdc_text(design), work / "rc_layers.tcl": rc_tcl_text(),
             work / "flowspec.mk": make_text(work, design)}
    for path, text in files.items():
        path.write_text(text)
    return list(files)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m grpadff.flowspec DIR DESIGN")
    work, design = Path(argv[0]).resolve(), argv[1]
    t = timing()
    for path in write(work, design):
        print(f"[flowspec] {path.name}", flush=True)
    print(f"[flowspec] clock {t['port']} {t['period']} ns, corners "
          + ", ".join(f"{c} with RC {rc(c)['setting']}" for c in corners()), flush=True)



# ---- what the flow used, against the spec
# Both sides are flat dicts: item -> number or text. The items of the SDC carry OpenSTA's write_sdc precision
# (SDC_DIGITS decimals), those of the RC OpenROAD's single precision (RC_REL); Liberty limits and file
# names must be equal.

def tolerance(item: str):
    """(kind, limit) of the comparison of an item: ('abs', half the last printed decimal) for the SDC, ('rel',
    RC_REL) for the RC OpenROAD holds, ('exact', 0) for the rest"""
    if item.startswith("sdc "):
        return "abs", 0.5 * 10 ** -SDC_DIGITS
    if item.startswith("rc "):
        return "rel", RC_REL
    return "exact", 0


def agrees(item: str, used, spec) -> bool:
    if isinstance(spec, str) or isinstance(used, str):
        return used == spec
    kind, lim = tolerance(item)
    if kind == "abs":
        return abs(used - spec) <= lim
    if kind == "rel":
        return abs(used - spec) <= lim * abs(spec)
    return used == spec


def mismatches(used: dict, spec: dict) -> list:
    """one readable line per item the flow used otherwise than the spec says, missing, or not in the spec"""
    out = [f"{k}: flow used {used[k]!r}, spec {spec[k]!r}" for k in spec if k in used and not agrees(k, used[k], spec[k])]
    out += [f"{k}: spec {spec[k]!r}, the flow has none" for k in spec if k not in used]
    out += [f"{k}: flow used {used[k]!r}, not in the spec" for k in used if k not in spec]
    return out


def design_ports(design: str) -> dict:
    """port bit -> 'input' or 'output', from the block's source netlist flow/designs/<design>.v"""
    text = (REPO / "flow" / "designs" / f"{design}.v").read_text()
    ports = {}
    for m in re.finditer(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?([\w\s,]+);", text, re.M):
        for name in (n.strip() for n in m.group(4).split(",")):
            bits = [name] if m.group(2) is None else [f"{name}[{i}]" for i in range(int(m.group(3)), int(m.group(2)) + 1)]
            ports.update({b: m.group(1) for b in bits})
    return ports


def spec_sdc(design: str) -> dict:
    t, lim = timing(), design_limits()
    clk, ports = t["port"], design_ports(design)
    if ports.get(clk) != "input":
        bad("clock.port", clk, f"not an input of flow/designs/{design}.v")
    out = {f"sdc clock {clk} period": t["period"], f"sdc clock {clk} source": clk,
           f"sdc clock {clk} uncertainty": t["uncertainty"], f"sdc clock {clk} transition": t["transition"],
           "sdc derate early": t["early"], "sdc derate late": t["late"],
           "sdc max_transition": lim["max_transition"], "sdc max_fanout": lim["max_fanout"]}
    for port, d in ports.items():
        if d == "input" and port != clk:
            out[f"sdc input_delay {port}"] = t["input_delay"]
        if d == "output":
            out[f"sdc output_delay {port}"] = t["output_delay"]
            out[f"sdc load {port}"] = t["output_load"]
    return out


def used_sdc(text: str) -> dict:
    """the items of an SDC as OpenSTA writes it (write_sdc): a line it cannot place is an item of its own"""
    out = {}
    port = r"\[get_ports \{?([^{}\s]+?)\}?\]"
    forms = [
        (rf"create_clock -name (\S+) -period (\S+) {port}",
         lambda m: {f"sdc clock {m[1]} period": float(m[2]), f"sdc clock {m[1]} source": m[3]}),
        (r"set_clock_uncertainty (\S+) \[?(?:get_clocks )?\{?(\w+)\}?\]?",
         lambda m: {f"sdc clock {m[2]} uncertainty": float(m[1])}),
        (r"set_clock_transition (\S+) \[get_clocks \{?(\w+)\}?\]", lambda m: {f"sdc clock {m[2]} transition": float(m[1])}),
        (rf"set_input_delay (\S+) -clock \[get_clocks \{{?\w+\}}?\] -add_delay {port}",
         lambda m: {f"sdc input_delay {m[2]}": float(m[1])}),
        (rf"set_output_delay (\S+) -clock \[get_clocks \{{?\w+\}}?\] -add_delay {port}",
         lambda m: {f"sdc output_delay {m[2]}": float(m[1])}),
        (rf"set_load -pin_load (\S+) {port}", lambda m: {f"sdc load {m[2]}": float(m[1])}),
        (r"set_timing_derate -(early|late) (\S+)", lambda m: {f"sdc derate {m[1]}": float(m[2])}),
        (r"set_max_transition (\S+) \[current_design\]", lambda m: {"sdc max_transition": float(m[1])}),
        (r"set_max_fanout (\S+) \[current_design\]", lambda m: {"sdc max_fanout": float(m[1])}),
    ]
    skip = re.compile(r"^\s*(#.*|current_design \S+|set_propagated_clock .*|)$")
    for line in text.splitlines():
        if skip.match(line):
            continue
        for pattern, items in forms:
            m = re.fullmatch(pattern, line.strip())
            if m:
                out.update(items(m))
                break
        else:
            out[f"sdc line: {line.strip()}"] = "not part of the spec"
    return out


def spec_liberty(corner: str) -> dict:
    lim = limits(corner)
    return {f"lib {corner} file": str(liberty_file(corner).relative_to(REPO)),
            f"lib {corner} default_max_transition": lim["max_transition"],
            f"lib {corner} default_max_fanout": lim["max_fanout"]}


def used_liberty(corner: str, path: Path) -> dict:
    """the Liberty file a corner read and the limits it holds (liberty_items)"""
    rel = path.resolve().relative_to(REPO) if path.resolve().is_relative_to(REPO) else path
    return {f"lib {corner} file": str(rel), **liberty_items(corner, path.read_text())}


TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LOAD_VARIABLE = "total_output_net_capacitance"


def load_axis(templates: dict, table):
    """(values axis, load indexes) of a timing table: the index of its template's load variable, the table's own
    index_N when it has one, else the template's; None when the table has no load axis"""
    tpl = templates.get(table.args[0]) if table.args else None
    for n in (1, 2, 3):
        if tpl is not None and str(tpl[f"variable_{n}"]).strip('"') == LOAD_VARIABLE:
            src = next((g for g in (table, tpl) if f"index_{n}" in g), None)
            return None if src is None else (n - 1, [float(x) for x in src.get_array(f"index_{n}").ravel()])
    return None


def max_capacitance_failure(pin, templates: dict, window: tuple):
    """why a timed output pin's max_capacitance misses the criterion (MAX_CAP_CRITERIA), None when it meets
    it: it is the last load index of every timing table of the pin, and the pin's worst output transition there
    (every arc, edge and input slew) lies within window (transition_window). The text opens with the pin's
    max_capacitance (pF, or none)"""
    lo, hi = window
    lasts, worst, why = [], None, []
    for timing in pin.get_groups("timing"):
        related = str(timing["related_pin"]).strip('"')
        for kind in TIMING_TABLES:
            for table in timing.get_groups(kind):
                axis = load_axis(templates, table)
                if axis is None:
                    why.append(f"{kind} of the arc from {related} has no load index")
                    continue
                n, loads = axis
                lasts.append(loads[-1])
                if kind.endswith("_transition"):
                    values = table.get_array("values")
                    if values.ndim <= n or values.shape[n] != len(loads):
                        why.append(f"{kind} of the arc from {related}: values do not match its {len(loads)} load indexes")
                        continue
                    at = float(values.take(-1, axis=n).max())
                    worst = at if worst is None else max(worst, at)
    cap = pin["max_capacitance"]
    cap = None if cap is None else float(cap)
    ends = sorted(set(lasts))
    if len(ends) > 1:
        why.append(f"the last load indexes of its tables differ: {', '.join(str(x) for x in ends)} pF")
    elif ends and cap != ends[0]:
        why.append(f"the last load index of its tables is {ends[0]} pF")
    elif cap is None:
        why.append("no max_capacitance")
    if worst is None:
        why.append("no output transition table")
    elif worst > hi:
        why.append(f"worst output transition at the last load {worst:.6g} ns > max_transition {hi:.6g} ns")
    elif worst < lo:
        why.append(f"worst output transition at the last load {worst:.6g} ns < (1 - band) x max_transition {lo:.6g} ns")
    if not why:
        return None
    return f"{'none' if cap is None else f'{cap} pF'}: {'; '.join(why)}"


def liberty_items(corner: str, text: str) -> dict:
    """the limits a corner's Liberty holds: its header defaults, and every pin's limit checked against the spec
    here (a pin is listed only when it misses it: each input pin's max_transition, each timed output's
    max_capacitance against the criterion of block.limits.max_capacitance, listed with the reason)"""
    from liberty.parser import parse_liberty
    lib = parse_liberty(text)
    out = {}
    for attr in ("default_max_transition", "default_max_fanout"):
        if lib[attr] is not None:
            out[f"lib {corner} {attr}"] = float(lib[attr])
    lim = limits(corner)
    window = transition_window(corner, lim)
    templates = {g.args[0]: g for g in lib.get_groups("lu_table_template") if g.args}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            key = f"lib {corner} {cell.args[0]}/{pin.args[0]}"
            direction = str(pin["direction"]).strip('"')
            if direction == "input":
                v = pin["max_transition"]
                if v is None or float(v) != lim["max_transition"]:
                    out[f"{key} max_transition"] = None if v is None else float(v)
            elif direction == "output" and pin.get_groups("timing"):
                why = max_capacitance_failure(pin, templates, window)
                if why:
                    out[f"{key} max_capacitance"] = why
    return out


def config_value(name: str) -> str:
    m = re.search(rf"^export {name}\s*=\s*(\S+)", (REPO / "flow" / "config.mk").read_text(), re.M)
    if not m:
        raise SystemExit(f"[flowspec] flow/config.mk sets no {name}")
    return m.group(1)


def spec_rc(corner: str) -> dict:
    """the RC a corner is timed with, in OpenROAD's SI units (ohm/m, F/m; via ohm): the kit's layer and via
    RC, the signal and clock wire RC = their average over the routing layers (flow/config.mk), the rules"""
    r = rc(corner)
    out = {f"rc {corner} rcx_rules": str(r["rcx_rules"])}
    for layer, q in r["layers"].items():
        out[f"rc {corner} layer {layer} res"] = float(q["res"]) * 1e9
        out[f"rc {corner} layer {layer} cap"] = float(q["cap"]) * 1e-6
    for via, res in r["vias"].items():
        out[f"rc {corner} via {via} res"] = float(res) * 1e3
    names = list(r["layers"])
    lo, hi = names.index(config_value("MIN_ROUTING_LAYER")), names.index(config_value("MAX_ROUTING_LAYER"))
    wires = names[lo:hi + 1]
    for kind in ("signal", "clock"):
        for q in ("res", "cap"):
            out[f"rc {corner} wire {kind} {q}"] = sum(out[f"rc {corner} layer {w} {q}"] for w in wires) / len(wires)
    return out


def corner_report(path: Path) -> dict:
    """corner -> {key: [words]} of flow/corners.tcl's report (6_corners.rpt)"""
    out = {}
    for line in path.read_text().splitlines():
        w = line.split()
        if len(w) >= 3 and w[0] == "corner":
            out.setdefault(w[1], {}).setdefault(w[2], []).append(w[3:])
    return out


def timing_failures(report: dict) -> list:
    """the corners of the template that miss timing (6_corners.rpt as corner_report reads it): a worst setup or
    hold slack below 0 ns, or a slew, capacitance or fanout violation; a corner the report lacks fails too"""
    out = []
    for c in corners():
        rep = report.get(c)
        if rep is None or not all(k in rep for k in ("worst_slack_max", "worst_slack_min", "limit_violations")):
            out.append(f"corner {c}: no timing in the report")
            continue
        for key, kind in (("worst_slack_max", "setup"), ("worst_slack_min", "hold")):
            slack = float(rep[key][0][0])
            if not slack >= 0:
                out.append(f"corner {c}: {kind} worst slack {slack:.3f} ns < 0")
        if int(rep["limit_violations"][0][0]) != 0:
            out.append(f"corner {c}: {rep['limit_violations'][0][0]} slew/cap/fanout violations")
    return out


def used_rc(corner: str, report: dict, spec: dict) -> dict:
    """the RC OpenROAD held for a corner (6_corners.rpt): the rules it extracted with, and the layer, via
    and wire RC of the items the spec names (a layer the kit config leaves out is not compared)"""
    rep = report.get(corner, {})
    out = {f"rc {corner} rcx_rules": w[0] for w in rep.get("rcx_rules", [])}
    for name, res, cap in rep.get("layer_rc", []):
        for kind, q, v in (("layer", "res", res), ("layer", "cap", cap), ("via", "res", res)):
            key = f"rc {corner} {kind} {name} {q}"
            if key in spec:
                out[key] = float(v)
    for kind, res, cap in rep.get("wire_rc", []):
        out[f"rc {corner} wire {kind} res"], out[f"rc {corner} wire {kind} cap"] = float(res), float(cap)
    return out


def orfs_dirs(work: Path, design: str) -> dict:
    return {d: work / d / "ihp-sg13g2" / design / "base" for d in ("results", "logs", "reports")}


def liberty_read(log: Path) -> dict:
    """corner -> Liberty file an ORFS stage read (its log's read_liberty -corner lines)"""
    return dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", log.read_text(), re.M))


def spec_all(design: str) -> dict:
    out = spec_sdc(design)
    for c in corners():
        out.update(spec_liberty(c))
        out.update(spec_rc(c))
    return out


def used_all(work: Path, design: str) -> dict:
    """what the routed block in work used: the SDC OpenSTA wrote at the end of routing (6_final.sdc), the
    Liberty every corner read in the final stage (6_report.log) and its limits, the RC of every corner
    (6_corners.rpt)"""
    d = orfs_dirs(work, design)
    out = used_sdc((d["results"] / "6_final.sdc").read_text())
    libs = liberty_read(d["logs"] / "6_report.log")
    report = corner_report(d["reports"] / RCX_REPORT)
    for c in corners():
        if c in libs:
            out.update(used_liberty(c, Path(libs[c])))
        out.update(used_rc(c, report, spec_rc(c)))
    for c in set(libs) - set(corners()):
        out[f"lib {c} file"] = libs[c]
    return out


def extract(odb: Path, rules: Path, spef: Path) -> Path:
    """the routed block of odb extracted by OpenRCX with rules, as flow/corners.tcl does, into spef"""
    with tempfile.TemporaryDirectory() as tmp:
        script = Path(tmp) / "extract.tcl"
        script.write_text(f"read_db {odb}\ndefine_process_corner -ext_model_index 0 X\n"
                          f"extract_parasitics -ext_model_file {rules}\nwrite_spef {spef}\n")
        res = procs.run([need("openroad")["openroad"], "-exit", "-no_init", "-no_splash", script], tmp)
    if res.returncode != 0 or not spef.exists():
        raise SystemExit(f"[flowspec] extraction of {odb.name} with {rules.name} failed: {res.stdout[-1500:]}{res.stderr[-500:]}")
    return spef


def spef_differences(used: str, spec: str) -> list:
    """lines in which two SPEF texts differ, the date left out: an extraction is repeatable to the digit"""
    body = lambda text: [line for line in text.splitlines() if not line.startswith("*DATE")]
    a, b = body(used), body(spec)
    out = [f"line {i + 1}: {x!r} against {y!r}" for i, (x, y) in enumerate(zip(a, b)) if x != y]
    return out + ([f"{len(a)} lines against {len(b)}"] if len(a) != len(b) else [])


if __name__ == "__main__":
    main(sys.argv[1:])
