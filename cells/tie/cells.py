"""grpadff_tiehi / tielo: a diode-connected device sets the gate of the output device."""

TIEHI = {  # N0: n1 diode to VSS; P0 drives HI from VDD with its gate on n1
    "name": "grpadff_tiehi",
    "diffs": [("VSS", "VDD"), ("n1", "L_HI")],
    "gates": [{"net": "n1", "wn": 0.30, "wp": 1.12, "pad": "right", "level": -1}],
    "links": [{"net": "n1", "level": -1, "columns": ["g0", "d1"]}],
    "pins": [{"net": "L_HI", "column": "d1", "track": 1, "level": 1}],
}

TIELO = {  # P0: n1 diode to VDD; N0 drives LO to VSS with its gate on n1
    "name": "grpadff_tielo",
    "diffs": [("VSS", "VDD"), ("L_LO", "n1")],
    "gates": [{"net": "n1", "wn": 0.88, "wp": 0.30, "pad": "right", "level": 1}],
    "links": [{"net": "n1", "level": 1, "columns": ["g0", "d1"]}],
    "pins": [{"net": "L_LO", "column": "d1", "track": 1, "level": -1}],
}

CELLS = [TIEHI, TIELO]
