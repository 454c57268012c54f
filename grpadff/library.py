"""Every grpadff cell, by name, as a function of a layout (the generators live in cells/<family>/)."""
import importlib.util
import sys
import threading
from functools import cache

from grpadff.cmos import row_cell
from grpadff.tiers import tier_cell
from grpadff.template import REPO

FAMILIES = ("tap", "fill", "tie", "inv", "buf", "dff", "dff_h")  # cells/<family>/ folders that make up the library
DESIGN = ()   # hand schematics (cells/<path>) of cells not drawn yet: measured from the schematic, in no view, left
#               out of the library netlist


_LOADING = threading.RLock()  # parallel first calls must not see a half-executed module


def _load(rel: str):
    path = REPO / "cells" / rel
    name = "grpadff_cells_" + rel.replace("/", "_").removesuffix(".py")
    with _LOADING:
        if name in sys.modules:
            return sys.modules[name]
        spec = importlib.util.spec_from_file_location(name, path)
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
        return mod


@cache
def generators() -> dict:
    """cell name -> function(layout) drawing it"""
    gens = {}
    tap = _load("tap/tap.py")
    gens["grpadff_tap"] = tap.tap
    fill = _load("fill/fill.py")
    for n in fill.FILL_SITES:
        gens[f"grpadff_fill_{n}"] = lambda ly, n=n: fill.fill(ly, n)
    for fam in ("tie", "inv", "buf"):
        for spec in _load(f"{fam}/cells.py").CELLS:
            gens[spec["name"]] = lambda ly, spec=spec: row_cell(ly, spec)
    for spec in tier_specs():  # the flops, drawn in four tiers (grpadff.tiers)
        gens[spec["name"]] = lambda ly, spec=spec: tier_cell(ly, spec)
    return gens


TIER_DATA = ("dff/compact.py", "dff/compact_drive.py", "dff/compact_scan.py", "dff/compact_enable.py", "dff/compact_scan2.py",
             "dff/compact_setreset.py", "dff_h/compact_h.py", "dff_h/compact_h_scan.py")  # cell data drawn by grpadff.tiers


def tier_specs() -> list:
    return [spec for rel in TIER_DATA for spec in _load(rel).CELLS]


FAMILY_OF_PREFIX = {"df": "dff", "sdf": "dff"}  # flop names do not start with their folder name
HARDENED_SUFFIX = "_h"   # a hardened flop (cells/dff_h) is named as its plain twin with this suffix


def family(cell: str) -> str:
    core = cell.removeprefix("grpadff_")
    if core.endswith(HARDENED_SUFFIX) and family(cell.removesuffix(HARDENED_SUFFIX)) == "dff":
        return "dff_h"
    for fam in FAMILIES:
        if core.startswith(fam):
            return fam
    for prefix, fam in FAMILY_OF_PREFIX.items():
        if core.startswith(prefix):
            return fam
    raise SystemExit(f"grpadff: no family for cell {cell}")


TAPLESS = lambda cell: cell != "grpadff_tap"  # noqa: E731
