"""An independent critical-charge bench: its own ngspice deck and its own search, written apart from the
upset table (nothing here reads or imports grpadff.seu.strike nor grpadff.char*).

The measurement (every number from the template table, section seu):
  - the flop's extracted netlist (build/pex/<cell>.spice, or a given copy) at a corner, VDD the corner's,
    seu.load on each output; asynchronous inputs held inactive (high); the data pins held from time 0 at
    DC levels under which the Liberty next_state is v whatever the stored state.
  - the struck node belongs to the latch that holds at clock level L (grpadff.seu.nodes). The edge that
    starts the held phase has its 50 % point at t_e = seu.lead: L=1 (master): CLK low, rises at t_e;
    L=0 (slave): CLK low, rises at t_e/3 (loads the slave), falls at t_e. Full 0-100 % clock ramp
    CLOCK_RAMP_NS. The run ends at t_e + seu.phase; Q is read seu.read_before earlier; upset = Q on the
    wrong side of VDD/2 there.
  - strike at t_s = t_e + offset: I(t) = Q/(tau_f - tau_r) (exp(-(t-t_s)/tau_f) - exp(-(t-t_s)/tau_r)),
    pulling the node toward the opposite rail. Made here as the product of one EXP voltage source (unit
    double exponential: EXP(0 1 t_s tau_r t_s tau_f) is exactly exp(-t/tau_f) - exp(-t/tau_r); its
    breakpoint at t_s starts the pulse on a time point) and a DC source holding Q in fC, in a B current
    source in series with a 0 V sense source; every run measures the charge through the sense source and
    refuses a run whose delivered charge is off by more than CHARGE_TOLERANCE.
  - which data value v gives the node the level the caller names: one no-strike run storing 0 then 1
    (two transients of one ngspice process), reading the node at t_s and Q at the read time.
  - the search (search()): the charge seu.first_bound is tried first; from there the charge is doubled
    (no upset) or halved (upset) up to seu.bound_doublings times until a pair of charges a factor 2 apart
    brackets the threshold, then seu.steps halvings of that bracket. The answer is the smallest charge
    proven to upset; it lies within (upper - lower) / 2^(steps+1) <= Qcrit / 2^steps of the threshold.
    No upset up to first_bound x 2^bound_doublings, or an upset down to first_bound / 2^bound_doublings,
    is refused naming the cell and node.
One ngspice process per trial, each in a folder of its own under build/verify/qcrit/<cell>/<corner>/.

    python -m grpadff.verify.qcrit CELL CORNER NODE LEVEL OFFSET [TAU_FALL]
"""
import hashlib
import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from grpadff import spice
from grpadff.logic import STATE, asynchronous_pins, data_pins, evaluate, sequential
from grpadff.seu import nodes, sources, xref
from grpadff.seu.netlist import read
from grpadff.template import BUILD, value
from grpadff.verify.halving import halve

RUNS = BUILD / "verify" / "qcrit"
CLOCK_RAMP_NS = 0.02      # full 0-100 % clock ramp (not critical: the strike is far from the edge or scanned across it)
CHARGE_TOLERANCE = 0.01   # a run whose measured strike charge is off the asked one by more is refused
SUPPLIES = ("VDD", "VSS")


class NoUpset(SystemExit):
    """the bracket search found no threshold within its bound"""


@dataclass
class Result:
    cell: str
    corner: str
    node: str
    net: str            # the simulated netlist's name of the node
    level: int          # the node's logic level when struck
    hold: int           # clock level at which the node's latch holds (1 master, 0 slave)
    offset: float       # ns from the edge that starts the held phase
    tau_fall: float
    v: int              # the value stored
    qcrit: float        # fC: the smallest charge proven to upset
    lower: float        # fC: the largest charge proven not to upset
    runs: int = 0       # ngspice processes
    cpu_s: float = 0.0
    trials: list = field(default_factory=list)   # (charge fC, upset)


