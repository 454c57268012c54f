"""Characterization of the flip-flops (the sequential counterpart of grpadff.char, same JSON shape):
CLK->Q and CLK->Q_N NLDM tables (clock slew x load, the kit's axes), internal energy per clock cycle,
pin capacitances, leakage in two stored states, and setup/hold of D by bisection (grpadff.seqchar)."""
from concurrent.futures import ThreadPoolExecutor

from grpadff import spice
from grpadff.char import kit_axes
from grpadff.logic import STATE, asynchronous, asynchronous_pins, data_pins, others_inactive, pins, sequential, steering
from grpadff.template import BUILD

SETTLE_NS = 6.0


def output_edges(forced: int) -> dict:
    """Q and Q_N edges at the first and second capturing edge: the first edge stores the level the
    asynchronous pin does not force (1 for a clear, 0 for a preset), the second the other"""
    q = ("rise", "fall") if forced == 0 else ("fall", "rise")
    return {"Q": q, "QN": q[::-1]}


def timeline(ramp):
    """first CLK edge captures D=1, D falls while CLK is low, the second edge captures 0"""
    t1 = 2.0
    t2 = t1 + 2 * SETTLE_NS
    return t1, t2, t2 + SETTLE_NS


def deck(cell, netlist, corner, slew, loads, model=None):
    c = spice.corner(corner)
    vdd = c["vdd"]
    th = kit_axes(corner)["thresholds"]
    lo, hi = th["slew_lower_threshold_pct_rise"] / 100, th["slew_upper_threshold_pct_rise"] / 100
    ramp = slew / (hi - lo)
    t1, t2, tend = timeline(ramp)
    ff = sequential(model or cell)
    clk, d = ff["clocked_on"], ff["data"]
    rst, forced = asynchronous(ff)
    steer = steering(model or cell, d)
    port_line = " ".join(spice.subckt_ports(netlist.read_text(), cell))
    tdn = t1 + SETTLE_NS  # D falls here (CLK low)
    clk_src = (f"PWL(0 0 {t1}n 0 {t1 + ramp}n {vdd} {t1 + SETTLE_NS / 2}n {vdd} {t1 + SETTLE_NS / 2 + ramp}n 0 "
               f"{t2}n 0 {t2 + ramp}n {vdd} {t2 + SETTLE_NS / 2}n {vdd} {t2 + SETTLE_NS / 2 + ramp}n 0)")
    half = vdd / 2
    meas = []
    for out, (first, second) in output_edges(forced).items():
        node = "Q" if out == "Q" else "Q_N"
        for tag, k, edge in (("a", 1, first), ("b", 2, second)):
            l_, h_ = (lo, hi) if edge == "rise" else (hi, lo)
            meas += [f"meas tran d{out}_{tag} trig v({clk}) val={half} rise={k} targ v({node}) val={half} {edge}=1",
                     f"meas tran s{out}_{tag} trig v({node}) val={vdd * l_} {edge}=1 targ v({node}) val={vdd * h_} {edge}=1"]
    meas += [f"meas tran e_a integ i(VDD) from={t1 - 0.1}n to={t2 - 0.1}n",
             f"meas tran e_b integ i(VDD) from={t2 - 0.1}n to={tend}n",
             f"meas tran qclk integ i(VCLK) from={t1 - 0.1}n to={t1 + SETTLE_NS / 2 - 0.1}n",
             f"meas tran qd integ i(VD) from={tdn - 0.1}n to={tdn + 1}n",
             f"meas tran qr integ i(VR) from=0 to=1.5n",
             ]
    meas += [f"meas tran q_{p} integ i(V{p}) from={t - 0.05}n to={t + 0.2}n" for p, t in toggles(steer)]
    vals = "dQ_a sQ_a dQ_b sQ_b dQN_a sQN_a dQN_b sQN_b e_a e_b qclk qd qr".split() + [f"q_{p}" for p in steer]
    loop = "\n".join(f"alter cq {load}p\nalter cqn {load}p\ntran 2p {tend}n 0 20p\n" + "\n".join(meas) +
                     f"\necho R {load} " + " ".join(f"$&{v}" for v in vals) for load in loads)
    return (f"* {cell} CLK->Q, clock slew {slew} ns at {corner}\n{spice.header(corner)}.include {netlist}\n"
            f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\nVCLK {clk} 0 {clk_src}\n"
            f"VD {d} 0 PWL(0 {(1 - forced) * vdd} {tdn}n {(1 - forced) * vdd} {tdn + 0.03}n {forced * vdd})\n"
            f"VR {rst} 0 PWL(0 0 0.3n 0 0.33n {vdd})\n{others_inactive(ff, rst, vdd)}"
            + "".join(f"V{p} {p} 0 PWL(0 {v * vdd} {t}n {v * vdd} {t + 0.03}n {(1 - v) * vdd} {t + 0.25}n "
                      f"{(1 - v) * vdd} {t + 0.28}n {v * vdd})\n" for (p, t), v in zip(toggles(steer), steer.values())) +
            f"cq Q 0 1f\ncqn Q_N 0 1f\nXDUT {port_line} {cell}\n.control\n{loop}\nquit\n.endc\n.end\n"), vals


