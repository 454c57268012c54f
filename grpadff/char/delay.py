"""Delay arcs: the combinational tables (input slew x load, the cell's own load axis), and a flop's
CLK -> Q / Q_N tables with their internal energy and the CLK pin's clock-only energy and capacitance.

Energies are what VDD gives in a window around one event: an output arc's internal energy is the window
of its edge less the clock-only (or input-only) energy of the same edge, less C V^2 when an output rises
(the load's energy); an input pin's own energy is the window of an edge that moves no output."""
from concurrent.futures import ThreadPoolExecutor

from grpadff.char.bench import PROBE, Wave, echoed, room, settle, waves_text
from grpadff.char.settings import async_pins, loading
from grpadff.logic import evaluate, function, pins, truth_table, unate

PROCEDURE = "delay"


def edges(out_rises_with_input: bool):
    return ("rise", "fall") if out_rises_with_input else ("fall", "rise")


def side_values(cell, out, inp):
    """values of the other inputs that let inp control out (first found in the truth table)"""
    for vals, _o in truth_table(cell):
        if vals[inp] == 0:
            if evaluate(function(cell)[out], {**vals, inp: 1}) != evaluate(function(cell)[out], vals):
                return {p: v for p, v in vals.items() if p != inp}
    raise SystemExit(f"{cell}: {inp} never controls {out}")


def arc_deck(dut, inp, out, slew, loads):
    """one input edge up then down, a tran per load; prints R <load> <values...>"""
    sense = unate(dut.model, out, inp)
    r = dut.ramp(slew)
    t1 = 0.1 + r / 2
    out_room = room(dut, {out: 1.0})                # the slowest output settles before the input returns
    t2 = t1 + r + out_room
    tstop = t2 + r / 2 + out_room
    side = [f"V{p} {p} 0 {dut.vdd if v else 0}" for p, v in side_values(dut.model, out, inp).items()]
    o_first, o_second = edges(sense == "positive_unate")
    half = dut.vdd / 2
    meas = []
    for tag, edge_in, edge_out, t_from, t_to in (("a", "rise", o_first, 0.0, t2 - r / 2 - PROBE),
                                                  ("b", "fall", o_second, t2 - r / 2 - PROBE, tstop)):
        a, b = dut.slew_levels(edge_out)
        meas += [f"meas tran d_{tag} trig v({inp}) val={half} {edge_in}=1 targ v({out}) val={half} {edge_out}=1",
                 f"meas tran s_{tag} trig v({out}) val={a} {edge_out}=1 targ v({out}) val={b} {edge_out}=1",
                 f"meas tran e_{tag} integ i(VDD) from={t_from}n to={t_to}n",
                 f"meas tran q_{tag} integ i(V{inp}) from={t_from}n to={t_to}n"]
    names = [f"{q}_{t}" for t in "ab" for q in "dseq"]
    loop = []
    for load in loads:
        loop += [f"alter c{out} {load}p", f"tran 2p {tstop}n 0 20p"] + meas + [f"echo R {load} " + " ".join(f"$&{n}" for n in names)]
    wave = Wave(inp, 0).edge(t1, 1, r).edge(t2, 0, r)
    return dut.deck(f"{inp}->{out} slew {slew} ns", [wave.text(dut.vdd)] + side, {out: loads[0]}, loop), o_first, names


def run_arc(dut, inp, out, slew, loads):
    deck, o_first, names = arc_deck(dut, inp, out, slew, loads)
    stdout = dut.run(PROCEDURE, deck, f"{inp}_{out}_{slew}")
    rows = []
    for line in stdout.splitlines():
        if line.startswith("R "):
            f = [float(x) for x in line.split()[1:]]
            m = dict(zip(names, f[1:]))
            load = f[0]
            e_a, e_b = -m["e_a"] * dut.vdd * 1e12, -m["e_b"] * dut.vdd * 1e12   # pJ from VDD
            o_second = "fall" if o_first == "rise" else "rise"
            energy = {o_first: e_a - (load * dut.vdd ** 2 if o_first == "rise" else 0),
                      o_second: e_b - (load * dut.vdd ** 2 if o_second == "rise" else 0)}
            rows.append({"load": load,
                         o_first: {"delay": m["d_a"] * 1e9, "slew": m["s_a"] * 1e9, "energy": energy[o_first]},
                         o_second: {"delay": m["d_b"] * 1e9, "slew": m["s_b"] * 1e9, "energy": energy[o_second]},
                         "cin_rise": abs(m["q_a"]) / dut.vdd * 1e12, "cin_fall": abs(m["q_b"]) / dut.vdd * 1e12})
    if len(rows) != len(loads):
        raise RuntimeError(f"{dut.cell} {inp}->{out} slew {slew} at {dut.corner}: {len(rows)} of {len(loads)} loads "
                           f"measured; see {dut.run_dir}")
    return rows


