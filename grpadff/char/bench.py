"""What every characterization deck shares: the cell under test (Dut: its extracted netlist, ports,
corner, run folder, the count of its ngspice runs per procedure), input ramps at the kit's slew
thresholds, PWL sources built from edges, measures of a capture, one ngspice run in a folder of its own."""
import threading
from collections import Counter
from pathlib import Path

from grpadff import spice
from grpadff.char import axes
from grpadff.logic import sequential
from grpadff.template import BUILD, value

PROBE = 0.02   # ns: an energy or charge window opens this long before its event's ramp starts
MARGIN = 0.1   # ns between the events that set a deck up (a first edge after time 0, a setting after an edge)
UNSET = 1e30   # the value a measure's vector holds when the measure failed
CAPTURE = ("tfirst", "tlast", "tcq", "qend", "qmax", "qmin")


class Dut:
    """one cell at one corner: `cell` is simulated from `netlist`; `model` (default: cell) is the grpadff
    cell whose function applies (a kit twin is simulated under its own name with a grpadff model)"""

    def __init__(self, cell, corner, netlist, tag="grpadff", model=None):
        self.cell, self.corner, self.model = cell, corner, model or cell
        self.netlist = Path(netlist).resolve()
        self.ports = spice.subckt_ports(self.netlist.read_text(), cell)
        self.vdd = spice.corner(corner)["vdd"]
        self.axes = axes.kit_axes(corner)
        self.th = self.axes["thresholds"]
        self.run_dir = BUILD / "char" / corner / "runs" / tag / cell
        self.ff = sequential(self.model)
        self.runs, self.seconds = Counter(), Counter()
        self._lock, self._names = threading.Lock(), Counter()

    def ramp(self, slew):
        return axes.ramp(self.corner, slew)

    @property
    def fast(self):
        """the ramp of the kit's smallest slew: inputs that set a condition, not the one measured"""
        return self.ramp(self.axes["slews"][0])

    def slew_levels(self, edge):
        """(start, end) voltages of a slew measure of an output edge"""
        lo, hi = self.th["slew_lower_threshold_pct_rise"] / 100, self.th["slew_upper_threshold_pct_rise"] / 100
        return (lo * self.vdd, hi * self.vdd) if edge == "rise" else (hi * self.vdd, lo * self.vdd)

    def deck(self, title, sources, loads, control) -> str:
        """the deck text: corner header, the netlist, supplies, sources (lines), loads {node: pF}, the
        instance, a .control block (lines; quit added)"""
        caps = "".join(f"C{node} {node} 0 {pf}p\n" for node, pf in loads.items())
        return (f"* {self.cell} {title} at {self.corner}\n{spice.header(self.corner)}.include {self.netlist}\n"
                f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\n" + "".join(s + "\n" for s in sources) + caps +
                f"XDUT {' '.join(self.ports)} {self.cell}\n.control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n")

    def run(self, procedure, deck, name) -> str:
        """one deck in a folder of its own (run_dir/<procedure>_<name>[_k]); counted for the procedure"""
        with self._lock:
            k = self._names[(procedure, name)]
            self._names[(procedure, name)] += 1
        folder = f"{procedure}_{name}" + (f"_{k}" if k else "")
        out, cpu = spice.run_timed(deck, self.run_dir, folder)
        with self._lock:
            self.runs[procedure] += 1
            self.seconds[procedure] += cpu
        return out

    def cost(self) -> dict:
        """ngspice runs and their CPU seconds per procedure"""
        return {p: {"runs": self.runs[p], "cpu_s": round(self.seconds[p], 1)} for p in self.runs}


def settle():
    return value("char.settle")


def tran(end):
    """the transient of a capture deck: char.max_step the largest step"""
    return f"tran {value('char.max_step')}n {end}n"


def room(dut, loads: dict, axis: dict = None) -> float:
    """ns an output needs after an event at these loads: char.settle and twice the Liberty max_transition
    scaled by the largest load's share of its axis' last index (the transition there; all of it without
    an axis, while the axis is searched)"""
    from grpadff import flowspec
    share = max(loads[o] / axis[o][-1] for o in loads) if axis else 1.0
    return settle() + 2 * flowspec.limits(dut.corner)["max_transition"] * share