def search(upset, what: str, first: float = None, doublings: int = None, steps: int = None) -> tuple:
    """(lower, upper, trials) of the threshold charge of upset(q) -> bool (monotonic: upsets from the threshold
    up): bracket from `first` by doubling (no upset) or halving (upset) at most `doublings` times, then `steps`
    halvings. Refused, naming `what`, when no bracket is found within first x 2^+-doublings."""
    first = value("seu.first_bound") if first is None else first
    doublings = value("seu.bound_doublings") if doublings is None else doublings
    steps = value("seu.steps") if steps is None else steps
    trials = []

    def trial(q):
        u = bool(upset(q))
        trials.append((q, u))
        return u

    q = first
    if trial(q):
        upper = q
        for _ in range(doublings):
            q /= 2
            if not trial(q):
                lower = q
                break
            upper = q
        else:
            raise NoUpset(f"{what}: upset even at {q:.4g} fC (first_bound / 2^{doublings}): the stored state is not "
                          f"held without a strike")
    else:
        lower = q
        for _ in range(doublings):
            q *= 2
            if trial(q):
                upper = q
                break
            lower = q
        else:
            raise NoUpset(f"{what}: no upset up to the bound {q:.4g} fC (first_bound x 2^{doublings})")
    lower, upper = halve(trial, lower, upper, steps)
    return lower, upper, trials


# ---------------------------------------------------------------- the circuit

def storing(cell: str, v: int) -> dict:
    """data pin -> level under which next_state is v whatever the stored state: the function's data pin at v
    and the others at the first levels that let it decide (SCE=0 of a scan flop, DE=1 of an enable flop)"""
    ff = sequential(sources.model(cell))
    pins = data_pins(sources.model(cell))
    main = ff.get("data")
    others = [p for p in pins if p != main] if main in pins else pins
    for levels in itertools.product((0, 1), repeat=len(others)):
        fixed = dict(zip(others, levels))
        if main in pins:
            fixed[main] = v
        if all(evaluate(ff["next_state"], {STATE: s, **fixed}) == v for s in (0, 1)):
            return fixed
    raise SystemExit(f"{cell}: no data levels make next_state {v} whatever the state ({ff['next_state']})")


def netlist_text(path: Path) -> str:
    """the netlist as simulated: NWell nets of a Magic extraction tied to VDD (the taps tie them), Magic's
    ' **FLOATING' comments dropped"""
    text = Path(path).read_text().replace(" **FLOATING", "")
    return re.sub(r"(?<=\s)w_[-0-9n_]+#(?=\s)", "VDD", text)


def locate(cell: str, node: str, path: Path) -> tuple:
    """(net name in the simulated netlist, hold level of the node's latch); refused naming cell and node"""
    sch = sources.schematic(cell)
    if node not in sch.nets():
        raise SystemExit(f"{cell}: node {node!r} is not a net of the schematic ({' '.join(sorted(sch.nets()))})")
    holds = [latch.level for latch in nodes.of_cell(cell, sch) if node in latch.nodes]
    if not holds:
        raise SystemExit(f"{cell}: node {node!r} is no storage node of a latch "
                         f"({' '.join(nodes.storage_nodes(sch, sources.clock_pin(cell), sources.quiet(cell)))})")
    text = netlist_text(path)
    sim = read(text, cell)
    try:
        mapping = xref.net_map(sch, sim, f"{cell}: schematic against {Path(path).name}")
    except SystemExit:
        # a damaged copy no longer matches the schematic: it keeps the names of the cell's own extraction
        mapping = xref.net_map(sch, read(netlist_text(sources.extracted_path(cell)), cell))
    net = mapping.get(node)
    if net is None or net not in sim.nets():
        raise SystemExit(f"{cell}: node {node!r} has no net in {Path(path).name}")
    return net, holds[0]


