"""The flop Liberty entries a sign-off tool needs, checked on the Liberty text itself (no simulation): each
finding names the cell, the pin and what is missing or wrong, so that a check over every cell, pin and
corner says exactly which item fails.

  constraints   setup/hold of every data pin (rise and fall), recovery/removal of every clear/preset pin:
                tables of at least MIN_POINTS x MIN_POINTS whose index spans the kit's CONSTRAINT index
  power         internal power on every input pin of a flop (CLK: its clock-only energy)
  widths        minimum pulse width tables: CLK high and low, each clear/preset pin low
  leakage       the states: every input level, both stored values where no clear/preset pin forces Q;
                cell_leakage_power their mean (within MEAN_REL)
  footprint     cell_footprint on every cell, the name without the drive
  specify       the Verilog $setuphold/$recrem/$width of every flop: its tables at the specify slew"""
import itertools
import re

from grpadff import checks, views
from grpadff.char.axes import kit_axes
from grpadff.library import generators
from grpadff.logic import asynchronous_pins, data_pins, pins, sequential

MIN_POINTS = 3          # the least table size per axis
MEAN_REL = 1e-5         # cell_leakage_power against the mean of the printed states (6 printed digits each)
SPECIFY_ABS = 1e-4      # ns: a Verilog check against its table (printed with 4 decimals)


def _groups(pin_body):
    return pin_body.split("timing ()")[1:]


def _table(group, name):
    m = re.search(rf'{name} \(\w+\) \{{(.*?)\}}', group, re.S)
    if not m:
        return None
    idx = [[float(x) for x in v.split(",")] for v in re.findall(r'index_\d \("([^"]+)"\)', m.group(1))]
    rows = re.findall(r'"([^"]+)"', m.group(1).split("values", 1)[1])
    return idx, [[float(x) for x in r.split(",")] for r in rows]


def constraint_errors(lib_text, corner, cell):
    kit = kit_axes(corner)["constraint_index"]
    ff = sequential(cell)
    wanted = [(p, t, ("rise", "fall")) for p in data_pins(cell) for t in ("setup_rising", "hold_rising")]
    wanted += [(p, t, ("rise",)) for p, _ in asynchronous_pins(ff) for t in ("recovery_rising", "removal_rising")]
    out = []
    for pin, ttype, edges in wanted:
        group = next((g for g in _groups(checks._pin_body(lib_text, cell, pin)) if f"timing_type : {ttype};" in g), None)
        if group is None:
            out.append(f"{cell} {pin} {ttype}: no timing group")
            continue
        for e in edges:
            t = _table(group, f"{e}_constraint")
            if t is None or len(t[0]) != 2:
                out.append(f"{cell} {pin} {ttype} {e}_constraint: no table over (pin slew, clock slew)")
                continue
            (i1, i2), rows = t
            if min(len(i1), len(i2)) < MIN_POINTS or len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                out.append(f"{cell} {pin} {ttype} {e}_constraint: {len(i1)} x {len(i2)} points (at least {MIN_POINTS} x {MIN_POINTS})")
            if (i1[0], i1[-1], i2[0], i2[-1]) != (kit[0], kit[-1], kit[0], kit[-1]):
                out.append(f"{cell} {pin} {ttype} {e}_constraint: index {i1[0]}..{i1[-1]} x {i2[0]}..{i2[-1]} does not span "
                           f"the kit's {kit[0]}..{kit[-1]}")
    return out


def power_errors(lib_text, corner, cell):
    return [f"{cell} {p}: no internal_power" for p in pins(cell)[0]
            if "internal_power ()" not in checks._pin_body(lib_text, cell, p)]


def width_errors(lib_text, corner, cell):
    ff = sequential(cell)
    out = []
    for pin, edges in [(ff["clocked_on"], ("rise", "fall"))] + [(p, ("fall",)) for p, _ in asynchronous_pins(ff)]:
        group = next((g for g in _groups(checks._pin_body(lib_text, cell, pin)) if "timing_type : min_pulse_width;" in g), "")
        out += [f"{cell} {pin}: no min_pulse_width {e}_constraint" for e in edges if _table(group, f"{e}_constraint") is None]
    return out


