# Flip-flops beside the kit's

Same ngspice benches for both, the characterizer's procedures (`grpadff/char/`) at one point (`python -m grpadff.report`): every slew 0.0186 ns (20-80 %), load 0.005 pF on Q and Q_N; setup/hold by search (clk->Q push-out 1.1), the worse of the two D edges (hold rise: D rising after the clock edge); internal energy per clock cycle beyond C V^2, the mean of a cycle storing 1 and one storing 0; leakage at DC, the mean over every input level and stored value (input gate leakage included). grpadff from the Magic-extracted netlist; each kit twin twice: from its schematic SPICE (no wiring) and from its own layout extracted by the same Magic flow as ours (devices and coupling C; for this measurement only, under build/report/kitpex).

Recovery/removal of RESET_B (SET_B) and the CLK pulse widths (the worse of storing 0 and storing 1) on the same benches (capture within the push-out, or Q held at the forced level); RESET_B (SET_B)->Q at the same slew and load, the worse of CLK low and CLK high.

| corner | cell | area um2 | clk->Q rise ps | clk->Q fall ps | setup ps | hold ps | recovery ps | removal ps | CLK high min ps | CLK low min ps | RESET_B/SET_B->Q ps | energy fJ/clock | leakage pW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | grpadff_dfrbp_1 | 50.80 | 180.6 | 167.1 | 165.0 | -75.0 | 150.0 | -130.0 | 117.5 | 222.5 | 133.5 | 69.9 | 750.0 |
| tt | grpadff_dfrbp_1_h | 177.81 | 443.7 | 478.0 | 460.0 | -300.0 | 465.0 | -435.0 | 337.6 | 257.5 | 163.8 | 155.5 | 1073.2 |
| tt | sg13g2_dfrbp_1 (schematic) | 52.62 | 188.6 | 169.8 | 120.0 | -20.0 | 130.0 | -100.0 | 112.6 | 152.5 | 245.1 | 38.4 | 527.7 |
| tt | sg13g2_dfrbp_1 (extracted) | 52.62 | 214.0 | 207.1 | 190.0 | -20.0 | 200.0 | -135.0 | 127.5 | 202.6 | 290.1 | 49.9 | 527.7 |
| ss | grpadff_dfrbp_1 | 50.80 | 286.5 | 261.5 | 255.0 | -115.0 | 250.0 | -215.0 | 182.5 | 347.6 | 203.8 | 56.0 | 3502.1 |
| ss | grpadff_dfrbp_1_h | 177.81 | 721.1 | 770.4 | 750.0 | -475.0 | 755.0 | -710.0 | 552.5 | 422.5 | 254.4 | 123.9 | 4962.2 |
| ss | sg13g2_dfrbp_1 (schematic) | 52.62 | 292.7 | 266.2 | 210.0 | -25.0 | 220.0 | -170.0 | 172.5 | 242.5 | 394.4 | 30.9 | 2602.0 |
| ss | sg13g2_dfrbp_1 (extracted) | 52.62 | 334.2 | 329.1 | 325.0 | -25.0 | 335.0 | -230.0 | 202.6 | 327.6 | 460.0 | 39.9 | 2601.8 |
| tt | grpadff_dfrbp_2 | 54.43 | 195.6 | 174.4 | 170.0 | -75.0 | 150.0 | -130.0 | 162.5 | 227.5 | 135.3 | 67.5 | 810.1 |
| tt | sg13g2_dfrbp_2 (schematic) | 54.43 | 225.3 | 193.1 | 120.0 | -20.0 | 125.0 | -100.0 | 147.6 | 152.5 | 287.2 | 43.7 | 641.1 |
| tt | sg13g2_dfrbp_2 (extracted) | 54.43 | 270.2 | 244.5 | 180.0 | -15.0 | 185.0 | -135.0 | 177.5 | 202.6 | 343.2 | 58.2 | 641.0 |
| ss | grpadff_dfrbp_2 | 54.43 | 309.6 | 271.6 | 265.0 | -115.0 | 250.0 | -220.0 | 247.5 | 362.6 | 206.9 | 54.0 | 3805.9 |
| ss | sg13g2_dfrbp_2 (schematic) | 54.43 | 349.8 | 302.4 | 205.0 | -30.0 | 220.0 | -175.0 | 227.5 | 242.5 | 460.3 | 34.9 | 3177.5 |
| ss | sg13g2_dfrbp_2 (extracted) | 54.43 | 422.1 | 388.9 | 305.0 | -15.0 | 320.0 | -230.0 | 277.5 | 327.6 | 553.5 | 46.3 | 3177.4 |
| tt | grpadff_dfsbp_1 | 54.43 | 242.1 | 270.5 | 185.0 | -100.0 | 140.0 | -125.0 | 137.5 | 232.5 | 187.4 | 54.5 | 679.5 |
| ss | grpadff_dfsbp_1 | 54.43 | 380.1 | 428.3 | 295.0 | -150.0 | 235.0 | -210.0 | 217.5 | 367.5 | 287.4 | 43.6 | 3139.6 |
| tt | grpadff_sdfrbp_1 | 68.95 | 185.9 | 157.0 | 320.0 | -225.0 | 160.0 | -135.0 | 97.5 | 262.5 | 134.2 | 55.8 | 852.4 |
| tt | grpadff_sdfrbp_1_h | 210.47 | 445.6 | 479.7 | 600.0 | -460.0 | 465.0 | -440.0 | 337.6 | 257.5 | 164.5 | 155.9 | 1273.9 |
| tt | sg13g2_sdfrbp_1 (schematic) | 68.95 | 189.5 | 170.1 | 230.0 | -120.0 | 130.0 | -100.0 | 112.6 | 147.6 | 243.5 | 37.9 | 755.1 |
| tt | sg13g2_sdfrbp_1 (extracted) | 68.95 | 216.4 | 209.7 | 305.0 | -120.0 | 200.0 | -135.0 | 127.5 | 202.6 | 290.2 | 50.1 | 755.1 |
| ss | grpadff_sdfrbp_1 | 68.95 | 292.9 | 245.1 | 505.0 | -350.0 | 260.0 | -225.0 | 152.5 | 412.5 | 205.2 | 44.6 | 3936.0 |
| ss | grpadff_sdfrbp_1_h | 210.47 | 724.1 | 773.2 | 970.0 | -725.0 | 760.0 | -715.0 | 552.5 | 422.5 | 255.4 | 124.2 | 5939.1 |
| ss | sg13g2_sdfrbp_1 (schematic) | 68.95 | 294.3 | 266.5 | 370.0 | -190.0 | 225.0 | -175.0 | 172.6 | 242.5 | 391.9 | 30.5 | 3616.8 |
| ss | sg13g2_sdfrbp_1 (extracted) | 68.95 | 338.6 | 332.9 | 490.0 | -180.0 | 335.0 | -230.0 | 202.6 | 327.6 | 460.1 | 40.1 | 3616.5 |
| tt | grpadff_sdfrbp_2 | 72.58 | 193.2 | 172.4 | 325.0 | -230.0 | 160.0 | -135.0 | 142.6 | 257.5 | 135.3 | 65.7 | 972.6 |
| tt | sg13g2_sdfrbp_2 (schematic) | 72.58 | 225.3 | 193.1 | 230.0 | -115.0 | 130.0 | -105.0 | 147.6 | 152.5 | 287.2 | 43.8 | 875.3 |
| tt | sg13g2_sdfrbp_2 (extracted) | 72.58 | 270.2 | 244.5 | 305.0 | -110.0 | 190.0 | -135.0 | 177.5 | 202.6 | 343.2 | 58.2 | 875.2 |
| ss | grpadff_sdfrbp_2 | 72.58 | 305.4 | 268.0 | 515.0 | -360.0 | 260.0 | -225.0 | 222.5 | 412.5 | 206.9 | 52.4 | 4544.3 |
| ss | sg13g2_sdfrbp_2 (schematic) | 72.58 | 349.8 | 302.4 | 370.0 | -185.0 | 220.0 | -175.0 | 227.5 | 242.5 | 460.3 | 34.9 | 4224.8 |
| ss | sg13g2_sdfrbp_2 (extracted) | 72.58 | 422.0 | 389.0 | 490.0 | -170.0 | 320.0 | -230.0 | 277.5 | 327.6 | 553.5 | 46.3 | 4224.5 |
| tt | grpadff_dfrbpe_1 | 68.95 | 207.3 | 178.6 | 305.0 | -205.0 | 145.0 | -130.0 | 132.6 | 242.5 | 134.5 | 58.3 | 826.4 |
| ss | grpadff_dfrbpe_1 | 68.95 | 328.7 | 280.7 | 480.0 | -320.0 | 240.0 | -215.0 | 212.5 | 377.5 | 205.7 | 46.6 | 3818.6 |
| tt | grpadff_sdfrsbp_1 | 97.98 | 194.2 | 164.1 | 355.0 | -230.0 | 165.0 | -140.0 | 117.5 | 297.5 | 153.2 | 58.8 | 1056.8 |
| tt | sg13g2_sdfbbp_1 (schematic) | 63.50 | 290.1 | 244.5 | 180.0 | -90.0 | 75.0 | -40.0 | 107.6 | 182.5 | 200.8 | 40.3 | 724.4 |
| tt | sg13g2_sdfbbp_1 (extracted) | 63.50 | 361.2 | 307.7 | 245.0 | -130.0 | 90.0 | -40.0 | 132.6 | 247.5 | 242.4 | 54.3 | 724.4 |
| ss | grpadff_sdfrsbp_1 | 97.98 | 306.5 | 256.5 | 560.0 | -365.0 | 270.0 | -235.0 | 187.5 | 477.6 | 234.9 | 47.1 | 4909.8 |
| ss | sg13g2_sdfbbp_1 (schematic) | 63.50 | 456.4 | 384.5 | 285.0 | -150.0 | 120.0 | -65.0 | 167.5 | 287.5 | 313.9 | 32.5 | 3451.2 |
| ss | sg13g2_sdfbbp_1 (extracted) | 63.50 | 573.7 | 486.8 | 400.0 | -220.0 | 145.0 | -65.0 | 207.6 | 392.5 | 380.7 | 43.6 | 3450.4 |

