"""reports/seu.md and reports/seu_curve.png from the upset tables of make seu (build/seu) and the
drain spacing measured on the layouts (grpadff.seu.spacing)."""
import json

from grpadff.seu import sources, spacing, table
from grpadff.template import BUILD, REPO, value

REPORT = REPO / "reports" / "seu.md"
CURVE = REPO / "reports" / "seu_curve.png"
RUN = BUILD / "seu" / "run.json"


def name(cell, view) -> str:
    if sources.is_kit(cell):
        return f"{cell} ({view})"
    return cell if view == "extracted" else f"{cell} (schematic, not drawn yet)"


def fc(x) -> str:
    return "-" if x is None else f"{x:.1f}"


def ps(offset) -> str:
    return f"{offset * 1e3:+.0f}" if abs(offset * 1e3 - round(offset * 1e3)) < 1e-6 else f"{offset * 1e3:+.1f}"


def charge(row) -> str:
    return fc(row["charge"]) if row["charge"] is not None else f"> {row['bound']:g}"


def worst(rows):
    """the row of the smallest charge (a point that held counts as its bound)"""
    return min(rows, key=lambda r: r["charge"] if r["charge"] is not None else r["bound"])


def node_rows(res, tau):
    """{(latch, node, level): [rows at the table offsets, pulse tau]}"""
    out = {}
    for r in res["rows"]:
        if r["tau_fall"] == tau and r["offset"] in value("seu.offsets"):
            out.setdefault((r["latch"], r["node"], r["level"]), []).append(r)
    return out


def settled(rows):
    return next(r for r in rows if r["offset"] == value("seu.offsets")[-1])


def header() -> list:
    s = {k: value(f"seu.{k}") for k in ("tau_rise", "tau_fall", "lead", "phase", "read_before", "first_bound",
                                        "bound_doublings", "steps", "load")}
    return ["# Critical charge", "",
            "Critical charge of every storage node of every plain grpadff flop and of the kit's "
            f"{' and '.join(value('seu.kit_cells'))} (reported only), at {' and '.join(value('seu.corners'))}, and the "
            "drain spacing of the storage nodes (use case 3).", "",
            "**Pulse.** A double-exponential current I(t) = Q / (tau_f - tau_r) x (exp(-t/tau_f) - exp(-t/tau_r)), "
            f"tau_r = {s['tau_rise'] * 1e3:g} ps, tau_f = {s['tau_fall'] * 1e3:g} ps (the reference; the weakest node "
            f"of each cell also at {' and '.join(f'{t * 1e3:g}' for t in value('seu.tau_fall_weakest'))} ps), injected "
            "at one storage node and pulling it toward the opposite rail (out of a node at 1, into a node at 0). "
            "The current is piecewise linear through the double exponential, each corner a simulator time step, "
            "scaled to carry exactly Q.", "",
            "**Upset.** The flop's stored state is wrong after the pulse has decayed: Q on the wrong side of VDD/2, "
            f"read {s['read_before']} ns before the end of the clock phase in which the struck latch holds "
            f"({s['phase']} ns after the edge that starts it; the 200 ps pulse has decayed by then).", "",
            "**Bench.** The extracted netlist (Magic, devices and coupling C) of each grpadff flop; each kit flop from "
            "its schematic SPICE and from its own layout extracted by the same Magic flow, both marked. Data pins at "
            "DC levels that store the value in mission mode (scan enable low, enable high), asynchronous inputs "
            f"inactive, {s['load'] * 1e3:g} fF on Q and Q_N, the kit's smallest clock slew. The master (holds while "
            f"CLK is high) is struck around the rising edge at {s['lead']} ns; the slave (holds while CLK is low) "
            f"around the falling edge at {s['lead']} ns, after a rising edge that loads it. Strike times: "
            f"{', '.join(ps(o) for o in value('seu.offsets')[:-1])} ps from that edge (the vulnerable window, the "
            f"latch still transparent before it) and {ps(value('seu.offsets')[-1])} ps (the settled hold state).", "",
            "**Search.** The critical charge is the smallest charge proven to upset: a bound that first proves an "
            f"upset ({s['first_bound']:g} fC, or the last strike time's charge x {value('seu.bound_margin')}, doubled at "
            f"most {s['bound_doublings']} times), then {s['steps']} halvings of [0, bound]; the bracket is the bound / "
            f"{2 ** s['steps']}. A point still holding at the last bound is shown as > that bound.", "",
            "**Nodes.** Found from the schematic, not typed (`python -m grpadff.seu.nodes <cell>`): the nets on a "
            "feedback loop of restoring stages in the clock phase where the loop holds; mapped to the extracted "
            "netlist's nets by KLayout's netlist comparer on the device structure.", "",
            "Reproduce: `make seu` (`python -m grpadff.seu`).", ""]


