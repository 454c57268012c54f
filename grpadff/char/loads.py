"""max_capacitance of each output and the cell's load axis. The criterion is the template's
(block.limits.max_capacitance, grpadff.flowspec): the load at which the output's worst transition (the
largest input slew of the tables, both edges) reaches the Liberty max_transition, aimed at the middle of
the accepted window [(1 - band) x max_transition, max_transition]. The load axis is the kit's delay-table
load axis scaled so that its last index is that load (the kit scales its own with drive the same way)."""
from grpadff import flowspec
from grpadff.char import delay
from grpadff.logic import pins, sequential

PROCEDURE = "loads"
SECANT_STEPS = 6        # most load trials after the first two (a count)
DIGITS = 4              # significant digits of a load index
LEAST = 10              # x the kit's first load index: the smallest load a secant step may try


def rounded(x):
    return float(f"{x:.{DIGITS}g}")


def worst_transition(dut, loads: dict) -> dict:
    """output -> worst output transition (ns) at the largest input slew with these loads {output: pF}"""
    slew = dut.axes["slews"][-1]
    if sequential(dut.model):
        m, _ = delay.clock_point(dut, slew, loads)
        return {o: max(m[f"s{o}_r1"], m[f"s{o}_r3"]) * 1e9 for o in loads}
    ins, outs = pins(dut.model)
    out = {}
    for o in outs:
        rows = [delay.run_arc(dut, i, o, slew, [loads[o]])[0] for i in ins]
        out[o] = max(max(r["rise"]["slew"], r["fall"]["slew"]) for r in rows)
    return out


def measure(dut, result):
    """{'loads': {output: [pF...]}, 'max_capacitance': {output: pF}}: a secant search per output on its
    worst transition, all outputs of a cell at once (a flop's Q and Q_N in the same runs)"""
    lo, hi = flowspec.transition_window(dut.corner)
    aim = (lo + hi) / 2
    kit_loads = dut.axes["loads"]
    outs = pins(dut.model)[1]
    trials = [{o: kit_loads[-1] for o in outs}, {o: 2 * kit_loads[-1] for o in outs}]
    seen = [(t, worst_transition(dut, t)) for t in trials]
    found = {}
    for _ in range(SECANT_STEPS):
        (c0, s0), (c1, s1) = seen[-2], seen[-1]
        nxt = {}
        for o in outs:
            if o in found:
                nxt[o] = found[o]
                continue
            if lo <= s1[o] <= hi and c1[o] == rounded(c1[o]):
                found[o] = c1[o]
                nxt[o] = c1[o]
                continue
            slope = (s1[o] - s0[o]) / (c1[o] - c0[o]) if c1[o] != c0[o] else 0
            if slope <= 0:
                raise RuntimeError(f"{dut.cell} {dut.corner}: output {o} transition does not grow with its load "
                                   f"({s0[o]:.4f} ns at {c0[o]} pF, {s1[o]:.4f} ns at {c1[o]} pF)")
            nxt[o] = rounded(max(c1[o] + (aim - s1[o]) / slope, kit_loads[0] * LEAST))
        if len(found) == len(outs):
            break
        seen.append((nxt, worst_transition(dut, nxt)))
    else:
        c, s = seen[-1]
        bad = [o for o in outs if not (lo <= s[o] <= hi)]
        if bad:
            raise RuntimeError(f"{dut.cell} {dut.corner}: no load puts the worst transition of {', '.join(bad)} within "
                               f"[{lo:.4f}, {hi:.4f}] ns after {SECANT_STEPS} trials (last: {c}, {s})")
        found = dict(c)
    scale = {o: found[o] / kit_loads[-1] for o in outs}
    axis = {o: [kit_loads[0]] + [rounded(x * scale[o]) for x in kit_loads[1:-1]] + [found[o]] for o in outs}
    return {"loads": axis, "max_capacitance": found}
