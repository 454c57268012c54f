"""The storage nodes of a flop, found from its transistor netlist, never typed.

Switch level, one clock phase at a time: the clock pin is held at 0 (then 1), the asynchronous inputs
at their inactive levels, and every net that these and the supplies alone decide (the local clock
phases) is evaluated; a device whose gate is at its off level is dropped. For every other net the gates
of the devices on its conducting paths to VDD and to VSS are collected (through series devices and
transfer gates that conduct). A latch is a set of two or more nets, strongly connected by these gates,
that restores each of its nets to both rails from gates inside the set: a pull-up gated by one of its
nets and a pull-down gated by one of its nets (the same net in an inverter or a NAND loop; two different
nets in an interlocked DICE cell). A net without such a pair is pruned and the rest searched again. A
latch holds in the phase where no gate outside it restores one of its nets to both rails (its writer is
off). Its nets are the storage nodes: the feedback loop, through the NAND gates of a set/reset flop too.

    python -m grpadff.seu.nodes grpadff_dfrbp_1 [netlist]   prints every node with the devices that drive it
"""
import sys
from dataclasses import dataclass

from grpadff.seu import sources
from grpadff.seu.netlist import Circuit

SUPPLIES = ("VDD", "VSS")
PATH_LIMIT = 20000   # simple paths searched from one net: a flop has a few dozen; more means a wrong netlist


@dataclass(frozen=True)
class Latch:
    clock: str          # clock pin
    level: int          # the clock level at which this latch holds
    nodes: tuple        # storage nets, sorted
    drivers: dict       # net -> sorted names of the devices on its restoring paths in this phase

    @property
    def label(self) -> str:
        return "master" if self.level == 1 else "slave"   # rising-edge flops: the master holds while the clock is high


def _on(dev, values):
    g = values.get(dev.g)
    if g is None:
        return None
    return g == 1 if dev.kind == "n" else g == 0


def evaluate(circuit: Circuit, fixed: dict) -> dict:
    """net -> 0/1 for every net the supplies and `fixed` pins decide through devices that surely conduct;
    other input pins are unknown sources"""
    values = {"VDD": 1, "VSS": 0, **fixed}
    sources = set(SUPPLIES) | set(circuit.pins)
    changed = True
    while changed:
        changed = False
        for net in sorted(circuit.nets() - set(values) - sources):
            reach_sure, reach_maybe = _reach(circuit, net, values, sources)
            sure = {values.get(s) for s in reach_sure}
            maybe = {values.get(s) for s in reach_maybe}
            if len(maybe) == 1 and None not in maybe and sure == maybe:
                values[net] = maybe.pop()
                changed = True
    return values


def _reach(circuit, net, values, sources):
    """sources reached from net through devices that surely conduct, and through devices that may"""
    out = []
    for strict in (True, False):
        seen, todo, found = {net}, [net], set()
        while todo:
            n = todo.pop()
            for dev in circuit.devices:
                if n not in dev.terminals():
                    continue
                state = _on(dev, values)
                if state is False or (strict and state is None):
                    continue
                other = dev.s if dev.d == n else dev.d
                if other in sources or other in values:
                    found.add(other)
                elif other not in seen:
                    seen.add(other)
                    todo.append(other)
        out.append(found)
    return out


def _paths(circuit, start, goal, devices, stop):
    """each simple channel path from start to goal through `devices`, as the tuple of its devices;
    intermediate nets never in `stop`"""
    by_net = {}
    for dev in devices:
        for t in dev.terminals():
            by_net.setdefault(t, []).append(dev)
    found, stack = [], [(start, (), {start})]
    while stack:
        net, path, seen = stack.pop()
        for dev in by_net.get(net, []):
            if dev in path:
                continue
            other = dev.s if dev.d == net else dev.d
            if other == goal:
                found.append(path + (dev,))
                if len(found) > PATH_LIMIT:
                    raise SystemExit(f"{circuit.name}: more than {PATH_LIMIT} channel paths from {start} to {goal}")
            elif other not in stop and other not in seen:
                stack.append((other, path + (dev,), seen | {other}))
    return found


def drive_graph(circuit: Circuit, values: dict) -> tuple:
    """(rails {net: {gate net: {rail: device names on the paths it gates}}}) of one phase: for every net, the
    gates of the devices on its conducting paths to VDD and to VSS"""
    active = [d for d in circuit.devices if _on(d, values) is not False]
    constant = set(values) | set(SUPPLIES)
    stop = constant | set(circuit.pins)
    rails = {}
    for net in sorted({t for d in active for t in d.terminals()} - stop):
        for rail in SUPPLIES:
            for path in _paths(circuit, net, rail, active, stop):
                for dev in path:
                    if dev.g not in constant:
                        rails.setdefault(net, {}).setdefault(dev.g, {}).setdefault(rail, set()).update(x.name for x in path)
    return rails