def main():
    cells = table.flops()
    corners = list(value("seu.corners"))
    tau = value("seu.tau_fall")
    res = {(c, v, k): table.load(c, v, k) for c in cells for v in table.views(c) for k in corners}
    lines = header()
    lines += ["## Minimum per cell and corner", "",
              f"The smallest critical charge over every storage node, level, latch phase and strike time (tau_f "
              f"{tau * 1e3:g} ps; the weakest node's finer strike times of the curve below included), where it lies, "
              "and the same node at the other fall times (its worst strike time).", "",
              "| cell | corner | min fC | node | node at | latch | strike ps | " +
              " | ".join(f"tau_f {t * 1e3:g} ps fC" for t in value("seu.tau_fall_weakest")) + " |",
              "|---|---|---|---|---|---|---|" + "---|" * len(value("seu.tau_fall_weakest"))]
    for c in cells:
        for v in table.views(c):
            for k in corners:
                r = res[(c, v, k)]
                w = r["weakest"]
                mine = [x for x in r["rows"] if x["node"] == w["node"] and x["level"] == w["level"]]
                best = worst([x for x in mine if x["tau_fall"] == tau])
                others = [charge(worst([x for x in mine if x["tau_fall"] == t])) for t in value("seu.tau_fall_weakest")]
                if all(x["charge"] is None for x in r["rows"]):   # no node upset anywhere: no weakest node
                    lines.append(f"| {name(c, v)} | {k} | {charge(best)} | every node | - | - | - | " + " | ".join(others) + " |")
                    continue
                lines.append(f"| {name(c, v)} | {k} | {charge(best)} | {w['node']} | {w['level']} | "
                             f"{'master' if w['latch'] else 'slave'} (CLK={w['latch']}) | {ps(best['offset'])} | "
                             + " | ".join(others) + " |")
    lines += ["", "## Every storage node", "",
              f"Critical charge (fC, tau_f {tau * 1e3:g} ps) of each node at each level, in the phase where its latch "
              "holds: the smallest over the strike times (at the strike time in ps) and in the settled hold state.", "",
              "| cell | latch | node | extracted net | node at | " +
              " | ".join(f"{k} min fC | {k} strike ps | {k} settled fC" for k in corners) + " |",
              "|---|---|---|---|---|" + "---|---|---|" * len(corners)]
    for c in cells:
        for v in table.views(c):
            per = {k: node_rows(res[(c, v, k)], tau) for k in corners}
            nets = {(x["latch"], x["node"]): x["net"] for x in res[(c, v, corners[0])]["rows"]}
            for key in sorted(per[corners[0]], key=lambda t: (-t[0], t[1], -t[2])):
                latch, node, level = key
                cols = []
                for k in corners:
                    rows = per[k][key]
                    b = worst(rows)
                    held = all(x["charge"] is None for x in rows)
                    cols += [charge(b), "-" if held else ps(b["offset"]), charge(settled(rows))]
                net = nets[(latch, node)] if v == "extracted" else "(schematic)"
                lines.append(f"| {name(c, v)} | {'master' if latch else 'slave'} (CLK={latch}) | {node} | "
                             f"`{net}` | {level} | " + " | ".join(cols) + " |")
    lines += curve(cells, corners, res)
    lines += pair_lines(cells, corners, res)
    lines += spacing_lines(table.layouts())
    lines += ring_lines(table.layouts())
    lines += cost_lines(cells, corners, res)
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"[seu] {REPORT.relative_to(REPO)}, {CURVE.relative_to(REPO)}")


