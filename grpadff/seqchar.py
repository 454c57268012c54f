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
from grpadff.seqbench import netlist_for
from grpadff.template import BUILD, value

SLEW_NS = 0.0186     # clock slew (kit thresholds), as in the kit notes' clk->Q reference point
LOAD_PF = 0.005
PUSHOUT = 1.10
T_EDGE = 5.0         # ns, the measured (second) rising CLK edge
STEPS = 14


def ramp(corner, slew):
    th = kit_axes(corner)["thresholds"]
    return slew / ((th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100)


def deck(cell, netlist, corner, ports, value_d, d_at, d_back_at=None, slew=SLEW_NS, load=LOAD_PF):
    """reset pulse, a first edge at 1 ns that captures !value_d, D -> value_d at d_at, the measured
    edge at T_EDGE; with d_back_at, D returns to !value_d then (hold)"""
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
        f"* {cell} capture of D={value_d} at {corner}", spice.header(corner).rstrip(), f".include {netlist}",
        "VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VCLK CLK 0 {clk}", f"VD D 0 PWL({' '.join(d_pts)})",
        f"VR RESET_B 0 PWL(0 0 0.3n 0 {0.3 + e}n {vdd})", f"CQ Q 0 {load}p", f"CQN Q_N 0 {load}p",
        f"XDUT {' '.join(ports)} {cell}", f".tran 1p {T_EDGE + 3}n",
        f".meas tran tcq trig v(CLK) val={vdd / 2} rise=2 targ v(Q) val={vdd / 2} {edge}=1",
        f".meas tran qend find v(Q) at={T_EDGE + 2.9}n", ".end", ""])


def clk_q(cell, netlist, corner, ports, value_d, d_at, d_back_at, run_dir, tag):
    """clk->Q in ns, or None when the edge did not capture value_d"""
    out = spice.run(deck(cell, netlist, corner, ports, value_d, d_at, d_back_at), run_dir, tag)
    m = spice.measures(out)
    vdd = spice.corner(corner)["vdd"]
    tcq, qend = m.get("tcq"), m.get("qend")
    if tcq is None or qend is None or tcq <= 0 or (qend > vdd / 2) != bool(value_d):
        return None
    return tcq * 1e9


def bisect(ok, lo, hi):
    """smallest x in [lo, hi] with ok(x) true, ok monotone (false at lo, true at hi)"""
    for _ in range(STEPS):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if ok(mid) else (mid, hi)
    return hi


def measure(cell, netlist, corner):
    netlist = Path(netlist).resolve()
    ports = spice.subckt_ports(netlist.read_text(), cell)
    run_dir = BUILD / "seqchar" / corner / cell / netlist.stem
    res = {}
    for v, edge in ((1, "rise"), (0, "fall")):
        nominal = clk_q(cell, netlist, corner, ports, v, 2.0, None, run_dir, f"nom{v}")
        if nominal is None:
            raise RuntimeError(f"{cell} {corner}: no capture of D={v}; see {run_dir}")
        res[f"clk_q_{edge}"] = nominal

        def setup_ok(s):  # D settles s ns before the edge
            t = clk_q(cell, netlist, corner, ports, v, T_EDGE - s, None, run_dir, f"setup{v}")
            return t is not None and t <= PUSHOUT * nominal

        def hold_ok(h):  # D leaves h ns after the edge (D was settled since 2 ns)
            t = clk_q(cell, netlist, corner, ports, v, 2.0, T_EDGE + h, run_dir, f"hold{v}")
            return t is not None and t <= PUSHOUT * nominal

        res[f"setup_{edge}"] = bisect(setup_ok, -0.5, 1.0)
        res[f"hold_{edge}"] = bisect(hold_ok, -0.5, 1.0)
    return res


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
