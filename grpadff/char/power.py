"""Internal energy and capacitance of a flop's data pins (D, SCD, SCE, DE): each pin rises and falls
with CLK low (the master latch follows it), then again with CLK high, the other data pins where the pin
decides next_state and Q at the level the clear/preset pin forces, so that no output moves; the energy
per edge is the mean of the two CLK levels, over the kit's slews."""
from concurrent.futures import ThreadPoolExecutor

from grpadff.char.bench import PROBE, Wave, echoed, settle, waves_text
from grpadff.char.settings import async_pins, constraint_settings, next_state
from grpadff.logic import data_pins
from grpadff.template import value

PROCEDURE = "power"
EVENTS = ("up_low", "down_low", "clk", "up_high", "down_high")


def deck(dut, pin, slew):
    """the state forced by the first clear/preset pin (released before anything moves); the CLK edge
    comes with the data storing that same level"""
    clk, r, f = dut.ff["clocked_on"], dut.ramp(slew), dut.fast
    (rst, forced), *others = async_pins(dut.model)
    s, a = steering(dut, pin, forced)
    step = r + settle()
    t0 = 0.3
    times = {"up_low": t0 + step, "down_low": t0 + 2 * step, "clk": t0 + 3 * step, "up_high": t0 + 4 * step,
             "down_high": t0 + 5 * step}
    end = t0 + 6 * step
    waves = {p: Wave(p, v) for p, v in s.levels}
    waves[pin] = Wave(pin, a).edge(times["up_low"], 1 - a, r).edge(times["down_low"], a, r)
    waves[pin].edge(times["up_high"], 1 - a, r).edge(times["down_high"], a, r)
    waves[clk] = Wave(clk, 0).edge(times["clk"], 1, f)
    waves[rst] = Wave(rst, 0).edge(0.15, 1, f)
    sources = waves_text(waves, dut.vdd) + [f"VOFF_{p} {p} 0 {dut.vdd}" for p, _ in others]
    ramps = {e: (f if e == "clk" else r) for e in EVENTS}
    opens = [times[e] - ramps[e] / 2 - PROBE for e in EVENTS] + [end]
    meas, names = [], []
    for k, e in enumerate(EVENTS):
        meas += [f"meas tran e_{e} integ i(VDD) from={opens[k]}n to={opens[k + 1]}n",
                 f"meas tran q_{e} integ i(V{pin}) from={opens[k]}n to={opens[k + 1]}n"]
        names += [f"e_{e}", f"q_{e}"]
    meas += [f"meas tran qmax max v(Q) from={opens[0]}n to={end}n", f"meas tran qmin min v(Q) from={opens[0]}n to={end}n"]
    names += ["qmax", "qmin"]
    control = [f"tran 5p {end}n 0 20p"] + meas + ["echo R " + " ".join(f"$&{n}" for n in names)]
    return dut.deck(f"{pin} energy, slew {slew} ns", sources, {}, control), names, a, forced


def steering(dut, pin, state):
    """(setting, level a of the pin): the other data pins where the pin decides next_state with the flop
    holding `state`, and the pin's level at which an edge keeps that state"""
    for s in constraint_settings(dut.model, pin, "rise", "setup"):
        nxt = [next_state(dut.ff, {**dict(s.levels), pin: v}, state) for v in (0, 1)]
        if nxt[0] != nxt[1]:
            return s, nxt.index(state)
    raise SystemExit(f"{dut.cell}: {pin} never decides next_state with the state {state}")


def point(dut, pin, slew):
    text, names, a, forced = deck(dut, pin, slew)
    m = echoed(dut.run(PROCEDURE, text, f"{pin}_{slew}"), "R", names)
    if None in m.values():
        raise RuntimeError(f"{dut.cell} {dut.corner}: {pin} energy at slew {slew} not measured; see {dut.run_dir}")
    g = value("char.glitch") * dut.vdd
    if (m["qmax"] > g) if forced == 0 else (m["qmin"] < dut.vdd - g):
        raise RuntimeError(f"{dut.cell} {dut.corner}: Q moved while {pin} toggled (its energy deck must move no output); "
                           f"see {dut.run_dir}")
    pj = {e: -m[f"e_{e}"] * dut.vdd * 1e12 for e in EVENTS}
    q = {e: abs(m[f"q_{e}"]) / dut.vdd * 1e12 for e in EVENTS}
    up, down = ("up", "down") if a == 0 else ("down", "up")   # the pin rises on `up` when it starts low
    return {"rise": (pj[f"{up}_low"] + pj[f"{up}_high"]) / 2, "fall": (pj[f"{down}_low"] + pj[f"{down}_high"]) / 2,
            "cap_rise": (q[f"{up}_low"] + q[f"{up}_high"]) / 2, "cap_fall": (q[f"{down}_low"] + q[f"{down}_high"]) / 2}


def measure(dut, result):
    """{'pin_power': {pin: {index, rise, fall}}, 'pins': {pin: {rise_capacitance, fall_capacitance}}}"""
    slews = dut.axes["slews"]
    jobs = [(p, s) for p in data_pins(dut.model) for s in slews]
    with ThreadPoolExecutor(len(jobs)) as pool:
        got = dict(zip(jobs, pool.map(lambda j: point(dut, *j), jobs)))
    power, caps = {}, {}
    for p in data_pins(dut.model):
        power[p] = {"index": slews, "rise": [got[(p, s)]["rise"] for s in slews], "fall": [got[(p, s)]["fall"] for s in slews]}
        first = got[(p, slews[0])]
        caps[p] = {"rise_capacitance": first["cap_rise"], "fall_capacitance": first["cap_fall"]}
    return {"pin_power": power, "pins": caps}
