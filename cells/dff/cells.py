"""The one-row flop core (the dfrbp_1 schematic of dff.cdl) and its scan multiplexer on the row-cell
generator (grpadff.cmos); every flop of the library is drawn in four tiers (compact*.py, grpadff.tiers).

Six diffusion chains separated by breaks (column nets as NMOS, PMOS):
  clock   cb | CLK | rails | cb | c
  master  VSS,m1 | RESET_B | y,VDD | D | x,a | cb/c | m1 | c/cb | x2,a2 | m2 | z,VDD | RESET_B | VSS,m1
  slave   m2 | m1 | rails | m2 | x3,a3 | c/cb | s1 | cb/c | x4,a4 | sq | y4,VDD | RESET_B | VSS,s1
  output  sq | s1 | rails | s1 | Q        (sq: the slave's own inverter, so no output load sits in the loop)
          rails | sq | Q_N
The series nodes x, a (x2 a2, x3 a3, x4 a4) are bare columns: their gates sit Gat.b apart, the gate
left of one has its poly contact on the left.
Routing: every node that joins its NMOS and PMOS sides does it on a Metal2 jumper (split columns), so
the middle band is free for horizontal Metal1 bars on levels -3..3 (the clock phases never on
neighbouring levels: cb -3 and 1, c -1 and 3, RESET_B -2, data 0 and 2); level -4 holds the NMOS stubs to
the jumpers, level 4 the PMOS stubs and PMOS-side links. Vertical paths: gate poly and the jumpers.
"""


WN, WP = 0.64, 0.90          # master stages, slave feedback
WN_OUT, WP_OUT = 0.74, 1.12  # clock inverters, slave forward stage (clock to Q path), Q and Q_N drivers
LO, HI = -4, 4               # stub levels


def g(net, level, wn=WN, wp=WP, pad="right"):
    return {"net": net, "wn": wn, "wp": wp, "pad": pad, "level": level}


def split(nnet, pnet, nlevel, plevel, pad="right", wn=WN, wp=WP):
    return {"net": (nnet, pnet), "wn": wn, "wp": wp, "pad": pad, "level": (nlevel, plevel)}


BREAK = {"break": True}
S, B = "split", "bare"


def outputs():
    """(diffs, gates) of the slave inverter sq and the output drivers Q = !s1, Q_N = !sq"""
    wide = dict(wn=WN_OUT, wp=WP_OUT)
    return ([("sq", "sq", S), ("VSS", "VDD"), ("Q", "Q", S), ("VSS", "VDD"), ("Q_N", "Q_N", S)],
            [g("s1", 0, pad="left"), g("s1", 0, **wide), BREAK, g("sq", 2, **wide)])


def dfrbp(tracks: dict, name="grpadff_dfrbp_1", data=("D", 0)) -> dict:
    """data: (net, level) on the master's data gate; a pin when the net is D"""
    t = tracks
    out_diffs, out_gates = outputs()
    diffs = [("cb", "cb", S), ("VSS", "VDD"), ("c", "c", S),
             ("VSS", "m1"), ("y", "VDD"), ("x", "a", B), ("m1", "m1", S), ("x2", "a2", B), ("z", "VDD"), ("VSS", "m1"),
             ("m2", "m2", S), ("VSS", "VDD"), ("x3", "a3", B), ("s1", "s1", S), ("x4", "a4", B), ("y4", "VDD"), ("VSS", "s1"),
             *out_diffs]
    gates = [g("CLK", 0, WN_OUT, WP_OUT), g("cb", -3, WN_OUT, WP_OUT), BREAK,
             g("RESET_B", -2), g(data[0], data[1], pad="left"), split("cb", "c", -3, 3), split("c", "cb", -1, 1, pad="left"),
             g("m2", 2), g("RESET_B", -2), BREAK,
             g("m1", 0), g("m2", 2, WN_OUT, WP_OUT, pad="left"), split("c", "cb", -1, 1, wn=WN_OUT, wp=WP_OUT),
             split("cb", "c", -3, 3, pad="left"),
             g("sq", 2), g("RESET_B", -2), BREAK, *out_gates]
    jump = {"cb": "d0", "c": "d2", "m1": "d6", "m2": "d10", "s1": "d13", "sq": "d17", "Q": "d19", "Q_N": "d21"}
    links, jumpers = [], []
    for net, col in jump.items():
        tr = f"t{t[net]}"
        links.append({"net": net, "level": LO, "columns": [col, tr]})
        if net == "m1":
            links.append({"net": net, "level": HI, "columns": ["d3", col, "d9", tr]})
        elif net == "s1":
            links.append({"net": net, "level": HI, "columns": [col, "d16", tr]})
        else:
            links.append({"net": net, "level": HI, "columns": [col, tr]})
        jumpers.append({"net": net, "track": t[net], "levels": (LO, HI)})
    links += [
        {"net": "cb", "level": -3, "columns": [f"t{t['cb']}", "g1", "g5n", "g13n"]},
        {"net": "cb", "level": 1, "columns": [f"t{t['cb']}", "g6p", "g12p"]},
        {"net": "c", "level": -1, "columns": [f"t{t['c']}", "g6n", "g12n"]},
        {"net": "c", "level": 3, "columns": [f"t{t['c']}", "g5p", "g13p"]},
        {"net": "RESET_B", "level": -2, "columns": ["g3", "g8", "g15"]},
        {"net": "m1", "level": 0, "columns": [f"t{t['m1']}", "g10"]},
        {"net": "m2", "level": 2, "columns": ["g7", f"t{t['m2']}", "g11"]},
        {"net": "s1", "level": 0, "columns": [f"t{t['s1']}", "g17", "g18"]},
        {"net": "sq", "level": 2, "columns": ["g14", f"t{t['sq']}", "g20"]},
    ]
    pins = [
        {"net": "CLK", "column": "g0", "track": t["CLK"], "level": 0},
        {"net": "RESET_B", "column": "g3", "track": t["RESET_B"], "level": -2},
        {"net": "Q", "column": None, "track": t["Q"], "level": 0},
        {"net": "Q_N", "column": None, "track": t["Q_N"], "level": 0},
    ]
    if data[0] == "D":
        pins.append({"net": "D", "column": "g4", "track": t["D"], "level": data[1]})
    return {"name": name, "compact": True, "diffs": diffs, "gates": gates,
            "links": links, "jumpers": jumpers, "pins": pins}


