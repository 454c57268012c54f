"""An independent bench for a flip-flop's Liberty values: its own ngspice decks and its own pass criteria,
written apart from the characterizer (nothing here imports grpadff.char*, flopchar, seqchar or checks).

What it checks, at one corner, on the extracted netlist (build/pex/<cell>.spice, NWell nodes tied to VDD):
  - setup_rising / hold_rising rise_constraint and fall_constraint of a data pin at a (data slew, clock slew)
    point, under every setting of the other data inputs where the pin decides next_state (the Liberty value
    must hold for the worst of them);
  - min_pulse_width of CLK, high (rise_constraint) and low (fall_constraint), storing 0 and storing 1;
  - the clear arc RESET_B -> Q cell_fall, with CLK low and with CLK high (the Liberty gives the worse).

Definitions (the issue's):
  Times are 50 %-to-50 % (VDD/2). An input edge of Liberty slew s is a linear ramp of full (0-100 %) duration
  s / ((upper - lower) / 100), the slew thresholds of the kit's Liberty of the corner, centred on its 50 % time.
  Setup of pin p, edge e, at x: p makes e with its 50 % point x ns before the CLK rising 50 % point; the flop held
  the opposite value (stored by an earlier edge); pass iff Q ends at the new value and clk->Q <= DELAY_FACTOR x
  nominal (the same capture with p settled long before, same clock slew).
  Hold of pin p, edge e, at x: p was at the opposite level long before the edge and makes e x ns AFTER the CLK
  50 %; the flop held the new value's level before; pass iff Q ends at the old level, clk->Q <= DELAY_FACTOR x
  nominal, and Q never comes back across SETTLE_LOW / SETTLE_HIGH of VDD after settling.
  So hold_rising rise_constraint is the hold for p RISING after the clock edge (p was 0 at the edge, 0 must be
  captured), fall_constraint for p FALLING after it.
  Min pulse width high storing v: an earlier edge stored !v, D = v settled; the capturing CLK rise is followed by
  the fall w ns later. Low storing v: CLK high from an edge that stored !v, D moves to v while CLK is high, CLK
  falls, stays low w ns, rises and captures v. Pass as for setup. The two pulses of one narrow width overlap when
  w is shorter than the ramp: the clock is then the lower (high pulse) or higher (low pulse) of the two ramps.
  Clear: the flop holds 1, RESET_B falls; delay RESET_B 50 % to Q 50 %, with CLK low (the capture edge long past)
  and with CLK high (CLK rose to capture and stays high through the clear); the Liberty value must lie within
  CLEAR_TOLERANCE of the larger.
  Asynchronous pins not under test are held high (inactive).

Verdict of a constraint or width value L (bracket): the flop passes at L + m under every setting and fails at
L - m under at least one, m = max(MARGIN_FRACTION x |L|, MARGIN_FLOOR_NS). A value too small by more than m
(optimistic) fails the upper bracket; a value too large by more than m (pessimistic: it wastes the margin a user
pays for) fails the lower one. Both count as wrong.

  python -m grpadff.verify.flopbench [corner [steps]]   the measurements of the issue note (tt, BISECT_STEPS)
"""
import functools
import itertools
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from grpadff import kit, spice
from grpadff.logic import STATE, asynchronous_pins, data_pins, evaluate, sequential
from grpadff.machine import cpus
from grpadff.seqbench import wells_to_vdd
from grpadff.template import BUILD, REPO
from grpadff.verify.halving import halve

RUNS = BUILD / "verify_flopbench"

# pass criteria (the definitions)
DELAY_FACTOR = 1.10      # a capture is good when its clk->Q is at most this times the nominal clk->Q
SETTLE_LOW = 0.10        # of VDD: a low Q is settled below this, a high Q above SETTLE_HIGH; a Q that ends
SETTLE_HIGH = 0.90       # short of it has not captured, and a hold capture must not come back across it
MARGIN_FRACTION = 0.10   # bracket margin m = max(MARGIN_FRACTION x |L|, MARGIN_FLOOR_NS)
MARGIN_FLOOR_NS = 0.015
CLEAR_TOLERANCE = 0.10   # the clear arc value within +-10 % of the worse of CLK low and CLK high

# bench settings (project choices for this bench)
LOAD_PF = 0.005          # on Q and on Q_N in the constraint and width decks (the project's flop bench load)
QUIET_NS = 1.0           # between the end of one input ramp and the start of the next unrelated one ("long before")
SETTLE_NS = 3.0          # simulated after the last event, for Q to settle (clk->Q at the largest slew < 1 ns)
TSTEP_PS = 5.0           # ps: print step and largest internal step (clk->Q within 0.1 ps of a 1 ps step's)
BISECT_STEPS = 8         # steps of a bisection (a count, never a time)
CONSTRAINT_RANGE = (-1.0, 1.5)   # ns: the bisection bracket of a setup or hold time
WIDTH_EXTRA_NS = 1.0     # ns: a width bisection runs over [0, clock ramp + WIDTH_EXTRA_NS]
XMAX_NS = 1.6            # largest |x| the setup/hold deck timeline leaves room for (>= the bracket range)


