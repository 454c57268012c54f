"""Test tops made of cell instances: each cell between two taps, and the abutment array."""
import klayout.db as kdb

from grpadff.draw import new_layout
from grpadff.library import generators
from grpadff.template import site, value

GAP_ROWS = 3  # empty rows between the single-cell lines of the flanked top


def _cells(ly, names):
    gens = generators()
    return {n: gens[n](ly).cell for n in names}


def width_of(cell) -> float:
    return cell.dbbox().width() if False else cell.bbox_per_layer(cell.layout().layer(189, 4)).width() * cell.layout().dbu


def place_row(top, cells_in_row, y, flipped, x=0.0):
    """place cells left to right from x; a flipped row is mirrored about its middle so VDD/VSS meet the neighbours"""
    h = site()["height"]
    placed = []
    for cell in cells_in_row:
        trans = kdb.DTrans(kdb.DTrans.M0, kdb.DVector(x, y + h)) if flipped else kdb.DTrans(kdb.DVector(x, y))
        top.insert(kdb.DCellInstArray(cell.cell_index(), trans))
        w = width_of(cell)
        placed.append((cell.name, x, x + w, y))
        x += w
    return placed


def flanked(names, top_name="grpadff_flanked"):
    """every tapless cell alone between two taps, one line each; returns (layout, top, placements)"""
    ly = new_layout()
    cells = _cells(ly, set(names) | {"grpadff_tap"})
    top = ly.create_cell(top_name)
    placed = []
    pitch = (1 + GAP_ROWS) * site()["height"]
    for i, name in enumerate(n for n in names if n != "grpadff_tap"):
        row = [cells["grpadff_tap"], cells[name], cells["grpadff_tap"]]
        placed += [p for p in place_row(top, row, i * pitch, False) if p[0] == name]
    return ly, top, placed


def pair_sequence(names):
    """a walk in which every ordered pair (a, b), a == b included, stands side by side once"""
    n = len(names)
    edges = {a: list(range(n)) for a in range(n)}
    stack, walk = [0], []
    while stack:  # Hierholzer on the complete digraph with loops
        v = stack[-1]
        if edges[v]:
            stack.append(edges[v].pop())
        else:
            walk.append(stack.pop())
    return [names[i] for i in reversed(walk)]


def abutment(names, rows=4, top_name="grpadff_abut"):
    """the pair walk cut into rows (alternately flipped), a tap at each row end and every taps.pitch"""
    ly = new_layout()
    cells = _cells(ly, set(names) | {"grpadff_tap"})
    top = ly.create_cell(top_name)
    seq = pair_sequence([n for n in names if n != "grpadff_tap"])
    per_row = -(-len(seq) // rows)
    placed = []
    for r in range(rows):
        chunk = seq[r * per_row:(r + 1) * per_row]
        row, run = [cells["grpadff_tap"]], 0.0
        for name in chunk:
            w = width_of(cells[name])
            if run + w > value("taps.pitch") / 2:
                row.append(cells["grpadff_tap"])
                run = 0.0
            row.append(cells[name])
            run += w
        row.append(cells["grpadff_tap"])
        placed += place_row(top, row, r * site()["height"], r % 2 == 1)
    return ly, top, placed + stacked(top, cells, names, rows, top.dbbox().right + value("taps.pitch"))


def stacked(top, cells, names, rows, x0):
    """every cell over itself in `rows` alternately flipped rows (tap | cell | tap), side by side from x0:
    the pair walk does not always put a cell over its own mirror image"""
    placed, x = [], x0
    for name in (n for n in names if n != "grpadff_tap"):
        row = [cells["grpadff_tap"], cells[name], cells["grpadff_tap"]]
        for r in range(rows):
            placed += [p for p in place_row(top, row, r * site()["height"], r % 2 == 1, x) if p[0] == name]
        x += sum(width_of(c) for c in row)
    return placed