def reindexed(item, n, at=0):
    """a link, pin or jumper with its columns dK / gK[np], K >= at, moved n places right"""
    def move(col):
        if col is None or col[0] not in "dg" or int(col[1:].rstrip("np")) < at:
            return col
        k = int(col[1:].rstrip("np"))
        return f"{col[0]}{k + n}{col[1:].lstrip('0123456789')}"
    out = dict(item)
    if "columns" in out:
        out["columns"] = [move(c) for c in out["columns"]]
    if "column" in out:
        out["column"] = move(out["column"])
    return out


def with_mux(core: dict, name: str, sel: str, in0: str, in1: str, t: dict) -> dict:
    """a 2:1 input multiplexer chain before a flop core whose data gate is net dm:
        sb | sel | rails | in0 | n0,p0 | sb/sel | ym | sel/sb | n1,p1 | in1 | rails | ym | dm
    two clocked-inverter stages (in0 when sel = 0, in1 when sel = 1) share ym, an inverter gives dm"""
    diffs = [("sb", "sb", S), ("VSS", "VDD"), ("n0", "p0", B), ("ym", "ym", S), ("n1", "p1", B), ("VSS", "VDD"),
             ("dm", "dm", S)]
    gates = [g(sel, -1), g(in0, 0), split("sb", sel, -3, 3), split(sel, "sb", -1, 1, pad="left"), g(in1, 2),
             g("ym", 0, pad="left"), BREAK]
    n = len(gates)
    links = [{"net": "sb", "level": LO, "columns": ["d0", f"t{t['sb']}"]},
             {"net": "sb", "level": HI, "columns": ["d0", f"t{t['sb']}"]},
             {"net": "sb", "level": -3, "columns": [f"t{t['sb']}", "g2n"]},
             {"net": "sb", "level": 1, "columns": [f"t{t['sb']}", "g3p"]},
             {"net": sel, "level": -1, "columns": ["g0", f"t{t[sel]}", "g3n"]},
             {"net": sel, "level": 3, "columns": [f"t{t[sel]}", "g2p"]},
             {"net": "ym", "level": LO, "columns": ["d3", f"t{t['ym']}"]},
             {"net": "ym", "level": HI, "columns": ["d3", f"t{t['ym']}"]},
             {"net": "ym", "level": 0, "columns": [f"t{t['ym']}", "g5"]},
             {"net": "dm", "level": LO, "columns": ["d6", f"t{t['dm']}"]},
             {"net": "dm", "level": HI, "columns": ["d6", f"t{t['dm']}"]},
             {"net": "dm", "level": 2, "columns": [f"t{t['dm']}", f"g{n + 4}"]}]
    jumpers = [{"net": "sb", "track": t["sb"], "levels": (LO, HI)}, {"net": sel, "track": t[sel], "levels": (-1, 3)},
               {"net": "ym", "track": t["ym"], "levels": (LO, HI)}, {"net": "dm", "track": t["dm"], "levels": (LO, HI)}]
    pins = [{"net": sel, "column": None, "track": t[sel], "level": -1},
            {"net": in0, "column": "g1", "track": t[in0], "level": 0},
            {"net": in1, "column": "g4", "track": t[in1], "level": 2}]
    return {"name": name, "compact": True, "diffs": diffs + core["diffs"], "gates": gates + core["gates"],
            "links": links + [reindexed(i, n) for i in core["links"]],
            "jumpers": jumpers + core["jumpers"], "pins": pins + [reindexed(i, n) for i in core["pins"]]}


TRACKS = {"cb": 0, "CLK": 1, "c": 2, "RESET_B": 4, "D": 5, "m1": 6, "m2": 10, "s1": 13, "sq": 17, "Q": 19, "Q_N": 22}
MUX_TRACKS = {"sb": 0, "SCE": 1, "D": 2, "ym": 4, "SCD": 5, "dm": 6}


# every flop is drawn in four tiers (compact*.py); no cell uses this one-row generator at present
CELLS = []