class Wave:
    """one PWL source: a start level (0/1) and edges (t50 ns, level, full ramp ns); each edge's ramp
    centred on its 50 % time; edges may not overlap (refused, naming the pin)"""

    def __init__(self, pin, start):
        self.pin, self.start, self.edges = pin, start, []

    def edge(self, t, level, ramp):
        self.edges.append((t, level, ramp))
        return self

    def text(self, vdd) -> str:
        pts, level, last = [(0.0, self.start)], self.start, 0.0
        for t, v, r in sorted(self.edges):
            a, b = t - r / 2, t + r / 2
            if a < last - 1e-9:
                raise RuntimeError(f"deck: edges of {self.pin} overlap at {t:.4f} ns (ramp {r:.4f} ns)")
            pts += [(a, level), (b, v)]
            level, last = v, b
        return f"V{self.pin} {self.pin} 0 PWL(" + " ".join(f"{t:.6g}n {v * vdd:.6g}" for t, v in pts) + ")"


def waves_text(waves, vdd) -> list:
    return [w.text(vdd) for w in waves.values()]


def capture_measures(dut, node, trig, td, end) -> list:
    """measures of a capture on `node` after td (ns): tcq from `trig` (('v(CLK)', 'rise=2'), ...) to the node's
    first 50 % crossing of either direction; first and last crossing times; the node's end value, its
    extremes after td"""
    half = dut.vdd / 2
    return [f"let {n} = {UNSET}" for n in CAPTURE] + [f"meas tran tfirst when v({node})={half} cross=1 td={td}n",
            f"meas tran tlast when v({node})={half} cross=last td={td}n",
            f"meas tran tcq trig {trig[0]} val={half} {trig[1]} targ v({node}) val={half} cross=1 td={td}n",
            f"meas tran qend find v({node}) at={end - 0.01}n",
            f"meas tran qmax max v({node}) from={td}n to={end}n",
            f"meas tran qmin min v({node}) from={td}n to={end}n",
            "echo M " + " ".join(f"$&{n}" for n in CAPTURE)]


def capture_result(stdout) -> dict:
    """the values printed by capture_measures (a failed measure prints nothing numeric: None)"""
    return echoed(stdout, "M", CAPTURE)


def echoed(stdout, tag, names) -> dict:
    """the values of an `echo <tag> $&a $&b ...` line: name -> float, None where the measure failed
    (the vector kept its UNSET value)"""
    for line in stdout.splitlines():
        if line.startswith(tag + " "):
            vals = [float(x) for x in line.split()[1:]]
            if len(vals) != len(names):
                raise RuntimeError(f"ngspice printed {len(vals)} values for {len(names)} measures: {line}")
            return {n: (None if v >= UNSET / 10 else v) for n, v in zip(names, vals)}
    raise RuntimeError(f"ngspice printed no '{tag}' line")


def judged(dut, m, state, target, nominal=None):
    """a capture's verdict: visible (target != state): Q crosses once, ends at target, clk->Q within
    char.pushout of nominal (when given); kept: Q never crosses and stays within char.glitch of its rail.
    Returns the clk->Q (ns) of a visible capture that passes, 0.0 for a kept level, None when it fails"""
    vdd, g = dut.vdd, value("char.glitch")
    if target == state:
        if m.get("tfirst") is not None:
            return None
        if target == 0:
            return 0.0 if m.get("qmax") is not None and m["qmax"] < g * vdd else None
        return 0.0 if m.get("qmin") is not None and m["qmin"] > (1 - g) * vdd else None
    t, first, last, q = m.get("tcq"), m.get("tfirst"), m.get("tlast"), m.get("qend")
    if None in (t, first, last, q) or t <= 0 or abs(last - first) > 1e-12:   # one crossing only: no glitch back
        return None
    if not (q > (1 - g) * vdd if target else q < g * vdd):
        return None
    t *= 1e9
    if nominal is not None and t > value("char.pushout") * nominal:
        return None
    return t
