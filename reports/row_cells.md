# Row cells beside the kit's

Same ngspice bench for both (`make report`, i.e. `python -m grpadff.report`): grpadff from the Magic-extracted netlists (devices and coupling C), kit cells from `libs.ref/sg13g2_stdcell/spice` (schematic netlists, no wiring C). Delay 50 %-50 %, ideal ramp input; leakage the mean over the input states, input gate leakage included.

## tt: mos_tt, 1.2 V, 25 C; input slew 0.0966 ns (20-80 %), load 0.0234 pF

| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_inv_1 | 10.89 | 119.0 | 105.9 | 4.72 | 60.1 | sg13g2_inv_1 | 5.44 | 115.8 | 103.3 | 3.74 | 60.1 |
| grpadff_inv_2 | 10.89 | 85.1 | 75.7 | 8.28 | 122.7 | sg13g2_inv_2 | 7.26 | 81.6 | 75.5 | 6.68 | 120.2 |
| grpadff_inv_4 | 14.52 | 64.2 | 57.8 | 16.22 | 245.4 | sg13g2_inv_4 | 10.89 | 61.1 | 57.5 | 12.63 | 240.5 |
| grpadff_buf_2 | 18.14 | 133.4 | 134.4 | 4.55 | 175.4 | sg13g2_buf_2 | 9.07 | 117.5 | 119.4 | 3.29 | 172.9 |
| grpadff_buf_4 | 21.77 | 135.1 | 120.8 | 5.98 | 322.1 | sg13g2_buf_4 | 14.52 | 116.0 | 105.1 | 4.51 | 321.4 |
| grpadff_buf_8 | 29.03 | 100.5 | 109.2 | 12.63 | 673.1 | sg13g2_buf_8 | 23.59 | 89.1 | 95.9 | 9.68 | 661.4 |
| grpadff_tiehi | 10.89 | - | - | - | 16.4 | sg13g2_tiehi | 7.26 | - | - | - | 58.0 |
| grpadff_tielo | 10.89 | - | - | - | 21.5 | sg13g2_tielo | 7.26 | - | - | - | 57.8 |

## ss: mos_ss, 1.08 V, 125 C; input slew 0.0966 ns (20-80 %), load 0.0234 pF

| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_inv_1 | 10.89 | 165.0 | 148.7 | 4.53 | 304.2 | sg13g2_inv_1 | 5.44 | 159.9 | 144.3 | 3.55 | 304.2 |
| grpadff_inv_2 | 10.89 | 112.6 | 98.7 | 7.93 | 633.5 | sg13g2_inv_2 | 7.26 | 106.1 | 98.5 | 6.32 | 608.2 |
| grpadff_inv_4 | 14.52 | 83.8 | 75.7 | 15.40 | 1266.7 | sg13g2_inv_4 | 10.89 | 79.6 | 75.4 | 11.81 | 1216.3 |
| grpadff_buf_2 | 18.14 | 190.7 | 189.8 | 4.37 | 900.7 | sg13g2_buf_2 | 9.07 | 164.2 | 167.0 | 3.11 | 875.3 |
| grpadff_buf_4 | 21.77 | 192.2 | 167.6 | 5.75 | 1686.4 | sg13g2_buf_4 | 14.52 | 159.9 | 143.3 | 4.25 | 1640.2 |
| grpadff_buf_8 | 29.03 | 137.3 | 149.0 | 12.02 | 3467.8 | sg13g2_buf_8 | 23.59 | 120.1 | 128.5 | 9.04 | 3344.9 |
| grpadff_tiehi | 10.89 | - | - | - | 5.9 | sg13g2_tiehi | 7.26 | - | - | - | 14.3 |
| grpadff_tielo | 10.89 | - | - | - | 5.0 | sg13g2_tielo | 7.26 | - | - | - | 12.6 |

## ff: mos_ff, 1.32 V, -40 C; input slew 0.0966 ns (20-80 %), load 0.0234 pF

| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_inv_1 | 10.89 | 88.2 | 82.8 | 4.92 | 115.0 | sg13g2_inv_1 | 5.44 | 86.2 | 81.1 | 3.94 | 115.0 |
| grpadff_inv_2 | 10.89 | 64.4 | 59.4 | 8.71 | 248.0 | sg13g2_inv_2 | 7.26 | 61.6 | 59.0 | 7.11 | 230.7 |
| grpadff_inv_4 | 14.52 | 47.0 | 43.9 | 17.18 | 496.1 | sg13g2_inv_4 | 10.89 | 44.3 | 43.4 | 13.57 | 462.2 |
| grpadff_buf_2 | 18.14 | 98.8 | 98.2 | 4.76 | 346.5 | sg13g2_buf_2 | 9.07 | 87.7 | 87.7 | 3.49 | 329.2 |
| grpadff_buf_4 | 21.77 | 101.8 | 88.8 | 6.29 | 634.6 | sg13g2_buf_4 | 14.52 | 88.5 | 78.3 | 4.79 | 602.6 |
| grpadff_buf_8 | 29.03 | 77.1 | 81.5 | 13.31 | 1354.7 | sg13g2_buf_8 | 23.59 | 69.6 | 72.2 | 10.35 | 1271.5 |
| grpadff_tiehi | 10.89 | - | - | - | 46.4 | sg13g2_tiehi | 7.26 | - | - | - | 230.8 |
| grpadff_tielo | 10.89 | - | - | - | 87.2 | sg13g2_tielo | 7.26 | - | - | - | 246.5 |

Physical cells (no kit twin measured): grpadff_tap 0.96 x 7.56 um, grpadff_fill_1 0.48 x 7.56 um, grpadff_fill_2 0.96 x 7.56 um, grpadff_fill_4 1.92 x 7.56 um
