"""grpadff_buf_<n>: input inverter (A -> n1) then output inverter (n1 -> X) sharing a rail column.
Each stage may have several fingers, alternating signal and rail columns: one input finger starts the row
on n1 (its pad faces the rail column to its right), two start it on a rail (pad facing that rail). The
fingers of a stage share a GatPoly bar below the contacts, the X columns a Metal1 bar."""

RAIL = ("VSS", "VDD")


def alternate(net: str, columns: int, first_is_net: bool) -> list:
    return [[(net, net), RAIL][(c + (not first_is_net)) % 2] for c in range(columns)]


def stage_gates(net, w, count, contact_level, pad):
    wn, wp = w
    return ([{"net": net, "wn": wn, "wp": wp, "pad": pad, "level": contact_level}]
            + [{"net": net, "wn": wn, "wp": wp, "contact": False} for _ in range(count - 1)])


def buf(drive: int, first: tuple, second: tuple, fingers: int, first_fingers: int = 1,
        a_track: int = 2, x_track: int = 3) -> dict:
    odd = first_fingers % 2 == 1
    diffs = alternate("n1", first_fingers + 1, odd) + alternate("X", fingers, True)
    n1_cols = [f"d{c}" for c, d in enumerate(diffs[: first_fingers + 1]) if d[0] == "n1"]
    x_cols = [f"d{c}" for c, d in enumerate(diffs) if d[0] == "X"]
    spec = {
        "name": f"grpadff_buf_{drive}",
        "diffs": diffs,
        "gates": stage_gates("A", first, first_fingers, 0, "right" if odd else "left")
        + stage_gates("n1", second, fingers, -1, "left"),
        "links": [{"net": "n1", "level": -1, "columns": n1_cols + [f"g{first_fingers}"]}]
        + [{"net": "X", "level": 1, "columns": x_cols}] * (len(x_cols) > 1),
        "pins": [
            {"net": "A", "column": "g0", "track": a_track, "level": 0},
            {"net": "X", "column": x_cols[0], "track": x_track, "level": 1},
        ],
    }
    spec["poly_links"] = [{"gates": list(range(first_fingers)), "level": -2}] * (first_fingers > 1)
    spec["poly_links"] += [{"gates": list(range(first_fingers, first_fingers + fingers)), "level": -2}] * (fingers > 1)
    return spec


CELLS = [buf(2, (0.64, 1.00), (1.48, 2.24), 1), buf(4, (0.74, 1.68), (1.48, 2.24), 2),
         buf(8, (1.11, 1.68), (1.48, 2.24), 4, first_fingers=2, a_track=0, x_track=4)]
