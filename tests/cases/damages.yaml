# Damaged copies made by the tests from a fresh build; each must be caught by the named check.
drc_spacing:    {cell: grpadff_inv_1, damage: poly_spacing, caught_by: drc, rule: Gat.b}
lvs_contact:    {cell: grpadff_inv_1, damage: gate_contact_removed, caught_by: lvs}
lvs_inner_cut:  {cell: grpadff_buf_2, damage: link_cut, caught_by: [lvs, functional]}
lef_pin_moved:  {cell: grpadff_inv_1, pin: A, dx: 0.48, caught_by: lef_vs_gds}
liberty_halved: {cell: grpadff_inv_2, table: cell_rise, factor: 0.5, caught_by: [resim, views_equal]}
sta_bad_related_pin: {caught_by: sta, cell: grpadff_inv_1, old: 'related_pin : "A";', new: 'related_pin : "B";'}
template_bad:   {file: bad_template.yaml, caught_by: template}
setup_halved:   {cell: grpadff_dfrbpe_1, pin: DE, timing_type: setup_rising, edge: rise, factor: 0.5, caught_by: constraint_resim}
setup_doubled:  {cell: grpadff_dfrbp_1, pin: D, timing_type: setup_rising, edge: fall, factor: 2.0, caught_by: constraint_resim}
recovery_halved: {cell: grpadff_dfrbp_1, pin: RESET_B, timing_type: recovery_rising, edge: rise, factor: 0.5, caught_by: constraint_resim}
removal_negated: {cell: grpadff_sdfrsbp_1, pin: SET_B, timing_type: removal_rising, edge: rise, factor: -1.0, caught_by: constraint_resim}
clk_width_halved: {cell: grpadff_dfsbp_1, pin: CLK, timing_type: min_pulse_width, edge: rise, factor: 0.5, caught_by: width_resim}
dfflibmap_clear_inverted: {cell: grpadff_dfrbp_1, old: 'clear : "!RESET_B";', new: 'clear : "RESET_B";', caught_by: dfflibmap}
block_pins_swapped: {labels: ['in[0]', 'in[1]'], caught_by: block_lvs}
block_wire_cut:  {layer: Metal2, cut: longest, caught_by: block_lvs}
flowspec_period:  {copy: sdc, old: '-period 2.0000', new: '-period 2.1000', items: ['sdc clock clk period'], caught_by: flowspec}
flowspec_derate_dropped: {copy: sdc, drop: 'set_timing_derate -late', items: ['sdc derate late'], caught_by: flowspec}
flowspec_limit_doubled: {copy: liberty, corner: tt, cell: grpadff_buf_4, pin: X, attribute: max_capacitance, factor: 2.0, items: ['lib tt grpadff_buf_4/X max_capacitance'], caught_by: flowspec}
flowspec_rc_swapped: {copy: rc, corners: [tt, ss], items: ['rc tt rcx_rules', 'rc ss rcx_rules'], caught_by: [flowspec, spef]}
