"""make report: reports/row_cells.md, each grpadff row cell beside its kit twin, same bench.
Ours: the Magic-extracted netlists (build/char). Kit: the kit's SPICE netlists (schematic, no wiring)."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from grpadff import kit
from grpadff.char.axes import kit_axes
from grpadff.char.procedures import load
from grpadff.logic import asynchronous_pins, data_pins, pins, sequential

from grpadff.template import REPO, site, value
from grpadff.views import cell_size, specify_point

TWINS = value("kit_twins.row")
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
REPORT = REPO / "reports" / "row_cells.md"


def point(corner):
    return specify_point(corner)


def summary(res):
    """delay rise/fall (ps) of the first arc, input cap (fF), leakage (pW) of a measurement at the report point"""
    leak = sum(v for _, v in res["leakage"]) / len(res["leakage"])
    if not res.get("arcs"):
        return {"rise": None, "fall": None, "cin": None, "leak": leak}
    a = res["arcs"][0]
    cin = res["pins"][a["from"]]
    return {"rise": a["rise_delay"] * 1e3, "fall": a["fall_delay"] * 1e3,
            "cin": (cin["rise_capacitance"] + cin["fall_capacitance"]) / 2 * 1e3, "leak": leak}


def measured(cell, corner, netlist, tag, model):
    """the report point (slew, load) of every arc of the cell, by the characterizer's arc and leakage benches"""
    from grpadff.char import delay, leakage
    from grpadff.char.bench import Dut
    slew, load_pf = point(corner)
    dut = Dut(cell, corner, netlist, tag, model=model)
    res = {"leakage": leakage.measure(dut, {})["leakage"], "arcs": [], "pins": {}}
    for inp in pins(model)[0]:
        for out in pins(model)[1]:
            row = delay.run_arc(dut, inp, out, slew, [load_pf])[0]
            res["arcs"].append({"from": inp, "rise_delay": row["rise"]["delay"], "fall_delay": row["fall"]["delay"]})
            res["pins"][inp] = {"rise_capacitance": row["cin_rise"], "fall_capacitance": row["cin_fall"]}
    return summary(res)


def ours(args):
    cell, corner = args
    return measured(cell, corner, REPO / "build" / "pex" / f"{cell}.spice", "report_ours", cell)


def kits(args):
    cell, corner = args
    return measured(TWINS[cell], corner, kit.kit_file(KIT_SPICE), "kit", cell)


def f(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def main():
    corners = list(value("corners"))
    jobs = [(c, k) for c in TWINS for k in corners]
    with ThreadPoolExecutor(8) as pool:
        kit_res = dict(zip(jobs, pool.map(kits, jobs)))
        our_res = dict(zip(jobs, pool.map(ours, jobs)))
    lines = ["# Row cells beside the kit's", "",
             "Same ngspice bench for both (`make report`, i.e. `python -m grpadff.report`): grpadff from the "
             "Magic-extracted netlists (devices and coupling C), kit cells from `libs.ref/sg13g2_stdcell/spice` "
             "(schematic netlists, no wiring C). Delay 50 %-50 %, ideal ramp input; leakage the mean over the input states, "
             "input gate leakage included.", ""]
    for corner in corners:
        c = value("corners")[corner]
        slew, load = point(corner)
        lines += [f"## {corner}: {c['mos']}, {c['vdd']} V, {c['temp']} C; input slew {slew} ns (20-80 %), load {load} pF", "",
                  "| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell, twin in TWINS.items():
            w, h = cell_size(cell)
            kw, kh = kit.kit_cell_size(twin)
            o, k = our_res[(cell, corner)], kit_res[(cell, corner)]
            lines.append(f"| {cell} | {w * h:.2f} | {f(o['rise'])} | {f(o['fall'])} | {f(o['cin'], 2)} | {f(o['leak'])} | "
                         f"{twin} | {kw * kh:.2f} | {f(k['rise'])} | {f(k['fall'])} | {f(k['cin'], 2)} | {f(k['leak'])} |")
        lines.append("")
    lines += ["Physical cells (no kit twin measured): "
              + ", ".join(f"{n} {cell_size(n)[0]:.2f} x {cell_size(n)[1]:.2f} um" for n in
                          ("grpadff_tap", "grpadff_fill_1", "grpadff_fill_2", "grpadff_fill_4")), ""]
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines))
    print(f"[report] {REPORT.relative_to(REPO)}")


FLOP_TWINS = value("kit_twins.flops")
FLOP_REPORT = REPO / "reports" / "flops.md"
PICTURE = "grpadff_dfrbp_1"  # the layout shown in the report
FLOP_REPORT_CORNERS = 2  # tt and ss (the first two of the template): a flop row costs bisections; ff is in the Liberty


def kit_extracted(twin: str) -> Path:
    """the kit cell's own layout extracted by our Magic flow (measurement only, never part of the library)"""
    from grpadff.seu.sources import kit_extracted as extracted
    return extracted(twin)


