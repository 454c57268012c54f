# Row cells beside the kit's

Same ngspice bench for both (`make report`, i.e. `python -m grpadff.report`): grpadff from the Magic-extracted netlists (devices and coupling C), kit cells from `libs.ref/sg13g2_stdcell/spice` (schematic netlists, no wiring C). Delay 50 %-50 %, ideal ramp input.

## tt: mos_tt, 1.2 V, 25 C; input slew 0.0966 ns (20-80 %), load 0.0234 pF

| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_inv_1 | 10.89 | 119.1 | 106.2 | 4.72 | 47.4 | sg13g2_inv_1 | 5.44 | 115.9 | 103.6 | 3.75 | 47.4 |
| grpadff_inv_2 | 10.89 | 85.3 | 76.2 | 8.29 | 93.7 | sg13g2_inv_2 | 7.26 | 81.8 | 76.0 | 6.72 | 94.5 |
| grpadff_inv_4 | 14.52 | 64.7 | 58.7 | 16.18 | 187.4 | sg13g2_inv_4 | 10.89 | 61.6 | 58.3 | 12.66 | 188.6 |
| grpadff_buf_2 | 18.14 | 133.4 | 134.1 | 4.55 | 164.9 | sg13g2_buf_2 | 9.07 | 117.5 | 119.2 | 3.30 | 162.4 |
| grpadff_buf_4 | 21.77 | 134.4 | 120.6 | 6.00 | 309.1 | sg13g2_buf_4 | 14.52 | 115.5 | 105.2 | 4.52 | 308.4 |
| grpadff_buf_8 | 29.03 | 100.3 | 109.2 | 12.61 | 631.5 | sg13g2_buf_8 | 23.59 | 89.5 | 95.9 | 9.69 | 622.6 |
| grpadff_tiehi | 10.89 | - | - | - | 16.4 | sg13g2_tiehi | 7.26 | - | - | - | 58.0 |
| grpadff_tielo | 10.89 | - | - | - | 21.5 | sg13g2_tielo | 7.26 | - | - | - | 57.8 |

## ss: mos_ss, 1.08 V, 125 C; input slew 0.0966 ns (20-80 %), load 0.0234 pF

| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_inv_1 | 10.89 | 165.3 | 149.1 | 4.53 | 301.9 | sg13g2_inv_1 | 5.44 | 160.2 | 144.7 | 3.56 | 301.9 |
| grpadff_inv_2 | 10.89 | 112.9 | 99.0 | 7.92 | 628.2 | sg13g2_inv_2 | 7.26 | 106.3 | 98.8 | 6.33 | 603.5 |
| grpadff_inv_4 | 14.52 | 84.1 | 76.3 | 15.45 | 1256.2 | sg13g2_inv_4 | 10.89 | 80.0 | 76.0 | 11.89 | 1206.9 |
| grpadff_buf_2 | 18.14 | 190.6 | 189.9 | 4.38 | 898.7 | sg13g2_buf_2 | 9.07 | 164.0 | 166.9 | 3.13 | 873.4 |
| grpadff_buf_4 | 21.77 | 192.1 | 167.6 | 5.75 | 1684.0 | sg13g2_buf_4 | 14.52 | 159.5 | 143.1 | 4.28 | 1637.8 |
| grpadff_buf_8 | 29.03 | 136.5 | 149.0 | 12.04 | 3460.2 | sg13g2_buf_8 | 23.59 | 119.5 | 128.4 | 9.11 | 3337.9 |
| grpadff_tiehi | 10.89 | - | - | - | 5.9 | sg13g2_tiehi | 7.26 | - | - | - | 14.3 |
| grpadff_tielo | 10.89 | - | - | - | 5.0 | sg13g2_tielo | 7.26 | - | - | - | 12.6 |

## ff: mos_ff, 1.32 V, -40 C; input slew 0.0966 ns (20-80 %), load 0.0234 pF

| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_inv_1 | 10.89 | 88.3 | 83.1 | 4.92 | 52.3 | sg13g2_inv_1 | 5.44 | 86.3 | 81.4 | 3.95 | 52.3 |
| grpadff_inv_2 | 10.89 | 64.7 | 60.1 | 8.70 | 102.3 | sg13g2_inv_2 | 7.26 | 62.0 | 59.7 | 7.13 | 103.7 |
| grpadff_inv_4 | 14.52 | 47.4 | 45.0 | 17.04 | 204.7 | sg13g2_inv_4 | 10.89 | 45.0 | 44.5 | 13.48 | 206.4 |
| grpadff_buf_2 | 18.14 | 98.5 | 98.1 | 4.73 | 294.9 | sg13g2_buf_2 | 9.07 | 87.0 | 87.3 | 3.48 | 277.5 |
| grpadff_buf_4 | 21.77 | 101.6 | 89.0 | 6.26 | 571.1 | sg13g2_buf_4 | 14.52 | 88.8 | 78.0 | 4.78 | 539.2 |
| grpadff_buf_8 | 29.03 | 77.1 | 81.6 | 13.22 | 1146.7 | sg13g2_buf_8 | 23.59 | 68.6 | 71.7 | 10.31 | 1080.1 |
| grpadff_tiehi | 10.89 | - | - | - | 46.4 | sg13g2_tiehi | 7.26 | - | - | - | 230.8 |
| grpadff_tielo | 10.89 | - | - | - | 87.2 | sg13g2_tielo | 7.26 | - | - | - | 246.5 |

Physical cells (no kit twin measured): grpadff_tap 0.96 x 7.56 um, grpadff_fill_1 0.48 x 7.56 um, grpadff_fill_2 0.96 x 7.56 um, grpadff_fill_4 1.92 x 7.56 um
