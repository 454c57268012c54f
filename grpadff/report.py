"""make report: reports/row_cells.md, each grpadff row cell beside its kit twin, same bench.
Ours: the Magic-extracted netlists (build/char). Kit: the kit's SPICE netlists (schematic, no wiring)."""
import json
from concurrent.futures import ThreadPoolExecutor

from grpadff import kit
from grpadff.char import characterize, kit_axes, out_path
from grpadff.logic import function, pins
from grpadff.template import REPO, value
from grpadff.views import SPECIFY_POINT, cell_size

TWINS = {"grpadff_inv_1": "sg13g2_inv_1", "grpadff_inv_2": "sg13g2_inv_2", "grpadff_buf_2": "sg13g2_buf_2",
         "grpadff_buf_4": "sg13g2_buf_4", "grpadff_tiehi": "sg13g2_tiehi", "grpadff_tielo": "sg13g2_tielo"}
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
REPORT = REPO / "reports" / "row_cells.md"


def point(corner):
    ax = kit_axes(corner)
    return ax["slews"][SPECIFY_POINT[0]], ax["loads"][SPECIFY_POINT[1]]


def summary(res, si=0, li=0):
    """delay rise/fall (ps), input cap (fF), leakage (pW) from a characterization result"""
    leak = sum(v for _, v in res["leakage"]) / len(res["leakage"])
    if not res["arcs"]:
        return {"rise": None, "fall": None, "cin": None, "leak": leak}
    a = res["arcs"][0]
    cin = res["pins"][a["from"]]
    return {"rise": a["rise_delay"][si][li] * 1e3, "fall": a["fall_delay"][si][li] * 1e3,
            "cin": (cin["rise_capacitance"] + cin["fall_capacitance"]) / 2 * 1e3, "leak": leak}


def ours(cell, corner):
    return summary(json.loads(out_path(cell, corner).read_text()), *SPECIFY_POINT)


def kits(args):
    cell, corner = args
    slew, load = point(corner)
    res = characterize(TWINS[cell], corner, netlist=kit.kit_file(KIT_SPICE), tag="kit", slews=[slew], loads=[load], model=cell)
    return summary(res)


def f(x, nd=1):
    return "-" if x is None else f"{x:.{nd}f}"


def main():
    corners = list(value("corners"))
    jobs = [(c, k) for c in TWINS for k in corners]
    with ThreadPoolExecutor(8) as pool:
        kit_res = dict(zip(jobs, pool.map(kits, jobs)))
    lines = ["# Row cells beside the kit's", "",
             "Same ngspice bench for both (`make report`, i.e. `python -m grpadff.report`): grpadff from the "
             "Magic-extracted netlists (devices and coupling C), kit cells from `libs.ref/sg13g2_stdcell/spice` "
             "(schematic netlists, no wiring C). Delay 50 %-50 %, ideal ramp input.", ""]
    for corner in corners:
        c = value("corners")[corner]
        slew, load = point(corner)
        lines += [f"## {corner}: {c['mos']}, {c['vdd']} V, {c['temp']} C; input slew {slew} ns (20-80 %), load {load} pF", "",
                  "| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell, twin in TWINS.items():
            w, h = cell_size(cell)
            kw, kh = kit.kit_cell_size(twin)
            o, k = ours(cell, corner), kit_res[(cell, corner)]
            lines.append(f"| {cell} | {w * h:.2f} | {f(o['rise'])} | {f(o['fall'])} | {f(o['cin'], 2)} | {f(o['leak'])} | "
                         f"{twin} | {kw * kh:.2f} | {f(k['rise'])} | {f(k['fall'])} | {f(k['cin'], 2)} | {f(k['leak'])} |")
        lines.append("")
    lines += ["Physical cells (no kit twin measured): "
              + ", ".join(f"{n} {cell_size(n)[0]:.2f} x {cell_size(n)[1]:.2f} um" for n in
                          ("grpadff_tap", "grpadff_fill_1", "grpadff_fill_2", "grpadff_fill_4")), ""]
    REPORT.parent.mkdir(exist_ok=True)
    REPORT.write_text("\n".join(lines))
    print(f"[report] {REPORT.relative_to(REPO)}")


if __name__ == "__main__":
    main()
