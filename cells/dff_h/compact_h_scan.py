"""grpadff_sdfrbp_1_h (netlist cells/dff_h/dice_scan.cdl): cells/dff_h/compact_h.py drawn once more with VARIANT
"scan": the same DICE core in its tie rings, the same periphery, and the scan multiplexer (SCAN_MUX there) on its
right feeding the NAND with dm in place of D."""
import importlib.util
import sys

from grpadff.template import REPO

NAME = "grpadff_cells_dff_h_compact_h__scan"
if NAME not in sys.modules:
    _spec = importlib.util.spec_from_file_location(NAME, REPO / "cells" / "dff_h" / "compact_h.py")
    _mod = importlib.util.module_from_spec(_spec)
    _mod.VARIANT = "scan"
    sys.modules[NAME] = _mod
    _spec.loader.exec_module(_mod)
CELLS = sys.modules[NAME].CELLS