def combinational(dut, result):
    """every arc's delay, transition and internal energy tables, each input's capacitance"""
    ins, outs = pins(dut.model)
    slews = dut.axes["slews"]
    jobs = [(i, o, s) for o in outs for i in ins for s in slews]
    with ThreadPoolExecutor(max(1, len(jobs))) as pool:
        rows = dict(zip(jobs, pool.map(lambda j: run_arc(dut, j[0], j[1], j[2], result["loads"][j[1]]), jobs)))
    arcs, caps = [], {}
    for out in outs:
        for inp in ins:
            tables = [rows[(inp, out, s)] for s in slews]
            arc = {"from": inp, "to": out, "sense": unate(dut.model, out, inp), "type": "combinational"}
            for edge in ("rise", "fall"):
                for q in ("delay", "slew", "energy"):
                    arc[f"{edge}_{q}"] = [[row[edge][q] for row in r] for r in tables]
            arcs.append(arc)
            first = tables[0][0]
            caps[inp] = {"rise_capacitance": first["cin_rise"], "fall_capacitance": first["cin_fall"]}
    return {"arcs": arcs, "pins": caps}


# ---- flip-flops: CLK -> Q, Q_N

CLOCK_EVENTS = ("r1", "f1", "r2", "f2", "d", "r3", "f3", "r4", "f4")   # r1 stores the free level, r3 the forced one
RELEASE = 0.2   # ns: the clear/preset pin that set the first state rises here (the first CLK edge must not be
                # within its recovery: at ss, 0.2 ns after it, clk->Q came out 0.82 ns where it is 0.27)


def clock_timeline(dut, slew, out_room):
    """event -> (time ns, ramp ns) of the CLK -> Q deck: r1 stores the level the first clear/preset pin does
    not force (free), r2 clocks it again (no change), the data moves (d) while CLK is low, r3 stores the
    forced level, r4 clocks again; each half period lets the slowest output (the Liberty max_transition)
    settle"""
    rc = dut.ramp(slew)
    half = rc + out_room
    t1 = RELEASE + settle() + rc / 2   # the first edge a settle time after the reset release (its recovery)
    times = {"r1": t1, "f1": t1 + half, "r2": t1 + 2 * half, "f2": t1 + 3 * half, "d": t1 + 3.5 * half,
             "r3": t1 + 4 * half, "f3": t1 + 5 * half, "r4": t1 + 6 * half, "f4": t1 + 7 * half}
    return {e: (t, dut.fast if e == "d" else rc) for e, t in times.items()}, t1 + 8 * half - rc / 2


def clock_deck(dut, slew, loads, axis=None):
    """loads: {output: pF}; axis: the outputs' load axes (the time the outputs need), None while searched"""
    clk = dut.ff["clocked_on"]
    (rst, forced), *others = async_pins(dut.model)
    free = 1 - forced
    ev, end = clock_timeline(dut, slew, room(dut, loads, axis))
    start = loading(dut.model, free)
    after = loading(dut.model, forced)
    waves = {p: Wave(p, v) for p, v in start.items()}
    for p, v in after.items():
        if v != start[p]:
            waves[p].edge(ev["d"][0], v, ev["d"][1])
    waves[clk] = Wave(clk, 0)
    for e in CLOCK_EVENTS:
        if e != "d":
            waves[clk].edge(ev[e][0], 1 if e[0] == "r" else 0, ev[e][1])
    waves[rst] = Wave(rst, 0).edge(RELEASE, 1, dut.fast)
    sources = waves_text(waves, dut.vdd) + [f"VOFF_{p} {p} 0 {dut.vdd}" for p, _ in others]
    half = dut.vdd / 2
    opens = [ev[e][0] - ev[e][1] / 2 - PROBE for e in CLOCK_EVENTS] + [end]
    meas, names = [], []
    for out in ("Q", "Q_N"):
        for e, level in (("r1", free), ("r3", forced)):
            edge = "rise" if (level if out == "Q" else 1 - level) else "fall"
            a, b = dut.slew_levels(edge)
            td = ev[e][0] - ev[e][1] / 2
            k = 1 if e == "r1" else 3
            meas += [f"meas tran d{out}_{e} trig v({clk}) val={half} rise={k} targ v({out}) val={half} {edge}=1 td={td}n",
                     f"meas tran s{out}_{e} trig v({out}) val={a} {edge}=1 td={td}n targ v({out}) val={b} {edge}=1 td={td}n"]
            names += [f"d{out}_{e}", f"s{out}_{e}"]
    for k, e in enumerate(CLOCK_EVENTS):
        meas += [f"meas tran e_{e} integ i(VDD) from={opens[k]}n to={opens[k + 1]}n",
                 f"meas tran q_{e} integ i(V{clk}) from={opens[k]}n to={opens[k + 1]}n"]
        names += [f"e_{e}", f"q_{e}"]
    control = [f"tran 2p {end}n 0 20p"] + meas + ["echo R " + " ".join(f"$&{n}" for n in names)]
    return dut.deck(f"CLK -> Q, clock slew {slew} ns, loads {loads}", sources, loads, control), names, free