REPORT_SLEW_INDEX = 0     # the kit's smallest slew, on the clock and on every constrained pin


def flop_summary(args):
    """clk->Q, setup, hold, recovery, removal, pulse widths, clear/preset->Q (ps), internal energy per clock
    (fJ), leakage (pW) at the report point, by the characterizer's procedures at that one point.
    args: (grpadff flop, corner, kit twin or None, kit view 'schematic' or 'extracted')"""
    from grpadff.char import async_arc, delay, leakage, pulse_width
    from grpadff.char.bench import Dut
    from grpadff.char.constraint import Check
    ours, corner, twin, view = args
    cell = twin or ours
    net = (REPO / "build" / "pex" / f"{ours}.spice" if twin is None else
           kit_extracted(twin) if view == "extracted" else kit.kit_file(KIT_SPICE))
    dut = Dut(cell, corner, net, f"report_{view or 'ours'}", model=ours)
    slew, load_pf = report_point(corner)
    m, free = delay.clock_point(dut, slew, {"Q": load_pf, "Q_N": load_pf})
    rise, fall = ("r1", "r3") if free else ("r3", "r1")
    v2 = dut.vdd ** 2
    per_clock = (-sum(m[f"e_{e}"] for e in ("r1", "f1", "r3", "f3")) * dut.vdd * 1e15 - 2 * load_pf * v2 * 1e3) / 2
    limit = lambda pin, kind, edge: Check(dut, pin, kind, edge).limit(slew, slew, {})[0] * 1e3  # noqa: E731
    rst, forced = asynchronous_pins(sequential(ours))[0]
    clk = sequential(ours)["clocked_on"]
    widths = {lv: pulse_width.table([pulse_width.Width(dut, clk, lv, v) for v in (0, 1)], [slew])[0] * 1e3 for lv in (1, 0)}
    arc = max(async_arc.point(dut, rst, forced, slew, {"Q": load_pf, "Q_N": load_pf}, lv)["dQ"] for lv in async_arc.LEVELS)
    leak = leakage.measure(dut, {})["leakage"]
    return {"cq_r": m[f"dQ_{rise}"] * 1e12, "cq_f": m[f"dQ_{fall}"] * 1e12,
            "su": max(limit("D", "setup", e) for e in ("rise", "fall")),
            "ho": max(limit("D", "hold", e) for e in ("rise", "fall")),
            "e": per_clock, "leak": sum(v for _, v in leak) / len(leak),
            "rec": limit(rst, "recovery", "rise"), "rem": limit(rst, "removal", "rise"),
            "wh": widths[1], "wl": widths[0], "rst_q": arc * 1e12}


def report_point(corner):
    """(slew ns, load pF) of the flop report: the kit's smallest slew, the constraint benches' load"""
    return kit_axes(corner)["slews"][REPORT_SLEW_INDEX], value("char.constraint_load")