![grpadff_dfrbp_1, four device tiers](grpadff_dfrbp_1.png)

grpadff_dfrbp_1 (`make cells`, drawn by `grpadff/tiers.py` from `cells/dff/compact.py`): outer NMOS tier above VSS, inner NMOS below the NWell edge, inner PMOS above it, outer PMOS below VDD; Metal1 in the bands between the tiers, Metal2 on the 0.48 um tracks.


Setup and hold of every data input (rise / fall edge of the pin, ps) at the smallest and the largest slews of the Liberty tables (data slew / clock slew, ns), from the characterization (`make char`, build/char/<corner>/<cell>.json): each the worst over the data settings that next_state allows.

| corner | cell | pin | slews | setup rise | setup fall | hold rise | hold fall |
|---|---|---|---|---|---|---|---|
| tt | grpadff_dfrbp_1 | D | 0.0186 / 0.0186 | 145.0 | 165.0 | -100.0 | -75.0 |
| tt | grpadff_dfrbp_1 | D | 2.5074 / 2.5074 | 385.0 | 210.0 | -360.0 | -115.0 |
| ss | grpadff_dfrbp_1 | D | 0.0186 / 0.0186 | 240.0 | 255.0 | -170.0 | -115.0 |
| ss | grpadff_dfrbp_1 | D | 2.5074 / 2.5074 | 550.0 | 320.0 | -505.0 | -180.0 |
| tt | grpadff_dfrbp_1_h | D | 0.0186 / 0.0186 | 460.0 | 355.0 | -405.0 | -300.0 |
| tt | grpadff_dfrbp_1_h | D | 2.5074 / 2.5074 | 920.0 | 780.0 | -910.0 | -770.0 |
| ss | grpadff_dfrbp_1_h | D | 0.0186 / 0.0186 | 750.0 | 580.0 | -650.0 | -475.0 |
| ss | grpadff_dfrbp_1_h | D | 2.5074 / 2.5074 | 1275.0 | 1080.0 | -1260.0 | -1060.0 |
| tt | grpadff_dfrbp_2 | D | 0.0186 / 0.0186 | 145.0 | 170.0 | -105.0 | -75.0 |
| tt | grpadff_dfrbp_2 | D | 2.5074 / 2.5074 | 415.0 | 260.0 | -390.0 | -150.0 |
| ss | grpadff_dfrbp_2 | D | 0.0186 / 0.0186 | 240.0 | 265.0 | -170.0 | -115.0 |
| ss | grpadff_dfrbp_2 | D | 2.5074 / 2.5074 | 595.0 | 390.0 | -545.0 | -230.0 |
| tt | grpadff_dfsbp_1 | D | 0.0186 / 0.0186 | 185.0 | 185.0 | -100.0 | -150.0 |
| tt | grpadff_dfsbp_1 | D | 2.5074 / 2.5074 | 130.0 | 340.0 | -60.0 | -315.0 |
| ss | grpadff_dfsbp_1 | D | 0.0186 / 0.0186 | 295.0 | 295.0 | -150.0 | -240.0 |
| ss | grpadff_dfsbp_1 | D | 2.5074 / 2.5074 | 205.0 | 520.0 | -120.0 | -485.0 |
| tt | grpadff_sdfrbp_1 | D | 0.0186 / 0.0186 | 280.0 | 320.0 | -235.0 | -225.0 |
| tt | grpadff_sdfrbp_1 | D | 2.5074 / 2.5074 | 640.0 | 500.0 | -620.0 | -375.0 |
| tt | grpadff_sdfrbp_1 | SCD | 0.0186 / 0.0186 | 275.0 | 320.0 | -230.0 | -225.0 |
| tt | grpadff_sdfrbp_1 | SCD | 2.5074 / 2.5074 | 635.0 | 495.0 | -615.0 | -370.0 |
| tt | grpadff_sdfrbp_1 | SCE | 0.0186 / 0.0186 | 340.0 | 310.0 | -210.0 | -195.0 |
| tt | grpadff_sdfrbp_1 | SCE | 2.5074 / 2.5074 | 555.0 | 590.0 | -360.0 | -310.0 |
| ss | grpadff_sdfrbp_1 | D | 0.0186 / 0.0186 | 455.0 | 505.0 | -380.0 | -350.0 |
| ss | grpadff_sdfrbp_1 | D | 2.5074 / 2.5074 | 900.0 | 655.0 | -865.0 | -520.0 |
| ss | grpadff_sdfrbp_1 | SCD | 0.0186 / 0.0186 | 445.0 | 510.0 | -370.0 | -355.0 |
| ss | grpadff_sdfrbp_1 | SCD | 2.5074 / 2.5074 | 890.0 | 650.0 | -855.0 | -510.0 |
| ss | grpadff_sdfrbp_1 | SCE | 0.0186 / 0.0186 | 540.0 | 495.0 | -340.0 | -305.0 |
| ss | grpadff_sdfrbp_1 | SCE | 2.5074 / 2.5074 | 780.0 | 835.0 | -498.8 | -410.0 |
| tt | grpadff_sdfrbp_1_h | D | 0.0186 / 0.0186 | 600.0 | 515.0 | -540.0 | -460.0 |
| tt | grpadff_sdfrbp_1_h | D | 2.5074 / 2.5074 | 850.0 | 690.0 | -835.0 | -675.0 |
| tt | grpadff_sdfrbp_1_h | SCD | 0.0186 / 0.0186 | 590.0 | 520.0 | -535.0 | -460.0 |
| tt | grpadff_sdfrbp_1_h | SCD | 2.5074 / 2.5074 | 845.0 | 685.0 | -835.0 | -675.0 |
| tt | grpadff_sdfrbp_1_h | SCE | 0.0186 / 0.0186 | 575.0 | 635.0 | -489.1 | -430.0 |
| tt | grpadff_sdfrbp_1_h | SCE | 2.5074 / 2.5074 | 780.0 | 820.0 | -674.1 | -625.0 |
| ss | grpadff_sdfrbp_1_h | D | 0.0186 / 0.0186 | 970.0 | 835.0 | -865.0 | -725.0 |
| ss | grpadff_sdfrbp_1_h | D | 2.5074 / 2.5074 | 1270.0 | 1035.0 | -1250.0 | -1010.0 |
| ss | grpadff_sdfrbp_1_h | SCD | 0.0186 / 0.0186 | 960.0 | 835.0 | -855.0 | -730.0 |
| ss | grpadff_sdfrbp_1_h | SCD | 2.5074 / 2.5074 | 1265.0 | 1035.0 | -1245.0 | -1010.0 |
| ss | grpadff_sdfrbp_1_h | SCE | 0.0186 / 0.0186 | 940.0 | 1035.0 | -777.5 | -685.0 |
| ss | grpadff_sdfrbp_1_h | SCE | 2.5074 / 2.5074 | 1170.0 | 1245.0 | -1022.5 | -925.0 |
| tt | grpadff_sdfrbp_2 | D | 0.0186 / 0.0186 | 285.0 | 325.0 | -240.0 | -230.0 |
| tt | grpadff_sdfrbp_2 | D | 2.5074 / 2.5074 | 655.0 | 495.0 | -630.0 | -385.0 |
| tt | grpadff_sdfrbp_2 | SCD | 0.0186 / 0.0186 | 280.0 | 325.0 | -235.0 | -230.0 |
| tt | grpadff_sdfrbp_2 | SCD | 2.5074 / 2.5074 | 650.0 | 490.0 | -625.0 | -380.0 |
| tt | grpadff_sdfrbp_2 | SCE | 0.0186 / 0.0186 | 345.0 | 315.0 | -215.0 | -200.0 |
| tt | grpadff_sdfrbp_2 | SCE | 2.5074 / 2.5074 | 570.0 | 600.0 | -365.0 | -320.0 |
| ss | grpadff_sdfrbp_2 | D | 0.0186 / 0.0186 | 465.0 | 515.0 | -390.0 | -360.0 |
| ss | grpadff_sdfrbp_2 | D | 2.5074 / 2.5074 | 915.0 | 655.0 | -880.0 | -535.0 |
| ss | grpadff_sdfrbp_2 | SCD | 0.0186 / 0.0186 | 455.0 | 515.0 | -380.0 | -365.0 |
| ss | grpadff_sdfrbp_2 | SCD | 2.5074 / 2.5074 | 910.0 | 650.0 | -870.0 | -525.0 |
| ss | grpadff_sdfrbp_2 | SCE | 0.0186 / 0.0186 | 545.0 | 505.0 | -350.0 | -315.0 |
| ss | grpadff_sdfrbp_2 | SCE | 2.5074 / 2.5074 | 795.0 | 845.0 | -507.5 | -430.0 |
| tt | grpadff_dfrbpe_1 | D | 0.0186 / 0.0186 | 260.0 | 305.0 | -222.0 | -205.0 |
| tt | grpadff_dfrbpe_1 | D | 2.5074 / 2.5074 | 475.0 | 275.0 | -452.0 | -190.0 |
| tt | grpadff_dfrbpe_1 | DE | 0.0186 / 0.0186 | 320.0 | 275.0 | -225.9 | -183.1 |
| tt | grpadff_dfrbpe_1 | DE | 2.5074 / 2.5074 | 405.0 | 405.0 | -175.9 | -138.1 |
| ss | grpadff_dfrbpe_1 | D | 0.0186 / 0.0186 | 425.0 | 480.0 | -362.3 | -320.0 |
| ss | grpadff_dfrbpe_1 | D | 2.5074 / 2.5074 | 720.0 | 410.0 | -687.3 | -300.0 |
| ss | grpadff_dfrbpe_1 | DE | 0.0186 / 0.0186 | 505.0 | 445.0 | -373.1 | -285.0 |
| ss | grpadff_dfrbpe_1 | DE | 2.5074 / 2.5074 | 618.1 | 630.0 | -298.1 | -225.0 |
| tt | grpadff_sdfrsbp_1 | D | 0.0186 / 0.0186 | 285.0 | 355.0 | -240.0 | -230.0 |
| tt | grpadff_sdfrsbp_1 | D | 2.5074 / 2.5074 | 645.0 | 520.0 | -620.0 | -380.0 |
| tt | grpadff_sdfrsbp_1 | SCD | 0.0186 / 0.0186 | 280.0 | 355.0 | -235.0 | -235.0 |
| tt | grpadff_sdfrsbp_1 | SCD | 2.5074 / 2.5074 | 640.0 | 515.0 | -615.0 | -370.0 |
| tt | grpadff_sdfrsbp_1 | SCE | 0.0186 / 0.0186 | 375.0 | 325.0 | -215.0 | -200.0 |
| tt | grpadff_sdfrsbp_1 | SCE | 2.5074 / 2.5074 | 560.0 | 595.0 | -360.0 | -310.0 |
| ss | grpadff_sdfrsbp_1 | D | 0.0186 / 0.0186 | 465.0 | 560.0 | -385.0 | -365.0 |
| ss | grpadff_sdfrsbp_1 | D | 2.5074 / 2.5074 | 910.0 | 695.0 | -870.0 | -520.0 |
| ss | grpadff_sdfrsbp_1 | SCD | 0.0186 / 0.0186 | 455.0 | 565.0 | -380.0 | -365.0 |
| ss | grpadff_sdfrsbp_1 | SCD | 2.5074 / 2.5074 | 900.0 | 690.0 | -860.0 | -510.0 |
| ss | grpadff_sdfrsbp_1 | SCE | 0.0186 / 0.0186 | 595.0 | 520.0 | -350.0 | -320.0 |
| ss | grpadff_sdfrsbp_1 | SCE | 2.5074 / 2.5074 | 785.0 | 845.0 | -501.3 | -415.0 |

