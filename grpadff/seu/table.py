"""make seu: the critical charge of every storage node of every plain grpadff flop and of the kit flops
(template seu.kit_cells, from their schematic SPICE and from their own layout extracted by our Magic flow)
at the seu corners, node x level x latch phase x strike time; then, per cell and corner, the weakest
node's strike-time curve and its charge at the other pulse fall times. Results in
build/seu/<corner>/<cell>__<view>.json; reports/seu.md is written from them (grpadff.seu.report).

    python -m grpadff.seu [cells...]       CORNERS=tt narrows the corners
"""
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from grpadff.logic import sequential
from grpadff.machine import cpus
from grpadff.seu import nodes, pairs, search, sources, strike, xref
from grpadff.seu.netlist import read_file
from grpadff.template import BUILD, value


def flops() -> list:
    """the grpadff flops in library order, each hardened twin (_h, drawn or still a schematic of
    library.DESIGN) after its plain cell, then the kit flops of the table"""
    from grpadff.library import generators
    from grpadff.schematic import all_text, subckt_pins
    every = list(generators()) + [c for c in subckt_pins(all_text()) if c not in generators()]
    ours = [c for c in every if sequential(c)]
    plain = [c for c in ours if not c.endswith("_h")]
    return [x for c in plain for x in (c, f"{c}_h") if x in ours] + list(value("seu.kit_cells"))


def layouts() -> list:
    """the flops of the table that have a layout (drawn grpadff cells and the kit's)"""
    return [c for c in flops() if sources.is_kit(c) or sources.drawn(c)]


def views(cell) -> list:
    """a kit cell from its schematic and its own layout extracted; a grpadff cell after extraction, or from its
    schematic while it is not drawn"""
    if sources.is_kit(cell):
        return ["schematic", "extracted"]
    return ["extracted"] if sources.drawn(cell) else ["schematic"]


def snapshot(cell, view):
    """a copy of the netlist a table simulates, in build/seu/netlists: every run of the table reads the same
    file, whatever rewrites build/pex meanwhile"""
    import shutil
    src = sources.netlist_path(cell, view)
    if sources.is_kit(cell) and view == "schematic":
        return src   # the kit's file, never rewritten
    dst = BUILD / "seu" / "netlists" / view / f"{cell}.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(src, dst)
    return dst


def result_path(cell, view, corner):
    return BUILD / "seu" / corner / f"{cell}__{view}.json"


def load(cell, view, corner) -> dict:
    path = result_path(cell, view, corner)
    if not path.exists():
        raise SystemExit(f"{cell} ({view}) {corner}: no upset results {path.relative_to(BUILD.parent)} (make seu)")
    return json.loads(path.read_text())


def net_names(bench) -> dict:
    """schematic net -> the simulated netlist's net"""
    circuit = sources.schematic(bench.cell)
    if bench.view == "schematic":
        return {n: n for n in circuit.nets()}
    return xref.net_map(circuit, read_file(bench.netlist, bench.cell), f"{bench.cell}: schematic against its extraction")


def base_points(bench, runner) -> list:
    """one Point per storage node and level (offset and tau_fall still to set)"""
    circuit = sources.schematic(bench.cell)
    names = net_names(bench)
    out = []
    for latch in nodes.of_cell(bench.cell, circuit):
        nets = [names[n] for n in latch.nodes]
        levels = strike.node_levels(runner, latch.level, nets)
        for node, net in zip(latch.nodes, nets):
            for level in (1, 0):
                stored = next(v for v in (0, 1) if levels[v][net] == level)
                out.append(strike.Point(bench, node, net, latch.level, level, stored, 0.0, value("seu.tau_fall")))
    return out


def sweep(runner, point, offsets, tau_fall) -> list:
    """the critical charge at each offset, each bound started from the last charge x seu.bound_margin"""
    rows, start = [], None
    for off in offsets:
        p = strike.at(point, offset=off, tau_fall=tau_fall)
        try:
            f = strike.critical_charge(runner, p, start)
            rows.append({"offset": off, "tau_fall": tau_fall, "charge": f.charge, "below": f.below, "bound": f.bound,
                         "runs": f.runs})
            start = f.charge * value("seu.bound_margin")
        except search.NoUpset as e:
            rows.append({"offset": off, "tau_fall": tau_fall, "charge": None, "below": e.bound, "bound": e.bound,
                         "runs": None})
    return rows


def key(p) -> dict:
    return {"node": p.node, "net": p.net, "latch": p.latch, "level": p.level, "stored": p.stored}


def weakest(points, rows_of) -> tuple:
    """(point, row) of the smallest critical charge (a point that never upset counts as its bound)"""
    best = None
    for p in points:
        for r in rows_of(p):
            q = r["charge"] if r["charge"] is not None else r["bound"]
            if best is None or q < best[0]:
                best = (q, p, r)
    return best[1], best[2]