def clock_point(dut, slew, loads, axis=None):
    """one (clock slew, loads) point: delays and slews (ns) of Q and Q_N at both captures, energies (pJ)
    from VDD and charges (pC) into CLK per event"""
    deck, names, free = clock_deck(dut, slew, loads, axis)
    m = echoed(dut.run(PROCEDURE, deck, f"clk_{slew}_{'_'.join(str(v) for v in loads.values())}"), "R", names)
    missing = [n for n, v in m.items() if v is None]
    if missing:
        raise RuntimeError(f"{dut.cell} {dut.corner}: CLK -> Q at slew {slew}, loads {loads}: {', '.join(missing)} "
                           f"not measured; see {dut.run_dir}")
    ev, _ = clock_timeline(dut, slew, room(dut, loads, axis))
    late = [n for n in names if n[0] == "d" and m[n] * 1e9 > ev["f1"][0] - ev["r1"][0]]
    if late:   # an output that moves a half period after its edge was stored by a later edge
        raise RuntimeError(f"{dut.cell} {dut.corner}: CLK -> Q at slew {slew}, loads {loads}: {', '.join(late)} later "
                           f"than half a clock period: the edge did not store its level; see {dut.run_dir}")
    return m, free


def clock_to_q(dut, result):
    """CLK -> Q and Q_N tables (clock slew x each output's load axis), their internal energy beyond the
    clock-only energy, the CLK pin's clock-only energy per edge (the mean of both stored values) and its
    capacitance"""
    slews, loads = dut.axes["slews"], result["loads"]
    n = len(loads["Q"])
    jobs = [(s, j) for s in slews for j in range(n)]
    with ThreadPoolExecutor(len(jobs)) as pool:
        points = dict(zip(jobs, pool.map(lambda sj: clock_point(dut, sj[0], {o: loads[o][sj[1]] for o in loads}, loads), jobs)))
    free = points[jobs[0]][1]
    v2 = dut.vdd ** 2
    pj = lambda m, e: -m[f"e_{e}"] * dut.vdd * 1e12  # noqa: E731  (pJ from VDD in the event's window)
    clk_rise = lambda m: (pj(m, "r2") + pj(m, "r4")) / 2  # noqa: E731
    arcs = []
    for out in ("Q", "Q_N"):
        arc = {"from": dut.ff["clocked_on"], "to": out, "sense": "non_unate", "type": "rising_edge"}
        for e, level in (("r1", free), ("r3", 1 - free)):
            edge = "rise" if (level if out == "Q" else 1 - level) else "fall"
            arc[f"{edge}_delay"] = [[points[(s, j)][0][f"d{out}_{e}"] * 1e9 for j in range(n)] for s in slews]
            arc[f"{edge}_slew"] = [[points[(s, j)][0][f"s{out}_{e}"] * 1e9 for j in range(n)] for s in slews]
            # the whole capture energy on Q's arc (Q_N's carries none): the edge less the clock-only edge,
            # less the energy of the output load that rises (Q's or Q_N's)
            if out == "Q":
                arc[f"{edge}_energy"] = [[pj(points[(s, j)][0], e) - clk_rise(points[(s, j)][0])
                                          - (loads["Q"][j] if level else loads["Q_N"][j]) * v2 for j in range(n)] for s in slews]
            else:
                arc[f"{edge}_energy"] = [[0.0] * n for _ in slews]
        arcs.append(arc)
    first = {s: points[(s, 0)][0] for s in slews}
    falls = ("f1", "f2", "f3", "f4")
    power = {"index": slews, "rise": [clk_rise(first[s]) for s in slews],
             "fall": [sum(pj(first[s], e) for e in falls) / len(falls) for s in slews]}
    m0 = first[slews[0]]
    cap = {"rise_capacitance": abs(m0["q_r2"] + m0["q_r4"]) / 2 / dut.vdd * 1e12,
           "fall_capacitance": abs(sum(m0[f"q_{e}"] for e in falls)) / len(falls) / dut.vdd * 1e12}
    return {"arcs": arcs, "pins": {dut.ff["clocked_on"]: cap}, "pin_power": {dut.ff["clocked_on"]: power},
            "clock": dut.ff["clocked_on"]}
