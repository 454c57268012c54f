"""Receiver family pipeline, one entry:

  python -m cells.receiver.flow bench [--netlist schematic|pex]   swing vs Eqs. (1)-(3), Vce, windows, converter
  python -m cells.receiver.flow layout                             build/gds/<cell>.gds (klayout -zz, kit PCells)
  python -m cells.receiver.flow drc | lvs | pex | lef

Results go to build/receiver/<step>_<netlist>.json (build/ is not committed).
"""
import argparse
import json
import sys
import time

from grpadff.template import BUILD
from cells.receiver import bench, netlist as nl

CORNERS = ("tt", "ss")


def netlist_text(which: str) -> str:
    if which == "schematic":
        return nl.cdl_text()
    from cells.receiver import pex
    return pex.netlist_text()


def do_bench(which: str, window_step: float = 0.025) -> dict:
    text = netlist_text(which)
    out = {"netlist": which, "rate_gbps": nl.design()["rate_gbps"], "corners": {}}
    for c in CORNERS:
        t0 = time.time()
        r = {"swing": {cell: bench.swing_check(c, text, cell) for cell in ("grpadff_drecl", "grpadff_vbb")},
             "converter": bench.converter_timing(c, text),
             "window": {cell: bench.window(c, text, cell, step=window_step) for cell in ("grpadff_drecl", "grpadff_vbb")}}
        r["supply"] = bench.supplies(c)
        out["corners"][c] = r
        sw = r["swing"]["grpadff_drecl"]
        print(f"[bench] {which} {c}: swing {sw['swing'] * 1e3:.1f} mV, Eqs. (1)-(3) {sw['swing_eq'] * 1e3:.1f} mV "
              f"({100 * sw['swing_err']:+.1f} %), VH {sw['vh']:.3f}/{sw['vh_eq']:.3f} VL {sw['vl']:.3f}/{sw['vl_eq']:.3f}, "
              f"Vce max {max(sw['vce_max_all'], r['window']['grpadff_drecl']['vce_max']):.3f} V, ICC {sw['icc_ma']:.3f} mA", flush=True)
        cv = r["converter"]
        print(f"[bench] {which} {c}: converter rise {cv['t_rise_ps']:.1f} ps fall {cv['t_fall_ps']:.1f} ps "
              f"mismatch {cv['mismatch_pct']:.1f} % duty {cv['duty_pct']:.1f} %", flush=True)
        for cell, w in r["window"].items():
            print(f"[bench] {which} {c}: {cell} error-free centre window {w['window']} ({w['width_mv']:.0f} mV) "
                  f"at {w['rate_gbps']} Gb/s PRBS7 0.3 Vpp, Vce max {w['vce_max']:.3f} V  [{time.time() - t0:.0f} s]", flush=True)
    path = BUILD / "receiver" / f"bench_{which}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1, default=lambda x: float(x) if hasattr(x, "__float__") else list(x)))
    print(f"[bench] -> {path.relative_to(BUILD.parent)}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m cells.receiver.flow")
    ap.add_argument("step", choices=["bench", "rate", "layout", "drc", "lvs", "pex", "lef", "report"])
    ap.add_argument("--netlist", default="schematic", choices=["schematic", "pex"])
    ap.add_argument("--step-mv", type=float, default=25.0)
    a = ap.parse_args(argv)
    if a.step == "bench":
        do_bench(a.netlist, a.step_mv / 1000)
        return 0
    if a.step == "rate":
        text = netlist_text(a.netlist)
        out = {c: {cell: bench.max_rate(c, text, cell) for cell in ("grpadff_drecl", "grpadff_vbb")} for c in CORNERS}
        for c, v in out.items():
            for cell, r in v.items():
                print(f"[rate] {a.netlist} {c} {cell}: max error-free {r['max_rate_gbps']} Gb/s  errors {r['errors']}")
        (BUILD / "receiver" / f"rate_{a.netlist}.json").write_text(json.dumps(out, indent=1))
        return 0
    if a.step == "report":
        from cells.receiver import report
        report.main()
        return 0
    from cells.receiver import physical
    return physical.main(a.step)


if __name__ == "__main__":
    sys.exit(main())