PARTS = ("nodes", "pairs")   # what make seu measures; SEU_PARTS=pairs adds the pair strikes to the tables in build/seu


def single_nodes(bench, runner, points, pool, progress) -> dict:
    """every node, level and strike time; then the weakest node's curve and its other pulse fall times"""
    tf = value("seu.tau_fall")
    sweeps = dict(zip(points, pool.map(lambda p: sweep(runner, p, value("seu.offsets"), tf), points)))
    progress(bench, "table", runner)
    weak, _ = weakest(points, lambda p: sweeps[p])
    extra = [o for o in value("seu.curve_offsets") if o not in value("seu.offsets")]
    jobs = [(extra, tf)] + [(value("seu.offsets"), t) for t in value("seu.tau_fall_weakest")]
    more = list(pool.map(lambda j: sweep(runner, weak, *j), jobs))
    rows = [{**key(p), **r} for p in points for r in sweeps[p]]
    rows += [{**key(weak), **r} for m in more for r in m]
    progress(bench, "weakest node", runner)
    return {"weakest": key(weak), "rows": rows}


def pair_strikes(bench, runner, points, pool, progress) -> dict:
    couples = pairs.pair_points(points)
    rows = [{"latch": a.latch, "stored": a.stored, "a": key(a), "b": key(b), **r}
            for (a, b), rs in zip(couples, pool.map(lambda ab: pairs.sweep(runner, *ab), couples)) for r in rs]
    progress(bench, "pairs", runner)
    return {"pairs": rows}


def measure(bench, pool, progress, parts=PARTS) -> dict:
    """the bench's results: the parts measured now, the others kept from its file in build/seu"""
    runner = strike.Runner(bench)
    points = base_points(bench, runner)
    kept = {} if set(parts) == set(PARTS) else load(bench.cell, bench.view, bench.corner)
    out = {**kept, "cell": bench.cell, "view": bench.view, "corner": bench.corner, "netlist": str(bench.netlist.name)}
    if "nodes" in parts:
        out.update(single_nodes(bench, runner, points, pool, progress))
    if "pairs" in parts:
        out.update(pair_strikes(bench, runner, points, pool, progress))
    out["runs"] = kept.get("runs", 0) + runner.runs
    out["cpu_s"] = round(kept.get("cpu_s", 0) + runner.cpu_s, 1)
    out["settings"] = {k: value(f"seu.{k}") for k in ("tau_rise", "tau_fall", "lead", "phase", "read_before", "steps",
                                                      "bound_doublings", "first_bound", "max_step", "pair_offsets")}
    return out


def main(cells=None):
    start = time.monotonic()
    parts = tuple((os.environ.get("SEU_PARTS") or ",".join(PARTS)).split(","))
    if set(parts) - set(PARTS):
        raise SystemExit(f"SEU_PARTS={','.join(parts)}: known parts are {', '.join(PARTS)}")
    whole = not cells and not os.environ.get("CORNERS") and set(parts) == set(PARTS)
    cells = cells or flops()
    corners = [c for c in value("seu.corners") if not os.environ.get("CORNERS") or c in os.environ["CORNERS"].split(",")]
    paths = {(c, v): snapshot(c, v) for c in cells for v in views(c)}   # kit extractions made once, here
    benches = [strike.Bench(c, v, k, paths[(c, v)]) for c in cells for v in views(c) for k in corners]
    done = []

    def progress(bench, what, runner):
        done.append(what)
        print(f"[seu] {bench.cell} ({bench.view}) {bench.corner}: {what} done, {runner.runs} runs, "
              f"{runner.cpu_s / 60:.1f} CPU-min", flush=True)

    # two pools: the benches' own threads wait on the point sweeps, which hold the ngspice slots
    with ThreadPoolExecutor(cpus()) as inner, ThreadPoolExecutor(len(benches)) as outer:
        results = list(outer.map(lambda b: measure(b, inner, progress, parts), benches))
    for r in results:
        path = result_path(r["cell"], r["view"], r["corner"])
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(r, indent=1))
    if whole:   # the cost of the whole table, for the report
        (BUILD / "seu" / "run.json").write_text(json.dumps({"wall_s": round(time.monotonic() - start), "jobs": cpus(),
                                                             "cpu_s": sum(r["cpu_s"] for r in results)}))
    print(f"[seu] {len(results)} tables in build/seu; {sum(r['runs'] for r in results)} ngspice runs, "
          f"{sum(r['cpu_s'] for r in results) / 60:.1f} CPU-min", flush=True)
    return results


if __name__ == "__main__":
    main(sys.argv[1:] or None)
