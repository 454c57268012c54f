# Flip-flops beside the kit's

Same ngspice bench for both (`python -m grpadff.report`): clock slew 0.0186 ns (20-80 %), load 0.005 pF on Q and Q_N; setup/hold by bisection (clk->Q push-out 1.1), the worse of the two D edges; internal energy per clock cycle beyond C V^2; leakage at DC with RESET_B low (mean of CLK, D states). grpadff from the Magic-extracted netlist, kit from its schematic SPICE.

| corner | cell | area um2 | clk->Q rise ps | clk->Q fall ps | setup ps | hold ps | energy fJ/clock | leakage pW |
|---|---|---|---|---|---|---|---|---|
| tt | grpadff_dfrbp_1 | 72.58 | 257.6 | 204.0 | 163.0 | -52.6 | 149.6 | 465.0 |
| tt | sg13g2_dfrbp_1 | 52.62 | 188.6 | 169.8 | 134.5 | -36.6 | 87.1 | 440.7 |
| ss | grpadff_dfrbp_1 | 72.58 | 408.9 | 323.1 | 248.7 | -67.5 | 119.3 | 1794.3 |
| ss | sg13g2_dfrbp_1 | 52.62 | 292.7 | 266.1 | 221.0 | -44.9 | 70.1 | 2225.4 |

Not yet built: grpadff_dfsbp_1, dfrbpe_1, sdfrbp_1, sdfrsbp_1, sdfrbp_2 (kit dfrbp_2, sdfrbp_1/2 not compared for that reason).
