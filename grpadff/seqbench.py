"""Sequential bench for the D flip-flops with asynchronous reset: capture on the rising CLK edge, hold
between edges (D moves while CLK is low and while it is high), scan select and scan data on the scan
cells, enable (hold against a differing D) on the enable cells, reset with CLK low and high, reset
priority over a capturing edge, release. Expected values come from a reference model of the flop, not
from the stimulus table, so the bench checks Q and Q_N at every sample point.

  PDK_ROOT=... python -m grpadff.seqbench [schematic|pex] [cell]
"""
import re
import sys
from pathlib import Path

from grpadff import spice
from grpadff.logic import STATE, asynchronous_pins, data_pins, evaluate, sequential
from grpadff.schematic import all_text
from grpadff.template import BUILD, value

PERIOD = 4.0     # ns; CLK rises at 2 + 4k, falls at 4 + 4k
EDGE = 0.05      # ns, input transition time
LOAD_FF = 5.0
END = 36.0
# (time ns, pin, value) of D and RESET_B changes
STIMULUS = [
    (0.0, "RESET_B", 0), (0.0, "D", 1),          # reset with CLK low, then with a capturing edge at 2
    (5.0, "RESET_B", 1),                          # release while CLK low
    (8.5, "D", 0),                                # D moves while CLK low: no change before the edge at 10
    (10.5, "D", 1),                               # D moves while CLK high: Q keeps the value captured at 10
    (15.0, "RESET_B", 0), (16.5, "RESET_B", 1),   # reset while CLK high, release while CLK low
    (20.5, "RESET_B", 0), (21.5, "RESET_B", 1), (21.6, "D", 0),  # reset pulse with CLK low
    (22.5, "D", 1), (28.5, "D", 0), (32.5, "D", 1),
    # scan cells: SCE = 1 at the edges 14, 26, 30 (SCD differs from D there), SCD against D at the
    # SCE = 0 edges 18, 22, 34; SCE moves while CLK is low (12.5, 24.5) and while it is high (15, 31)
    (0.0, "SCE", 0), (12.5, "SCE", 1), (15.0, "SCE", 0), (24.5, "SCE", 1), (31.0, "SCE", 0),
    (0.0, "SCD", 0), (20.5, "SCD", 1), (24.5, "SCD", 0), (28.5, "SCD", 1), (33.0, "SCD", 0),
    # enable flops: DE = 0 at the edges 10 (keeps a 1 against D = 0), 26 and 30 (keep a 0 against D = 1);
    # DE moves while CLK is low (8, 24.5) and while it is high (11, 31)
    (0.0, "DE", 1), (8.0, "DE", 0), (11.0, "DE", 1), (24.5, "DE", 0), (31.0, "DE", 1),
    # set flops: SET_B low with RESET_B at the start (to 3: both low, then reset alone on a set-reset flop),
    # pulses with CLK high (10.3) and low (16.8), one that RESET_B overlaps and outlasts (19.6 .. 21.0)
    (0.0, "SET_B", 0), (3.0, "SET_B", 1), (10.3, "SET_B", 0), (11.2, "SET_B", 1), (16.8, "SET_B", 0), (17.7, "SET_B", 1),
    (19.6, "SET_B", 0), (21.0, "SET_B", 1),
]
SAMPLES = [1.5, 3.5, 4.8, 7.5, 9.5, 11.1, 11.5, 13.8, 14.9, 15.5, 15.9, 17.6, 19.5, 20.4, 21.3, 21.9, 23.5, 25.9, 27.5,
           31.5, 33.9, 35.5]


def clk(t):
    ph = t % PERIOD
    return 1 if (t >= 2.0 and 2.0 <= ph + 0.0 < 4.0) else 0


def model(t, cell="grpadff_dfrbp_1"):
    """Q of the reference flop at time t (ns): next_state of the logic table at each rising edge,
    its clear (RESET_B low) forcing Q = 0, its preset (SET_B low) Q = 1"""
    ff = sequential(cell)
    forcing = asynchronous_pins(ff)
    q = forcing[0][1]
    edges = [2.0 + k * PERIOD for k in range(int(END / PERIOD) + 1)]
    events = sorted([(e, "edge") for e in edges if e <= t] + [(s[0], "in") for s in STIMULUS if s[0] <= t])
    for time, kind in events:
        low = [forced for pin, forced in forcing if not level(pin, time)]
        if low:
            q = low[0]  # the first in priority order wins
        elif kind == "edge":
            q = evaluate(ff["next_state"], {STATE: q, **{p: level(p, time) for p in data_pins(cell)}})
    return q


def stimulated(cell):
    """the cell's inputs that the stimulus drives (all but the clock)"""
    ff = sequential(cell)
    return data_pins(cell) + [p for p, _ in asynchronous_pins(ff)]