@dataclass
class Bench:
    """one struck node of one cell at one corner: writes the decks"""
    cell: str
    corner: str
    net: str
    level: int
    hold: int
    offset: float
    tau_fall: float
    text: str           # the netlist

    def __post_init__(self):
        c = spice.corner(self.corner)
        self.vdd = float(c["vdd"])
        self.te = float(value("seu.lead"))
        self.ts = self.te + self.offset
        self.tstop = self.te + float(value("seu.phase"))
        self.tread = self.tstop - float(value("seu.read_before"))
        self.tau_rise = float(value("seu.tau_rise"))
        if not self.tau_fall > self.tau_rise:
            raise SystemExit(f"{self.cell}: tau_fall {self.tau_fall} ns must exceed tau_rise {self.tau_rise} ns")
        if not 0 < self.ts < self.tread:
            raise SystemExit(f"{self.cell}: strike at {self.ts} ns is outside the run (0 .. {self.tread} ns)")
        self.tmax = min(float(value("seu.max_step")), self.tau_rise / 2)
        self.ff = sequential(sources.model(self.cell))
        self.clock = sources.clock_pin(self.cell)

    def clock_source(self) -> str:
        h, v = CLOCK_RAMP_NS / 2, self.vdd
        if self.hold == 1:
            pts = [(0, 0), (self.te - h, 0), (self.te + h, v)]
        else:
            t1 = self.te / 3
            pts = [(0, 0), (t1 - h, 0), (t1 + h, v), (self.te - h, v), (self.te + h, 0)]
        return f"VCLK {self.clock} 0 PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")\n"

    def deck(self, v: int, q: float, control: str) -> str:
        ports = spice.subckt_ports(self.text, self.cell)
        drive = {p: lv * self.vdd for p, lv in storing(self.cell, v).items()}
        drive.update({p: self.vdd for p, _ in asynchronous_pins(self.ff)})
        outs = list(self.ff["outputs"])
        loose = [p for p in ports if p not in drive and p not in outs and p not in SUPPLIES and p != self.clock]
        if loose:
            raise SystemExit(f"{self.cell}: pins {' '.join(loose)} of the netlist are neither data, asynchronous, clock, "
                             f"output nor supply")
        if "Q" not in ports:
            raise SystemExit(f"{self.cell}: no output Q in the netlist ({' '.join(ports)})")
        load = float(value("seu.load"))
        tf, tr = self.tau_fall, self.tau_rise
        scale = 1e-15 / ((tf - tr) * 1e-9)   # A per fC of charge, times the unit double exponential
        node = f"xdut.{self.net.lower()}"
        hit = (f"BHIT {node} hm I=v(qc)*{scale:.10g}*v(sh)\nVHIT hm 0 0\n" if self.level == 1 else
               f"BHIT hm {node} I=v(qc)*{scale:.10g}*v(sh)\nVHIT 0 hm 0\n")
        return (f"* qcrit bench {self.cell} {self.corner} {self.net} level {self.level} hold {self.hold} "
                f"offset {self.offset} ns tau_f {tf} ns\n"
                + spice.header(self.corner)
                + self.text + "\n"
                + f"VVDD VDD 0 {self.vdd}\nVVSS VSS 0 0\n"
                + "".join(f"VD_{p} {p} 0 {x:.6g}\n" for p, x in sorted(drive.items()))
                + self.clock_source()
                + "".join(f"CL_{o} {o} 0 {load}p\n" for o in outs if o in ports)
                + f"XDUT {' '.join(ports)} {self.cell}\n"
                + f"VQC qc 0 {q:.10g}\nVSH sh 0 EXP(0 1 {self.ts:.6g}n {tr:.6g}n {self.ts:.6g}n {tf:.6g}n)\n"
                + hit
                + ".control\nset noaskquit\n"
                + f"save v(q) v({node}) i(vhit)\n"
                + control
                + ".endc\n.end\n")

    def transient(self, tag: str) -> str:
        return (f"tran {self.tmax:.6g}n {self.tstop:.6g}n 0 {self.tmax:.6g}n\n"
                f"meas tran q_{tag} find v(q) at={self.tread:.6g}n\n"
                f"meas tran node_{tag} find v({'xdut.' + self.net.lower()}) at={self.ts:.6g}n\n"
                f"meas tran charge_{tag} integ i(vhit) from=0 to={self.tstop:.6g}n\n")

    def level_deck(self) -> str:
        """no strike, storing 0 then storing 1 (the data sources altered between the two transients)"""
        lv0, lv1 = storing(self.cell, 0), storing(self.cell, 1)
        alter = "".join(f"alter VD_{p} dc = {lv1[p] * self.vdd:.6g}\n" for p in sorted(lv1) if lv1[p] != lv0.get(p))
        return self.deck(0, 0.0, self.transient("v0") + "destroy all\n" + alter + self.transient("v1"))

    def trial_deck(self, v: int, q: float) -> str:
        return self.deck(v, q, self.transient("hit"))


def _tag(x: float) -> str:
    return f"{x:+.4f}".replace("+", "p").replace("-", "m").replace(".", "_")


