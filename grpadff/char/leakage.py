"""Leakage of every state at DC: every level of the inputs and, for a flop, both stored values (one
when the clear/preset pins force it), the power the supply and the inputs held high give (input gate
leakage included): P = -sum(V i) over VDD and the input sources. The cell's leakage is the mean over the
states. A combinational cell's states are operating points. A flop's state is written in a transient (a
CLK edge stores the value, CLK goes to its level, the data pins move to theirs one at a time), every node's
voltage at its end is given to the operating point as a .nodeset, and the stored value is read back: a
state that does not hold is refused. (A .nodeset on Q alone lands in a contended state when the master
latch holds: measured 38 uA for grpadff_dfrbp_1 with CLK high; a slow DC walk opens a scan mux half-way
and flips grpadff_sdfrsbp_1; a transient's currents are not settled to pA.)"""
import itertools
import re
from concurrent.futures import ThreadPoolExecutor

from grpadff.char.bench import Wave, echoed, waves_text
from grpadff.char.settings import async_pins, loading, next_state
from grpadff.logic import evaluate, function, pins, sequential

PROCEDURE = "leakage"


def names(ins):
    return ["idd"] + [f"i{p}" for p in ins] + ["vq"]


def power_pw(dut, m, levels):
    return -(m["idd"] * dut.vdd + sum(m[f"i{p}"] * dut.vdd for p, v in levels.items() if v)) * 1e12


def combinational(dut, ins, outs):
    combos = list(itertools.product((0, 1), repeat=len(ins)))
    control = []
    for k, combo in enumerate(combos):
        control += [f"alter V{p} {v * dut.vdd}" for p, v in zip(ins, combo)] + ["op", "let idd = i(VDD)", "let vq = 0"]
        control += [f"let i{p} = i(V{p})" for p in ins] + [f"echo L{k} " + " ".join(f"$&{n}" for n in names(ins))]
    out = dut.run(PROCEDURE, dut.deck("leakage", [f"V{p} {p} 0 0" for p in ins], {}, control), "all")
    states = []
    for k, combo in enumerate(combos):
        levels = dict(zip(ins, combo))
        outv = {o: evaluate(function(dut.model)[o], levels) for o in outs}
        when = "&".join((p if v else "!" + p) for p, v in {**levels, **outv}.items())
        states.append((when, power_pw(dut, echoed(out, f"L{k}", names(ins)), levels)))
    return states


EVENT = 0.5      # ns between the events that write a state
SETTLED = 2.0    # ns after the last event: the node voltages handed to the operating point


def move_order(dut, start, levels, q):
    """the data pins that change, in an order where each move keeps next_state at the stored q while it can"""
    left = [p for p in start if start[p] != levels[p]]
    now, order = dict(start), []
    while left:
        keep = [p for p in left if next_state(dut.ff, {**now, p: levels[p]}, q) == q]
        p = (keep or left)[0]
        order.append(p)
        now[p] = levels[p]
        left.remove(p)
    return order


def write_deck(dut, ins, levels, q, raw):
    """a transient that writes the state: the data storing q, a CLK edge, CLK to its level, the data pins to
    `levels` one at a time (move_order); a clear/preset pin at `levels` throughout (the state it forces);
    every node's voltage at the end written to `raw` (ASCII)"""
    clk, f = dut.ff["clocked_on"], dut.fast
    asyn = dict(async_pins(dut.model))
    forced = any(not levels[p] for p in asyn)
    data = {p: v for p, v in ({} if forced else loading(dut.model, q)).items()}
    data = {p: data.get(p, levels[p]) for p in ins if p != clk and p not in asyn}
    waves = {p: Wave(p, v) for p, v in data.items()}
    waves.update({p: Wave(p, levels[p]) for p in asyn})
    waves[clk] = Wave(clk, 0)
    t = EVENT
    if not forced:
        waves[clk].edge(t, 1, f)
        t += EVENT
    if levels[clk] != (0 if forced else 1):
        waves[clk].edge(t, levels[clk], f)
    for p in move_order(dut, data, {p: levels[p] for p in data}, q):
        t += EVENT
        waves[p].edge(t, levels[p], f)
    end = t + SETTLED
    control = [f"tran {EVENT / 5}n {end}n", f"linearize", "set filetype=ascii", f"write {raw}"]
    return dut.deck(f"state {levels}, Q = {q}", waves_text(waves, dut.vdd), {}, control)


def final_nodes(raw_text) -> dict:
    """node -> voltage at the last point of an ASCII raw file"""
    head, values = raw_text.split("Values:\n")
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.M)
    nums = values.split()
    per = len(names) + 1
    last = nums[len(nums) // per * per - per:len(nums) // per * per]
    return dict(zip(names, (float(x) for x in last[1:])))


def op_deck(dut, ins, levels, nodes):
    """the operating point of the inputs at `levels`, from the written state's node voltages"""
    src = [f"V{p} {p} 0 {levels[p] * dut.vdd}" for p in ins]
    src += [f".nodeset {n}={v:.6g}" for n, v in nodes.items() if n.startswith("v(xdut.") or n in ("v(q)", "v(q_n)")]
    control = ["op", "let idd = i(VDD)", "let vq = v(Q)"] + [f"let i{p} = i(V{p})" for p in ins]
    control += ["echo L " + " ".join(f"$&{n}" for n in names(ins))]
    return dut.deck(f"leakage {levels}", src, {}, control)


def flop_state(dut, ins, levels, q):
    forced = [f for p, f in async_pins(dut.model) if not levels[p]]
    tag = "".join(str(levels[p]) for p in ins) + f"_q{q}"
    raw = f"state_{tag}.raw"
    dut.run(PROCEDURE, write_deck(dut, ins, levels, q, raw), f"state_{tag}")
    path = dut.run_dir / f"{PROCEDURE}_state_{tag}" / raw
    nodes = final_nodes(path.read_text())
    path.unlink()
    m = echoed(dut.run(PROCEDURE, op_deck(dut, ins, levels, nodes), tag), "L", names(ins))
    got = int(m["vq"] > dut.vdd / 2)
    want = forced[0] if forced else q
    # with two clear/preset pins low the cell's own priority decides (a kit twin's may differ from the model's):
    # the state is named by the Q it holds
    if len(forced) < 2 and (got != want or int(nodes["v(q)"] > dut.vdd / 2) != want):
        raise RuntimeError(f"{dut.cell} {dut.corner}: Q = {got} with {levels}, {want} expected; see {dut.run_dir}")
    when = "&".join((p if v else "!" + p) for p, v in levels.items()) + ("&Q" if got else "&!Q")
    return when, power_pw(dut, m, levels)


def measure(dut, result):
    """{'leakage': [(when, pW)]}"""
    ins, outs = pins(dut.model)
    if not sequential(dut.model):
        return {"leakage": combinational(dut, ins, outs)}
    jobs = []
    for combo in itertools.product((0, 1), repeat=len(ins)):
        levels = dict(zip(ins, combo))
        forced = any(not levels[p] for p, _ in async_pins(dut.model))
        jobs += [(levels, q) for q in ((0,) if forced else (0, 1))]
    with ThreadPoolExecutor(len(jobs)) as pool:
        return {"leakage": list(pool.map(lambda j: flop_state(dut, ins, *j), jobs))}
