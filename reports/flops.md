# Flip-flops beside the kit's

Same ngspice bench for both (`python -m grpadff.report`): clock slew 0.0186 ns (20-80 %), load 0.005 pF on Q and Q_N; setup/hold by bisection (clk->Q push-out 1.1), the worse of the two D edges; internal energy per clock cycle beyond C V^2; leakage at DC with RESET_B (SET_B) low (mean of CLK, D states). grpadff from the Magic-extracted netlist; each kit twin twice: from its schematic SPICE (no wiring) and from its own layout extracted by the same Magic flow as ours (devices and coupling C; for this measurement only, under build/report/kitpex).

Recovery/removal of RESET_B (SET_B) and the CLK pulse widths by bisection on the same bench (capture within the push-out, or Q held at the forced level); RESET_B (SET_B)->Q at the same slew and load.

| corner | cell | area um2 | clk->Q rise ps | clk->Q fall ps | setup ps | hold ps | recovery ps | removal ps | CLK high min ps | CLK low min ps | RESET_B/SET_B->Q ps | energy fJ/clock | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | grpadff_dfrbp_1 | 50.80 | 180.6 | 167.0 | 179.7 | -89.8 | 156.2 | -130.9 | 96.8 | 164.8 | 107.4 | 160.2 | 638.9 |
| tt | sg13g2_dfrbp_1 (schematic) | 52.62 | 188.6 | 169.8 | 138.7 | -31.2 | 132.8 | -101.6 | 111.9 | 134.6 | 244.7 | 87.1 | 440.7 |
| tt | sg13g2_dfrbp_1 (extracted) | 52.62 | 214.0 | 207.0 | 209.0 | -43.0 | 203.1 | -142.6 | 127.0 | 191.3 | 280.4 | 115.5 | 440.7 |
| ss | grpadff_dfrbp_1 | 50.80 | 286.4 | 261.2 | 267.6 | -125.0 | 255.9 | -212.9 | 157.3 | 266.9 | 164.6 | 128.0 | 2783.3 |
| ss | sg13g2_dfrbp_1 (schematic) | 52.62 | 292.7 | 266.1 | 226.6 | -43.0 | 226.6 | -171.9 | 172.4 | 221.5 | 393.7 | 70.1 | 2225.4 |
| ss | sg13g2_dfrbp_1 (extracted) | 52.62 | 334.2 | 328.9 | 337.9 | -43.0 | 337.9 | -236.3 | 198.8 | 316.0 | 452.4 | 92.2 | 2225.1 |
| tt | grpadff_dfrbp_2 | 54.43 | 195.5 | 174.3 | 185.5 | -89.8 | 156.2 | -130.9 | 142.1 | 153.5 | 112.9 | 155.2 | 699.0 |
| tt | sg13g2_dfrbp_2 (schematic) | 54.43 | 225.3 | 193.1 | 138.7 | -37.1 | 127.0 | -101.6 | 145.9 | 130.8 | 286.9 | 97.8 | 555.2 |
| tt | sg13g2_dfrbp_2 (extracted) | 54.43 | 270.2 | 244.4 | 197.3 | -37.1 | 191.4 | -142.6 | 176.2 | 187.5 | 342.7 | 131.9 | 555.1 |
| ss | grpadff_dfrbp_2 | 54.43 | 309.5 | 271.2 | 279.3 | -130.9 | 255.9 | -218.8 | 229.1 | 251.7 | 172.6 | 124.0 | 3087.0 |
| ss | sg13g2_dfrbp_2 (schematic) | 54.43 | 349.7 | 302.2 | 220.7 | -43.0 | 220.7 | -171.9 | 225.3 | 217.7 | 459.6 | 78.1 | 2809.8 |
| ss | sg13g2_dfrbp_2 (extracted) | 54.43 | 422.0 | 388.7 | 320.3 | -31.2 | 320.3 | -236.3 | 278.2 | 304.6 | 552.5 | 105.0 | 2809.6 |
| tt | grpadff_dfsbp_1 | 54.43 | 241.9 | 270.5 | 197.3 | -113.3 | 144.5 | -125.0 | 134.6 | 232.8 | 168.3 | 128.7 | 572.0 |
| ss | grpadff_dfsbp_1 | 54.43 | 379.7 | 428.3 | 314.5 | -166.0 | 238.3 | -212.9 | 217.7 | 365.1 | 259.9 | 102.9 | 2421.8 |
| tt | grpadff_sdfrbp_1 | 68.95 | 186.0 | 156.9 | 332.0 | -236.3 | 162.1 | -136.7 | 81.7 | 187.5 | 107.4 | 143.9 | 719.7 |
| tt | sg13g2_sdfrbp_1 (schematic) | 68.95 | 189.5 | 170.1 | 238.3 | -136.7 | 132.8 | -101.6 | 108.1 | 134.6 | 243.2 | 97.6 | 643.3 |
| tt | sg13g2_sdfrbp_1 (extracted) | 68.95 | 216.4 | 209.6 | 320.3 | -136.7 | 203.1 | -136.7 | 127.0 | 195.1 | 283.2 | 129.8 | 643.3 |
| ss | grpadff_sdfrbp_1 | 68.95 | 292.9 | 244.7 | 519.5 | -365.2 | 261.7 | -230.5 | 127.0 | 304.6 | 164.7 | 115.1 | 3106.8 |
| ss | sg13g2_sdfrbp_1 (schematic) | 68.95 | 294.4 | 266.4 | 378.9 | -207.0 | 226.6 | -177.7 | 172.4 | 221.5 | 391.2 | 78.2 | 3177.7 |
| ss | sg13g2_sdfrbp_1 (extracted) | 68.95 | 338.5 | 332.7 | 502.0 | -201.2 | 337.9 | -236.3 | 202.6 | 316.0 | 456.3 | 103.6 | 3177.3 |
| tt | grpadff_sdfrbp_2 | 72.58 | 193.3 | 172.2 | 337.9 | -242.2 | 162.1 | -136.7 | 111.9 | 187.5 | 113.0 | 165.1 | 839.9 |
| tt | sg13g2_sdfrbp_2 (schematic) | 72.58 | 225.4 | 193.1 | 238.3 | -136.7 | 132.8 | -101.6 | 145.9 | 130.8 | 286.9 | 109.2 | 763.6 |
| tt | sg13g2_sdfrbp_2 (extracted) | 72.58 | 270.2 | 244.4 | 320.3 | -130.9 | 191.4 | -142.6 | 176.2 | 187.5 | 342.7 | 145.9 | 763.5 |
| ss | grpadff_sdfrbp_2 | 72.58 | 305.4 | 267.6 | 525.4 | -377.0 | 261.7 | -230.5 | 179.9 | 304.6 | 172.8 | 131.6 | 3715.2 |
| ss | sg13g2_sdfrbp_2 (schematic) | 72.58 | 349.8 | 302.3 | 378.9 | -207.0 | 220.7 | -177.7 | 225.3 | 217.7 | 459.6 | 87.0 | 3785.8 |
| ss | sg13g2_sdfrbp_2 (extracted) | 72.58 | 422.0 | 388.7 | 507.8 | -189.5 | 326.2 | -236.3 | 278.2 | 304.6 | 552.5 | 116.1 | 3785.4 |
| tt | grpadff_dfrbpe_1 | 68.95 | 207.3 | 178.5 | 320.3 | -218.8 | 150.4 | -130.9 | 115.7 | 172.4 | 107.0 | 151.0 | 712.1 |
| ss | grpadff_dfrbpe_1 | 68.95 | 328.7 | 280.3 | 490.2 | -335.9 | 244.1 | -212.9 | 187.5 | 278.2 | 164.1 | 120.6 | 3311.9 |
| tt | grpadff_sdfrsbp_1 | 97.98 | 194.3 | 164.0 | 367.2 | -248.0 | 168.0 | -142.6 | 89.2 | 198.8 | 109.6 | 151.0 | 935.5 |
| tt | sg13g2_sdfbbp_1 (schematic) | 63.50 | 290.1 | 244.4 | 191.4 | -101.6 | 80.1 | -43.0 | 104.4 | 127.0 | 200.4 | 92.6 | 663.6 |
| tt | sg13g2_sdfbbp_1 (extracted) | 63.50 | 361.2 | 307.5 | 261.7 | -142.6 | 91.8 | -43.0 | 123.2 | 176.2 | 242.0 | 126.0 | 663.6 |
| ss | grpadff_sdfrsbp_1 | 97.98 | 306.5 | 256.2 | 572.3 | -377.0 | 273.4 | -236.3 | 138.4 | 319.8 | 168.5 | 120.8 | 4287.8 |
| ss | sg13g2_sdfbbp_1 (schematic) | 63.50 | 455.9 | 384.3 | 302.7 | -160.2 | 127.0 | -66.4 | 172.4 | 206.4 | 313.3 | 74.5 | 3281.9 |
| ss | sg13g2_sdfbbp_1 (extracted) | 63.50 | 573.6 | 486.4 | 414.1 | -230.5 | 150.4 | -72.3 | 206.4 | 282.0 | 380.1 | 100.9 | 3281.3 |