def toggles(steer: dict) -> list:
    """(pin, time ns) of a short excursion of each steered input before the first edge (its pin
    capacitance); CLK is low and the reset released, so the stored value is written only at the edge"""
    return [(p, 0.45 + 0.5 * k) for k, p in enumerate(steer)]


def held(cell, pin, vdd) -> str:
    """DC sources holding the other data inputs where next_state follows `pin`"""
    return "".join(f"VHELD_{p} {p} 0 {v * vdd}\n" for p, v in steering(cell, pin).items() if p != STATE)


def run_slew(cell, netlist, corner, slew, loads, tag, model=None):
    """one ngspice process per load: a flop's operating point must not start from the previous run's state"""
    rows = []
    for load in loads:
        rows += run_point(cell, netlist, corner, slew, load, tag, model)
    return rows


def run_point(cell, netlist, corner, slew, load, tag, model=None):
    loads = [load]
    text, names = deck(cell, netlist, corner, slew, loads, model)
    out = spice.run(text, BUILD / "char" / corner / "runs" / tag / cell, f"clk_{slew}_{load}")
    rows = []
    for line in out.splitlines():
        if line.startswith("R "):
            f = [float(x) for x in line.split()[1:]]
            rows.append(dict(zip(["load"] + names, f)))
    if len(rows) != len(loads):
        raise RuntimeError(f"{cell} at {corner}, clock slew {slew}: {len(rows)} of {len(loads)} loads measured")
    return rows


T_CLEAR = 4.0  # ns: the clear (preset) pin falls here, after an edge at 1 ns has stored a 1 (0)


def clear_deck(cell, netlist, corner, slew, load, model=None, pin=None):
    """RESET_B -> Q fall and -> Q_N rise with a stored 1 (SET_B -> Q rise, -> Q_N fall with a stored 0):
    the pin's slew x load (the clear or preset arcs); pin: (name, forced level), else the first
    asynchronous pin; the pin's charge on its release at 0.3 ns (its capacitance)"""
    vdd = spice.corner(corner)["vdd"]
    th = kit_axes(corner)["thresholds"]
    lo, hi = th["slew_lower_threshold_pct_fall"] / 100, th["slew_upper_threshold_pct_fall"] / 100
    ramp = slew / (hi - lo)
    ff = sequential(model or cell)
    clk, d = ff["clocked_on"], ff["data"]
    rst, forced = pin or asynchronous(ff)
    port_line = " ".join(spice.subckt_ports(netlist.read_text(), cell))
    half = vdd / 2
    meas = ["meas tran qr integ i(VR) from=0 to=1.5n"]
    for out, node in (("Q", "Q"), ("QN", "Q_N")):
        edge = output_edges(forced)[out][1]  # the edge the second capture would make
        l_, h_ = (lo, hi) if edge == "rise" else (hi, lo)
        meas += [f"meas tran d{out} trig v({rst}) val={half} fall=1 targ v({node}) val={half} {edge}=1",
                 f"meas tran s{out} trig v({node}) val={vdd * l_} {edge}=1 targ v({node}) val={vdd * h_} {edge}=1"]
    return (f"* {cell} {rst} -> Q, reset slew {slew} ns, load {load} pF at {corner}\n{spice.header(corner)}"
            f".include {netlist}\nVDD VDD 0 {{vdd}}\nVSS VSS 0 0\n"
            f"VCLK {clk} 0 PWL(0 0 1n 0 1.03n {vdd} 2n {vdd} 2.03n 0)\nVD {d} 0 {(1 - forced) * vdd}\n{held(model or cell, d, vdd)}"
            f"VR {rst} 0 PWL(0 0 0.3n 0 0.33n {vdd} {T_CLEAR}n {vdd} {T_CLEAR + ramp}n 0)\n{others_inactive(ff, rst, vdd)}"
            f"cq Q 0 {load}p\ncqn Q_N 0 {load}p\nXDUT {port_line} {cell}\n.control\n"
            f"tran 2p {T_CLEAR + ramp + SETTLE_NS}n 0 20p\n" + "\n".join(meas) +
            "\necho R $&dQ $&sQ $&dQN $&sQN $&qr\nquit\n.endc\n.end\n")