def flops_report():
    corners = list(value("corners"))[:FLOP_REPORT_CORNERS]
    for tw in filter(None, FLOP_TWINS.values()):  # extracted once, before the parallel runs
        kit_extracted(tw)
    from grpadff.library import generators
    # rows per plain flop: (label, cell simulated, kit twin or None, kit view); its hardened twin (_h) beside it
    pairs = {o: [(o, o, None, None)] + ([(f"{o}_h", f"{o}_h", None, None)] if f"{o}_h" in generators() else []) +
             ([(f"{tw} (schematic)", o, tw, "schematic"), (f"{tw} (extracted)", o, tw, "extracted")] if tw else [])
             for o, tw in FLOP_TWINS.items()}
    jobs = [(cell, c, t, v) for o in pairs for c in corners for _, cell, t, v in pairs[o]]
    with ThreadPoolExecutor(4) as pool:
        res = dict(zip(jobs, pool.map(flop_summary, jobs)))
    lines = ["# Flip-flops beside the kit's", "",
             f"Same ngspice benches for both, the characterizer's procedures (`grpadff/char/`) at one point (`python -m "
             f"grpadff.report`): every slew {report_point('tt')[0]} ns (20-80 %), load {report_point('tt')[1]} pF on Q and Q_N; "
             f"setup/hold by search (clk->Q push-out {value('char.pushout')}), the worse of the two D edges (hold rise: D rising "
             "after the clock edge); internal energy per clock cycle beyond C V^2, the mean of a cycle storing 1 and one "
             "storing 0; leakage at DC, the mean over every input level and stored value (input gate leakage included). "
             "grpadff from the Magic-extracted netlist; each kit twin twice: from its schematic "
             "SPICE (no wiring) and from its own layout extracted by the same Magic flow as ours (devices and coupling C; "
             "for this measurement only, under build/report/kitpex).", "",
             "Recovery/removal of RESET_B (SET_B) and the CLK pulse widths (the worse of storing 0 and storing 1) on the same "
             "benches (capture within the push-out, or Q held at the forced level); RESET_B (SET_B)->Q at the same slew and "
             "load, the worse of CLK low and CLK high.", "",
             "| corner | cell | area um2 | clk->Q rise ps | clk->Q fall ps | setup ps | hold ps | recovery ps | "
             "removal ps | CLK high min ps | CLK low min ps | RESET_B/SET_B->Q ps | energy fJ/clock | leakage pW |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for o in pairs:
        for c in corners:
            for name, cell, t, v in pairs[o]:
                w, h = cell_size(cell) if t is None else kit.kit_cell_size(t)
                r = res[(cell, c, t, v)]
                lines.append(f"| {c} | {name} | {w * h:.2f} | {r['cq_r']:.1f} | {r['cq_f']:.1f} | {r['su']:.1f} | "
                             f"{r['ho']:.1f} | {r['rec']:.1f} | {r['rem']:.1f} | {r['wh']:.1f} | {r['wl']:.1f} | "
                             f"{r['rst_q']:.1f} | {r['e']:.1f} | {r['leak']:.1f} |")
    from grpadff.render import render
    render(REPO / "build" / "gds" / f"{PICTURE}.gds", FLOP_REPORT.parent / f"{PICTURE}.png", 700, 760)
    lines += ["", f"![{PICTURE}, four device tiers]({PICTURE}.png)", "",
              f"{PICTURE} (`make cells`, drawn by `grpadff/tiers.py` from `cells/dff/compact.py`): outer NMOS tier "
              "above VSS, inner NMOS below the NWell edge, inner PMOS above it, outer PMOS below VDD; Metal1 in the "
              f"bands between the tiers, Metal2 on the {site()['width']} um tracks.", ""]
    lines += ["", "Setup and hold of every data input (rise / fall edge of the pin, ps) at the smallest and the largest slews "
              "of the Liberty tables (data slew / clock slew, ns), from the characterization (`make char`, "
              "build/char/<corner>/<cell>.json): each the worst over the data settings that next_state allows.", "",
              "| corner | cell | pin | slews | setup rise | setup fall | hold rise | hold fall |", "|---|---|---|---|---|---|---|---|"]
    ours = [cell for o in pairs for _, cell, t, _v in pairs[o] if t is None]   # plain flops and their _h twins
    for o in ours:
        for c in corners:
            cons = load(o, c)["constraints"]
            for pin in data_pins(o):
                g = {x["type"]: x for x in cons[pin]}
                su, ho = g["setup_rising"], g["hold_rising"]
                for i, j in ((0, 0), (-1, -1)):
                    lines.append(f"| {c} | {o} | {pin} | {su['index_1'][i]} / {su['index_2'][j]} | "
                                 f"{su['rise'][i][j] * 1e3:.1f} | {su['fall'][i][j] * 1e3:.1f} | "
                                 f"{ho['rise'][i][j] * 1e3:.1f} | {ho['fall'][i][j] * 1e3:.1f} |")
    lines += cost_lines(ours)
    lines += ["", "grpadff_dfsbp_1 and grpadff_dfrbpe_1 have no kit twin (the kit has no set-only flop and no enable "
              "flop); grpadff_sdfrsbp_1 is compared with sg13g2_sdfbbp_1 (its RESET_B row; recovery/removal, pulse widths and "
              "SET_B arcs of both pins are in the Liberty).", ""]
    FLOP_REPORT.write_text("\n".join(lines))
    print(f"[report] {FLOP_REPORT.relative_to(REPO)}")


def cost_lines(flops) -> list:
    """the characterization cost of each flop at each template corner: CPU-minutes of its ngspice runs per
    procedure, from build/char/<corner>/<cell>.json (make char)"""
    corners = list(value("corners"))
    procs_seen = []
    costs = {(o, c): load(o, c)["cost"] for o in flops for c in corners}
    for cost in costs.values():
        procs_seen += [p for p in cost if p not in procs_seen]
    lines = ["", "## Characterization cost", "",
             "CPU-minutes of the ngspice runs of `make char` per flop and corner (each run's own user + system time, "
             "read by `grpadff.procs` from the kernel), per procedure of `grpadff/char/` and in all, with the number "
             "of runs.", "",
             "| cell | corner | " + " | ".join(procs_seen) + " | CPU-min | runs |", "|---|---|" + "---|" * (len(procs_seen) + 2)]
    for (o, c), cost in costs.items():
        cells = [f"{cost[p]['cpu_s'] / 60:.1f}" if p in cost else "-" for p in procs_seen]
        lines.append(f"| {o} | {c} | " + " | ".join(cells) + f" | {sum(x['cpu_s'] for x in cost.values()) / 60:.1f} | "
                     f"{sum(x['runs'] for x in cost.values())} |")
    return lines


if __name__ == "__main__":
    main()
    flops_report()
