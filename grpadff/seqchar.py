"""Flip-flop timing with ngspice (the sequential counterpart of grpadff.char): clk->Q rise/fall at one
clock slew and load, setup and hold of D by bisection, for a grpadff flop (extracted netlist) and for
the kit's sg13g2_dfrbp_1 (its schematic SPICE netlist) on the same bench.

  python -m grpadff.seqchar [pex|schematic]   # both flops at every corner, printed as a table
(pex: the grpadff flop from build/pex; schematic: from its hand-written CDL, as the kit's is simulated)
Setup/hold criterion: the edge still captures the new D value and clk->Q stays within PUSHOUT of its
value with D settled long before (and after) the edge.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from grpadff import kit, spice
from grpadff.char import kit_axes
from grpadff.flopchar import held as held_sources
from grpadff.logic import STATE, asynchronous, asynchronous_pins, others_inactive, sequential, steering
from grpadff.seqbench import netlist_for
from grpadff.template import BUILD, value

SLEW_NS = 0.0186     # clock slew (kit thresholds), as in the kit notes' clk->Q reference point
LOAD_PF = 0.005
PUSHOUT = 1.10
T_EDGE = 5.0         # ns, the measured (second) rising CLK edge
STEPS = 8            # setup/hold: 1.5 ns / 2^8 = 6 ps resolution
ASYNC_STEPS = 8      # recovery, removal, pulse widths: 6 ps resolution
RESET_RELEASE = 0.3  # ns: the clear/preset pin rises here (after a reset pulse from time 0)
STATE_RELEASE = 3.5  # ns: reset release after the first edge (CLK low) when a pin steers against a stored state
TSTEP_PS = 10        # transient step (also the largest internal step): clk->Q within 0.3 ps of a 1 ps run


def ramp(corner, slew):
    th = kit_axes(corner)["thresholds"]
    return slew / ((th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100)


def deck(cell, netlist, corner, ports, value_d, d_at, d_back_at=None, slew=SLEW_NS, load=LOAD_PF, pin="D", held="",
         rst="RESET_B", release=RESET_RELEASE):
    """reset pulse, a first edge at 1 ns that captures !value_d, pin -> value_d at d_at, the measured
    edge at T_EDGE; with d_back_at, the pin returns to !value_d then (hold). held: DC sources of the
    other data inputs (next_state follows pin). release (ns): the reset pin rises here; after the
    first edge (STATE_RELEASE) the measured edge starts from the forced state whatever the first captured"""
    c = spice.corner(corner)
    vdd = c["vdd"]
    r = ramp(corner, slew)
    e = 0.03  # D and RESET_B transition
    hi, lo = (vdd, 0) if value_d else (0, vdd)
    d_pts = [f"0 {lo}", f"{d_at}n {lo}", f"{d_at + e}n {hi}"]
    if d_back_at is not None:
        d_pts += [f"{d_back_at}n {hi}", f"{d_back_at + e}n {lo}"]
    clk = f"PWL(0 0 1n 0 {1 + r}n {vdd} 3n {vdd} {3 + r}n 0 {T_EDGE - r / 2}n 0 {T_EDGE + r / 2}n {vdd})"
    edge = "rise" if value_d else "fall"
    return "\n".join([
        f"* {cell} capture of {pin}={value_d} at {corner}", spice.header(corner).rstrip(), f".include {netlist}",
        "VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VCLK CLK 0 {clk}", f"VMEAS {pin} 0 PWL({' '.join(d_pts)})", held.rstrip(),
        f"VR {rst} 0 PWL(0 0 {release}n 0 {release + e}n {vdd})", f"CQ Q 0 {load}p", f"CQN Q_N 0 {load}p",
        f"XDUT {' '.join(ports)} {cell}", f".tran {TSTEP_PS}p {T_EDGE + 3}n",
        f".meas tran tcq trig v(CLK) val={vdd / 2} rise=2 targ v(Q) val={vdd / 2} {edge}=1",
        f".meas tran qmax max v(Q) from={T_EDGE - 0.5}n to={T_EDGE + 2.9}n",
        f".meas tran qmin min v(Q) from={T_EDGE - 0.5}n to={T_EDGE + 2.9}n",
        f".meas tran qend find v(Q) at={T_EDGE + 2.9}n", ".end", ""])


def clk_q(cell, netlist, corner, ports, value_d, d_at, d_back_at, run_dir, tag, pin="D", held="", rst="RESET_B",
          kept=None):
    """clk->Q in ns, or None when the edge did not capture value_d. kept (0/1): the state the flop
    holds (released from its forced level after the first edge): 0.0 when Q stayed within 10 % of it
    through the measured edge, None when it moved"""
    release = RESET_RELEASE if kept is None else STATE_RELEASE
    out = spice.run(deck(cell, netlist, corner, ports, value_d, d_at, d_back_at, pin=pin, held=held, rst=rst,
                         release=release), run_dir, tag)
    m = spice.measures(out)
    vdd = spice.corner(corner)["vdd"]
    if kept is not None and kept == value_d:
        if m.get("qmax") is None or m.get("qmin") is None:
            return None
        stayed = m["qmax"] < 0.1 * vdd if kept == 0 else m["qmin"] > 0.9 * vdd
        return 0.0 if stayed else None
    tcq, qend = m.get("tcq"), m.get("qend")
    if tcq is None or qend is None or tcq <= 0 or (qend > vdd / 2) != bool(value_d):
        return None
    return tcq * 1e9


def bisect(ok, lo, hi, steps=STEPS):
    """smallest x in [lo, hi] with ok(x) true, ok monotone (false at lo, true at hi)"""
    for _ in range(steps):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return hi


class PinBench:
    """one data input of a flop on the capture bench: its nominal clk->Q per level, and whether an
    edge still captures (within PUSHOUT) with the pin settled s ns before it (setup) or leaving h ns
    after it (hold); the other data inputs held where next_state follows the pin"""

    def __init__(self, cell, netlist, corner, pin="D", model=None, tag=""):
        self.cell, self.corner, self.pin = cell, corner, pin
        self.netlist = Path(netlist).resolve()
        self.ports = spice.subckt_ports(self.netlist.read_text(), cell)
        self.run_dir = BUILD / "seqchar" / corner / cell / f"{self.netlist.stem}_{pin}{tag}"
        ff = sequential(model or cell)
        self.rst, forced = asynchronous(ff)
        self.held = held_sources(model or cell, pin, spice.corner(corner)["vdd"]) + others_inactive(
            ff, self.rst, spice.corner(corner)["vdd"])
        self.kept = steering(model or cell, pin).get(STATE)  # an enable pin: measured against a stored state
        if self.kept is not None and self.kept != forced:
            raise SystemExit(f"{cell}: {pin} steers next_state only with {STATE} = {self.kept}, not the forced {forced}")
        self.nominal = {}

    def clk_q(self, v, d_at, d_back_at, tag):
        return clk_q(self.cell, self.netlist, self.corner, self.ports, v, d_at, d_back_at, self.run_dir, tag,
                     self.pin, self.held, self.rst, self.kept)

    def nominal_clk_q(self, v):
        if v not in self.nominal:
            t = self.clk_q(v, 2.0, None, f"nom{v}")
            if t is None:
                raise RuntimeError(f"{self.cell} {self.corner}: no capture of {self.pin}={v}; see {self.run_dir}")
            self.nominal[v] = t
        return self.nominal[v]

    def ok(self, kind, v, x):
        d_at, back = (T_EDGE - x, None) if kind == "setup" else (2.0, T_EDGE + x)
        t = self.clk_q(v, d_at, back, f"{kind}{v}")
        return t is not None and t <= PUSHOUT * self.nominal_clk_q(v)


def measure(cell, netlist, corner, pin="D", model=None):
    """clk->Q, setup and hold of one data input (the others held where next_state follows it)"""
    b = PinBench(cell, netlist, corner, pin, model)
    res = {}
    for v, edge in ((1, "rise"), (0, "fall")):
        res[f"clk_q_{edge}"] = b.nominal_clk_q(v) if v != b.kept else None  # the kept level: Q does not move
        res[f"setup_{edge}"] = bisect(lambda s: b.ok("setup", v, s), -0.5, 1.0)
        res[f"hold_{edge}"] = bisect(lambda h: b.ok("hold", v, h), -0.5, 1.0)
    return res


def setup_brackets(cell, netlist, corner, pin, edge, setup, margin):
    """(capture at setup + margin, capture at setup - margin): a true setup time gives (True, False)"""
    b = PinBench(cell, netlist, corner, pin, tag="_check")
    v = 1 if edge == "rise" else 0
    return b.ok("setup", v, setup + margin), b.ok("setup", v, setup - margin)


def pwl(points):
    return "PWL(" + " ".join(f"{t}n {v}" for t, v in points) + ")"


def wave(vdd, r, start, *edges):
    """PWL points: level `start` (0/1), then edges (t, level) with their 50 % points at t, ramp r"""
    pts, level = [(0, start * vdd)], start
    for t, v in sorted(edges):
        pts += [(t - r / 2, level * vdd), (t + r / 2, v * vdd)]
        level = v
    return pts


def async_run(cell, netlist, corner, ports, clk_pts, d_value, rst_pts, end, run_dir, tag, load=LOAD_PF, held="",
              rst="RESET_B", edge="rise"):
    """one run: CLK and the clear/preset pin as PWL points, D fixed or a PWL; returns the measures (tcq
    from the second CLK rise to the first Q edge given, qmax/qmin of Q after 2.5 ns, qend and qnend)"""
    vdd = spice.corner(corner)["vdd"]
    d_src = pwl(d_value) if isinstance(d_value, list) else f"{d_value * vdd}"
    deck = "\n".join([
        f"* {cell} {tag} at {corner}", spice.header(corner).rstrip(), f".include {netlist}",
        "VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VCLK CLK 0 {pwl(clk_pts)}", f"VD D 0 {d_src}", held.rstrip(),
        f"VR {rst} 0 {pwl(rst_pts)}", f"CQ Q 0 {load}p", f"CQN Q_N 0 {load}p",
        f"XDUT {' '.join(ports)} {cell}", f".tran {TSTEP_PS}p {end}n",
        f".meas tran tcq trig v(CLK) val={vdd / 2} rise=2 targ v(Q) val={vdd / 2} {edge}=1",
        f".meas tran qmax max v(Q) from=2.5n to={end}n", f".meas tran qmin min v(Q) from=2.5n to={end}n",
        f".meas tran qend find v(Q) at={end - 0.01}n", f".meas tran qnend find v(Q_N) at={end - 0.01}n", ".end", ""])
    return spice.measures(spice.run(deck, run_dir, tag))


class AsyncBench:
    """the clear (preset) pin and the clock widths of a flop on the asynchronous bench: each test says
    whether the flop behaves at one value (ns) of recovery, removal, a CLK pulse width or the pin's own
    low width; all are false below the true limit and true above it. nominal: clk->Q {rise, fall}.
    Pass criteria: a capture within PUSHOUT of the nominal clk->Q of the level the pin does not force
    (recovery) or of D = 1 (CLK widths); Q held at the forced level (removal, pin width)."""

    def __init__(self, cell, netlist, corner, nominal, model=None, pin=None, tag=""):
        self.cell, self.corner, self.nominal = cell, corner, nominal
        self.netlist = Path(netlist).resolve()
        self.ports = spice.subckt_ports(self.netlist.read_text(), cell)
        self.run_dir = BUILD / "seqchar" / corner / cell / (self.netlist.stem + "_async" + tag)
        self.vdd = vdd = spice.corner(corner)["vdd"]
        self.r = ramp(corner, SLEW_NS)
        self.end = T_EDGE + 3.0
        ff = sequential(model or cell)
        self.pin, self.forced = pin or asynchronous(ff)
        self.held = held_sources(model or cell, "D", vdd) + others_inactive(ff, self.pin, vdd)
        self.free = 1 - self.forced  # the level a capture can store against the pin's forced one
        self.clk_two = wave(vdd, self.r, 0, (1.0, 1), (3.0, 0), (T_EDGE, 1), (T_EDGE + 2.0, 0))
        self.released = wave(vdd, self.r, 0, (RESET_RELEASE, 1))

    def captured(self, m, value=1):
        t, q, vdd = m.get("tcq"), m.get("qend"), self.vdd
        edge = "rise" if value else "fall"
        return (t is not None and q is not None and 0 < t * 1e9 <= PUSHOUT * self.nominal[edge]
                and (q > 0.9 * vdd if value else q < 0.1 * vdd))

    def at_forced(self, q, qn):  # Q at the level the pin forces, Q_N at the other
        vdd = self.vdd
        return (q < 0.1 * vdd and qn > 0.9 * vdd) if self.forced == 0 else (q > 0.9 * vdd and qn < 0.1 * vdd)

    def held_forced(self, m):  # Q never left the forced level after 2.5 ns
        q = m.get("qmax", self.vdd) if self.forced == 0 else m.get("qmin", 0)
        return self.at_forced(q, m.get("qnend", self.vdd * self.forced))

    def run(self, clk, d, rst, tag, edge="rise"):
        return async_run(self.cell, self.netlist, self.corner, self.ports, clk, d, rst, self.end, self.run_dir, tag,
                         held=self.held, rst=self.pin, edge=edge)

    def recovery(self, x):  # the pin released x ns before the measured edge: the edge captures D = free
        m = self.run(self.clk_two, self.free, wave(self.vdd, self.r, 0, (T_EDGE - x, 1)), "recovery",
                     "rise" if self.free else "fall")
        return self.captured(m, self.free)

    def removal(self, x):  # the pin released x ns after the measured edge: the edge must not capture
        return self.held_forced(self.run(self.clk_two, self.free, wave(self.vdd, self.r, 0, (T_EDGE + x, 1)), "removal"))

    def clk_high(self, w):  # the edge at 1 ns stores 0, the measured edge (high for w) a 1
        clk = wave(self.vdd, self.r, 0, (1.0, 1), (3.0, 0), (T_EDGE, 1), (T_EDGE + w, 0))
        return self.captured(self.run(clk, wave(self.vdd, self.r, 0, (3.5, 1)), self.released, "clk_high"))

    def clk_low(self, w):  # CLK high from 1 ns (stores 0), low for w before the measured edge, D = 1 from 2 ns
        clk = wave(self.vdd, self.r, 0, (1.0, 1), (T_EDGE - w, 0), (T_EDGE, 1), (T_EDGE + 2.0, 0))
        return self.captured(self.run(clk, wave(self.vdd, self.r, 0, (2.0, 1)), self.released, "clk_low"))

    def pin_low(self, w):  # `free` stored, then the pin low for w with CLK low: Q takes the forced level
        rst = wave(self.vdd, self.r, 0, (RESET_RELEASE, 1), (3.0, 0), (3.0 + w, 1))
        m = self.run(wave(self.vdd, self.r, 0, (1.0, 1), (2.0, 0)), self.free, rst, "reset_low")
        return self.at_forced(m.get("qend", self.vdd * self.free), m.get("qnend", self.vdd * self.forced))


ASYNC_TESTS = {"recovery": "recovery", "removal": "removal", "min_pulse_width_high": "clk_high",
               "min_pulse_width_low": "clk_low", "reset_min_pulse_width_low": "pin_low"}


def async_measure(cell, netlist, corner, nominal, model=None, pin=None, clock_widths=True):
    """recovery and removal of the clear (preset) pin against the rising CLK, and the minimum pulse
    widths of CLK (high, low) and of that pin (low), each by bisection (ns) on the AsyncBench"""
    b = AsyncBench(cell, netlist, corner, nominal, model, pin)
    lo = 1.05 * b.r  # a pulse narrower than its own edges is not a pulse
    start = {"recovery": -0.5, "removal": -0.5}
    jobs = {k: v for k, v in ASYNC_TESTS.items() if clock_widths or not k.startswith("min_pulse_width")}
    with ThreadPoolExecutor(len(jobs)) as pool:
        found = pool.map(lambda k: bisect(getattr(b, jobs[k]), start.get(k, lo), 1.0, ASYNC_STEPS), jobs)
    return dict(zip(jobs, found))


def async_brackets(cell, netlist, corner, test, pin, value, margin):
    """(pass at value + margin, pass at value - margin) of one AsyncBench test (a key of ASYNC_TESTS) for
    the clear/preset pin `pin`: a true limit gives (True, False). The nominal clk->Q comes from the D bench."""
    ff = sequential(cell)
    entry = next(e for e in asynchronous_pins(ff) if e[0] == pin)
    d = PinBench(cell, netlist, corner, ff["data"], tag="_check")
    nominal = {"rise": d.nominal_clk_q(1), "fall": d.nominal_clk_q(0)}
    def ok(side, x):  # one bench (run directory) per side: the two runs go in parallel
        b = AsyncBench(cell, netlist, corner, nominal, pin=entry, tag=f"_check_{side}")
        return getattr(b, ASYNC_TESTS[test])(x)
    with ThreadPoolExecutor(2) as pool:
        above, below = pool.map(ok, ("above", "below"), (value + margin, value - margin))
    return above, below


def flops(kind="pex"):
    kit_net = kit.kit_file("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return {"grpadff_dfrbp_1": lambda c: netlist_for("grpadff_dfrbp_1", kind, BUILD / "seqchar" / c / f"nets_{kind}"),
            "sg13g2_dfrbp_1": lambda c: kit_net}


def main(kind="pex"):
    nets = flops(kind)
    jobs = [(cell, c) for cell in nets for c in value("corners")]
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda j: measure(j[0], nets[j[0]](j[1]), j[1]), jobs))
    keys = ["clk_q_rise", "clk_q_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall"]
    print(f"grpadff_dfrbp_1 from its {kind} netlist; clock slew {SLEW_NS * 1000:.1f} ps, load {LOAD_PF * 1000:.0f} fF, times in ps")
    print(f"{'cell':18s} {'corner':6s} " + " ".join(f"{k:>10s}" for k in keys))
    for (cell, c), r in zip(jobs, results):
        print(f"{cell:18s} {c:6s} " + " ".join(f"{r[k] * 1000:10.1f}" for k in keys), flush=True)
    return results


if __name__ == "__main__":
    main(*sys.argv[1:])
    sys.exit(0)