class BenchError(RuntimeError):
    """the bench itself could not judge (a deck that did not set the flop up, a bisection range that holds no
    limit): an error, never a verdict"""


class TableMissing(LookupError):
    """the Liberty lacks the table the check needs (an old scalar value, a missing timing group)"""


# ---------------------------------------------------------------- the kit's slew thresholds and Liberty names

def liberty_suffix(corner: str) -> str:
    """typ_1p20V_25C of the template corner's Liberty name grpadff_typ_1p20V_25C"""
    lib = spice.corner(corner)["lib"]
    if not lib.startswith("grpadff_"):
        raise SystemExit(f"grpadff: corner {corner}: Liberty name {lib} does not start with grpadff_")
    return lib[len("grpadff_"):]


def committed_liberty(corner: str) -> Path:
    return REPO / "lib" / f"{spice.corner(corner)['lib']}.lib"


@functools.cache
def kit_liberty_text(corner: str) -> str:
    return kit.kit_file(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{liberty_suffix(corner)}.lib").read_text()


def _kit_attribute(corner: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", kit_liberty_text(corner), re.M)
    if not m:
        raise SystemExit(f"grpadff: the kit Liberty of corner {corner} has no {name}")
    return float(m.group(1))


@functools.cache
def slew_fraction(corner: str, direction: str) -> float:
    """(upper - lower) / 100 of the kit's slew thresholds for a rise or fall"""
    lo = _kit_attribute(corner, f"slew_lower_threshold_pct_{direction}")
    hi = _kit_attribute(corner, f"slew_upper_threshold_pct_{direction}")
    return (hi - lo) / 100.0


@functools.cache
def kit_constraint_slews(corner: str) -> tuple:
    """index_1 of the kit's constraint template (CONSTRAINT_4x4): the slews of the constraint tables"""
    m = re.search(r"lu_table_template\s*\(\s*CONSTRAINT_4x4\s*\)\s*\{[^}]*?index_1\s*\(\s*\"([^\"]+)\"",
                  kit_liberty_text(corner))
    if not m:
        raise SystemExit(f"grpadff: the kit Liberty of corner {corner} has no CONSTRAINT_4x4 template")
    return tuple(sorted(float(v) for v in m.group(1).split(",")))


@functools.cache
def kit_delay_index(corner: str) -> tuple:
    """(index_1 slews, index_2 loads) of the kit's delay template (the first with input_net_transition first)"""
    for m in re.finditer(r"lu_table_template\s*\(\s*(\w+)\s*\)\s*\{([^}]*)\}", kit_liberty_text(corner)):
        body = m.group(2)
        if re.search(r"variable_1\s*:\s*input_net_transition", body) and "index_2" in body:
            idx = [[float(v) for v in re.search(rf"{k}\s*\(\s*\"([^\"]+)\"", body).group(1).split(",")]
                   for k in ("index_1", "index_2")]
            return tuple(idx[0]), tuple(idx[1])
    raise SystemExit(f"grpadff: the kit Liberty of corner {corner} has no delay template")


def quiet_slew(corner: str) -> float:
    """slew of the inputs whose edges are not under test (the capture edge of a clear deck, D in a width deck):
    the smallest slew of the kit's constraint template"""
    return kit_constraint_slews(corner)[0]


def ramp(corner: str, slew: float, rising: bool) -> float:
    """full 0-100 % duration of an edge of Liberty slew `slew`"""
    return slew / slew_fraction(corner, "rise" if rising else "fall")


# ---------------------------------------------------------------- Liberty readers

@dataclass
class Table:
    """a Liberty table: values over index_1 (and index_2); value at a point by bilinear interpolation
    (linear extrapolation past the ends)"""
    index_1: list
    index_2: list
    values: list   # rows over index_1, columns over index_2 (one column for a 1-D table)
    where: str = ""

    def at(self, x1: float, x2: float = None) -> float:
        v = np.asarray(self.values, dtype=float).reshape(len(self.index_1), max(1, len(self.index_2)))
        if not self.index_2:
            return _interp(self.index_1, v[:, 0], x1)
        col = [_interp(self.index_1, v[:, j], x1) for j in range(len(self.index_2))]
        return _interp(self.index_2, col, x2)


def _interp(index, vals, x):
    if len(index) == 1:
        return float(vals[0])
    i = int(np.clip(np.searchsorted(index, x) - 1, 0, len(index) - 2))
    x0, x1 = index[i], index[i + 1]
    return float(vals[i] + (vals[i + 1] - vals[i]) * (x - x0) / (x1 - x0))


def value_at(v, x1: float, x2: float = None) -> float:
    """a Table at a point, or a bare number (a scalar value, such as those of the old values fixture) as it is"""
    if isinstance(v, (int, float)):
        return float(v)
    return v.at(x1, x2)


@functools.cache
def _parsed(path: str):
    from liberty.parser import parse_liberty
    return parse_liberty(Path(path).read_text())


def _one(groups, what):
    if len(groups) != 1:
        raise TableMissing(f"{what}: {'no' if not groups else len(groups)} such group(s)")
    return groups[0]


def _cell(lib, cell: str):
    return _one([g for g in lib.get_groups("cell") if str(g.args[0]).strip('"') == cell], f"cell {cell}")


def _pin(cell_group, pin: str, what: str):
    return _one([g for g in cell_group.get_groups("pin") if str(g.args[0]).strip('"') == pin], f"{what}: pin {pin}")


def _attr(group, name):
    v = group.get(name) if hasattr(group, "get") else None
    return None if v is None else str(v).strip('"')


def _indices(lib, table, what):
    """index_1, index_2 of a table: its own, else its template's"""
    template = str(table.args[0]).strip('"') if table.args else ""
    found = {}
    for key in ("index_1", "index_2"):
        if table.get(key) is not None:
            found[key] = [float(x) for x in table.get_array(key).ravel()]
    if template and template != "scalar" and len(found) < 2:
        tmpl = [g for g in lib.get_groups("lu_table_template") if str(g.args[0]).strip('"') == template]
        for key in ("index_1", "index_2"):
            if key not in found and tmpl and tmpl[0].get(key) is not None:
                found[key] = [float(x) for x in tmpl[0].get_array(key).ravel()]
    return found.get("index_1", []), found.get("index_2", [])


def _table(lib, timing, name, what, dims) -> Table:
    tables = timing.get_groups(name)
    if not tables:
        raise TableMissing(f"{what}: no {name} table")
    table = tables[0]
    i1, i2 = _indices(lib, table, what)
    vals = table.get_array("values")
    if not i1 or (dims == 2 and not i2):
        raise TableMissing(f"{what}: {name} is a scalar ({vals.ravel().tolist()}), the table "
                           f"(index_1{' x index_2' if dims == 2 else ''}) is missing")
    if vals.size != len(i1) * max(1, len(i2) if dims == 2 else 1):
        raise TableMissing(f"{what}: {name} has {vals.size} values for {len(i1)} x {len(i2) if dims == 2 else 1} indices")
    return Table(i1, i2 if dims == 2 else [], vals.reshape(len(i1), -1).tolist(), where=f"{what} {name}")


def _timing(pin_group, related: str, timing_type: str, what: str):
    return _one([t for t in pin_group.get_groups("timing")
                 if _attr(t, "related_pin") == related and _attr(t, "timing_type") == timing_type],
                f"{what}: timing group related_pin {related} timing_type {timing_type}")


def read_constraint(path: Path, cell: str, pin: str, timing_type: str, which: str, related: str = "CLK") -> Table:
    """setup_rising / hold_rising / recovery_rising / removal_rising rise_constraint or fall_constraint of a pin:
    index_1 the constrained pin's slew, index_2 the related pin's"""
    lib = _parsed(str(path))
    what = f"{Path(path).name} {cell} pin {pin} {timing_type}"
    return _table(lib, _timing(_pin(_cell(lib, cell), pin, what), related, timing_type, what), which, what, 2)


def read_min_pulse_width(path: Path, cell: str, pin: str, which: str) -> Table:
    """the min_pulse_width timing group of a pin (related_pin itself): rise_constraint = high pulse,
    fall_constraint = low pulse, index_1 the pin's own slew"""
    lib = _parsed(str(path))
    what = f"{Path(path).name} {cell} pin {pin} min_pulse_width"
    pin_group = _pin(_cell(lib, cell), pin, what)
    try:
        timing = _timing(pin_group, pin, "min_pulse_width", what)
    except TableMissing as err:
        old = [a for a in ("min_pulse_width_high", "min_pulse_width_low") if _attr(pin_group, a) is not None]
        if old:
            raise TableMissing(f"{what}: only the scalar attribute(s) {', '.join(f'{a} {_attr(pin_group, a)}' for a in old)}; "
                               f"the min_pulse_width timing group with its {which} table is missing") from None
        raise err
    return _table(lib, timing, which, what, 1)


def read_arc(path: Path, cell: str, out_pin: str, related: str, timing_type: str, table: str) -> Table:
    """a delay or transition table of an output pin's timing group (index_1 input slew, index_2 load)"""
    lib = _parsed(str(path))
    what = f"{Path(path).name} {cell} pin {out_pin} related_pin {related} {timing_type}"
    return _table(lib, _timing(_pin(_cell(lib, cell), out_pin, what), related, timing_type, what), table, what, 2)


# ---------------------------------------------------------------- input waveforms

def pwl(events, start_level: int, vdd: float, corner: str) -> str:
    """PWL points of an input that starts at start_level and makes the edges `events` [(50 % time ns, new level,
    slew)], each a linear ramp centred on its 50 % time; two ramps that overlap (a pulse narrower than its ramps)
    meet where their lines cross (the pulse is the lower, or higher, of the two ramps)"""
    pts = [(0.0, start_level * vdd)]
    level = start_level
    prev = None   # (t0, v0, t1, v1) of the previous ramp
    for t50, new, slew in events:
        if new == level:
            raise BenchError(f"an edge to {new} on an input already at {new}")
        r = ramp(corner, slew, new == 1)
        t0, v0, t1, v1 = t50 - r / 2, level * vdd, t50 + r / 2, new * vdd
        if prev is not None and t0 < prev[2]:
            a0, b0 = _line(prev)
            a1, b1 = _line((t0, v0, t1, v1))
            tc = (b1 - b0) / (a0 - a1)
            if not prev[0] <= tc:
                raise BenchError(f"edge at {t50} ns starts before the previous one")
            pts[-1] = (tc, a0 * tc + b0)
            t0, v0 = pts[-1]
        else:
            pts.append((t0, v0))
        pts.append((t1, v1))
        prev, level = (t0, v0, t1, v1), new
    if len(pts) > 1 and pts[1][0] <= 0:
        raise BenchError("an edge starts before time 0")
    return " ".join(f"{t:.6f}n {v:.6f}" for t, v in pts)


def _line(seg):
    t0, v0, t1, v1 = seg
    a = (v1 - v0) / (t1 - t0)
    return a, v0 - a * t0


# ---------------------------------------------------------------- judging a Q waveform (pure functions)

@dataclass
class Outcome:
    ok: bool
    why: str
    clkq: float = None       # ns, CLK 50 % to the last Q 50 % crossing toward the expected level
    nominal: float = None


def crossings(t, v, level):
    """[(time, +1 rising / -1 falling)] where v crosses level (linear interpolation)"""
    above = np.asarray(v) > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        f = (level - v[i]) / (v[i + 1] - v[i])
        out.append((float(t[i] + f * (t[i + 1] - t[i])), 1 if above[i + 1] else -1))
    return out


def judge(t, q, vdd, t_edge, t_from, expect, nominal=None, glitch=False) -> Outcome:
    """a capture by the CLK edge whose 50 % point is t_edge, Q watched from t_from: Q ends at `expect` (beyond
    SETTLE_LOW / SETTLE_HIGH), its clk->Q (last VDD/2 crossing toward expect) at most DELAY_FACTOR x nominal
    (when given), and with glitch: Q never comes back across the settle level after first reaching it"""
    t, q = np.asarray(t, dtype=float), np.asarray(q, dtype=float)
    keep = t >= t_from
    t, q = t[keep], q[keep]
    settle = (SETTLE_HIGH if expect else SETTLE_LOW) * vdd
    beyond = (q >= settle) if expect else (q <= settle)
    if not beyond[-1]:
        return Outcome(False, f"Q ends at {q[-1]:.3f} V, not at {expect} (settled beyond {settle:.3f} V)")
    toward = [c for c, d in crossings(t, q, vdd / 2) if d == (1 if expect else -1)]
    if not toward:
        raise BenchError(f"Q was at {expect} already at {t_from:.3f} ns: the deck did not store the opposite value")
    clkq = toward[-1] - t_edge
    if glitch:
        first = int(np.argmax(beyond & (t >= toward[0])))
        if not beyond[first:].all():
            back = float(t[first + int(np.argmin(beyond[first:]))])
            return Outcome(False, f"Q came back across {settle:.3f} V at {back:.3f} ns after settling", clkq, nominal)
    if nominal is not None and clkq > DELAY_FACTOR * nominal:
        return Outcome(False, f"clk->Q {clkq * 1e3:.1f} ps > {DELAY_FACTOR} x nominal {nominal * 1e3:.1f} ps",
                       clkq, nominal)
    return Outcome(True, f"clk->Q {clkq * 1e3:.1f} ps" + (f" (nominal {nominal * 1e3:.1f} ps)" if nominal else ""),
                   clkq, nominal)


def margin(limit: float) -> float:
    return max(MARGIN_FRACTION * abs(limit), MARGIN_FLOOR_NS)


def judge_clear(liberty: float, with_clk_low: float, with_clk_high: float) -> tuple:
    """(ok, why): the Liberty clear delay within CLEAR_TOLERANCE of the worse of the two measured delays"""
    worst = max(with_clk_low, with_clk_high)
    which = "CLK high" if with_clk_high >= with_clk_low else "CLK low"
    dev = liberty / worst - 1
    ok = abs(dev) <= CLEAR_TOLERANCE
    return ok, (f"Liberty {liberty * 1e3:.1f} ps vs worst {worst * 1e3:.1f} ps ({which}; CLK low "
                f"{with_clk_low * 1e3:.1f}, CLK high {with_clk_high * 1e3:.1f}): {dev * 100:+.1f} % "
                f"({'within' if ok else 'outside'} +-{CLEAR_TOLERANCE * 100:.0f} %)")


@dataclass
class Verdict:
    ok: bool
    why: str
    value: float
    details: list = field(default_factory=list)

    def __bool__(self):
        return self.ok


def bracket(outcome, value: float, settings: list, what: str) -> Verdict:
    """outcome(x, setting) -> Outcome. Pass at value + m under every setting, fail at value - m under one."""
    m = margin(value)
    up, down = value + m, value - m
    with ThreadPoolExecutor(max_workers=cpus()) as pool:
        ups = list(pool.map(lambda s: outcome(up, s), settings))
        downs = list(pool.map(lambda s: outcome(down, s), settings))
    details = [f"{what} {label(s)} at {up * 1e3:.1f} ps: {'pass' if o.ok else 'FAIL'} ({o.why})" for s, o in zip(settings, ups)]
    details += [f"{what} {label(s)} at {down * 1e3:.1f} ps: {'pass' if o.ok else 'FAIL'} ({o.why})" for s, o in zip(settings, downs)]
    bad = [label(s) for s, o in zip(settings, ups) if not o.ok]
    if bad:
        return Verdict(False, f"{what} = {value * 1e3:.1f} ps is optimistic: the flop fails at L + m = {up * 1e3:.1f} ps "
                              f"with {', '.join(bad)}", value, details)
    if all(o.ok for o in downs):
        return Verdict(False, f"{what} = {value * 1e3:.1f} ps is pessimistic: the flop passes at L - m = {down * 1e3:.1f} ps "
                              f"with every setting", value, details)
    worst = [label(s) for s, o in zip(settings, downs) if not o.ok]
    return Verdict(True, f"{what} = {value * 1e3:.1f} ps ok (+-{m * 1e3:.1f} ps; fails below with {', '.join(worst)})",
                   value, details)


def label(setting) -> str:
    """D=1,SCD=0 of a setting; a pin with no other data input has the one empty setting"""
    if setting == ():
        return "(no other data input)"
    return ",".join(f"{k}={v}" for k, v in setting) if isinstance(setting, tuple) else str(setting)


def bisect(passes, lo: float, hi: float, steps: int = BISECT_STEPS) -> tuple:
    """(last failing, first passing) x of a pass/fail that passes above its limit; steps halvings"""
    if passes(lo):
        raise BenchError(f"passes already at the low end {lo} ns of the bisection range")
    if not passes(hi):
        raise BenchError(f"fails still at the high end {hi} ns of the bisection range")
    return halve(passes, lo, hi, steps)


# ---------------------------------------------------------------- the bench

class FlopBench:
    """one flop at one corner; every simulation is run once per bench (results kept, so reusing a bench
    reuses them); simulations from parallel threads are fine (spice.run holds a process slot each)"""

    def __init__(self, cell: str, corner: str = "tt", netlist: Path = None, root: Path = RUNS):
        self.cell, self.corner = cell, corner
        self.ff = sequential(cell)
        if not self.ff:
            raise SystemExit(f"grpadff: {cell} is not a flip-flop")
        self.vdd = float(spice.corner(corner)["vdd"])
        self.dir = Path(root) / corner / cell
        self.dir.mkdir(parents=True, exist_ok=True)
        text = wells_to_vdd(Path(netlist or BUILD / "pex" / f"{cell}.spice").read_text())
        target = self.dir / "netlist.spice"
        if not target.exists() or target.read_text() != text:
            target.write_text(text)
        self.ports = spice.subckt_ports(text, cell)
        self.asyncs = [p for p, _ in asynchronous_pins(self.ff)]
        self.data = data_pins(cell)
        self.clock = self.ff["clocked_on"]
        self._memo, self._lock = {}, threading.Lock()

    # -- next_state and the settings of the other data inputs
    def next_state(self, levels: dict) -> int:
        if STATE in self.ff["next_state"]:
            vals = {evaluate(self.ff["next_state"], {STATE: q, **levels}) for q in (0, 1)}
            if len(vals) != 1:
                raise BenchError(f"{self.cell}: next_state depends on the stored state under {levels}")
            return vals.pop()
        return evaluate(self.ff["next_state"], levels)

    def settings(self, pin: str) -> list:
        """every setting (a tuple of (pin, level)) of the other data inputs under which `pin` decides next_state"""
        others = [p for p in self.data if p != pin]
        out = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            s = dict(zip(others, levels))
            try:
                if self.next_state({**s, pin: 0}) != self.next_state({**s, pin: 1}):
                    out.append(tuple(s.items()))
            except BenchError:
                continue
        if not out:
            raise BenchError(f"{self.cell}: no setting of {', '.join(others)} lets {pin} decide next_state")
        return out

    # -- decks
    def _deck(self, name, sources: dict, end: float, load: float) -> str:
        """sources: pin -> (start level, events) or a DC level"""
        lines = [f"* grpadff.verify.flopbench {self.cell} {self.corner} {name}", spice.header(self.corner).rstrip(),
                 ".include ../netlist.spice", f"VDD VDD 0 {self.vdd}", "VSS VSS 0 0"]
        for pin, src in sources.items():
            if isinstance(src, tuple):
                lines.append(f"V{pin} {pin} 0 PWL({pwl(src[1], src[0], self.vdd, self.corner)})")
            else:
                lines.append(f"V{pin} {pin} 0 {src * self.vdd}")
        stop = math.ceil(end * 10) / 10   # on the step grid: a stop time off it can end in "timestep too small"
        lines += [f"CQ Q 0 {load}p", f"CQN Q_N 0 {load}p", f"XDUT {' '.join(self.ports)} {self.cell}",
                  f".tran {TSTEP_PS}p {stop:.1f}n 0 {TSTEP_PS}p",
                  ".control", "run", "wrdata q.txt v(q)", ".endc", ".end"]
        missing = [p for p in self.ports if p not in sources and p not in ("VDD", "VSS", "Q", "Q_N")]
        if missing:
            raise BenchError(f"{self.cell}: deck {name} drives no source on {', '.join(missing)}")
        return "\n".join(lines) + "\n"

    def _simulate(self, name, sources, end, load=LOAD_PF):
        """(t ns, v(Q)) of one deck, run once per bench"""
        with self._lock:
            entry = self._memo.get(name)
            if entry is None:
                entry = self._memo[name] = {"done": threading.Event()}
                mine = True
            else:
                mine = False
        if mine:
            try:
                out = spice.folder(self.dir, name) / "q.txt"
                out.unlink(missing_ok=True)
                spice.run(self._deck(name, sources, end, load), self.dir, name)
                data = np.loadtxt(out)
                if data[-1, 0] * 1e9 < end:
                    raise BenchError(f"{self.cell} {name}: the waveform stops at {data[-1, 0] * 1e9:.3f} ns, before {end:.3f}")
                entry["result"] = (data[:, 0] * 1e9, data[:, 1])
            except Exception as err:   # noqa: BLE001 - handed to every waiter
                entry["error"] = err
            finally:
                entry["done"].set()
        entry["done"].wait()
        if "error" in entry:
            raise entry["error"]
        return entry["result"]

    def _asyncs_high(self, skip=()):
        return {p: 1 for p in self.asyncs if p not in skip}

    # -- setup and hold
    def constraint(self, kind: str, pin: str, edge: str, x, setting, sd: float, sc: float) -> Outcome:
        """kind setup or hold; edge rise or fall of pin; x ns (None: the nominal capture); setting of the others"""
        if kind not in ("setup", "hold") or edge not in ("rise", "fall"):
            raise ValueError(f"{kind} {edge}")
        others = dict(setting)
        new = 1 if edge == "rise" else 0
        old = 1 - new
        q_new, q_old = self.next_state({**others, pin: new}), self.next_state({**others, pin: old})
        rc, rd = ramp(self.corner, sc, True), max(ramp(self.corner, sd, True), ramp(self.corner, sd, False))
        rcf = ramp(self.corner, sc, False)
        t_a = QUIET_NS + rc / 2
        t_af = t_a + rc / 2 + 2 * QUIET_NS + rcf / 2
        t_mid = t_af + rcf / 2 + QUIET_NS + rd / 2
        t_b = t_mid + rd + QUIET_NS + XMAX_NS + rc / 2
        end = t_b + XMAX_NS + rd + rc / 2 + SETTLE_NS
        if x is not None and abs(x) > XMAX_NS:
            raise BenchError(f"x = {x} ns is past the deck's room of {XMAX_NS} ns")
        clk = (0, [(t_a, 1, sc), (t_af, 0, sc), (t_b, 1, sc)])
        if kind == "setup":
            data = (old, [(t_mid if x is None else t_b - x, new, sd)])
            expect = q_new
        else:
            data = (new, [(t_mid, old, sd)] + ([] if x is None else [(t_b + x, new, sd)]))
            expect = q_old
        sources = {self.clock: clk, pin: data, **others, **self._asyncs_high()}
        tag = "".join(f"{k}{v}" for k, v in setting)
        name = f"{kind}_{pin}{edge}_{tag or 'alone'}_d{sd:g}_c{sc:g}_" + ("nominal" if x is None else f"x{x * 1e3:+.3f}ps")
        t, q = self._simulate(name, sources, end)
        nominal = None
        if x is not None:
            nom = self.constraint(kind, pin, edge, None, setting, sd, sc)
            if not nom.ok:
                raise BenchError(f"{self.cell} nominal {kind} capture failed: {nom.why}")
            nominal = nom.clkq
        return judge(t, q, self.vdd, t_b, t_b - rc / 2, expect, nominal, glitch=(kind == "hold" and x is not None))

    def check_constraint(self, timing_type: str, which: str, pin: str, liberty, sd: float, sc: float) -> Verdict:
        """a setup_rising / hold_rising rise_constraint / fall_constraint value (a Table or a number) at (sd, sc)"""
        kind = {"setup_rising": "setup", "hold_rising": "hold"}[timing_type]
        edge = {"rise_constraint": "rise", "fall_constraint": "fall"}[which]
        L = value_at(liberty, sd, sc)
        return bracket(lambda x, s: self.constraint(kind, pin, edge, x, s, sd, sc), L, self.settings(pin),
                       f"{self.cell} {pin} {timing_type} {which} at (data {sd}, clock {sc})")

    def constraint_limit(self, kind, pin, edge, setting, sd, sc, steps=BISECT_STEPS, lo=None, hi=None):
        lo = CONSTRAINT_RANGE[0] if lo is None else lo
        hi = CONSTRAINT_RANGE[1] if hi is None else hi
        return bisect(lambda x: self.constraint(kind, pin, edge, x, setting, sd, sc).ok, lo, hi, steps)

    # -- minimum pulse widths of the clock
    def width(self, pulse: str, store: int, w, sc: float) -> Outcome:
        """pulse high or low of CLK, w ns wide 50 %-50 % (None: nominal, a wide pulse), the capture storing `store`"""
        d = self.data[0] if self.ff.get("data") not in self.data else self.ff["data"]
        steer = self.settings(d)[0]
        lv = lambda v: [k for k in (0, 1) if self.next_state({**dict(steer), d: k}) == v][0]  # noqa: E731
        rc, rcf = ramp(self.corner, sc, True), ramp(self.corner, sc, False)
        qs = quiet_slew(self.corner)
        rd = max(ramp(self.corner, qs, True), ramp(self.corner, qs, False))
        wide = max(rc, rcf) + 2 * QUIET_NS
        width = wide if w is None else w
        t_a = QUIET_NS + rc / 2
        if pulse == "high":
            t_af = t_a + wide
            t_mid = t_af + rcf / 2 + QUIET_NS + rd / 2
            t_b = t_mid + rd / 2 + QUIET_NS + rc / 2
            clk = (0, [(t_a, 1, sc), (t_af, 0, sc), (t_b, 1, sc), (t_b + width, 0, sc)])
            end = t_b + max(width, 0) + rcf / 2 + SETTLE_NS
        elif pulse == "low":
            t_mid = t_a + rc / 2 + QUIET_NS + rd / 2
            t_bf = t_mid + rd / 2 + QUIET_NS + rcf / 2
            t_b = t_bf + width
            clk = (0, [(t_a, 1, sc), (t_bf, 0, sc), (t_b, 1, sc)])
            end = t_b + rc / 2 + SETTLE_NS
        else:
            raise ValueError(pulse)
        data = (lv(1 - store), [(t_mid, lv(store), qs)])
        sources = {self.clock: clk, d: data, **dict(steer), **self._asyncs_high()}
        name = f"mpw_{pulse}_store{store}_c{sc:g}_" + ("nominal" if w is None else f"w{w * 1e3:.3f}ps")
        t, q = self._simulate(name, sources, end)
        nominal = None
        if w is not None:
            nom = self.width(pulse, store, None, sc)
            if not nom.ok:
                raise BenchError(f"{self.cell} nominal {pulse} pulse capture failed: {nom.why}")
            nominal = nom.clkq
        return judge(t, q, self.vdd, t_b, t_b - rc / 2, store, nominal)

    def check_width(self, which: str, liberty, sc: float) -> Verdict:
        """CLK min_pulse_width rise_constraint (high pulse) or fall_constraint (low pulse) at clock slew sc"""
        pulse = {"rise_constraint": "high", "fall_constraint": "low"}[which]
        L = value_at(liberty, sc)
        return bracket(lambda w, s: self.width(pulse, dict(s)["store"], w, sc), L, [(("store", 0),), (("store", 1),)],
                       f"{self.cell} {self.clock} min_pulse_width {which} ({pulse}) at slew {sc}")

    def width_limit(self, pulse, store, sc, steps=BISECT_STEPS):
        hi = max(ramp(self.corner, sc, True), ramp(self.corner, sc, False)) + WIDTH_EXTRA_NS
        return bisect(lambda w: self.width(pulse, store, w, sc).ok, 0.0, hi, steps)

    # -- the clear arc
    def clear_delay(self, clk_level: int, slew: float, load: float, pin: str = None) -> float:
        """RESET_B (the clear pin) 50 % to Q 50 % with the flop holding 1, CLK low or high through the clear"""
        pin = pin or next(p for p, q in asynchronous_pins(self.ff) if q == 0)
        d = self.ff["data"] if self.ff.get("data") in self.data else self.data[0]
        steer = self.settings(d)[0]
        one = [k for k in (0, 1) if self.next_state({**dict(steer), d: k}) == 1][0]
        qs = quiet_slew(self.corner)
        rc, rcf = ramp(self.corner, qs, True), ramp(self.corner, qs, False)
        rr = ramp(self.corner, slew, False)
        t_a = QUIET_NS + rc / 2
        if clk_level:
            clk = (0, [(t_a, 1, qs)])
            t_r = t_a + rc / 2 + 2 * QUIET_NS + rr / 2
        else:
            t_af = t_a + rc / 2 + 2 * QUIET_NS + rcf / 2
            clk = (0, [(t_a, 1, qs), (t_af, 0, qs)])
            t_r = t_af + rcf / 2 + QUIET_NS + rr / 2
        end = t_r + rr / 2 + SETTLE_NS
        sources = {self.clock: clk, d: one, **dict(steer), pin: (1, [(t_r, 0, slew)]), **self._asyncs_high(skip=(pin,))}
        name = f"clear_{pin}_clk{'high' if clk_level else 'low'}_s{slew:g}_l{load:g}"
        t, q = self._simulate(name, sources, end, load)
        o = judge(t, q, self.vdd, t_r, t_r - rr / 2, 0)
        if not o.ok:
            raise BenchError(f"{self.cell} {name}: Q did not clear: {o.why}")
        return o.clkq

    def check_clear(self, liberty, slew: float, load: float) -> Verdict:
        L = value_at(liberty, slew, load)
        with ThreadPoolExecutor(max_workers=cpus()) as pool:
            low, high = pool.map(lambda c: self.clear_delay(c, slew, load), (0, 1))
        ok, why = judge_clear(L, low, high)
        return Verdict(ok, f"{self.cell} clear Q cell_fall at (slew {slew}, load {load}): {why}", L,
                       [f"CLK low {low * 1e3:.1f} ps", f"CLK high {high * 1e3:.1f} ps"])


# ---------------------------------------------------------------- the measurements of the issue note

def report(corner: str = "tt", steps: int = BISECT_STEPS) -> list:
    """(what, measured ns or (last failing, first passing) ns) at the points of the issue note: the D holds and
    the SCE setup (both settings) at the smallest slews, the D setup at the largest data slew, the CLK widths
    storing 0 and 1, the clear arc with CLK low and high at the first two (slew, load) points of the kit's
    delay table"""
    dff, sdff = FlopBench("grpadff_dfrbp_1", corner), FlopBench("grpadff_sdfrbp_1", corner)
    small, large = kit_constraint_slews(corner)[0], kit_constraint_slews(corner)[-1]
    slews, loads = kit_delay_index(corner)
    at = lambda sd, sc: f"data slew {sd:g}, clock slew {sc:g}"  # noqa: E731
    jobs = {}
    for edge, moves in (("rise", "rises"), ("fall", "falls")):
        jobs[f"hold D {edge} (D {moves} after CLK), {at(small, small)}"] = (
            lambda e=edge: dff.constraint_limit("hold", "D", e, (), small, small, steps))
    for s in sdff.settings("SCE"):
        jobs[f"SCE setup rise, {label(s)}, {at(small, small)}"] = (
            lambda s=s: sdff.constraint_limit("setup", "SCE", "rise", s, small, small, steps))
    for pulse in ("high", "low"):
        for v in (0, 1):
            jobs[f"CLK min pulse width {pulse} storing {v}, clock slew {small:g}"] = (
                lambda p=pulse, v=v: dff.width_limit(p, v, small, steps))
    for slew, load in ((slews[0], loads[0]), (slews[1], loads[1])):
        for c in (0, 1):
            jobs[f"RESET_B -> Q, CLK {'high' if c else 'low'}, slew {slew:g} load {load:g}"] = (
                lambda c=c, slew=slew, load=load: dff.clear_delay(c, slew, load))
    for sd in (large, small):
        for edge in ("rise", "fall"):
            jobs[f"setup D {edge}, {at(sd, small)}"] = (
                lambda e=edge, sd=sd: dff.constraint_limit("setup", "D", e, (), sd, small, steps))
    with ThreadPoolExecutor(max_workers=cpus()) as pool:
        futures = {k: pool.submit(f) for k, f in jobs.items()}
        return [(k, f.result()) for k, f in futures.items()]


def main(corner="tt", steps=BISECT_STEPS):
    for what, v in report(corner, int(steps)):
        if isinstance(v, tuple):
            print(f"{what}: between {v[0] * 1e3:.1f} (fails) and {v[1] * 1e3:.1f} ps (passes)", flush=True)
        else:
            print(f"{what}: {v * 1e3:.1f} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
