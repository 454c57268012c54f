"""The registry of measurements: which procedure a cell gets, in what order, and the one JSON per cell
and corner they fill together (build/char/<corner>/<cell>.json). `loads` runs first (every table
reads its load axis); the others run side by side, each in its own module."""
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from typing import Callable

from grpadff.char import async_arc, constraint, delay, leakage, loads, power, pulse_width
from grpadff.char.axes import kit_axes
from grpadff.char.bench import Dut
from grpadff.logic import function, pins, sequential
from grpadff.template import BUILD


def timed(cell):
    return bool(function(cell)) and bool(pins(cell)[0])


def combinational(cell):
    return timed(cell) and not sequential(cell)


def flop(cell):
    return bool(sequential(cell))


@dataclass(frozen=True)
class Procedure:
    name: str
    measure: Callable     # (Dut, result so far) -> dict of result keys
    applies: Callable     # cell -> bool


REGISTRY = (
    Procedure(loads.PROCEDURE, loads.measure, timed),
    Procedure(delay.PROCEDURE, delay.combinational, combinational),
    Procedure("clock", delay.clock_to_q, flop),
    Procedure(async_arc.PROCEDURE, async_arc.measure, flop),
    Procedure(power.PROCEDURE, power.measure, flop),
    Procedure(constraint.PROCEDURE, constraint.measure, flop),
    Procedure(pulse_width.PROCEDURE, pulse_width.measure, flop),
    Procedure(leakage.PROCEDURE, leakage.measure, lambda c: bool(function(c))),
)
FIRST = loads.PROCEDURE
MERGED = ("arcs", "pins", "pin_power")   # keys several procedures fill


def procedures(cell):
    return [p for p in REGISTRY if p.applies(cell)]


def merge(result, part):
    for k, v in part.items():
        if k in MERGED and k in result:
            result[k] = result[k] + v if isinstance(v, list) else {**result[k], **v}
        else:
            result[k] = v


def characterize(cell, corner, netlist=None, tag="grpadff", model=None, only=None) -> dict:
    """every procedure of the cell (only: their names) at one corner; model: the grpadff cell whose
    function applies (a kit twin simulated under its own name)"""
    dut = Dut(cell, corner, netlist or BUILD / "pex" / f"{cell}.spice", tag, model)
    todo = [p for p in procedures(dut.model) if only is None or p.name in only or p.name == FIRST]
    result = {"cell": cell, "corner": corner, "slews": kit_axes(corner)["slews"], "arcs": [], "pins": {}}
    first = [p for p in todo if p.name == FIRST]
    for p in first:
        merge(result, p.measure(dut, result))
    rest = [p for p in todo if p.name != FIRST]
    with ThreadPoolExecutor(max(1, len(rest))) as pool:
        parts = list(pool.map(lambda p: p.measure(dut, result), rest))
    for part in parts:
        merge(result, part)
    result["cost"] = dut.cost()
    return result


def out_path(cell, corner):
    return BUILD / "char" / corner / f"{cell}.json"


def load(cell, corner) -> dict:
    return json.loads(out_path(cell, corner).read_text())


def save(result):
    path = out_path(result["cell"], result["corner"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    return path