def curve_points(r):
    """(offset, charge or None where the node held up to the bound) of the weakest node at the reference tau
    over every strike time"""
    w, tau = r["weakest"], value("seu.tau_fall")
    return sorted((x["offset"], x["charge"]) for x in r["rows"]
                  if x["node"] == w["node"] and x["level"] == w["level"] and x["tau_fall"] == tau)


def curve(cells, corners, res) -> list:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    near = [o for o in value("seu.curve_offsets") if o < value("seu.offsets")[-1]]
    fig, axes = plt.subplots(1, len(corners), figsize=(5.5 * len(corners), 4.2), sharey=True)
    for ax, k in zip(axes, corners):
        for c in cells:
            for v in table.views(c):
                pts = [(o * 1e3, q) for o, q in curve_points(res[(c, v, k)]) if o in near and q is not None]
                if not pts:
                    continue   # no upset at any strike time: said in the table
                ax.plot([p[0] for p in pts], [p[1] for p in pts], marker="o", ms=3, label=name(c, v),
                        ls="--" if sources.is_kit(c) else "-")
        ax.set_title(f"weakest node of each flop, {k}, tau_f {value('seu.tau_fall') * 1e3:g} ps")
        ax.set_xlabel("strike time from the edge that starts the hold phase (ps)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("critical charge (fC)")
    axes[-1].legend(fontsize=6.5, loc="upper right")
    fig.tight_layout()
    fig.savefig(CURVE, dpi=110, metadata={"Software": None})
    plt.close(fig)
    offs = value("seu.curve_offsets")
    lines = ["", "## Strike-time curve of the weakest node", "",
             f"Critical charge (fC, tau_f {value('seu.tau_fall') * 1e3:g} ps) of each cell's weakest node (node, level) "
             "against the strike time from the edge that starts its latch's hold phase; the last column is the settled "
             "hold state.", "", f"![critical charge against strike time]({CURVE.name})", "",
             "| cell | corner | node | " + " | ".join(f"{ps(o)} ps" for o in offs) + " |",
             "|---|---|---|" + "---|" * len(offs)]
    for c in cells:
        for v in table.views(c):
            for k in corners:
                r = res[(c, v, k)]
                pts = dict(curve_points(r))
                w = r["weakest"]
                lines.append(f"| {name(c, v)} | {k} | {w['node']} at {w['level']} | " +
                             " | ".join(fc(pts[o]) if pts.get(o) is not None else f"> {r['rows'][0]['bound']:g}"
                                        for o in offs) + " |")
    return lines


def pair_lines(cells, corners, res) -> list:
    offs = value("seu.pair_offsets")
    lines = ["", "## Pair strikes", "",
             "Two storage nodes of one latch struck together (the same pulse and charge on each, each toward its "
             "opposite rail), for every pair of nodes of each latch and both stored values: the critical charge per "
             f"node (fC, tau_f {value('seu.tau_fall') * 1e3:g} ps) at strike times "
             f"{', '.join(ps(o) for o in offs)} ps; levels: of node a and node b before the strike. A pair that holds up "
             "to the bound cannot be upset together; the others must not be reached by one charge-collection event: "
             "the drains that collect (n of a node at 1, p of a node at 0) must lie apart (spacing below).", "",
             "| cell | latch | pair | stored | levels | " + " | ".join(f"{k} {ps(o)} ps" for k in corners for o in offs) + " |",
             "|---|---|---|---|---|" + "---|" * (len(corners) * len(offs))]
    for c in cells:
        for v in table.views(c):
            per = {k: res[(c, v, k)].get("pairs", []) for k in corners}
            keys, levels = [], {}
            for r in per[corners[0]]:
                kk = (r["latch"], r["a"]["node"], r["b"]["node"], r["stored"])
                levels[kk] = (r["a"]["level"], r["b"]["level"])
                if kk not in keys:
                    keys.append(kk)
            for latch, a, b, stored in keys:
                la, lb = levels[(latch, a, b, stored)]
                cols = []
                for k in corners:
                    got = {r["offset"]: r for r in per[k] if (r["latch"], r["a"]["node"], r["b"]["node"], r["stored"]) ==
                           (latch, a, b, stored)}
                    cols += [charge(got[o]) if o in got else "-" for o in offs]
                lines.append(f"| {name(c, v)} | {'master' if latch else 'slave'} (CLK={latch}) | {a} + {b} | {stored} | "
                             f"{la}{lb} | " + " | ".join(cols) + " |")
    return lines


def spacing_lines(cells) -> list:
    rows = [r for c in cells for r in spacing.measure(c)]
    lines = ["", "## Drain spacing of the storage nodes", "",
             "Minimum edge-to-edge distance (um) between the drain diffusions of each pair of storage nodes of a latch "
             "(n to n, p to p, any), measured on the layout by `grpadff/seu/spacing.py` (klayout.db: its own "
             "connectivity extraction, net names from a cross-reference with the schematic CDL). Kit cells from the kit "
             "GDS and CDL. n-p: the n drains of node a to the p drains of node b; p-n the other way. A strike upsets a node "
             "at 1 through its n drains and a node at 0 through its p drains: the pair strikes above say which of these "
             "distances counts.", "",
             "| cell | latch | node a | node b | n-n um | p-p um | n-p um | p-n um | any um |", "|---|---|---|---|---|---|---|---|---|"]
    um = lambda x: "-" if x is None else f"{x:.3f}"  # noqa: E731
    for r in rows:
        lines.append(f"| {r['cell']} | {r['latch']} | {r['a']} | {r['b']} | " + " | ".join(um(r[k]) for k in spacing.KINDS) + " |")
    return lines


def ring_lines(cells) -> list:
    from grpadff.seu import rings
    lines = ["", "## Guard rings", "",
             "Tie rings found on each layout by `grpadff/seu/rings.py` (klayout.db: a merged p+ substrate-tie or n+ "
             "well-tie polygon with a hole, the hole the proof that it is closed), and the storage-node drains that lie "
             "outside every closed ring of the opposite tie (n drains in p+ rings, p drains in n+ rings).", "",
             "| cell | p+ rings | n+ rings | n drains outside | p drains outside | other findings |", "|---|---|---|---|---|---|"]
    for c in cells:
        found, findings = rings.measure(c)
        n_out = sum(1 for f in findings if " n drain: " in f)
        p_out = sum(1 for f in findings if " p drain: " in f)
        other = len(findings) - n_out - p_out
        lines.append(f"| {c} | {len(found.of('p'))} | {len(found.of('n'))} | {n_out} | {p_out} | {other} |")
    return lines


def cost_lines(cells, corners, res) -> list:
    run = json.loads(RUN.read_text()) if RUN.exists() else {}
    lines = ["", "## Cost", "",
             "ngspice runs and their CPU-minutes (each run's own user + system time) per table; one simulator thread "
             "per run, one run folder per run."
             + (f" The whole `make seu` took {run['wall_s'] / 60:.1f} min of wall time on {run['jobs']} parallel slots "
                f"({run['cpu_s'] / 60:.0f} CPU-min)." if run else ""), "",
             "| cell | " + " | ".join(f"{k} runs | {k} CPU-min" for k in corners) + " |", "|---|" + "---|---|" * len(corners)]
    for c in cells:
        for v in table.views(c):
            lines.append(f"| {name(c, v)} | " + " | ".join(f"{res[(c, v, k)]['runs']} | {res[(c, v, k)]['cpu_s'] / 60:.1f}"
                                                        for k in corners) + " |")
    return lines


if __name__ == "__main__":
    main()