def run_clear_point(cell, netlist, corner, slew, load, tag, model=None, pin=None):
    """[dQ, sQ, dQN, sQN] in ns and the pin's release charge in C"""
    name = (pin or asynchronous(sequential(model or cell)))[0]
    out = spice.run(clear_deck(cell, netlist, corner, slew, load, model, pin),
                    BUILD / "char" / corner / "runs" / tag / cell, f"clear_{name}_{slew}_{load}")
    rows = [[float(x) for x in line.split()[1:]] for line in out.splitlines() if line.startswith("R ")]
    if len(rows) != 1 or len(rows[0]) != 5:
        raise RuntimeError(f"{cell} at {corner}: {name} arc not measured at slew {slew}, load {load}")
    return [x * 1e9 for x in rows[0][:4]] + [rows[0][4]]


def clear_arcs(cell, netlist, corner, slews, loads, tag, model=None, pin=None):
    """the two clear arcs (Liberty timing_type clear): RESET_B falling -> Q falling, -> Q_N rising, or
    the two preset arcs: SET_B falling -> Q rising, -> Q_N falling; pin: (name, forced level), else the
    first asynchronous pin. Returns (arcs, the pin's release charge in C)"""
    ff = sequential(model or cell)
    rst, forced = pin or asynchronous(ff)
    q_edge, qn_edge = output_edges(forced)["Q"][1], output_edges(forced)["QN"][1]
    kind = "clear" if forced == 0 else "preset"
    with ThreadPoolExecutor(len(slews)) as pool:
        tables = list(pool.map(lambda s: [run_clear_point(cell, netlist, corner, s, ld, tag, model, (rst, forced))
                                          for ld in loads], slews))
    grid = lambda k: [[row[k] for row in rows] for rows in tables]  # noqa: E731
    sense = {"fall": "positive_unate", "rise": "negative_unate"}  # the pin falls
    return [{"from": rst, "to": "Q", "sense": sense[q_edge], "type": kind,
             f"{q_edge}_delay": grid(0), f"{q_edge}_slew": grid(1)},
            {"from": rst, "to": "Q_N", "sense": sense[qn_edge], "type": kind,
             f"{qn_edge}_delay": grid(2), f"{qn_edge}_slew": grid(3)}], tables[0][0][4]


def leakage_in_reset(cell, netlist, corner, tag, model=None):
    """[(when, pW)] at DC with the clear asserted (a defined state for the operating point), CLK and D at
    each level"""
    ff = sequential(model or cell)
    clk, d, rst = ff["clocked_on"], ff["data"], asynchronous(ff)[0]
    others = [p for p, _ in asynchronous_pins(ff) if p != rst]
    port_line = " ".join(spice.subckt_ports(netlist.read_text(), cell))
    vdd = spice.corner(corner)["vdd"]
    out = []
    for vc in (0, 1):
        for vd in (0, 1):
            deck = (f"* {cell} leakage in reset at {corner}\n{spice.header(corner)}.include {netlist}\n"
                    f"VDD VDD 0 {{vdd}}\nVSS VSS 0 0\nVCLK {clk} 0 {vc * vdd}\nVD {d} 0 {vd * vdd}\nVR {rst} 0 0\n{held(model or cell, d, vdd)}{others_inactive(ff, rst, vdd)}"
                    f"XDUT {port_line} {cell}\n.control\nop\nprint -i(VDD)\nquit\n.endc\n.end\n")
            m = spice.measures(spice.run(deck, BUILD / "char" / corner / "runs" / tag / cell, f"leak{vc}{vd}"))
            when = f"{'' if vc else '!'}{clk}&{'' if vd else '!'}{d}&!{rst}" + "".join(f"&{p}" for p in others)
            out.append((when, m["-i(vdd)"] * vdd * 1e12))
    return out