def expected_states(cell):
    """the when strings of every state: each input level, and Q where no clear/preset pin forces it (the first
    low pin in priority order decides Q)"""
    ins = pins(cell)[0]
    asyn = asynchronous_pins(sequential(cell))
    out = set()
    for bits in itertools.product((0, 1), repeat=len(ins)):
        levels = dict(zip(ins, bits))
        forced = [f for p, f in asyn if not levels[p]]
        base = "&".join((p if v else "!" + p) for p, v in levels.items())
        out |= {base + ("&Q" if q else "&!Q") for q in (forced[:1] or (0, 1))}
    return out


def leakage_errors(lib_text, corner, cell):
    body = views.cell_blocks(lib_text, "lib")[cell]
    states = re.findall(r'leakage_power \(\) \{\s*value : ([-\d.e+]+);\s*when : "([^"]+)";', body)
    got, want = {w for _, w in states}, expected_states(cell)
    out = []
    if got != want or len(states) != len(want):
        out.append(f"{cell}: leakage states missing {sorted(want - got)[:3]}, unexpected {sorted(got - want)[:3]}, "
                   f"{len(states)} given for {len(want)}")
    mean = sum(float(v) for v, _ in states) / max(1, len(states))
    total = float(re.search(r"cell_leakage_power : ([-\d.e+]+);", body).group(1))
    if abs(total - mean) > MEAN_REL * abs(mean):
        out.append(f"{cell}: cell_leakage_power {total} is not the mean of its states {mean:.6g}")
    return out


FLOP_TERMS = (constraint_errors, power_errors, width_errors, leakage_errors)


def footprint_errors(lib_text):
    out = []
    for cell, body in views.cell_blocks(lib_text, "lib").items():
        m = re.search(r'cell_footprint : "(\w+)";', body)
        if not m or m.group(1) != views.footprint(cell):
            out.append(f"{cell}: cell_footprint {m.group(1) if m else 'missing'}, {views.footprint(cell)} expected")
    return out


def entry_errors(lib_text, corner) -> list:
    """every finding of the Liberty of a corner: the flops' entries and every cell's footprint"""
    flops = [n for n in generators() if sequential(n)]
    return [e for cell in flops for term in FLOP_TERMS for e in term(lib_text, corner, cell)] + footprint_errors(lib_text)


def specify_errors(lib_text, v_text, corner) -> list:
    """the Verilog checks of every flop against its Liberty tables at the specify slew (the worse edge)"""
    slew = views.specify_point(corner)[0]
    out = []
    for cell in (n for n in generators() if sequential(n)):
        module = views.cell_blocks(v_text, "v")[cell]

        def at(pin, ttype, edges):
            vals = []
            for e in edges:
                i1, i2, v = checks.liberty_constraint(lib_text, cell, pin, ttype, e)
                vals.append(views.interpolated(i1, i2, v, slew, slew) if i2 else views.interpolated(i1, None, v, slew))
            return max(vals)
        ff = sequential(cell)
        clk = ff["clocked_on"]
        wanted = [("$setuphold", rf"\$setuphold\(posedge {clk}, {p}, ([-\d.]+), ([-\d.]+), notifier\);", p,
                   [("setup_rising", ("rise", "fall")), ("hold_rising", ("rise", "fall"))]) for p in data_pins(cell)]
        wanted += [("$recrem", rf"\$recrem\(posedge {p}, posedge {clk}, ([-\d.]+), ([-\d.]+), notifier\);", p,
                    [("recovery_rising", ("rise",)), ("removal_rising", ("rise",))]) for p, _ in asynchronous_pins(ff)]
        wanted += [("$width", rf"\$width\(negedge {p}, ([-\d.]+), 0, notifier\);", p, [("min_pulse_width", ("fall",))])
                   for p, _ in asynchronous_pins(ff)]
        wanted += [("$width", rf"\$width\({edge} {clk}, ([-\d.]+), 0, notifier\);", clk, [("min_pulse_width", (e,))])
                   for edge, e in (("posedge", "rise"), ("negedge", "fall"))]
        for name, pattern, pin, terms in wanted:
            m = re.search(pattern, module)
            if not m:
                out.append(f"{cell} {pin}: no {name}")
                continue
            for k, (ttype, edges) in enumerate(terms):
                want = at(pin, ttype, edges)
                if abs(float(m.group(k + 1)) - want) > SPECIFY_ABS:
                    out.append(f"{cell} {pin} {ttype}: Verilog {m.group(k + 1)} against the Liberty's {want:.4f} ns")
    return out