![grpadff_dfrbp_1, four device tiers](grpadff_dfrbp_1.png)

grpadff_dfrbp_1 (`make cells`, drawn by `grpadff/tiers.py` from `cells/dff/compact.py`): outer NMOS tier above VSS, inner NMOS below the NWell edge, inner PMOS above it, outer PMOS below VDD; Metal1 in the bands between the tiers, Metal2 on the 0.48 um tracks.


Setup and hold of every data input (rise / fall edge of the pin, ps), from the Liberty characterization (`make char`, build/char/<corner>/<cell>.json); the other data inputs held where next_state follows the pin (DE: D = 1 against a stored 0; its fall edge must keep Q).

| corner | cell | pin | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|---|
| tt | grpadff_dfrbp_1 | D | 162.1 | 179.7 | -89.8 | -113.3 |
| ss | grpadff_dfrbp_1 | D | 255.9 | 267.6 | -125.0 | -183.6 |
| tt | grpadff_dfrbp_2 | D | 162.1 | 185.5 | -89.8 | -119.1 |
| ss | grpadff_dfrbp_2 | D | 255.9 | 279.3 | -130.9 | -183.6 |
| tt | grpadff_dfsbp_1 | D | 197.3 | 197.3 | -166.0 | -113.3 |
| ss | grpadff_dfsbp_1 | D | 308.6 | 314.5 | -253.9 | -166.0 |
| tt | grpadff_sdfrbp_1 | D | 291.0 | 332.0 | -236.3 | -248.0 |
| tt | grpadff_sdfrbp_1 | SCD | 291.0 | 337.9 | -242.2 | -242.2 |
| tt | grpadff_sdfrbp_1 | SCE | 267.6 | 308.6 | -207.0 | -224.6 |
| ss | grpadff_sdfrbp_1 | D | 466.8 | 519.5 | -365.2 | -394.5 |
| ss | grpadff_sdfrbp_1 | SCD | 460.9 | 519.5 | -365.2 | -382.8 |
| ss | grpadff_sdfrbp_1 | SCE | 431.6 | 478.5 | -318.4 | -353.5 |
| tt | grpadff_sdfrbp_2 | D | 302.7 | 337.9 | -242.2 | -253.9 |
| tt | grpadff_sdfrbp_2 | SCD | 296.9 | 337.9 | -242.2 | -248.0 |
| tt | grpadff_sdfrbp_2 | SCE | 273.4 | 308.6 | -212.9 | -230.5 |
| ss | grpadff_sdfrbp_2 | D | 478.5 | 525.4 | -377.0 | -406.2 |
| ss | grpadff_sdfrbp_2 | SCD | 472.7 | 531.2 | -377.0 | -394.5 |
| ss | grpadff_sdfrbp_2 | SCE | 437.5 | 484.4 | -330.1 | -365.2 |
| tt | grpadff_dfrbpe_1 | D | 279.3 | 320.3 | -218.8 | -236.3 |
| tt | grpadff_dfrbpe_1 | DE | 255.9 | 214.8 | -189.5 | -236.3 |
| ss | grpadff_dfrbpe_1 | D | 443.4 | 490.2 | -335.9 | -377.0 |
| ss | grpadff_dfrbpe_1 | DE | 414.1 | 332.0 | -289.1 | -377.0 |
| tt | grpadff_sdfrsbp_1 | D | 302.7 | 367.2 | -248.0 | -253.9 |
| tt | grpadff_sdfrsbp_1 | SCD | 296.9 | 367.2 | -248.0 | -248.0 |
| tt | grpadff_sdfrsbp_1 | SCE | 273.4 | 337.9 | -218.8 | -230.5 |
| ss | grpadff_sdfrsbp_1 | D | 478.5 | 572.3 | -377.0 | -400.4 |
| ss | grpadff_sdfrsbp_1 | SCD | 472.7 | 578.1 | -377.0 | -394.5 |
| ss | grpadff_sdfrsbp_1 | SCE | 443.4 | 537.1 | -330.1 | -365.2 |

grpadff_dfsbp_1 and grpadff_dfrbpe_1 have no kit twin (the kit has no set-only flop and no enable flop); grpadff_sdfrsbp_1 is compared with sg13g2_sdfbbp_1 (its RESET_B row; recovery/removal, pulse widths and SET_B arcs of both pins are in the Liberty).
