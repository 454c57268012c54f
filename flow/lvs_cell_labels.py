#!/usr/bin/env python3
"""Diagnostic for the kit LVS of the routed block (run with the kit's Python, which has klayout).

  lvs_cell_labels.py strip IN.gds OUT.gds
      copy IN.gds without the text labels inside subcells (the grpadff cell pin
      labels); the top cell and all shapes are unchanged.
  lvs_cell_labels.py xref RUN_DIR
      print the circuit-pair statuses of the lvsdb in RUN_DIR.

Why: the block LVS names nets from the block's own labels (as Calibre's TEXT
DEPTH PRIMARY): in flat mode the kit deck names each net after every label on
it, so a top port net reads e.g. 'A|in[7]' (cell pin A + top pin in[7]) and the
strict port check (flag_missing_ports) fails although the circuits compare
equal. The cells' own pin labels are checked by the cell LVS (make lvs). The
stripped copy is the block LVS verdict (flow/Makefile kit-lvs-top).
"""
import glob
import sys

import klayout.db as db


def strip(src, dst):
    ly = db.Layout()
    ly.read(src)
    top = ly.top_cell()
    n = 0
    for cell in ly.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for li in ly.layer_indexes():
            shapes = cell.shapes(li)
            for s in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(s)
                n += 1
    ly.write(dst)
    print(f"removed {n} subcell text labels")


def xref(run_dir):
    lvs = db.LayoutVsSchematic()
    lvs.read(glob.glob(f"{run_dir}/*.lvsdb")[0])
    for pair in lvs.xref().each_circuit_pair():
        a, b = pair.first(), pair.second()
        print(f"{a.name if a else '-'} {b.name if b else '-'} {pair.status()}")


if __name__ == "__main__":
    if sys.argv[1] == "strip":
        strip(sys.argv[2], sys.argv[3])
    else:
        xref(sys.argv[2])
