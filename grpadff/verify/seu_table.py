"""Checks of the committed upset report (reports/seu.md) against measurements made apart from make seu:
every storage node listed, the spacing rows against the layout measured twice, a critical charge against
the independent bench (grpadff/verify/qcrit.py). Each check returns its findings, one per failing item,
naming it."""
import re

from grpadff.template import value

SPACING_TOLERANCE = 0.0015   # um: the report's 3 decimals (0.0005) and one database unit of the second method


def section(text: str, heading: str) -> str:
    if f"## {heading}" not in text:
        raise SystemExit(f"reports/seu.md: no section '## {heading}'")
    return text.split(f"## {heading}", 1)[1].split("\n## ", 1)[0]


def _cols(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def committed_rows(text: str) -> dict:
    """(cell, latch level, node, node level) -> {corner: (min fC, strike ns, settled fC)} of the grpadff rows of
    the table 'Every storage node'"""
    corners = list(value("seu.corners"))
    out = {}
    for line in section(text, "Every storage node").splitlines():
        cols = _cols(line)
        if len(cols) != 5 + 3 * len(corners) or not cols[0].startswith("grpadff_") or "(" in cols[0]:
            continue    # the extracted grpadff rows only (kit cells and undrawn schematics are marked)
        latch = int(re.search(r"CLK=(\d)", cols[1]).group(1))
        if any(c.startswith(">") or c == "-" for c in cols[5:]):
            continue    # held up to the bound somewhere: no charge to re-find
        out[(cols[0], latch, cols[2], int(cols[4]))] = {
            k: (float(cols[5 + 3 * i]), float(cols[6 + 3 * i]) / 1e3, float(cols[7 + 3 * i])) for i, k in enumerate(corners)}
    return out


def missing_nodes(rows: dict, expected: list) -> list:
    """findings: each expected (cell, latch level, node, node level) the table lacks"""
    return [f"{c}: node {n} at {lv} (latch holding at CLK={lt}) is not in the table" for c, lt, n, lv in expected
            if (c, lt, n, lv) not in rows]


KINDS = ("nn", "pp", "np", "pn", "any")   # the columns of the spacing table after the two nodes


def committed_spacing(text: str, cells) -> dict:
    """(cell, node a, node b) -> [n-n, p-p, n-p, p-n, any] um (None for '-') of the spacing table"""
    out = {}
    for line in section(text, "Drain spacing of the storage nodes").splitlines():
        cols = _cols(line)
        if len(cols) == 4 + len(KINDS) and cols[0] in cells:
            out[(cols[0], cols[2], cols[3])] = [None if c == "-" else float(c) for c in cols[4:]]
    return out


def spacing_findings(committed: dict, ours: list, second: list, tol: float = SPACING_TOLERANCE) -> list:
    """findings: a committed figure off either measurement (our distance, KLayout's separation check) by more
    than tol, a measured pair the table lacks, a table row of no measured pair"""
    left, out = dict(committed), []
    for a, b in zip(ours, second):
        key = (a["cell"], a["a"], a["b"])
        if key not in left:
            out.append(f"{a['cell']}: pair {a['a']}/{a['b']} is not in the spacing table")
            continue
        for kind, c in zip(KINDS, left.pop(key)):
            for how, m in (("measured", a[kind]), ("separation check", b[kind])):
                if (c is None) != (m is None) or (c is not None and abs(c - m) > tol):
                    out.append(f"{a['cell']}: {a['a']}/{a['b']} {kind} committed {c}, {how} {m}")
    out += [f"{c}: spacing row {x}/{y} is no measured pair" for c, x, y in left]
    return out


def agrees(measured: float, committed: float, share: float = None) -> bool:
    """the independent bench's charge within seu.agreement of the committed one"""
    share = value("seu.agreement") if share is None else share
    return abs(measured - committed) <= share * committed
