"""Characterization of the flip-flops (the sequential counterpart of grpadff.char, same JSON shape):
CLK->Q and CLK->Q_N NLDM tables (clock slew x load, the kit's axes), internal energy per clock cycle,
pin capacitances, leakage in two stored states, and setup/hold of D by bisection (grpadff.seqchar)."""
from concurrent.futures import ThreadPoolExecutor

from grpadff import spice
from grpadff.char import kit_axes
from grpadff.logic import pins, sequential
from grpadff.template import BUILD

SETTLE_NS = 6.0


def timeline(ramp):
    """first CLK edge captures D=1, D falls while CLK is low, the second edge captures 0"""
    t1 = 2.0
    t2 = t1 + 2 * SETTLE_NS
    return t1, t2, t2 + SETTLE_NS


def deck(cell, netlist, corner, slew, loads, model=None):
    c = spice.corner(corner)
    vdd = c["vdd"]
    th = kit_axes(corner)["thresholds"]
    lo, hi = th["slew_lower_threshold_pct_rise"] / 100, th["slew_upper_threshold_pct_rise"] / 100
    ramp = slew / (hi - lo)
    t1, t2, tend = timeline(ramp)
    ff = sequential(model or cell)
    clk, d = ff["clocked_on"], ff["next_state"]
    rst = ff["clear"].lstrip("!")
    port_line = " ".join(spice.subckt_ports(netlist.read_text(), cell))
    tdn = t1 + SETTLE_NS  # D falls here (CLK low)
    clk_src = (f"PWL(0 0 {t1}n 0 {t1 + ramp}n {vdd} {t1 + SETTLE_NS / 2}n {vdd} {t1 + SETTLE_NS / 2 + ramp}n 0 "
               f"{t2}n 0 {t2 + ramp}n {vdd} {t2 + SETTLE_NS / 2}n {vdd} {t2 + SETTLE_NS / 2 + ramp}n 0)")
    half = vdd / 2
    meas = []
    for out, first, second in (("Q", "rise", "fall"), ("QN", "fall", "rise")):
        node = "Q" if out == "Q" else "Q_N"
        for tag, k, edge in (("a", 1, first), ("b", 2, second)):
            l_, h_ = (lo, hi) if edge == "rise" else (hi, lo)
            meas += [f"meas tran d{out}_{tag} trig v({clk}) val={half} rise={k} targ v({node}) val={half} {edge}=1",
                     f"meas tran s{out}_{tag} trig v({node}) val={vdd * l_} {edge}=1 targ v({node}) val={vdd * h_} {edge}=1"]
    meas += [f"meas tran e_a integ i(VDD) from={t1 - 0.1}n to={t2 - 0.1}n",
             f"meas tran e_b integ i(VDD) from={t2 - 0.1}n to={tend}n",
             f"meas tran qclk integ i(VCLK) from={t1 - 0.1}n to={t1 + SETTLE_NS / 2 - 0.1}n",
             f"meas tran qd integ i(VD) from={tdn - 0.1}n to={tdn + 1}n",
             f"meas tran qr integ i(VR) from=0 to=1.5n",
             ]
    vals = "dQ_a sQ_a dQ_b sQ_b dQN_a sQN_a dQN_b sQN_b e_a e_b qclk qd qr".split()
    loop = "\n".join(f"alter cq {load}p\nalter cqn {load}p\ntran 2p {tend}n 0 20p\n" + "\n".join(meas) +
                     f"\necho R {load} " + " ".join(f"$&{v}" for v in vals) for load in loads)
    return (f"* {cell} CLK->Q, clock slew {slew} ns at {corner}\n{spice.header(corner)}.include {netlist}\n"
            f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\nVCLK {clk} 0 {clk_src}\n"
            f"VD {d} 0 PWL(0 {vdd} {tdn}n {vdd} {tdn + 0.03}n 0)\nVR {rst} 0 PWL(0 0 0.3n 0 0.33n {vdd})\n"
            f"cq Q 0 1f\ncqn Q_N 0 1f\nXDUT {port_line} {cell}\n.control\n{loop}\nquit\n.endc\n.end\n"), vals


def run_slew(cell, netlist, corner, slew, loads, tag, model=None):
    """one ngspice process per load: a flop's operating point must not start from the previous run's state"""
    rows = []
    for load in loads:
        rows += run_point(cell, netlist, corner, slew, load, tag, model)
    return rows


