"""grpadff_inv_<n>: one gate; the height of the 7.56 um site lets drive 2 keep a single finger."""


def inv(drive: int, wn: float, wp: float) -> dict:
    return {
        "name": f"grpadff_inv_{drive}",
        "diffs": [("VSS", "VDD"), ("Y", "Y")],
        "gates": [{"net": "A", "wn": wn, "wp": wp, "pad": "left", "level": 0}],
        "pins": [
            {"net": "A", "column": "g0", "track": 0, "level": 0},
            {"net": "Y", "column": "d1", "track": 2, "level": 1},
        ],
    }


CELLS = [inv(1, 0.74, 1.12), inv(2, 1.48, 2.24)]
