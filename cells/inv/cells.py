"""grpadff_inv_<n>: one gate; the height of the 7.56 um site lets drive 2 keep a single finger.
Drive 4 repeats it: two fingers on the shared Y column, their gates joined by a GatPoly bar below the A contact."""


def inv(drive: int, wn: float, wp: float, fingers: int = 1) -> dict:
    spec = {
        "name": f"grpadff_inv_{drive}",
        "diffs": [("VSS", "VDD"), ("Y", "Y"), ("VSS", "VDD")][: fingers + 1],
        "gates": [{"net": "A", "wn": wn, "wp": wp, "pad": "left", "level": 0}],
        "pins": [
            {"net": "A", "column": "g0", "track": 0, "level": 0},
            {"net": "Y", "column": "d1", "track": 2, "level": 1},
        ],
    }
    spec["gates"] += [{"net": "A", "wn": wn, "wp": wp, "contact": False} for _ in range(fingers - 1)]
    if fingers > 1:
        spec["poly_links"] = [{"gates": list(range(fingers)), "level": -2}]
    return spec


CELLS = [inv(1, 0.74, 1.12), inv(2, 1.48, 2.24), inv(4, 1.48, 2.24, 2)]
