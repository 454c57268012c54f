# Numbers of the OLD committed Liberty (git show 45b454e:lib/grpadff_typ_1p20V_25C.lib), corner tt, that
# tests/test_flop_defects.py shows to be wrong with the independent bench grpadff/verify/flopbench.py.
# Times in ns, loads in pF. data_slew: the constrained pin's transition (index_1 of a constraint table);
# clock_slew: the CLK transition (index_2). Each entry also names the point the new table is read at.
source: {commit: 45b454e, liberty: grpadff_typ_1p20V_25C, corner: tt}

hold_swapped:          # defect 1: hold_rising rise/fall swapped (rise_constraint is D RISING after the edge, 0
  cell: grpadff_dfrbp_1 #  captured); the falling-D hold optimistic: at it the flop captures the new data
  pin: D
  timing_type: hold_rising
  rise_constraint: -0.0898438
  fall_constraint: -0.113281
  data_slew: 0.0186
  clock_slew: 0.0186

scan_enable_setup:     # defect 2: SCE setup measured at the easy setting D=0, SCD=1 only; D=1, SCD=0 needs more
  cell: grpadff_sdfrbp_1
  pin: SCE
  timing_type: setup_rising
  rise_constraint: 0.267578
  data_slew: 0.0186
  clock_slew: 0.0186

clock_pulse_widths:    # defect 3: CLK min pulse widths measured storing a 1 only (storing a 0 needs more); the old
  cell: grpadff_dfrbp_1 #  Liberty had them as the pin attributes min_pulse_width_high / min_pulse_width_low
  pin: CLK
  rise_constraint: 0.0967947   # min_pulse_width_high (high pulse)
  fall_constraint: 0.164819    # min_pulse_width_low (low pulse)
  clock_slew: 0.0186           # the old scalar was taken at the smallest slew

clear_arc:             # defect 4: RESET_B -> Q measured with CLK low only (with CLK high it is slower)
  cell: grpadff_dfrbp_1
  pin: Q
  related_pin: RESET_B
  timing_type: clear
  cell_fall: 0.0898924         # delay_7x7 row 1, column 1:
  slew: 0.0186                 #   RESET_B slew, index_1 point 1
  load: 0.001                  #   load on Q (and Q_N), index_2 point 1

setup_large_slew:      # defect 5: setup given as a scalar at the smallest slew; at the kit's largest data slew it is
  cell: grpadff_dfrbp_1 #  far more
  pin: D
  timing_type: setup_rising
  rise_constraint: 0.162109    # a scalar in the old Liberty: checked at the point below
  data_slew: 2.5074
  clock_slew: 0.0186
