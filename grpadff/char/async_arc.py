"""Clear and preset arcs of a flop (Liberty timing_type clear: the output falls; preset: it rises):
the pin's slew x each output's load axis, measured with CLK low and with CLK high, the worse of the
two kept for delay and transition; the arc's internal energy (the mean of both CLK levels) beyond the
pin's own energy; the pin's own energy per edge and its capacitance, from edges that move no output."""
from concurrent.futures import ThreadPoolExecutor

from grpadff.char.bench import PROBE, Wave, echoed, room, waves_text
from grpadff.char.settings import async_pins, loading

PROCEDURE = "async_arc"
LEVELS = (0, 1)      # CLK low, CLK high through the clear


def deck(dut, pin, forced, slew, loads, clk_level, axis=None):
    """the flop stores the free level at a CLK edge (CLK then falls, or stays high), `pin` falls (the
    arc), rises (release: no output moves), falls again (no output moves)"""
    clk = dut.ff["clocked_on"]
    rp, f = dut.ramp(slew), dut.fast
    out_room = room(dut, loads, axis)
    t1 = 0.2 + f / 2
    t2 = t1 + f + out_room
    T1 = t2 + f + out_room
    T2 = T1 + rp + out_room
    T3 = T2 + rp + out_room
    end = T3 + rp / 2 + out_room
    waves = {p: Wave(p, v) for p, v in loading(dut.model, 1 - forced).items()}
    waves[clk] = Wave(clk, 0).edge(t1, 1, f)
    if clk_level == 0:
        waves[clk].edge(t2, 0, f)
    waves[pin] = Wave(pin, 1).edge(T1, 0, rp).edge(T2, 1, rp).edge(T3, 0, rp)
    sources = waves_text(waves, dut.vdd) + [f"VOFF_{p} {p} 0 {dut.vdd}" for p, _ in async_pins(dut.model) if p != pin]
    half = dut.vdd / 2
    opens = [T1 - rp / 2 - PROBE, T2 - rp / 2 - PROBE, T3 - rp / 2 - PROBE, end]
    meas, names = [], []
    for out in ("Q", "Q_N"):
        edge = "rise" if (forced if out == "Q" else 1 - forced) else "fall"
        a, b = dut.slew_levels(edge)
        td = opens[0]
        meas += [f"meas tran d{out} trig v({pin}) val={half} fall=1 td={td}n targ v({out}) val={half} {edge}=1 td={td}n",
                 f"meas tran s{out} trig v({out}) val={a} {edge}=1 td={td}n targ v({out}) val={b} {edge}=1 td={td}n"]
        names += [f"d{out}", f"s{out}"]
    for k, w in enumerate(("arc", "release", "again")):
        meas += [f"meas tran e_{w} integ i(VDD) from={opens[k]}n to={opens[k + 1]}n",
                 f"meas tran q_{w} integ i(V{pin}) from={opens[k]}n to={opens[k + 1]}n"]
        names += [f"e_{w}", f"q_{w}"]
    control = [f"tran 2p {end}n 0 20p"] + meas + ["echo R " + " ".join(f"$&{n}" for n in names)]
    return dut.deck(f"{pin} -> Q, slew {slew} ns, loads {loads}, CLK {'high' if clk_level else 'low'}", sources, loads,
                    control), names


def point(dut, pin, forced, slew, loads, clk_level, axis=None):
    text, names = deck(dut, pin, forced, slew, loads, clk_level, axis)
    tag = f"{pin}_{slew}_{'_'.join(str(v) for v in loads.values())}_clk{clk_level}"
    m = echoed(dut.run(PROCEDURE, text, tag), "R", names)
    missing = [n for n, v in m.items() if v is None]
    if missing:
        raise RuntimeError(f"{dut.cell} {dut.corner}: {pin} arc at slew {slew}, loads {loads}, CLK {clk_level}: "
                           f"{', '.join(missing)} not measured; see {dut.run_dir}")
    return m


def measure(dut, result):
    """the clear/preset arcs of every asynchronous pin, and each such pin's own energy and capacitance"""
    slews, loads = dut.axes["slews"], result["loads"]
    n = len(loads["Q"])
    v2 = dut.vdd ** 2
    pj = lambda m, w: -m[f"e_{w}"] * dut.vdd * 1e12  # noqa: E731
    arcs, caps, power = [], {}, {}
    for pin, forced in async_pins(dut.model):
        jobs = [(s, j, lv) for s in slews for j in range(n) for lv in LEVELS]
        with ThreadPoolExecutor(len(jobs)) as pool:
            got = dict(zip(jobs, pool.map(lambda x: point(dut, pin, forced, x[0], {o: loads[o][x[1]] for o in loads}, x[2], loads),
                                          jobs)))
        for out in ("Q", "Q_N"):
            level = forced if out == "Q" else 1 - forced
            edge = "rise" if level else "fall"
            arc = {"from": pin, "to": out, "sense": "negative_unate" if level else "positive_unate",
                   "type": "preset" if level else "clear",
                   f"{edge}_delay": [[max(got[(s, j, lv)][f"d{out}"] for lv in LEVELS) * 1e9 for j in range(n)] for s in slews],
                   f"{edge}_slew": [[max(got[(s, j, lv)][f"s{out}"] for lv in LEVELS) * 1e9 for j in range(n)] for s in slews]}
            # the whole energy of the arc on Q's (Q_N's carries none), less the output load that rises
            rising_load = loads["Q_N"] if forced == 0 else loads["Q"]
            arc[f"{edge}_energy"] = ([[sum(pj(got[(s, j, lv)], "arc") - pj(got[(s, j, lv)], "again") for lv in LEVELS) / len(LEVELS)
                                       - rising_load[j] * v2 for j in range(n)] for s in slews] if out == "Q" else
                                     [[0.0] * n for _ in slews])
            arc["clk_level_worst"] = [[max(LEVELS, key=lambda lv: got[(s, j, lv)][f"d{out}"]) for j in range(n)] for s in slews]
            arcs.append(arc)
        first = {s: [got[(s, 0, lv)] for lv in LEVELS] for s in slews}
        power[pin] = {"index": slews, "rise": [sum(pj(m, "release") for m in first[s]) / len(LEVELS) for s in slews],
                      "fall": [sum(pj(m, "again") for m in first[s]) / len(LEVELS) for s in slews]}
        m0 = first[slews[0]]
        caps[pin] = {"rise_capacitance": sum(abs(m["q_release"]) for m in m0) / len(LEVELS) / dut.vdd * 1e12,
                     "fall_capacitance": sum(abs(m["q_again"]) for m in m0) / len(LEVELS) / dut.vdd * 1e12}
    return {"arcs": arcs, "pins": caps, "pin_power": power}