def run_point(cell, netlist, corner, slew, load, tag, model=None):
    loads = [load]
    text, names = deck(cell, netlist, corner, slew, loads, model)
    out = spice.run(text, BUILD / "char" / corner / "runs" / tag / cell, f"clk_{slew}_{load}")
    rows = []
    for line in out.splitlines():
        if line.startswith("R "):
            f = [float(x) for x in line.split()[1:]]
            rows.append(dict(zip(["load"] + names, f)))
    if len(rows) != len(loads):
        raise RuntimeError(f"{cell} at {corner}, clock slew {slew}: {len(rows)} of {len(loads)} loads measured")
    return rows


def leakage_in_reset(cell, netlist, corner, tag, model=None):
    """[(when, pW)] at DC with the clear asserted (a defined state for the operating point), CLK and D at
    each level"""
    ff = sequential(model or cell)
    clk, d, rst = ff["clocked_on"], ff["next_state"], ff["clear"].lstrip("!")
    port_line = " ".join(spice.subckt_ports(netlist.read_text(), cell))
    vdd = spice.corner(corner)["vdd"]
    out = []
    for vc in (0, 1):
        for vd in (0, 1):
            deck = (f"* {cell} leakage in reset at {corner}\n{spice.header(corner)}.include {netlist}\n"
                    f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\nVCLK {clk} 0 {vc * vdd}\nVD {d} 0 {vd * vdd}\nVR {rst} 0 0\n"
                    f"XDUT {port_line} {cell}\n.control\nop\nprint -i(VDD)\nquit\n.endc\n.end\n")
            m = spice.measures(spice.run(deck, BUILD / "char" / corner / "runs" / tag / cell, f"leak{vc}{vd}"))
            when = f"{'' if vc else '!'}{clk}&{'' if vd else '!'}{d}&!{rst}"
            out.append((when, m["-i(vdd)"] * vdd * 1e12))
    return out


def characterize_flop(cell, corner, netlist, tag="grpadff", slews=None, loads=None, constraints=True, model=None):
    """model: the grpadff flop whose pins and function apply (a kit twin is simulated under its own name)"""
    ax = kit_axes(corner)
    slews, loads = slews or ax["slews"], loads or ax["loads"]
    vdd = spice.corner(corner)["vdd"]
    with ThreadPoolExecutor(len(slews)) as pool:
        tables = list(pool.map(lambda s: run_slew(cell, netlist, corner, s, loads, tag, model), slews))
    ff = sequential(model or cell)
    arcs = []
    for out, node in (("Q", "Q"), ("QN", "Q_N")):
        arc = {"from": ff["clocked_on"], "to": node, "sense": "non_unate", "type": "rising_edge"}
        first, second = ("rise", "fall") if out == "Q" else ("fall", "rise")
        for edge, tg in ((first, "a"), (second, "b")):
            arc[f"{edge}_delay"] = [[r[f"d{out}_{tg}"] * 1e9 for r in rows] for rows in tables]
            arc[f"{edge}_slew"] = [[r[f"s{out}_{tg}"] * 1e9 for r in rows] for rows in tables]
        energy = [[(-(r["e_a"] + r["e_b"]) * vdd * 1e12 - 2 * r["load"] * vdd * vdd) / 2 if out == "Q" else 0.0
                   for r in rows] for rows in tables]
        arc["rise_energy"] = arc["fall_energy"] = energy
        arcs.append(arc)
    r0 = tables[0][0]
    ins, _ = pins(model or cell)
    caps = {ff["clocked_on"]: abs(r0["qclk"]), ff["next_state"]: abs(r0["qd"]), ff["clear"].lstrip("!"): abs(r0["qr"])}
    result = {"cell": cell, "corner": corner, "slews": slews, "loads": loads, "arcs": arcs,
              "pins": {p: {"rise_capacitance": caps[p] / vdd * 1e12, "fall_capacitance": caps[p] / vdd * 1e12} for p in ins},
              "leakage": leakage_in_reset(cell, netlist, corner, tag, model),
              "clock": ff["clocked_on"]}
    if constraints:
        from grpadff import seqchar
        m = seqchar.measure(cell, netlist, corner)
        result["constraints"] = {ff["next_state"]: {"setup_rising": [m["setup_rise"], m["setup_fall"]],
                                                    "hold_rising": [m["hold_rise"], m["hold_fall"]]}}
        result["constraint_point"] = {"clock_slew": seqchar.SLEW_NS, "load": seqchar.LOAD_PF}
    return result
