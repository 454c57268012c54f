# Row cells beside the kit's

Same ngspice bench for both (`make report`, i.e. `python -m grpadff.report`): grpadff from the Magic-extracted netlists (devices and coupling C), kit cells from `libs.ref/sg13g2_stdcell/spice` (schematic netlists, no wiring C). Delay 50 %-50 %, ideal ramp input.

## tt: mos_tt, 1.2 V, 25 C; input slew 0.0966 ns (20-80 %), load 0.0234 pF

| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_inv_1 | 10.89 | 106.9 | 106.1 | 4.78 | 121.6 | sg13g2_inv_1 | 5.44 | 115.9 | 103.6 | 3.75 | 47.4 |
| grpadff_inv_2 | 10.89 | 76.0 | 76.0 | 8.41 | 225.4 | sg13g2_inv_2 | 7.26 | 81.8 | 76.0 | 6.72 | 94.5 |
| grpadff_buf_2 | 18.14 | 127.5 | 135.1 | 4.51 | 299.8 | sg13g2_buf_2 | 9.07 | 117.5 | 119.2 | 3.30 | 162.4 |
| grpadff_buf_4 | 21.77 | 128.7 | 117.2 | 6.01 | 566.5 | sg13g2_buf_4 | 14.52 | 115.5 | 105.2 | 4.52 | 308.4 |
| grpadff_tiehi | 10.89 | - | - | - | 16.4 | sg13g2_tiehi | 7.26 | - | - | - | 58.0 |
| grpadff_tielo | 10.89 | - | - | - | 22.0 | sg13g2_tielo | 7.26 | - | - | - | 57.8 |

## ss: mos_ss, 1.08 V, 125 C; input slew 0.0966 ns (20-80 %), load 0.0234 pF

| cell | area um2 | rise ps | fall ps | Cin fF | leakage pW | kit twin | area um2 | rise ps | fall ps | Cin fF | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_inv_1 | 10.89 | 146.3 | 148.9 | 4.60 | 504.4 | sg13g2_inv_1 | 5.44 | 160.2 | 144.7 | 3.56 | 301.9 |
| grpadff_inv_2 | 10.89 | 99.9 | 98.6 | 8.04 | 1017.4 | sg13g2_inv_2 | 7.26 | 106.3 | 98.8 | 6.33 | 603.5 |
| grpadff_buf_2 | 18.14 | 182.9 | 194.0 | 4.33 | 1224.2 | sg13g2_buf_2 | 9.07 | 164.0 | 166.9 | 3.13 | 873.4 |
| grpadff_buf_4 | 21.77 | 184.3 | 165.8 | 5.75 | 2328.9 | sg13g2_buf_4 | 14.52 | 159.5 | 143.1 | 4.28 | 1637.8 |
| grpadff_tiehi | 10.89 | - | - | - | 5.9 | sg13g2_tiehi | 7.26 | - | - | - | 14.3 |
| grpadff_tielo | 10.89 | - | - | - | 5.0 | sg13g2_tielo | 7.26 | - | - | - | 12.6 |

Physical cells (no kit twin measured): grpadff_tap 0.96 x 7.56 um, grpadff_fill_1 0.48 x 7.56 um, grpadff_fill_2 0.96 x 7.56 um, grpadff_fill_4 1.92 x 7.56 um
