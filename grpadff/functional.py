"""Extracted netlists against the cell functions at every corner: logic cells over their whole truth
table (both edges of every input), tie cells at DC, fill and tap cells for a leakage path."""
import sys
from concurrent.futures import ThreadPoolExecutor

from grpadff import spice
from grpadff.library import generators
from grpadff.logic import function, pins, sequential, truth_table
from grpadff.template import BUILD, value

STEP_NS = 2.0
LOAD_FF = 5.0
LEAK_LIMIT_A = 1e-9


def netlist_path(cell, pex_dir=None):
    return (pex_dir or BUILD / "pex") / f"{cell}.spice"


def instance(cell, text):
    return f"XDUT {' '.join(spice.subckt_ports(text, cell))} {cell}\n"


def logic_deck(cell, corner, text):
    ins, outs = pins(cell)
    rows = list(truth_table(cell))
    seq = rows + rows[::-1]  # every input falls as well as rises
    src = []
    for p in ins:
        pts = []
        for i, (vals, _) in enumerate(seq):
            v = "vdd" if vals[p] else "0"
            pts.append(f"{i * STEP_NS + 0.05}n {{{v}}} {(i + 1) * STEP_NS}n {{{v}}}")
        src.append(f"V{p} {p} 0 PWL(0 {{{'vdd' if seq[0][0][p] else '0'}}} {' '.join(pts)})")
    meas = [f".meas tran {o.lower()}_{i} find v({o}) at={(i + 1) * STEP_NS - 0.1}n" for i in range(len(seq)) for o in outs]
    loads = [f"C{o} {o} 0 {LOAD_FF}f" for o in outs]
    deck = (f"* {cell} truth table at {corner}\n{spice.header(corner)}.include {netlist_path(cell)}\n"
            f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\n" + "\n".join(src + loads) + "\n" + instance(cell, text) +
            f".tran 10p {len(seq) * STEP_NS}n\n" + "\n".join(meas) + "\n.end\n")
    return deck, seq, outs


def dc_deck(cell, corner, text):
    outs = list(function(cell))
    return (f"* {cell} DC at {corner}\n{spice.header(corner)}.include {netlist_path(cell)}\n"
            f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\n{instance(cell, text)}.op\n"
            f".control\nop\nprint -i(VDD)\n" + "".join(f"print v({o})\n" for o in outs) + ".endc\n.end\n")


def check(cell, corner, pex_dir=None):
    """returns a list of failures (empty when the cell follows its function)"""
    text = netlist_path(cell, pex_dir).read_text()
    ports = spice.subckt_ports(text, cell)
    missing = [p for p in pins(cell)[0] + pins(cell)[1] + ["VDD", "VSS"] if p not in ports]
    if missing:
        return [f"{cell}: extracted netlist lacks port(s) {', '.join(missing)} (open or short)"]
    if sequential(cell):
        from grpadff import seqbench
        return seqbench.check_extracted(cell, corner, pex_dir)
    run_dir = BUILD / "func" / corner / cell
    vdd = spice.corner(corner)["vdd"]
    fails = []
    ins, outs = pins(cell)
    if ins:
        deck, seq, outs = logic_deck(cell, corner, text)
        m = spice.measures(spice.run(deck.replace(str(netlist_path(cell)), str(netlist_path(cell, pex_dir))), run_dir, "truth"))
        for i, (vals, want) in enumerate(seq):
            for o in outs:
                got = m.get(f"{o.lower()}_{i}")
                ok = got is not None and (got > 0.9 * vdd if want[o] else got < 0.1 * vdd)
                if not ok:
                    fails.append(f"{cell} {corner}: inputs {vals}: {o} = {got} V, model says {want[o]}")
        return fails
    deck = dc_deck(cell, corner, text).replace(str(netlist_path(cell)), str(netlist_path(cell, pex_dir)))
    out = spice.run(deck, run_dir, "dc")
    m = spice.measures(out)
    if "-i(vdd)" not in m:
        return [f"{cell} {corner}: the DC run printed no supply current; see {run_dir}"]
    leak = abs(m["-i(vdd)"])
    for o in outs:
        want = int(function(cell)[o])
        got = m.get(f"v({o.lower()})")
        ok = got is not None and (got > 0.95 * vdd if want else got < 0.05 * vdd)
        if not ok:
            fails.append(f"{cell} {corner}: tie output {o} = {got} V, should be {'VDD' if want else 'VSS'}")
    if not outs and leak > LEAK_LIMIT_A:
        fails.append(f"{cell} {corner}: {leak:.3g} A flows from VDD to VSS (limit {LEAK_LIMIT_A} A)")
    return fails


def main(names=None):
    names = names or list(generators())
    corners = list(value("corners"))
    jobs = [(n, c) for n in names for c in corners]
    with ThreadPoolExecutor(8) as pool:
        results = list(pool.map(lambda nc: check(*nc), jobs))
    bad = 0
    for (n, c), fails in zip(jobs, results):
        print(f"[func] {n:20s} {c}: {'ok' if not fails else 'FAIL'}", flush=True)
        for f in fails:
            print("       " + f)
        bad += bool(fails)
    return bad


if __name__ == "__main__":
    sys.exit(1 if main(sys.argv[1:] or None) else 0)