## Characterization cost

CPU-minutes of the ngspice runs of `make char` per flop and corner (each run's own user + system time, read by `grpadff.procs` from the kernel), per procedure of `grpadff/char/` and in all, with the number of runs.

| cell | corner | delay | leakage | async_arc | pulse_width | power | constraint | CPU-min | runs |
|---|---|---|---|---|---|---|---|---|---|
| grpadff_dfrbp_1 | tt | 0.9 | 0.1 | 1.0 | 0.4 | 0.1 | 3.1 | 5.6 | 608 |
| grpadff_dfrbp_1 | ss | 1.0 | 0.1 | 1.0 | 0.5 | 0.1 | 3.4 | 6.0 | 651 |
| grpadff_dfrbp_1 | ff | 1.0 | 0.1 | 1.0 | 0.4 | 0.1 | 2.9 | 5.5 | 569 |
| grpadff_dfrbp_1_h | tt | 2.0 | 0.1 | 2.0 | 0.9 | 0.1 | 5.6 | 10.9 | 635 |
| grpadff_dfrbp_1_h | ss | 2.0 | 0.1 | 2.1 | 1.0 | 0.1 | 6.2 | 11.5 | 673 |
| grpadff_dfrbp_1_h | ff | 2.0 | 0.1 | 2.1 | 0.9 | 0.1 | 5.2 | 10.5 | 591 |
| grpadff_dfrbp_2 | tt | 1.0 | 0.1 | 1.1 | 0.5 | 0.1 | 3.2 | 5.9 | 605 |
| grpadff_dfrbp_2 | ss | 1.0 | 0.1 | 1.1 | 0.5 | 0.1 | 3.5 | 6.2 | 647 |
| grpadff_dfrbp_2 | ff | 1.0 | 0.1 | 1.1 | 0.4 | 0.1 | 2.9 | 5.5 | 565 |
| grpadff_dfsbp_1 | tt | 0.9 | 0.1 | 1.0 | 0.5 | 0.1 | 3.1 | 5.5 | 618 |
| grpadff_dfsbp_1 | ss | 0.9 | 0.1 | 1.0 | 0.5 | 0.1 | 3.2 | 5.8 | 651 |
| grpadff_dfsbp_1 | ff | 1.0 | 0.1 | 1.1 | 0.5 | 0.1 | 2.6 | 5.4 | 573 |
| grpadff_sdfrbp_1 | tt | 1.2 | 0.4 | 1.3 | 0.6 | 0.3 | 11.5 | 15.3 | 1443 |
| grpadff_sdfrbp_1 | ss | 1.3 | 0.4 | 1.3 | 0.6 | 0.3 | 12.4 | 16.3 | 1544 |
| grpadff_sdfrbp_1 | ff | 1.3 | 0.4 | 1.3 | 0.6 | 0.3 | 10.8 | 14.7 | 1380 |
| grpadff_sdfrbp_1_h | tt | 2.3 | 0.6 | 2.4 | 1.1 | 0.5 | 20.4 | 27.4 | 1429 |
| grpadff_sdfrbp_1_h | ss | 2.4 | 0.6 | 2.5 | 1.1 | 0.5 | 23.0 | 30.0 | 1552 |
| grpadff_sdfrbp_1_h | ff | 2.3 | 0.6 | 2.5 | 1.0 | 0.5 | 18.7 | 25.6 | 1331 |
| grpadff_sdfrbp_2 | tt | 1.4 | 0.4 | 1.4 | 0.6 | 0.3 | 12.1 | 16.2 | 1448 |
| grpadff_sdfrbp_2 | ss | 1.3 | 0.4 | 1.4 | 0.6 | 0.3 | 13.5 | 17.5 | 1549 |
| grpadff_sdfrbp_2 | ff | 1.3 | 0.4 | 1.4 | 0.6 | 0.3 | 11.4 | 15.4 | 1374 |
| grpadff_dfrbpe_1 | tt | 1.3 | 0.2 | 1.4 | 0.6 | 0.2 | 7.6 | 11.3 | 1050 |
| grpadff_dfrbpe_1 | ss | 1.4 | 0.2 | 1.4 | 0.6 | 0.2 | 8.1 | 11.9 | 1126 |
| grpadff_dfrbpe_1 | ff | 1.3 | 0.2 | 1.4 | 0.5 | 0.2 | 6.6 | 10.2 | 950 |
| grpadff_sdfrsbp_1 | tt | 1.5 | 0.7 | 3.3 | 0.9 | 0.3 | 15.6 | 22.3 | 1827 |
| grpadff_sdfrsbp_1 | ss | 1.5 | 0.7 | 3.1 | 0.9 | 0.3 | 16.9 | 23.4 | 1961 |
| grpadff_sdfrsbp_1 | ff | 1.5 | 0.7 | 3.1 | 0.8 | 0.3 | 14.2 | 20.6 | 1718 |

grpadff_dfsbp_1 and grpadff_dfrbpe_1 have no kit twin (the kit has no set-only flop and no enable flop); grpadff_sdfrsbp_1 is compared with sg13g2_sdfbbp_1 (its RESET_B row; recovery/removal, pulse widths and SET_B arcs of both pins are in the Liberty).
