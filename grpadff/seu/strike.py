"""One strike on one storage node: the deck, the upset verdict, and the critical charge of a point.

The bench (template seu.*): the flop's data pins at DC levels that make the next edge store v, its
asynchronous inputs inactive, seu.load on Q and Q_N. The struck latch holds at clock level L: master
(L = 1): CLK rises at seu.lead; slave (L = 0): CLK rises at seu.lead / 3 (loading it) and falls at
seu.lead. The strike starts seu.lead + offset; a double-exponential current of charge Q pulls the node
toward the opposite rail. Q is read seu.read_before before the held phase ends (seu.lead + seu.phase):
an upset is Q on the wrong side of VDD/2 there."""
import itertools
import math
import threading
from dataclasses import dataclass, replace
from pathlib import Path

from grpadff import spice
from grpadff.char.axes import kit_axes, ramp
from grpadff.char.settings import async_pins
from grpadff.logic import STATE, data_pins, evaluate, sequential
from grpadff.seu import search, sources
from grpadff.template import BUILD, value

UNSET = 1e30


@dataclass(frozen=True)
class Bench:
    """one netlist of one cell at one corner"""
    cell: str
    view: str            # 'extracted' or 'schematic' (kit cells)
    corner: str
    netlist: Path
    tag: str = "table"   # run folder family (a damaged copy runs apart)

    @property
    def model(self):
        return sources.model(self.cell)

    @property
    def vdd(self):
        return spice.corner(self.corner)["vdd"]

    def run_dir(self) -> Path:
        return BUILD / "seu" / "runs" / self.tag / self.corner / f"{self.cell}__{self.view}"


@dataclass(frozen=True)
class Point:
    bench: Bench
    node: str            # schematic name
    net: str             # the simulated netlist's name of it
    latch: int           # clock level at which its latch holds
    level: int           # the node's level before the strike
    stored: int          # the flop value stored that puts the node at that level
    offset: float        # ns from the edge that starts the held phase
    tau_fall: float      # ns

    def label(self) -> str:
        b = self.bench
        return (f"{b.cell} ({b.view}) {b.corner} node {self.node} at {self.level}, CLK={self.latch} hold, "
                f"strike {self.offset * 1e3:+.1f} ps, tau_f {self.tau_fall * 1e3:g} ps")


def mission_loading(model, v) -> dict:
    """data levels that make the next edge store v whatever the state, in mission mode (a scan flop's
    scan enable low): the first such in pin order"""
    ff, pins = sequential(model), data_pins(model)
    scan = ff.get("test_cell", {}).get("scan_enable")
    for bits in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, bits))
        if scan and levels.get(scan):
            continue
        if all(evaluate(ff["next_state"], {STATE: q, **levels}) == v for q in (0, 1)):
            return levels
    raise SystemExit(f"{model}: no mission-mode data levels store {v} at an edge")


def edge_time() -> float:
    return value("seu.lead")


def clock_wave(bench, latch) -> str:
    """PWL of the clock: see the module text"""
    vdd, r = bench.vdd, ramp(bench.corner, kit_axes(bench.corner)["slews"][0])
    te = edge_time()
    pts = [(0.0, 0.0)]
    if latch == 1:
        pts += [(te - r / 2, 0.0), (te + r / 2, vdd)]
    else:
        t0 = te / 3
        pts += [(t0 - r / 2, 0.0), (t0 + r / 2, vdd), (te - r / 2, vdd), (te + r / 2, 0.0)]
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts)


def pulse(t0, q, tau_fall) -> list:
    """(t ns, A) corners of the strike current from t0: the double exponential sampled at times growing
    by seu.pulse_ratio from seu.pulse_first up to seu.pulse_span x tau_fall, then zero; scaled so that the
    piecewise-linear current (which the simulator integrates exactly: each corner is a breakpoint)
    carries q fC"""
    tr, tf = value("seu.tau_rise"), tau_fall
    ts, x = [0.0], value("seu.pulse_first")
    while x < value("seu.pulse_span") * tf:
        ts.append(x)
        x *= value("seu.pulse_ratio")
    ts.append(value("seu.pulse_span") * tf)
    shape = [math.exp(-x / tf) - math.exp(-x / tr) for x in ts]
    area = sum((b - a) * (fa + fb) / 2 for a, b, fa, fb in zip(ts, ts[1:], shape, shape[1:])) * 1e-9
    k = q * 1e-15 / area
    pts = [(t0 + x, k * f) for x, f in zip(ts, shape)]
    return [(0.0, 0.0)] + pts[:-1] + [(pts[-1][0], 0.0)]


def _node(net: str) -> str:
    return f"xdut.{net.lower()}"