def characterize_flop(cell, corner, netlist, tag="grpadff", slews=None, loads=None, constraints=True, model=None):
    """model: the grpadff flop whose pins and function apply (a kit twin is simulated under its own name)"""
    ax = kit_axes(corner)
    slews, loads = slews or ax["slews"], loads or ax["loads"]
    vdd = spice.corner(corner)["vdd"]
    with ThreadPoolExecutor(len(slews)) as pool:
        tables = list(pool.map(lambda s: run_slew(cell, netlist, corner, s, loads, tag, model), slews))
    ff = sequential(model or cell)
    arcs = []
    for out, node in (("Q", "Q"), ("QN", "Q_N")):
        arc = {"from": ff["clocked_on"], "to": node, "sense": "non_unate", "type": "rising_edge"}
        first, second = output_edges(asynchronous(ff)[1])[out]
        for edge, tg in ((first, "a"), (second, "b")):
            arc[f"{edge}_delay"] = [[r[f"d{out}_{tg}"] * 1e9 for r in rows] for rows in tables]
            arc[f"{edge}_slew"] = [[r[f"s{out}_{tg}"] * 1e9 for r in rows] for rows in tables]
        energy = [[(-(r["e_a"] + r["e_b"]) * vdd * 1e12 - 2 * r["load"] * vdd * vdd) / 2 if out == "Q" else 0.0
                   for r in rows] for rows in tables]
        arc["rise_energy"] = arc["fall_energy"] = energy
        arcs.append(arc)
    r0 = tables[0][0]
    caps = {ff["clocked_on"]: abs(r0["qclk"]), ff["data"]: abs(r0["qd"]), asynchronous(ff)[0]: abs(r0["qr"]),
            **{p: abs(r0[f"q_{p}"]) for p in steering(model or cell, ff["data"]) if p != STATE}}
    for k, entry in enumerate(asynchronous_pins(ff)):  # the first pin's charge from the clk->Q deck (as before)
        more, charge = clear_arcs(cell, netlist, corner, slews, loads, tag, model, entry)
        arcs += more
        caps.setdefault(entry[0], abs(charge))
    ins, _ = pins(model or cell)
    result = {"cell": cell, "corner": corner, "slews": slews, "loads": loads, "arcs": arcs,
              "pins": {p: {"rise_capacitance": caps[p] / vdd * 1e12, "fall_capacitance": caps[p] / vdd * 1e12} for p in ins},
              "leakage": leakage_in_reset(cell, netlist, corner, tag, model),
              "clock": ff["clocked_on"]}
    if constraints:
        from grpadff import seqchar
        data = data_pins(model or cell)
        with ThreadPoolExecutor(len(data)) as pool:
            per_pin = dict(zip(data, pool.map(lambda p: seqchar.measure(cell, netlist, corner, p, model), data)))
        main = per_pin[ff["data"]]
        nominal = {"rise": main["clk_q_rise"], "fall": main["clk_q_fall"]}
        result["constraints"] = {p: {"setup_rising": [m["setup_rise"], m["setup_fall"]],
                                     "hold_rising": [m["hold_rise"], m["hold_fall"]]} for p, m in per_pin.items()}
        result["min_pulse_width"] = {}
        for k, entry in enumerate(asynchronous_pins(ff)):  # the CLK widths once, with the first pin
            a = seqchar.async_measure(cell, netlist, corner, nominal, model, entry, clock_widths=k == 0)
            rst = entry[0]
            result["constraints"][rst] = {"recovery_rising": [a["recovery"], None], "removal_rising": [a["removal"], None]}
            if k == 0:
                result["min_pulse_width"][ff["clocked_on"]] = {"high": a["min_pulse_width_high"],
                                                               "low": a["min_pulse_width_low"]}
            result["min_pulse_width"][rst] = {"low": a["reset_min_pulse_width_low"]}
        result["constraint_point"] = {"clock_slew": seqchar.SLEW_NS, "load": seqchar.LOAD_PF}
    return result