def level(pin, t):
    v = None
    for time, p, val in STIMULUS:
        if p == pin and time <= t:
            v = val
    return v


def pwl(pin, vdd):
    pts = [f"0 {vdd if level(pin, 0) else 0}"]
    for time, p, val in STIMULUS:
        if p == pin and time > 0:
            pts.append(f"{time}n {vdd if not val else 0}")
            pts.append(f"{time + EDGE}n {vdd if val else 0}")
    return f"V{pin} {pin} 0 PWL({' '.join(pts)})"


def schematic_spice(cell: str) -> str:
    """the hand-written CDL subcircuit with its M devices as X instances (the kit models are subcircuits)"""
    text = all_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends[^\n]*$", text, re.M | re.S).group(0)
    return re.sub(r"^M(\S+)\s+(.*?)W=(\S+)\s+L=(\S+)", r"XM\1 \2w=\3 l=\4", body, flags=re.M) + "\n"


def deck(cell, netlist_file, corner, ports):
    vdd = spice.corner(corner)["vdd"]
    lines = [f"* {cell} sequential bench at {corner}", spice.header(corner).rstrip(), f".include {netlist_file}",
             "VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"VCLK CLK 0 PULSE(0 {vdd} 2n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE}n {PERIOD}n)",
             *[pwl(p, vdd) for p in stimulated(cell)], f"CQ Q 0 {LOAD_FF}f", f"CQN Q_N 0 {LOAD_FF}f",
             f"XDUT {' '.join(ports)} {cell}", f".tran 5p {END}n"]
    for i, t in enumerate(SAMPLES):
        lines += [f".meas tran q_{i} find v(Q) at={t}n", f".meas tran qn_{i} find v(Q_N) at={t}n"]
    return "\n".join(lines) + "\n.end\n"


def check(cell, netlist_file: Path, corner: str, run_dir: Path) -> list:
    """failures (empty when Q and Q_N follow the reference model at every sample)"""
    text = Path(netlist_file).read_text()
    ports = spice.subckt_ports(text, cell)
    missing = [p for p in ("Q", "Q_N", "CLK", *stimulated(cell), "VDD", "VSS") if p not in ports]
    if missing:
        return [f"{cell}: netlist lacks port(s) {', '.join(missing)}"]
    vdd = spice.corner(corner)["vdd"]
    try:
        m = spice.measures(spice.run(deck(cell, Path(netlist_file).resolve(), corner, ports), run_dir, "seq"))
    except RuntimeError as err:  # a netlist that does not simulate (e.g. a floating gate) fails the bench
        return [f"{cell} {corner}: the simulation failed: {str(err).splitlines()[0]}"]
    fails = []
    for i, t in enumerate(SAMPLES):
        want = model(t, cell)
        for name, w in ((f"q_{i}", want), (f"qn_{i}", 1 - want)):
            got = m.get(name)
            if got is None or not (got > 0.9 * vdd if w else got < 0.1 * vdd):
                fails.append(f"{cell} {corner} t={t} ns: {name.split('_')[0].upper()} = {got} V, model says {w}")
    return fails


def wells_to_vdd(text: str) -> str:
    """NWell nodes to VDD, as the taps tie them (Magic names a well at a negative x w_n26_756#, which
    grpadff.pex's w_[-0-9_]+# pattern misses)"""
    return re.sub(r"(?<=\s)w_[-0-9n_]+#(?=\s)", "VDD", text)


def netlist_for(cell, kind, out_dir: Path, source: Path = None) -> Path:
    out_dir.mkdir(parents=True, exist_ok=True)
    if kind == "pex":
        path = out_dir / f"{cell}.pex.spice"
        path.write_text(wells_to_vdd(Path(source or BUILD / "pex" / f"{cell}.spice").read_text()))
        return path
    path = out_dir / f"{cell}.sch.spice"
    path.write_text(schematic_spice(cell))
    return path


def main(kind="pex", cell="grpadff_dfrbp_1"):
    bad = 0
    for corner in value("corners"):
        run_dir = BUILD / "seq" / kind / corner / cell
        fails = check(cell, netlist_for(cell, kind, run_dir), corner, run_dir)
        print(f"[seq] {cell} {kind} {corner}: {'ok' if not fails else 'FAIL'} ({len(SAMPLES)} samples)", flush=True)
        for f in fails:
            print("      " + f)
        bad += bool(fails)
    return bad




def check_extracted(cell, corner, pex_dir=None) -> list:
    """the functional.check counterpart for a flop: build/pex (or pex_dir) netlist, one corner"""
    pex_dir = pex_dir or BUILD / "pex"
    run_dir = BUILD / "func" / corner / cell
    return check(cell, netlist_for(cell, "pex", run_dir, source=Path(pex_dir) / f"{cell}.spice"), corner, run_dir)


if __name__ == "__main__":
    sys.exit(1 if main(*sys.argv[1:]) else 0)