def deck(bench, latch, v, strikes=(), probes=()) -> str:
    """the bench storing v with the struck latch holding at CLK=latch; strikes: (net, level, t ns, q fC,
    tau_fall ns); probes: nets whose voltage at the edge is printed (P line); Q at the read (R line)"""
    model = bench.model
    te, end = edge_time(), edge_time() + value("seu.phase")
    read = end - value("seu.read_before")
    ports = spice.subckt_ports(Path(bench.netlist).read_text(), bench.cell)
    clock = sources.clock_pin(bench.cell)
    levels = {**mission_loading(model, v), **{p: 1 for p, _ in async_pins(model)}}
    lines = [f"* {bench.cell} ({bench.view}) strike bench at {bench.corner}", spice.header(bench.corner).rstrip(),
             f".include {Path(bench.netlist).resolve()}", "VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"V{clock} {clock} 0 PWL({clock_wave(bench, latch)})"]
    lines += [f"V{p} {p} 0 {bench.vdd if lv else 0}" for p, lv in levels.items()]
    missing = [p for p in ports if p not in levels and p not in (clock, "VDD", "VSS", "Q", "Q_N")]
    if missing:
        raise SystemExit(f"{bench.cell}: no level for pin(s) {', '.join(missing)} in the strike bench")
    lines += [f"C{o} {o} 0 {value('seu.load')}p" for o in ("Q", "Q_N") if o in ports]
    lines.append(f"XDUT {' '.join(ports)} {bench.cell}")
    for k, (net, level, t, q, tf) in enumerate(strikes):
        a, b = (_node(net), "0") if level == 1 else ("0", _node(net))   # current a -> b through the source
        lines.append(f"ISTRIKE{k} {a} {b} PWL(" + " ".join(f"{x:.6g}n {i:.6g}" for x, i in pulse(t, q, tf)) + ")")
    step = value("seu.max_step")
    ctl = [f"tran {step}n {end}n 0 {step}n", f"let qr = {UNSET}", f"meas tran qr find v(Q) at={read}n", "echo R $&qr"]
    for k, net in enumerate(probes):
        ctl += [f"let p{k} = {UNSET}", f"meas tran p{k} find v({_node(net)}) at={te}n"]
    if probes:
        ctl.append("echo P " + " ".join(f"$&p{k}" for k in range(len(probes))))
    return "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\nquit\n.endc\n.end\n"


def echoed(stdout, tag, n):
    for line in stdout.splitlines():
        if line.startswith(tag + " "):
            vals = [float(x) for x in line.split()[1:]]
            if len(vals) == n and all(x < UNSET / 10 for x in vals):
                return vals
    raise RuntimeError(f"ngspice printed no complete '{tag}' line")


class Runner:
    """ngspice runs of one bench, each in a folder of its own, counted with their CPU seconds"""

    def __init__(self, bench):
        self.bench, self.runs, self.cpu_s = bench, 0, 0.0
        self._lock, self._k = threading.Lock(), 0

    def run(self, text, name) -> str:
        with self._lock:
            self._k += 1
            folder = f"{name}_{self._k}"
        out, cpu = spice.run_timed(text, self.bench.run_dir(), folder)
        with self._lock:
            self.runs += 1
            self.cpu_s += cpu
        return out


def node_levels(runner, latch, nets) -> dict:
    """{stored value v: {net: level 0/1}} of the nets of the latch holding at CLK=latch, at the edge of its
    bench, from two runs without a strike; refused, naming the node, when a node does not follow v or sits
    further than char.glitch x VDD from its rail"""
    b = runner.bench
    g = value("char.glitch") * b.vdd
    out = {}
    for v in (0, 1):
        vals = echoed(runner.run(deck(b, latch, v, probes=nets), f"probe_L{latch}_v{v}"), "P", len(nets))
        out[v] = {n: int(x > b.vdd / 2) for n, x in zip(nets, vals)}
        for n, x in zip(nets, vals):
            if g < x < b.vdd - g:
                raise SystemExit(f"{b.cell} ({b.view}) {b.corner}: storage node {n} sits at {x:.3f} V, mid-rail, "
                                 f"storing {v}")
    for n in nets:
        if out[0][n] == out[1][n]:
            raise SystemExit(f"{b.cell} ({b.view}) {b.corner}: storage node {n} is at {out[0][n]} whichever value is stored")
    return out


def upsets(runner, point, q) -> bool:
    b = point.bench
    t = edge_time() + point.offset
    text = deck(b, point.latch, point.stored, strikes=[(point.net, point.level, t, q, point.tau_fall)])
    (qr,) = echoed(runner.run(text, f"{point.node}_{point.level}_{point.offset:+.4f}_{point.tau_fall}"), "R", 1)
    return (qr > b.vdd / 2) != bool(point.stored)


def critical_charge(runner, point, start=None) -> search.Found:
    return search.critical_charge(lambda q: upsets(runner, point, q), point.label(), start)


def at(point, **changes) -> Point:
    return replace(point, **changes)
