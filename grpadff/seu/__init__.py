"""Single-event upset of the flops (make seu, reports/seu.md): storage nodes found from the hand
schematic (nodes), mapped to an extracted netlist (xref), struck by a double-exponential current until
the stored state flips (strike), drain spacing of the storage nodes from the layout (spacing)."""