def _holding(rails, loop) -> tuple:
    """the nets of `loop` that the loop itself restores to both rails (a pull-up gated by a loop net and a
    pull-down gated by a loop net, the same one or not), pruned until every kept net is so restored"""
    kept = set(loop)
    while True:
        keep = {n for n in kept if {r for g, by in rails.get(n, {}).items() if g in kept for r in by} == set(SUPPLIES)}
        if keep == kept:
            return tuple(sorted(kept))
        kept = keep


def _loops(edges, rails, nets) -> list:
    """the holding loops among `nets`: each strongly connected set pruned to the nets it restores itself;
    what a pruning leaves is searched again"""
    out = []
    for scc in _cycles({g: {n for n in v if n in nets} for g, v in edges.items() if g in nets}):
        kept = _holding(rails, scc)
        if len(kept) < 2:
            continue
        out += [kept] if set(kept) == set(scc) else _loops(edges, rails, set(kept))
    return out


def _written(rails, loop) -> bool:
    """a net of the loop is also restored to both rails by one gate outside it: the latch is being written
    (transparent) in this phase, not holding"""
    return any(set(by) == set(SUPPLIES) for n in loop for g, by in rails.get(n, {}).items() if g not in loop)


def _cycles(edges) -> list:
    """strongly connected sets of two or more nets (Tarjan)"""
    index, low, stack, on, out = {}, {}, [], set(), []
    nodes = sorted(set(edges) | {n for v in edges.values() for n in v})

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(edges.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(tuple(sorted(comp)))

    for v in nodes:
        if v not in index:
            visit(v)
    return out


def latches(circuit: Circuit, clock: str = "CLK", quiet: dict = None) -> list:
    """the latches of a flop, one per clock level at which a feedback loop holds; quiet: the asynchronous
    inputs at their inactive levels. Refused, naming the cell, when the clock is no pin or no loop holds in
    either phase"""
    if clock not in circuit.pins:
        raise SystemExit(f"{circuit.name}: clock {clock} is not a pin ({' '.join(circuit.pins)})")
    out = []
    for level in (1, 0):
        values = evaluate(circuit, {clock: level, **(quiet or {})})
        rails = drive_graph(circuit, values)
        edges = {}
        for net, gates in rails.items():
            for g in gates:
                edges.setdefault(g, set()).add(net)
        for loop in _loops(edges, rails, set(edges)):
            if _written(rails, loop):
                continue
            devs = {n: sorted(set().union(*(d for g, by in rails[n].items() if g in loop for d in by.values())))
                    for n in loop}
            out.append(Latch(clock, level, loop, devs))
    if not out:
        raise SystemExit(f"{circuit.name}: no feedback loop holds at either level of {clock}: no storage node")
    return out


def of_cell(cell: str, circuit: Circuit = None) -> list:
    """the latches of a flop from its schematic (or from `circuit`, a damaged copy): its clock pin, its
    asynchronous inputs inactive"""
    return latches(circuit or sources.schematic(cell), sources.clock_pin(cell), sources.quiet(cell))


def storage_nodes(circuit: Circuit, clock: str = "CLK", quiet: dict = None) -> list:
    return sorted(n for latch in latches(circuit, clock, quiet) for n in latch.nodes)


def describe(circuit: Circuit, found: list, names: dict = None) -> list:
    """a line per latch (found: latches()) and per node with the devices that drive it; names: schematic
    net -> extracted net"""
    lines = []
    for latch in found:
        clock = latch.clock
        lines.append(f"{circuit.name}: {latch.label} latch, holds at {clock}={latch.level}")
        for n in latch.nodes:
            where = f" (extracted: {names[n]})" if names else ""
            lines.append(f"  {n:12s} driven by {' '.join(latch.drivers[n])}{where}")
    return lines


def main(argv):
    from grpadff.seu import xref
    from grpadff.seu.netlist import read_file
    if not argv:
        raise SystemExit("usage: python -m grpadff.seu.nodes <cell> [extracted netlist]")
    cell = argv[0]
    circuit = sources.schematic(cell)
    path = argv[1] if len(argv) > 1 else sources.extracted_path(cell)
    names = xref.net_map(circuit, read_file(path, cell), f"{cell}: schematic against {path}")
    print("\n".join(describe(circuit, of_cell(cell), names)))


if __name__ == "__main__":
    main(sys.argv[1:])