def measure(cell: str, corner: str, node: str, level: int, offset: float, tau_fall: float = None,
            netlist=None) -> Result:
    """the critical charge with its bracket, trials, ngspice runs and CPU seconds"""
    if level not in (0, 1):
        raise SystemExit(f"{cell}: node {node}: level must be 0 or 1, not {level!r}")
    tau_fall = float(value("seu.tau_fall") if tau_fall is None else tau_fall)
    path = Path(netlist) if netlist is not None else sources.extracted_path(cell)
    net, hold = locate(cell, node, path)
    text = netlist_text(path)
    bench = Bench(cell, corner, net, level, hold, float(offset), tau_fall, text)
    case = f"{re.sub(r'[^A-Za-z0-9_]', '_', node)}_L{level}_o{_tag(offset)}_tf{_tag(tau_fall)}"
    if netlist is not None:
        case += "_" + hashlib.sha1(text.encode()).hexdigest()[:10]
    where = RUNS / cell / corner / case
    what = f"{cell} {corner} node {node} ({net}) level {level} offset {offset:+g} ns tau_f {tau_fall:g} ns"
    res = Result(cell, corner, node, net, level, hold, float(offset), tau_fall, -1, float("nan"), float("nan"))

    def run(deck, name):
        out, cpu = spice.run_timed(deck, where, name)
        res.runs += 1
        res.cpu_s += cpu
        return spice.measures(out)

    half = bench.vdd / 2
    m = run(bench.level_deck(), "level")
    got = {}
    for v in (0, 1):
        if f"node_v{v}" not in m or f"q_v{v}" not in m:
            raise SystemExit(f"{what}: the no-strike run printed no node/Q reading (see {where / 'level'})")
        got[v] = (int(m[f"node_v{v}"] > half), int(m[f"q_v{v}"] > half))
    match = [v for v in (0, 1) if got[v][0] == level]
    if len(match) != 1:
        raise SystemExit(f"{what}: the node does not follow the stored value at the strike time "
                         f"(node {m['node_v0']:.3g} V storing 0, {m['node_v1']:.3g} V storing 1)")
    v = res.v = match[0]
    if got[v][1] != v:
        raise SystemExit(f"{what}: without a strike Q reads {m[f'q_v{v}']:.3g} V, not {v} (the bench does not store {v})")

    def upset(q):
        mm = run(bench.trial_deck(v, q), f"q{len(res.trials):02d}")
        if "q_hit" not in mm or "charge_hit" not in mm:
            raise SystemExit(f"{what}: run at {q:.4g} fC printed no Q reading")
        delivered = mm["charge_hit"] * 1e15
        if abs(delivered - q) > CHARGE_TOLERANCE * q:
            raise SystemExit(f"{what}: run at {q:.4g} fC delivered {delivered:.4g} fC (time step too coarse?)")
        u = (mm["q_hit"] > half) != bool(v)
        res.trials.append((q, u))
        return u

    res.lower, res.qcrit, _ = search(upset, what)
    return res


def critical_charge(cell: str, corner: str, node: str, level: int, offset: float, tau_fall: float = None,
                    netlist=None) -> float:
    """fC: the smallest charge that upsets node (schematic net name) at logic level `level`, struck `offset` ns
    after the edge that starts its latch's held phase, pulse fall time tau_fall ns (seu.tau_fall); netlist
    overrides the simulated netlist file (a damaged copy of the extraction)"""
    return measure(cell, corner, node, level, offset, tau_fall, netlist).qcrit


def pulse_charge(cell: str, corner: str, node: str, level: int, offset: float, q: float, tau_fall: float) -> float:
    """fC delivered by one strike of q fC (measured by ngspice through the sense source), on the real deck"""
    path = sources.extracted_path(cell)
    net, hold = locate(cell, node, path)
    bench = Bench(cell, corner, net, level, hold, float(offset), float(tau_fall), netlist_text(path))
    where = RUNS / cell / corner / f"pulse_{_tag(q)}_tf{_tag(tau_fall)}"
    out = spice.run(bench.trial_deck(level, q), where, "pulse")
    return spice.measures(out)["charge_hit"] * 1e15


def main(argv):
    if len(argv) not in (5, 6):
        raise SystemExit(__doc__.strip().splitlines()[-1])
    cell, corner, node, level, offset = argv[:5]
    r = measure(cell, corner, node, int(level), float(offset), float(argv[5]) if len(argv) > 5 else None)
    print(f"{cell} {corner} node {node} ({r.net}, {'master' if r.hold else 'slave'}) level {r.level} storing {r.v} "
          f"offset {r.offset:+g} ns tau_f {r.tau_fall:g} ns: critical charge {r.qcrit:.4g} fC "
          f"(no upset at {r.lower:.4g} fC); {r.runs} ngspice runs, {r.cpu_s:.1f} CPU s")


if __name__ == "__main__":
    main(sys.argv[1:])
