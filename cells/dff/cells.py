"""grpadff_dfrbp_1: master-slave D flip-flop with asynchronous active-low reset (schematic: dff.cdl).

Five diffusion chains separated by breaks (column nets as NMOS, PMOS):
  clock   cb | CLK | rails | cb | c
  master  VSS,m1 | RESET_B | y,VDD | D | x,a | cb/c | m1 | c/cb | x2,a2 | m2 | z,VDD | RESET_B | VSS,m1
  slave   m2 | m1 | rails | m2 | x3,a3 | c/cb | s1 | cb/c | x4,a4 | Q | y4,VDD | RESET_B | VSS,s1
  output  Q | s1 | rails | Q | Q_N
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


def dfrbp(tracks: dict) -> dict:
    t = tracks
    diffs = [("cb", "cb", S), ("VSS", "VDD"), ("c", "c", S),
             ("VSS", "m1"), ("y", "VDD"), ("x", "a", B), ("m1", "m1", S), ("x2", "a2", B), ("z", "VDD"), ("VSS", "m1"),
             ("m2", "m2", S), ("VSS", "VDD"), ("x3", "a3", B), ("s1", "s1", S), ("x4", "a4", B), ("y4", "VDD"), ("VSS", "s1"),
             ("Q", "Q", S), ("VSS", "VDD"), ("Q_N", "Q_N", S)]
    gates = [g("CLK", 0, WN_OUT, WP_OUT), g("cb", -3, WN_OUT, WP_OUT), BREAK,
             g("RESET_B", -2), g("D", 0, pad="left"), split("cb", "c", -3, 3), split("c", "cb", -1, 1, pad="left"),
             g("m2", 2), g("RESET_B", -2), BREAK,
             g("m1", 0), g("m2", 2, WN_OUT, WP_OUT, pad="left"), split("c", "cb", -1, 1, wn=WN_OUT, wp=WP_OUT),
             split("cb", "c", -3, 3, pad="left"),
             g("Q", 2), g("RESET_B", -2), BREAK,
             g("s1", 0, WN_OUT, WP_OUT), g("Q", 2, WN_OUT, WP_OUT)]
    jump = {"cb": "d0", "c": "d2", "m1": "d6", "m2": "d10", "s1": "d13", "Q": "d17", "Q_N": "d19"}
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
        {"net": "s1", "level": 0, "columns": [f"t{t['s1']}", "g17"]},
        {"net": "Q", "level": 2, "columns": ["g14", f"t{t['Q']}", "g18"]},
    ]
    pins = [
        {"net": "CLK", "column": "g0", "track": t["CLK"], "level": 0},
        {"net": "D", "column": "g4", "track": t["D"], "level": 0},
        {"net": "RESET_B", "column": "g3", "track": t["RESET_B"], "level": -2},
        {"net": "Q", "column": None, "track": t["Q"], "level": 0},
        {"net": "Q_N", "column": None, "track": t["Q_N"], "level": 0},
    ]
    return {"name": "grpadff_dfrbp_1", "compact": True, "diffs": diffs, "gates": gates,
            "links": links, "jumpers": jumpers, "pins": pins}


TRACKS = {"cb": 0, "CLK": 1, "c": 2, "RESET_B": 4, "D": 5, "m1": 6, "m2": 10, "s1": 13, "Q": 17, "Q_N": 19}
CELLS = [dfrbp(TRACKS)]
