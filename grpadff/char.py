"""make char: NLDM characterization of the extracted netlists with ngspice, at every corner.
Index ranges and thresholds come from the kit's own Liberty for the same corner; results land in
build/char/<corner>/<cell>.json and feed the Liberty writer (grpadff.views)."""
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from functools import cache

from grpadff.machine import cpus
from grpadff import kit, spice
from grpadff.library import generators
from grpadff.logic import evaluate, function, pins, sequential, truth_table, unate
from grpadff.template import BUILD, value

SETTLE_NS = 10.0


def kit_lib_path(corner):
    """the kit's Liberty of the corner: grpadff_<suffix> (template corners.<c>.lib) is sg13g2_stdcell_<suffix>"""
    suffix = value("corners")[corner]["lib"].removeprefix(value("library") + "_")
    return kit.kit_file(f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{suffix}.lib")


@cache
def kit_axes(corner) -> dict:
    """slews (ns), loads (pF) and thresholds (%) of the kit's delay tables for this corner"""
    text = kit_lib_path(corner).read_text()
    m = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{.*?index_1 \(\"([^\"]+)\"\);.*?index_2 \(\"([^\"]+)\"\);", text, re.S)
    th = {k: float(v) for k, v in re.findall(r"^\s*(\w+_threshold_pct_\w+) : ([\d.]+);", text, re.M)}
    return {"slews": [float(x) for x in m.group(1).split(",")], "loads": [float(x) for x in m.group(2).split(",")],
            "thresholds": th}


def edges(out_rises_with_input: bool):
    return ("rise", "fall") if out_rises_with_input else ("fall", "rise")


def arc_deck(cell, netlist, corner, inp, out, sense, slew, loads, side_inputs):
    """one input edge up then down, a tran per load; prints R <load> <values...>"""
    c = spice.corner(corner)
    ax = kit_axes(corner)["thresholds"]
    lo, hi = ax["slew_lower_threshold_pct_rise"] / 100, ax["slew_upper_threshold_pct_rise"] / 100
    ramp = slew / (hi - lo)
    t1, t2 = 0.1, 0.1 + ramp + SETTLE_NS
    tstop = t2 + ramp + SETTLE_NS
    text = netlist.read_text()
    port_line = " ".join(spice.subckt_ports(text, cell))
    side = "".join(f"V{p} {p} 0 {{{'vdd' if v else '0'}}}\n" for p, v in side_inputs.items())
    o_first, o_second = edges(sense == "positive_unate")
    meas = []
    for tag, edge_in, edge_out, t_from, t_to in (("a", "rise", o_first, t1, t2), ("b", "fall", o_second, t2, tstop)):
        meas += [
            f"meas tran d_{tag} trig v({inp}) val={c['vdd'] * 0.5} {edge_in}=1 targ v({out}) val={c['vdd'] * 0.5} {edge_out}=1",
            f"meas tran s_{tag} trig v({out}) val={c['vdd'] * (lo if edge_out == 'rise' else hi)} {edge_out}=1 "
            f"targ v({out}) val={c['vdd'] * (hi if edge_out == 'rise' else lo)} {edge_out}=1",
            f"meas tran e_{tag} integ i(VDD) from={t_from}n to={t_to}n",
            f"meas tran q_{tag} integ i(VIN) from={t_from}n to={t_to}n",
        ]
    loop = "\n".join(
        f"alter cload {load}p\ntran 2p {tstop}n\n" + "\n".join(meas) +
        f"\necho R {load} $&d_a $&s_a $&e_a $&q_a $&d_b $&s_b $&e_b $&q_b" for load in loads)
    return (f"* {cell} {inp}->{out} slew {slew} ns at {corner}\n{spice.header(corner)}.include {netlist}\n"
            f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\n{side}"
            f"VIN {inp} 0 PWL(0 0 {t1}n 0 {t1 + ramp}n {{vdd}} {t2}n {{vdd}} {t2 + ramp}n 0)\n"
            f"cload {out} 0 1f\nXDUT {port_line} {cell}\n.control\n{loop}\nquit\n.endc\n.end\n"), o_first


def run_arc(cell, netlist, corner, inp, out, slew, loads, tag, model=None):
    """model: the grpadff cell whose function applies (a kit twin is simulated under its own name)"""
    sense = unate(model or cell, out, inp)
    side = side_values(model or cell, out, inp)
    deck, o_first = arc_deck(cell, netlist, corner, inp, out, sense, slew, loads, side)
    run_dir = BUILD / "char" / corner / "runs" / tag / cell
    stdout = spice.run(deck, run_dir, f"{inp}_{out}_{slew}")
    vdd = spice.corner(corner)["vdd"]
    rows = []
    for line in stdout.splitlines():
        if line.startswith("R "):
            f = [float(x) for x in line.split()[1:]]
            load, (da, sa, ea, qa, db, sb, eb, qb) = f[0], f[1:]
            e_sup_a, e_sup_b = -ea * vdd * 1e12, -eb * vdd * 1e12   # pJ
            # internal energy of one full cycle (what the supply gives beyond C V^2), half to each edge
            first = second = (e_sup_a + e_sup_b - load * vdd * vdd) / 2
            rows.append({"load": load, o_first: {"delay": da * 1e9, "slew": sa * 1e9, "energy": first},
                         ("fall" if o_first == "rise" else "rise"): {"delay": db * 1e9, "slew": sb * 1e9, "energy": second},
                         "cin_rise": abs(qa) / vdd * 1e12, "cin_fall": abs(qb) / vdd * 1e12})
    if len(rows) != len(loads):
        raise RuntimeError(f"{cell} {inp}->{out} slew {slew} at {corner}: {len(rows)} of {len(loads)} loads measured; see {run_dir}")
    return rows


def side_values(cell, out, inp):
    """values of the other inputs that let inp control out (first found in the truth table)"""
    ins, _ = pins(cell)
    for vals, _o in truth_table(cell):
        if vals[inp] == 0:
            if evaluate(function(cell)[out], {**vals, inp: 1}) != evaluate(function(cell)[out], vals):
                return {p: v for p, v in vals.items() if p != inp}
    raise SystemExit(f"{cell}: {inp} never controls {out}")


def leakage(cell, netlist, corner, tag, model=None):
    """[(when, leakage in pW)] for every input state"""
    text = netlist.read_text()
    port_line = " ".join(spice.subckt_ports(text, cell))
    model = model or cell
    ins, outs = pins(model)
    states = list(truth_table(model)) if ins else [({}, {o: int(function(model)[o]) for o in outs})]
    res = []
    vdd = spice.corner(corner)["vdd"]
    for i, (vals, outv) in enumerate(states):
        src = "".join(f"V{p} {p} 0 {{{'vdd' if v else '0'}}}\n" for p, v in vals.items())
        deck = (f"* {cell} leakage at {corner}\n{spice.header(corner)}.include {netlist}\nVDD VDD 0 {{vdd}}\nVSS VSS 0 0\n"
                f"{src}XDUT {port_line} {cell}\n.control\nop\nprint -i(VDD)\nquit\n.endc\n.end\n")
        m = spice.measures(spice.run(deck, BUILD / "char" / corner / "runs" / tag / cell, f"leak{i}"))
        when = "&".join((p if v else "!" + p) for p, v in {**vals, **outv}.items())
        res.append((when, m["-i(vdd)"] * vdd * 1e12))
    return res


def characterize(cell, corner, netlist=None, tag="grpadff", slews=None, loads=None, model=None):
    netlist = netlist or BUILD / "pex" / f"{cell}.spice"
    ax = kit_axes(corner)
    slews, loads = slews or ax["slews"], loads or ax["loads"]
    model = model or cell
    ins, outs = pins(model)
    result = {"cell": cell, "corner": corner, "slews": slews, "loads": loads, "arcs": [], "pins": {},
              "leakage": leakage(cell, netlist, corner, tag, model)}
    for out in outs:
        for inp in ins:
            tables = [run_arc(cell, netlist, corner, inp, out, s, loads, tag, model) for s in slews]
            arc = {"from": inp, "to": out, "sense": unate(model, out, inp)}
            for edge in ("rise", "fall"):
                for q in ("delay", "slew", "energy"):
                    arc[f"{edge}_{q}"] = [[row[edge][q] for row in rows] for rows in tables]
            result["arcs"].append(arc)
            first = tables[0][0]
            result["pins"][inp] = {"rise_capacitance": first["cin_rise"], "fall_capacitance": first["cin_fall"]}
    return result


def out_path(cell, corner):
    return BUILD / "char" / corner / f"{cell}.json"


def char_one(args):
    cell, corner = args
    if sequential(cell):
        from grpadff.flopchar import characterize_flop
        res = characterize_flop(cell, corner, BUILD / "pex" / f"{cell}.spice")
    else:
        res = characterize(cell, corner)
    path = out_path(cell, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(res, indent=1))
    return cell, corner


def main(names=None, corners=None):
    """every logic cell (or names) at every corner of the template (or corners; CORNERS=ff,... in the
    environment when run as a module)"""
    names = [n for n in (names or generators()) if function(n)]
    jobs = [(n, c) for n in names for c in (corners or value("corners"))]
    with ThreadPoolExecutor(cpus()) as pool:
        for cell, corner in pool.map(char_one, jobs):
            print(f"[char] {cell:20s} {corner} -> build/char/{corner}/{cell}.json", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:] or None, [c for c in os.environ.get("CORNERS", "").split(",") if c] or None)
