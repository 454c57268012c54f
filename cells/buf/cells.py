"""grpadff_buf_<n>: input inverter (A -> n1) then output inverter (n1 -> X) sharing the middle rail column.
The output fingers alternate X and rail columns; their gates share a GatPoly bar, the X columns a Metal1 bar."""


def buf(drive: int, first: tuple, second: tuple, fingers: int) -> dict:
    wn1, wp1 = first
    wn2, wp2 = second
    diffs = [("n1", "n1"), ("VSS", "VDD")] + [[("X", "X"), ("VSS", "VDD")][f % 2] for f in range(fingers)]
    gates = [{"net": "A", "wn": wn1, "wp": wp1, "pad": "right", "level": 0}]
    gates += [{"net": "n1", "wn": wn2, "wp": wp2, "pad": "left", "level": -1}]
    gates += [{"net": "n1", "wn": wn2, "wp": wp2, "contact": False} for _ in range(fingers - 1)]
    spec = {
        "name": f"grpadff_buf_{drive}",
        "diffs": diffs,
        "gates": gates,
        "links": [{"net": "n1", "level": -1, "columns": ["d0", "g1"]}]
        + [{"net": "X", "level": 1, "columns": [f"d{d}" for d in range(2, fingers + 2, 2)]}] * (fingers > 2),
        "pins": [
            {"net": "A", "column": "g0", "track": 2, "level": 0},
            {"net": "X", "column": "d2", "track": 3, "level": 1},
        ],
    }
    if fingers > 1:
        spec["poly_links"] = [{"gates": list(range(1, fingers + 1)), "level": -2}]
    return spec


CELLS = [buf(2, (0.64, 1.00), (1.48, 2.24), 1), buf(4, (0.74, 1.68), (1.48, 2.24), 2),
         buf(8, (1.48, 2.24), (1.48, 2.24), 4)]
