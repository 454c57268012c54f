# Critical charge

Critical charge of every storage node of every plain grpadff flop and of the kit's sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 (reported only), at tt and ss, and the drain spacing of the storage nodes (use case 3).

**Pulse.** A double-exponential current I(t) = Q / (tau_f - tau_r) x (exp(-t/tau_f) - exp(-t/tau_r)), tau_r = 5 ps, tau_f = 50 ps (the reference; the weakest node of each cell also at 20 and 200 ps), injected at one storage node and pulling it toward the opposite rail (out of a node at 1, into a node at 0). The current is piecewise linear through the double exponential, each corner a simulator time step, scaled to carry exactly Q.

**Upset.** The flop's stored state is wrong after the pulse has decayed: Q on the wrong side of VDD/2, read 0.2 ns before the end of the clock phase in which the struck latch holds (3.0 ns after the edge that starts it; the 200 ps pulse has decayed by then).

**Bench.** The extracted netlist (Magic, devices and coupling C) of each grpadff flop; each kit flop from its schematic SPICE and from its own layout extracted by the same Magic flow, both marked. Data pins at DC levels that store the value in mission mode (scan enable low, enable high), asynchronous inputs inactive, 5 fF on Q and Q_N, the kit's smallest clock slew. The master (holds while CLK is high) is struck around the rising edge at 1.5 ns; the slave (holds while CLK is low) around the falling edge at 1.5 ns, after a rising edge that loads it. Strike times: -100, -50, -25, +0, +25, +50 ps from that edge (the vulnerable window, the latch still transparent before it) and +1000 ps (the settled hold state).

**Search.** The critical charge is the smallest charge proven to upset: a bound that first proves an upset (5 fC, or the last strike time's charge x 1.25, doubled at most 9 times), then 9 halvings of [0, bound]; the bracket is the bound / 512. A point still holding at the last bound is shown as > that bound.

**Nodes.** Found from the schematic, not typed (`python -m grpadff.seu.nodes <cell>`): the nets on a feedback loop of restoring stages in the clock phase where the loop holds; mapped to the extracted netlist's nets by KLayout's netlist comparer on the device structure.

Reproduce: `make seu` (`python -m grpadff.seu`).

## Minimum per cell and corner

The smallest critical charge over every storage node, level, latch phase and strike time (tau_f 50 ps; the weakest node's finer strike times of the curve below included), where it lies, and the same node at the other fall times (its worst strike time).

| cell | corner | min fC | node | node at | latch | strike ps | tau_f 20 ps fC | tau_f 200 ps fC |
|---|---|---|---|---|---|---|---|---|
| grpadff_dfrbp_1 | tt | 13.5 | m1 | 0 | master (CLK=1) | +12.5 | 11.1 | 26.1 |
| grpadff_dfrbp_1 | ss | 10.5 | m1 | 0 | master (CLK=1) | +25 | 9.2 | 17.5 |
| grpadff_dfrbp_1_h | tt | > 2560 | every node | - | - | - | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | ss | > 2560 | every node | - | - | - | > 2560 | > 2560 |
| grpadff_dfrbp_2 | tt | 13.4 | m1 | 0 | master (CLK=1) | +0 | 11.2 | 25.5 |
| grpadff_dfrbp_2 | ss | 10.4 | m1 | 0 | master (CLK=1) | +12.5 | 9.2 | 17.3 |
| grpadff_dfsbp_1 | tt | 12.2 | s1 | 1 | slave (CLK=0) | +25 | 10.6 | 22.7 |
| grpadff_dfsbp_1 | ss | 9.9 | m1 | 0 | master (CLK=1) | +25 | 8.9 | 15.9 |
| grpadff_sdfrbp_1 | tt | 12.2 | s1 | 1 | slave (CLK=0) | +25 | 10.5 | 22.6 |
| grpadff_sdfrbp_1 | ss | 10.2 | s1 | 1 | slave (CLK=0) | +50 | 9.5 | 16.3 |
| grpadff_sdfrbp_1_h | tt | > 2560 | every node | - | - | - | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | ss | > 2560 | every node | - | - | - | > 2560 | > 2560 |
| grpadff_dfrbpe_1 | tt | 12.7 | m1 | 0 | master (CLK=1) | +12.5 | 10.5 | 24.2 |
| grpadff_dfrbpe_1 | ss | 10.0 | m1 | 0 | master (CLK=1) | +25 | 9.0 | 16.0 |
| grpadff_sdfrbp_2 | tt | 13.5 | m1 | 0 | master (CLK=1) | +0 | 11.3 | 25.7 |
| grpadff_sdfrbp_2 | ss | 10.5 | m1 | 0 | master (CLK=1) | +12.5 | 9.2 | 17.4 |
| grpadff_sdfrsbp_1 | tt | 14.0 | s1 | 1 | slave (CLK=0) | +25 | 12.2 | 25.1 |
| grpadff_sdfrsbp_1 | ss | 10.5 | s1 | 1 | slave (CLK=0) | +50 | 9.8 | 16.4 |
| sg13g2_dfrbp_1 (schematic) | tt | 5.1 | net6 | 0 | master (CLK=1) | +12.5 | 4.2 | 10.3 |
| sg13g2_dfrbp_1 (schematic) | ss | 3.8 | net6 | 0 | master (CLK=1) | +25 | 3.3 | 6.5 |
| sg13g2_dfrbp_1 (extracted) | tt | 7.0 | net6 | 0 | master (CLK=1) | +12.5 | 5.9 | 12.7 |
| sg13g2_dfrbp_1 (extracted) | ss | 5.5 | net6 | 0 | master (CLK=1) | +25 | 5.0 | 8.4 |
| sg13g2_sdfbbp_1 (schematic) | tt | 7.1 | DbbTG | 0 | master (CLK=1) | +12.5 | 5.6 | 15.3 |
| sg13g2_sdfbbp_1 (schematic) | ss | 5.2 | DbbTG | 0 | master (CLK=1) | +12.5 | 4.4 | 9.7 |
| sg13g2_sdfbbp_1 (extracted) | tt | 8.5 | DbbTG | 0 | master (CLK=1) | +12.5 | 7.1 | 16.8 |
| sg13g2_sdfbbp_1 (extracted) | ss | 6.6 | DbbTG | 0 | master (CLK=1) | +25 | 6.0 | 11.0 |

## Every storage node

Critical charge (fC, tau_f 50 ps) of each node at each level, in the phase where its latch holds: the smallest over the strike times (at the strike time in ps) and in the settled hold state.

| cell | latch | node | extracted net | node at | tt min fC | tt strike ps | tt settled fC | ss min fC | ss strike ps | ss settled fC |
|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_dfrbp_1 | master (CLK=1) | m1 | `a_232_1220#` | 1 | 18.3 | -25 | 18.4 | 14.4 | -25 | 14.7 |
| grpadff_dfrbp_1 | master (CLK=1) | m1 | `a_232_1220#` | 0 | 13.6 | +0 | 18.8 | 10.5 | +25 | 14.5 |
| grpadff_dfrbp_1 | master (CLK=1) | m2 | `a_792_76#` | 1 | 26.3 | +50 | 27.9 | 21.3 | +50 | 21.5 |
| grpadff_dfrbp_1 | master (CLK=1) | m2 | `a_792_76#` | 0 | 34.3 | +25 | 34.4 | 25.3 | +1000 | 25.3 |
| grpadff_dfrbp_1 | slave (CLK=0) | s1 | `a_104_530#` | 1 | 13.6 | +0 | 18.6 | 11.0 | +25 | 15.0 |
| grpadff_dfrbp_1 | slave (CLK=0) | s1 | `a_104_530#` | 0 | 19.3 | +1000 | 19.3 | 14.7 | +1000 | 14.7 |
| grpadff_dfrbp_1 | slave (CLK=0) | sq | `a_36_566#` | 1 | 29.1 | +1000 | 29.1 | 22.6 | +1000 | 22.6 |
| grpadff_dfrbp_1 | slave (CLK=0) | sq | `a_36_566#` | 0 | 32.9 | +50 | 35.4 | 26.5 | +1000 | 26.5 |
| grpadff_dfrbp_1_h | master (CLK=1) | m1 | `a_255_1102#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m1 | `a_255_1102#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m2 | `a_300_498#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m2 | `a_300_498#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m3 | `a_670_922#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m3 | `a_670_922#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m4 | `a_1983_1102#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m4 | `a_1983_1102#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s1 | `a_474_922#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s1 | `a_474_922#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s2 | `a_453_604#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s2 | `a_453_604#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s3 | `a_1648_506#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s3 | `a_1648_506#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s4 | `a_1072_96#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s4 | `a_1072_96#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbp_2 | master (CLK=1) | m1 | `a_232_1220#` | 1 | 18.4 | +1000 | 18.4 | 14.7 | -25 | 14.7 |
| grpadff_dfrbp_2 | master (CLK=1) | m1 | `a_232_1220#` | 0 | 13.4 | +0 | 18.9 | 10.5 | +25 | 14.6 |
| grpadff_dfrbp_2 | master (CLK=1) | m2 | `a_792_76#` | 1 | 27.3 | +50 | 27.9 | 21.6 | +1000 | 21.6 |
| grpadff_dfrbp_2 | master (CLK=1) | m2 | `a_792_76#` | 0 | 34.5 | +1000 | 34.5 | 25.4 | +1000 | 25.4 |
| grpadff_dfrbp_2 | slave (CLK=0) | s1 | `a_104_76#` | 1 | 19.6 | +0 | 24.3 | 15.3 | +25 | 19.4 |
| grpadff_dfrbp_2 | slave (CLK=0) | s1 | `a_104_76#` | 0 | 24.0 | +1000 | 24.0 | 18.9 | +1000 | 18.9 |
| grpadff_dfrbp_2 | slave (CLK=0) | sq | `a_232_566#` | 1 | 36.2 | +1000 | 36.2 | 29.1 | +1000 | 29.1 |
| grpadff_dfrbp_2 | slave (CLK=0) | sq | `a_232_566#` | 0 | 43.5 | +50 | 44.1 | 33.4 | +1000 | 33.4 |
| grpadff_dfsbp_1 | master (CLK=1) | m1 | `a_232_1220#` | 1 | 18.5 | -25 | 18.5 | 14.7 | -25 | 14.8 |
| grpadff_dfsbp_1 | master (CLK=1) | m1 | `a_232_1220#` | 0 | 12.7 | +25 | 18.9 | 9.9 | +25 | 14.6 |
| grpadff_dfsbp_1 | master (CLK=1) | m2 | `a_792_76#` | 1 | 27.5 | +50 | 27.9 | 21.6 | +1000 | 21.6 |
| grpadff_dfsbp_1 | master (CLK=1) | m2 | `a_792_76#` | 0 | 34.6 | +1000 | 34.6 | 25.4 | +1000 | 25.4 |
| grpadff_dfsbp_1 | slave (CLK=0) | s1 | `a_104_530#` | 1 | 12.2 | +25 | 18.7 | 10.2 | +50 | 15.0 |
| grpadff_dfsbp_1 | slave (CLK=0) | s1 | `a_104_530#` | 0 | 19.4 | +1000 | 19.4 | 14.6 | +1000 | 14.6 |
| grpadff_dfsbp_1 | slave (CLK=0) | sq | `a_36_566#` | 1 | 29.2 | +1000 | 29.2 | 22.4 | +1000 | 22.4 |
| grpadff_dfsbp_1 | slave (CLK=0) | sq | `a_36_566#` | 0 | 34.4 | +50 | 35.4 | 26.5 | +1000 | 26.5 |
| grpadff_sdfrbp_1 | master (CLK=1) | m1 | `a_232_1220#` | 1 | 18.4 | +1000 | 18.4 | 14.7 | +1000 | 14.7 |
| grpadff_sdfrbp_1 | master (CLK=1) | m1 | `a_232_1220#` | 0 | 13.5 | +0 | 18.9 | 10.6 | +25 | 14.6 |
| grpadff_sdfrbp_1 | master (CLK=1) | m2 | `a_792_76#` | 1 | 26.8 | +50 | 27.9 | 21.6 | +1000 | 21.6 |
| grpadff_sdfrbp_1 | master (CLK=1) | m2 | `a_792_76#` | 0 | 34.5 | +1000 | 34.5 | 25.4 | +1000 | 25.4 |
| grpadff_sdfrbp_1 | slave (CLK=0) | s1 | `a_104_530#` | 1 | 12.2 | +25 | 18.7 | 10.2 | +50 | 15.0 |
| grpadff_sdfrbp_1 | slave (CLK=0) | s1 | `a_104_530#` | 0 | 19.4 | +1000 | 19.4 | 14.8 | +1000 | 14.8 |
| grpadff_sdfrbp_1 | slave (CLK=0) | sq | `a_36_566#` | 1 | 29.2 | +1000 | 29.2 | 22.6 | +1000 | 22.6 |
| grpadff_sdfrbp_1 | slave (CLK=0) | sq | `a_36_566#` | 0 | 34.6 | +50 | 35.4 | 26.5 | +1000 | 26.5 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m1 | `a_255_1102#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m1 | `a_255_1102#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m2 | `a_300_498#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m2 | `a_300_498#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m3 | `a_670_922#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m3 | `a_670_922#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m4 | `a_1983_1102#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m4 | `a_1983_1102#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s1 | `a_474_922#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s1 | `a_474_922#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s2 | `a_453_604#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s2 | `a_453_604#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s3 | `a_1648_506#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s3 | `a_1648_506#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s4 | `a_1072_96#` | 1 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s4 | `a_1072_96#` | 0 | > 2560 | - | > 2560 | > 2560 | - | > 2560 |
| grpadff_dfrbpe_1 | master (CLK=1) | m1 | `a_232_1220#` | 1 | 18.6 | -25 | 18.7 | 14.9 | -25 | 14.9 |
| grpadff_dfrbpe_1 | master (CLK=1) | m1 | `a_232_1220#` | 0 | 12.9 | +25 | 19.1 | 10.0 | +25 | 14.8 |
| grpadff_dfrbpe_1 | master (CLK=1) | m2 | `a_792_76#` | 1 | 27.6 | +50 | 28.0 | 21.7 | +1000 | 21.7 |
| grpadff_dfrbpe_1 | master (CLK=1) | m2 | `a_792_76#` | 0 | 34.6 | +1000 | 34.6 | 25.5 | +1000 | 25.5 |
| grpadff_dfrbpe_1 | slave (CLK=0) | s1 | `a_104_530#` | 1 | 14.3 | +25 | 20.3 | 11.3 | +50 | 16.1 |
| grpadff_dfrbpe_1 | slave (CLK=0) | s1 | `a_104_530#` | 0 | 20.5 | +1000 | 20.5 | 15.5 | +1000 | 15.5 |
| grpadff_dfrbpe_1 | slave (CLK=0) | sq | `a_36_566#` | 1 | 34.4 | +1000 | 34.4 | 26.8 | +1000 | 26.8 |
| grpadff_dfrbpe_1 | slave (CLK=0) | sq | `a_36_566#` | 0 | 41.8 | +1000 | 41.8 | 31.5 | +1000 | 31.5 |
| grpadff_sdfrbp_2 | master (CLK=1) | m1 | `a_232_1220#` | 1 | 18.4 | +1000 | 18.4 | 14.7 | +1000 | 14.7 |
| grpadff_sdfrbp_2 | master (CLK=1) | m1 | `a_232_1220#` | 0 | 13.5 | +0 | 18.9 | 10.6 | +25 | 14.6 |
| grpadff_sdfrbp_2 | master (CLK=1) | m2 | `a_792_76#` | 1 | 26.8 | +50 | 27.9 | 21.5 | +1000 | 21.5 |
| grpadff_sdfrbp_2 | master (CLK=1) | m2 | `a_792_76#` | 0 | 34.5 | +1000 | 34.5 | 25.4 | +1000 | 25.4 |
| grpadff_sdfrbp_2 | slave (CLK=0) | s1 | `a_104_76#` | 1 | 18.1 | +25 | 24.2 | 13.7 | +50 | 19.0 |
| grpadff_sdfrbp_2 | slave (CLK=0) | s1 | `a_104_76#` | 0 | 24.3 | +1000 | 24.3 | 18.9 | +1000 | 18.9 |
| grpadff_sdfrbp_2 | slave (CLK=0) | sq | `a_232_566#` | 1 | 36.3 | +1000 | 36.3 | 28.7 | +1000 | 28.7 |
| grpadff_sdfrbp_2 | slave (CLK=0) | sq | `a_232_566#` | 0 | 43.7 | +1000 | 43.7 | 32.6 | +1000 | 32.6 |
| grpadff_sdfrsbp_1 | master (CLK=1) | m1 | `a_845_1220#` | 1 | 19.1 | +1000 | 19.1 | 15.3 | +1000 | 15.3 |
| grpadff_sdfrsbp_1 | master (CLK=1) | m1 | `a_845_1220#` | 0 | 14.5 | +0 | 20.2 | 11.6 | +25 | 15.8 |
| grpadff_sdfrsbp_1 | master (CLK=1) | m2 | `a_1368_76#` | 1 | 27.2 | +50 | 28.3 | 21.9 | +50 | 22.0 |
| grpadff_sdfrsbp_1 | master (CLK=1) | m2 | `a_1368_76#` | 0 | 24.1 | +25 | 24.2 | 18.5 | +1000 | 18.5 |
| grpadff_sdfrsbp_1 | slave (CLK=0) | s1 | `a_104_391#` | 1 | 14.0 | +25 | 20.4 | 10.5 | +50 | 16.0 |
| grpadff_sdfrsbp_1 | slave (CLK=0) | s1 | `a_104_391#` | 0 | 21.7 | +1000 | 21.7 | 16.9 | +1000 | 16.9 |
| grpadff_sdfrsbp_1 | slave (CLK=0) | sq | `a_36_566#` | 1 | 31.3 | +1000 | 31.3 | 24.7 | +1000 | 24.7 |
| grpadff_sdfrsbp_1 | slave (CLK=0) | sq | `a_36_566#` | 0 | 26.7 | +25 | 26.8 | 20.3 | +50 | 20.5 |
| sg13g2_dfrbp_1 (schematic) | master (CLK=1) | net4 | `(schematic)` | 1 | 23.5 | +0 | 40.7 | 19.3 | +0 | 33.1 |
| sg13g2_dfrbp_1 (schematic) | master (CLK=1) | net4 | `(schematic)` | 0 | 29.4 | +25 | 46.0 | 32.2 | +50 | 34.5 |
| sg13g2_dfrbp_1 (schematic) | master (CLK=1) | net6 | `(schematic)` | 1 | 6.2 | +50 | 9.2 | 6.8 | -25 | 7.2 |
| sg13g2_dfrbp_1 (schematic) | master (CLK=1) | net6 | `(schematic)` | 0 | 5.3 | +0 | 10.6 | 3.8 | +25 | 7.9 |
| sg13g2_dfrbp_1 (schematic) | slave (CLK=0) | net2 | `(schematic)` | 1 | 12.9 | +1000 | 12.9 | 10.4 | +1000 | 10.4 |
| sg13g2_dfrbp_1 (schematic) | slave (CLK=0) | net2 | `(schematic)` | 0 | 10.6 | +50 | 11.0 | 7.8 | +50 | 7.9 |
| sg13g2_dfrbp_1 (schematic) | slave (CLK=0) | net5 | `(schematic)` | 1 | 11.2 | +25 | 13.0 | 8.7 | +25 | 10.5 |
| sg13g2_dfrbp_1 (schematic) | slave (CLK=0) | net5 | `(schematic)` | 0 | 16.3 | +50 | 16.7 | 13.0 | +1000 | 13.0 |
| sg13g2_dfrbp_1 (extracted) | master (CLK=1) | net4 | `a_324_432#` | 1 | 33.3 | +0 | 53.4 | 29.4 | +0 | 45.7 |
| sg13g2_dfrbp_1 (extracted) | master (CLK=1) | net4 | `a_324_432#` | 0 | 39.1 | +25 | 59.6 | 31.5 | +50 | 47.1 |
| sg13g2_dfrbp_1 (extracted) | master (CLK=1) | net6 | `a_298_337#` | 1 | 7.5 | +50 | 11.5 | 6.2 | +50 | 9.2 |
| sg13g2_dfrbp_1 (extracted) | master (CLK=1) | net6 | `a_298_337#` | 0 | 7.1 | +25 | 12.9 | 5.5 | +25 | 9.9 |
| sg13g2_dfrbp_1 (extracted) | slave (CLK=0) | net2 | `a_1840_334#` | 1 | 15.3 | +1000 | 15.3 | 12.6 | +1000 | 12.6 |
| sg13g2_dfrbp_1 (extracted) | slave (CLK=0) | net2 | `a_1840_334#` | 0 | 12.1 | +50 | 12.6 | 9.2 | +1000 | 9.2 |
| sg13g2_dfrbp_1 (extracted) | slave (CLK=0) | net5 | `a_1583_191#` | 1 | 11.7 | +25 | 14.8 | 9.4 | +50 | 12.2 |
| sg13g2_dfrbp_1 (extracted) | slave (CLK=0) | net5 | `a_1583_191#` | 0 | 19.0 | +1000 | 19.0 | 14.8 | +1000 | 14.8 |
| sg13g2_sdfbbp_1 (schematic) | master (CLK=1) | DbLatchM | `(schematic)` | 1 | 14.5 | +0 | 16.5 | 11.7 | +0 | 13.3 |
| sg13g2_sdfbbp_1 (schematic) | master (CLK=1) | DbLatchM | `(schematic)` | 0 | 17.0 | +0 | 17.9 | 12.6 | +25 | 13.2 |
| sg13g2_sdfbbp_1 (schematic) | master (CLK=1) | DbbTG | `(schematic)` | 1 | 8.2 | +50 | 8.4 | 6.6 | +1000 | 6.6 |
| sg13g2_sdfbbp_1 (schematic) | master (CLK=1) | DbbTG | `(schematic)` | 0 | 7.1 | +0 | 12.2 | 5.2 | +25 | 8.9 |
| sg13g2_sdfbbp_1 (schematic) | slave (CLK=0) | DbbLatch2 | `(schematic)` | 1 | 7.5 | +25 | 9.6 | 5.7 | +25 | 7.6 |
| sg13g2_sdfbbp_1 (schematic) | slave (CLK=0) | DbbLatch2 | `(schematic)` | 0 | 13.4 | +1000 | 13.4 | 9.6 | +1000 | 9.6 |
| sg13g2_sdfbbp_1 (schematic) | slave (CLK=0) | pre_q | `(schematic)` | 1 | 22.8 | +0 | 24.3 | 18.3 | +25 | 19.6 |
| sg13g2_sdfbbp_1 (schematic) | slave (CLK=0) | pre_q | `(schematic)` | 0 | 25.7 | +0 | 27.5 | 19.9 | +25 | 20.7 |
| sg13g2_sdfbbp_1 (extracted) | master (CLK=1) | DbLatchM | `a_1339_271#` | 1 | 18.4 | +0 | 20.4 | 15.2 | +0 | 17.0 |
| sg13g2_sdfbbp_1 (extracted) | master (CLK=1) | DbLatchM | `a_1339_271#` | 0 | 20.7 | +50 | 21.4 | 16.3 | +1000 | 16.3 |
| sg13g2_sdfbbp_1 (extracted) | master (CLK=1) | DbbTG | `a_1179_136#` | 1 | 10.5 | +1000 | 10.5 | 8.5 | +1000 | 8.5 |
| sg13g2_sdfbbp_1 (extracted) | master (CLK=1) | DbbTG | `a_1179_136#` | 0 | 8.7 | +25 | 14.7 | 6.6 | +25 | 11.0 |
| sg13g2_sdfbbp_1 (extracted) | slave (CLK=0) | DbbLatch2 | `a_1962_460#` | 1 | 9.7 | +25 | 11.6 | 7.8 | +50 | 9.4 |
| sg13g2_sdfbbp_1 (extracted) | slave (CLK=0) | DbbLatch2 | `a_1962_460#` | 0 | 15.3 | +1000 | 15.3 | 11.6 | +1000 | 11.6 |
| sg13g2_sdfbbp_1 (extracted) | slave (CLK=0) | pre_q | `a_2128_482#` | 1 | 26.4 | +50 | 27.5 | 22.3 | +50 | 23.0 |
| sg13g2_sdfbbp_1 (extracted) | slave (CLK=0) | pre_q | `a_2128_482#` | 0 | 31.1 | +1000 | 31.1 | 23.9 | +1000 | 23.9 |

## Strike-time curve of the weakest node

Critical charge (fC, tau_f 50 ps) of each cell's weakest node (node, level) against the strike time from the edge that starts its latch's hold phase; the last column is the settled hold state.

![critical charge against strike time](seu_curve.png)

| cell | corner | node | -150 ps | -100 ps | -75 ps | -50 ps | -25 ps | -12.5 ps | +0 ps | +12.5 ps | +25 ps | +50 ps | +100 ps | +200 ps | +1000 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| grpadff_dfrbp_1 | tt | m1 at 0 | 20.9 | 19.0 | 17.9 | 16.5 | 14.8 | 14.1 | 13.6 | 13.5 | 14.2 | 16.5 | 18.2 | 18.6 | 18.8 |
| grpadff_dfrbp_1 | ss | m1 at 0 | 15.2 | 14.1 | 13.4 | 12.6 | 11.7 | 11.2 | 10.8 | 10.5 | 10.5 | 11.3 | 13.5 | 14.2 | 14.5 |
| grpadff_dfrbp_1_h | tt | m1 at 1 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | ss | m1 at 1 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_2 | tt | m1 at 0 | 20.9 | 19.0 | 17.8 | 16.3 | 14.6 | 13.9 | 13.4 | 13.4 | 14.1 | 16.2 | 17.9 | 18.6 | 18.9 |
| grpadff_dfrbp_2 | ss | m1 at 0 | 15.2 | 14.0 | 13.3 | 12.5 | 11.5 | 11.1 | 10.7 | 10.4 | 10.5 | 11.4 | 13.4 | 14.3 | 14.6 |
| grpadff_dfsbp_1 | tt | s1 at 1 | 25.0 | 21.3 | 19.3 | 17.3 | 15.2 | 14.2 | 13.1 | 12.4 | 12.2 | 13.4 | 17.4 | 18.5 | 18.7 |
| grpadff_dfsbp_1 | ss | m1 at 0 | 15.6 | 14.3 | 13.6 | 12.8 | 11.8 | 11.2 | 10.6 | 10.1 | 9.9 | 10.1 | 11.9 | 13.7 | 14.6 |
| grpadff_sdfrbp_1 | tt | s1 at 1 | 25.2 | 21.5 | 19.5 | 17.5 | 15.4 | 14.3 | 13.3 | 12.4 | 12.2 | 13.1 | 17.2 | 18.5 | 18.7 |
| grpadff_sdfrbp_1 | ss | s1 at 1 | 18.0 | 16.1 | 15.1 | 14.1 | 13.0 | 12.4 | 11.7 | 11.1 | 10.6 | 10.2 | 11.6 | 14.7 | 15.0 |
| grpadff_sdfrbp_1_h | tt | m1 at 1 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | ss | m1 at 1 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbpe_1 | tt | m1 at 0 | 21.6 | 19.5 | 18.2 | 16.5 | 14.7 | 13.8 | 13.1 | 12.7 | 12.9 | 14.7 | 18.1 | 18.9 | 19.1 |
| grpadff_dfrbpe_1 | ss | m1 at 0 | 15.7 | 14.5 | 13.8 | 12.9 | 11.9 | 11.3 | 10.8 | 10.3 | 10.0 | 10.2 | 12.0 | 13.7 | 14.8 |
| grpadff_sdfrbp_2 | tt | m1 at 0 | 21.0 | 19.1 | 17.9 | 16.3 | 14.6 | 13.9 | 13.5 | 13.5 | 14.4 | 16.6 | 18.3 | 18.8 | 18.9 |
| grpadff_sdfrbp_2 | ss | m1 at 0 | 15.3 | 14.1 | 13.4 | 12.5 | 11.5 | 11.0 | 10.6 | 10.5 | 10.6 | 11.6 | 13.5 | 14.3 | 14.6 |
| grpadff_sdfrsbp_1 | tt | s1 at 1 | 25.8 | 22.7 | 20.9 | 19.1 | 17.1 | 16.2 | 15.2 | 14.3 | 14.0 | 14.9 | 19.3 | 20.3 | 20.4 |
| grpadff_sdfrsbp_1 | ss | s1 at 1 | 18.6 | 16.7 | 15.6 | 14.5 | 13.4 | 12.7 | 12.1 | 11.4 | 10.9 | 10.5 | 11.8 | 15.3 | 16.0 |
| sg13g2_dfrbp_1 (schematic) | tt | net6 at 0 | 12.1 | 9.8 | 8.6 | 7.3 | 6.2 | 5.6 | 5.3 | 5.1 | 5.4 | 6.5 | 7.6 | 9.7 | 10.6 |
| sg13g2_dfrbp_1 (schematic) | ss | net6 at 0 | 7.8 | 6.6 | 6.0 | 5.3 | 4.7 | 4.3 | 4.1 | 3.9 | 3.8 | 4.2 | 5.1 | 6.1 | 7.9 |
| sg13g2_dfrbp_1 (extracted) | tt | net6 at 0 | 13.8 | 11.8 | 10.7 | 9.6 | 8.4 | 7.8 | 7.3 | 7.0 | 7.1 | 8.2 | 9.6 | 11.3 | 12.9 |
| sg13g2_dfrbp_1 (extracted) | ss | net6 at 0 | 9.5 | 8.5 | 7.9 | 7.3 | 6.6 | 6.2 | 5.9 | 5.6 | 5.5 | 5.7 | 6.8 | 7.8 | 9.9 |
| sg13g2_sdfbbp_1 (schematic) | tt | DbbTG at 0 | 13.1 | 11.1 | 10.1 | 9.2 | 8.2 | 7.6 | 7.1 | 7.1 | 7.8 | 10.4 | 11.9 | 12.1 | 12.2 |
| sg13g2_sdfbbp_1 (schematic) | ss | DbbTG at 0 | 8.9 | 8.0 | 7.6 | 7.1 | 6.4 | 5.9 | 5.5 | 5.2 | 5.2 | 6.0 | 8.0 | 8.6 | 8.9 |
| sg13g2_sdfbbp_1 (extracted) | tt | DbbTG at 0 | 15.4 | 13.5 | 12.7 | 11.7 | 10.5 | 9.7 | 9.0 | 8.5 | 8.7 | 10.5 | 13.9 | 14.6 | 14.7 |
| sg13g2_sdfbbp_1 (extracted) | ss | DbbTG at 0 | 11.1 | 10.3 | 9.9 | 9.3 | 8.5 | 8.0 | 7.4 | 6.9 | 6.6 | 6.7 | 8.7 | 10.8 | 11.0 |

## Pair strikes

Two storage nodes of one latch struck together (the same pulse and charge on each, each toward its opposite rail), for every pair of nodes of each latch and both stored values: the critical charge per node (fC, tau_f 50 ps) at strike times +0, +1000 ps; levels: of node a and node b before the strike. A pair that holds up to the bound cannot be upset together; the others must not be reached by one charge-collection event: the drains that collect (n of a node at 1, p of a node at 0) must lie apart (spacing below).

| cell | latch | pair | stored | levels | tt +0 ps | tt +1000 ps | ss +0 ps | ss +1000 ps |
|---|---|---|---|---|---|---|---|---|
| grpadff_dfrbp_1 | master (CLK=1) | m1 + m2 | 0 | 10 | 11.6 | 11.1 | 8.8 | 8.3 |
| grpadff_dfrbp_1 | master (CLK=1) | m1 + m2 | 1 | 01 | 9.6 | 10.7 | 7.5 | 8.0 |
| grpadff_dfrbp_1 | slave (CLK=0) | s1 + sq | 0 | 10 | 9.8 | 11.0 | 7.9 | 8.3 |
| grpadff_dfrbp_1 | slave (CLK=0) | s1 + sq | 1 | 01 | 13.5 | 10.7 | 10.6 | 8.0 |
| grpadff_dfrbp_1_h | master (CLK=1) | m1 + m2 | 0 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m1 + m3 | 0 | 11 | 23.3 | 19.5 | 18.7 | 15.8 |
| grpadff_dfrbp_1_h | master (CLK=1) | m1 + m4 | 0 | 10 | 13.5 | 11.0 | 11.1 | 9.2 |
| grpadff_dfrbp_1_h | master (CLK=1) | m2 + m3 | 0 | 01 | 12.9 | 11.0 | 10.4 | 9.3 |
| grpadff_dfrbp_1_h | master (CLK=1) | m2 + m4 | 0 | 00 | 28.4 | 25.2 | 21.7 | 18.8 |
| grpadff_dfrbp_1_h | master (CLK=1) | m3 + m4 | 0 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m1 + m2 | 1 | 01 | 12.5 | 10.9 | 10.5 | 9.2 |
| grpadff_dfrbp_1_h | master (CLK=1) | m1 + m3 | 1 | 00 | 27.4 | 25.2 | 21.1 | 18.8 |
| grpadff_dfrbp_1_h | master (CLK=1) | m1 + m4 | 1 | 01 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m2 + m3 | 1 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | master (CLK=1) | m2 + m4 | 1 | 11 | 22.3 | 19.4 | 18.1 | 15.8 |
| grpadff_dfrbp_1_h | master (CLK=1) | m3 + m4 | 1 | 01 | 12.7 | 10.8 | 10.8 | 9.2 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s1 + s2 | 0 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s1 + s3 | 0 | 11 | 23.7 | 22.7 | 19.5 | 18.2 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s1 + s4 | 0 | 10 | 15.6 | 10.0 | 13.4 | 8.5 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s2 + s3 | 0 | 01 | 17.3 | 14.4 | 13.8 | 11.1 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s2 + s4 | 0 | 00 | 33.8 | 26.7 | 24.8 | 20.2 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s3 + s4 | 0 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s1 + s2 | 1 | 01 | 17.0 | 10.9 | 14.8 | 9.3 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s1 + s3 | 1 | 00 | 37.9 | 28.4 | 28.1 | 21.4 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s1 + s4 | 1 | 01 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s2 + s3 | 1 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s2 + s4 | 1 | 11 | 23.7 | 20.5 | 19.7 | 16.7 |
| grpadff_dfrbp_1_h | slave (CLK=0) | s3 + s4 | 1 | 01 | 20.6 | 13.6 | 17.9 | 11.5 |
| grpadff_dfrbp_2 | master (CLK=1) | m1 + m2 | 0 | 10 | 11.5 | 11.1 | 8.8 | 8.3 |
| grpadff_dfrbp_2 | master (CLK=1) | m1 + m2 | 1 | 01 | 9.6 | 10.7 | 7.5 | 8.0 |
| grpadff_dfrbp_2 | slave (CLK=0) | s1 + sq | 0 | 10 | 12.5 | 13.6 | 9.9 | 10.5 |
| grpadff_dfrbp_2 | slave (CLK=0) | s1 + sq | 1 | 01 | 15.7 | 13.2 | 12.9 | 10.2 |
| grpadff_dfsbp_1 | master (CLK=1) | m1 + m2 | 1 | 10 | 11.9 | 11.1 | 9.2 | 8.3 |
| grpadff_dfsbp_1 | master (CLK=1) | m1 + m2 | 0 | 01 | 9.6 | 10.7 | 7.8 | 8.0 |
| grpadff_dfsbp_1 | slave (CLK=0) | s1 + sq | 1 | 10 | 9.8 | 11.0 | 8.1 | 8.3 |
| grpadff_dfsbp_1 | slave (CLK=0) | s1 + sq | 0 | 01 | 14.8 | 10.7 | 12.0 | 8.0 |
| grpadff_sdfrbp_1 | master (CLK=1) | m1 + m2 | 0 | 10 | 11.6 | 11.1 | 8.7 | 8.3 |
| grpadff_sdfrbp_1 | master (CLK=1) | m1 + m2 | 1 | 01 | 9.6 | 10.7 | 7.5 | 8.0 |
| grpadff_sdfrbp_1 | slave (CLK=0) | s1 + sq | 0 | 10 | 10.0 | 11.0 | 8.2 | 8.3 |
| grpadff_sdfrbp_1 | slave (CLK=0) | s1 + sq | 1 | 01 | 15.1 | 10.7 | 12.6 | 8.0 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m1 + m2 | 0 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m1 + m3 | 0 | 11 | 23.0 | 19.5 | 18.5 | 15.8 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m1 + m4 | 0 | 10 | 13.4 | 11.0 | 11.4 | 9.2 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m2 + m3 | 0 | 01 | 12.9 | 11.0 | 10.9 | 9.3 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m2 + m4 | 0 | 00 | 28.2 | 25.2 | 21.6 | 18.8 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m3 + m4 | 0 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m1 + m2 | 1 | 01 | 12.5 | 10.9 | 10.4 | 9.2 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m1 + m3 | 1 | 00 | 27.4 | 25.2 | 21.2 | 18.8 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m1 + m4 | 1 | 01 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m2 + m3 | 1 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m2 + m4 | 1 | 11 | 22.3 | 19.4 | 18.2 | 15.8 |
| grpadff_sdfrbp_1_h | master (CLK=1) | m3 + m4 | 1 | 01 | 12.7 | 10.8 | 10.3 | 9.2 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s1 + s2 | 0 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s1 + s3 | 0 | 11 | 23.7 | 22.7 | 19.6 | 18.2 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s1 + s4 | 0 | 10 | 15.6 | 10.0 | 13.4 | 8.5 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s2 + s3 | 0 | 01 | 17.3 | 14.5 | 13.9 | 11.2 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s2 + s4 | 0 | 00 | 33.8 | 26.7 | 25.0 | 20.2 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s3 + s4 | 0 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s1 + s2 | 1 | 01 | 17.0 | 10.9 | 14.8 | 9.3 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s1 + s3 | 1 | 00 | 38.0 | 28.4 | 28.1 | 21.4 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s1 + s4 | 1 | 01 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s2 + s3 | 1 | 10 | > 2560 | > 2560 | > 2560 | > 2560 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s2 + s4 | 1 | 11 | 23.7 | 20.5 | 19.6 | 16.7 |
| grpadff_sdfrbp_1_h | slave (CLK=0) | s3 + s4 | 1 | 01 | 20.7 | 13.7 | 18.0 | 11.6 |
| grpadff_dfrbpe_1 | master (CLK=1) | m1 + m2 | 0 | 10 | 11.8 | 11.2 | 9.3 | 8.4 |
| grpadff_dfrbpe_1 | master (CLK=1) | m1 + m2 | 1 | 01 | 9.7 | 10.7 | 7.9 | 8.1 |
| grpadff_dfrbpe_1 | slave (CLK=0) | s1 + sq | 0 | 10 | 11.0 | 12.2 | 8.8 | 9.4 |
| grpadff_dfrbpe_1 | slave (CLK=0) | s1 + sq | 1 | 01 | 16.2 | 12.0 | 12.8 | 9.1 |
| grpadff_sdfrbp_2 | master (CLK=1) | m1 + m2 | 0 | 10 | 11.5 | 11.1 | 8.8 | 8.3 |
| grpadff_sdfrbp_2 | master (CLK=1) | m1 + m2 | 1 | 01 | 9.6 | 10.7 | 7.5 | 8.0 |
| grpadff_sdfrbp_2 | slave (CLK=0) | s1 + sq | 0 | 10 | 12.7 | 13.5 | 10.0 | 10.4 |
| grpadff_sdfrbp_2 | slave (CLK=0) | s1 + sq | 1 | 01 | 17.5 | 13.1 | 14.6 | 10.2 |
| grpadff_sdfrsbp_1 | master (CLK=1) | m1 + m2 | 0 | 10 | 11.1 | 10.7 | 8.8 | 8.2 |
| grpadff_sdfrsbp_1 | master (CLK=1) | m1 + m2 | 1 | 01 | 9.8 | 11.0 | 7.7 | 8.3 |
| grpadff_sdfrsbp_1 | slave (CLK=0) | s1 + sq | 0 | 10 | 10.5 | 11.2 | 8.3 | 8.6 |
| grpadff_sdfrsbp_1 | slave (CLK=0) | s1 + sq | 1 | 01 | 16.1 | 11.5 | 13.5 | 8.8 |
| sg13g2_dfrbp_1 (schematic) | master (CLK=1) | net4 + net6 | 1 | 10 | 4.5 | 8.1 | 3.5 | 6.1 |
| sg13g2_dfrbp_1 (schematic) | master (CLK=1) | net4 + net6 | 0 | 01 | 5.4 | 7.4 | 5.5 | 5.7 |
| sg13g2_dfrbp_1 (schematic) | slave (CLK=0) | net2 + net5 | 0 | 10 | 7.7 | 6.2 | 6.5 | 4.7 |
| sg13g2_dfrbp_1 (schematic) | slave (CLK=0) | net2 + net5 | 1 | 01 | 6.4 | 6.2 | 4.8 | 4.6 |
| sg13g2_dfrbp_1 (extracted) | master (CLK=1) | net4 + net6 | 1 | 10 | 6.2 | 10.2 | 5.1 | 7.9 |
| sg13g2_dfrbp_1 (extracted) | master (CLK=1) | net4 + net6 | 0 | 01 | 6.9 | 9.2 | 5.6 | 7.3 |
| sg13g2_dfrbp_1 (extracted) | slave (CLK=0) | net2 + net5 | 0 | 10 | 9.9 | 7.1 | 8.6 | 5.5 |
| sg13g2_dfrbp_1 (extracted) | slave (CLK=0) | net2 + net5 | 1 | 01 | 7.2 | 7.1 | 5.6 | 5.4 |
| sg13g2_sdfbbp_1 (schematic) | master (CLK=1) | DbLatchM + DbbTG | 1 | 10 | 5.2 | 6.7 | 4.0 | 4.9 |
| sg13g2_sdfbbp_1 (schematic) | master (CLK=1) | DbLatchM + DbbTG | 0 | 01 | 6.2 | 5.6 | 4.8 | 4.3 |
| sg13g2_sdfbbp_1 (schematic) | slave (CLK=0) | DbbLatch2 + pre_q | 0 | 10 | 6.2 | 6.9 | 5.0 | 5.4 |
| sg13g2_sdfbbp_1 (schematic) | slave (CLK=0) | DbbLatch2 + pre_q | 1 | 01 | 9.9 | 8.2 | 7.5 | 6.1 |
| sg13g2_sdfbbp_1 (extracted) | master (CLK=1) | DbLatchM + DbbTG | 1 | 10 | 6.6 | 8.3 | 5.3 | 6.3 |
| sg13g2_sdfbbp_1 (extracted) | master (CLK=1) | DbLatchM + DbbTG | 0 | 01 | 8.1 | 7.1 | 6.5 | 5.5 |
| sg13g2_sdfbbp_1 (extracted) | slave (CLK=0) | DbbLatch2 + pre_q | 0 | 10 | 8.4 | 8.3 | 6.9 | 6.5 |
| sg13g2_sdfbbp_1 (extracted) | slave (CLK=0) | DbbLatch2 + pre_q | 1 | 01 | 11.7 | 9.5 | 9.5 | 7.2 |

## Drain spacing of the storage nodes

Minimum edge-to-edge distance (um) between the drain diffusions of each pair of storage nodes of a latch (n to n, p to p, any), measured on the layout by `grpadff/seu/spacing.py` (klayout.db: its own connectivity extraction, net names from a cross-reference with the schematic CDL). Kit cells from the kit GDS and CDL. n-p: the n drains of node a to the p drains of node b; p-n the other way. A strike upsets a node at 1 through its n drains and a node at 0 through its p drains: the pair strikes above say which of these distances counts.

| cell | latch | node a | node b | n-n um | p-p um | n-p um | p-n um | any um |
|---|---|---|---|---|---|---|---|---|
| grpadff_dfrbp_1 | master | m1 | m2 | 1.931 | 1.518 | 3.070 | 2.826 | 1.518 |
| grpadff_dfrbp_1 | slave | s1 | sq | 2.665 | 1.375 | 2.736 | 1.508 | 1.375 |
| grpadff_dfrbp_1_h | master | m1 | m2 | 2.500 | 8.260 | 3.670 | 6.747 | 2.500 |
| grpadff_dfrbp_1_h | master | m1 | m3 | 5.380 | 5.380 | 3.695 | 4.621 | 3.695 |
| grpadff_dfrbp_1_h | master | m1 | m4 | 8.260 | 2.500 | 6.747 | 1.769 | 1.769 |
| grpadff_dfrbp_1_h | master | m2 | m3 | 2.500 | 0.680 | 2.244 | 6.304 | 0.680 |
| grpadff_dfrbp_1_h | master | m2 | m4 | 5.380 | 5.380 | 4.621 | 8.806 | 4.621 |
| grpadff_dfrbp_1_h | master | m3 | m4 | 2.500 | 2.500 | 3.670 | 6.304 | 2.500 |
| grpadff_dfrbp_1_h | slave | s1 | s2 | 8.260 | 1.677 | 3.703 | 5.840 | 1.677 |
| grpadff_dfrbp_1_h | slave | s1 | s3 | 5.380 | 5.380 | 9.840 | 4.052 | 4.052 |
| grpadff_dfrbp_1_h | slave | s1 | s4 | 2.500 | 2.500 | 7.248 | 3.127 | 2.500 |
| grpadff_dfrbp_1_h | slave | s2 | s3 | 2.500 | 8.260 | 3.703 | 5.840 | 2.500 |
| grpadff_dfrbp_1_h | slave | s2 | s4 | 5.380 | 5.380 | 4.052 | 4.052 | 4.052 |
| grpadff_dfrbp_1_h | slave | s3 | s4 | 2.500 | 2.500 | 3.703 | 7.248 | 2.500 |
| grpadff_dfrbp_2 | master | m1 | m2 | 1.931 | 1.518 | 3.070 | 2.826 | 1.518 |
| grpadff_dfrbp_2 | slave | s1 | sq | 1.685 | 0.395 | 1.795 | 0.735 | 0.395 |
| grpadff_dfsbp_1 | master | m1 | m2 | 1.931 | 1.518 | 3.070 | 2.826 | 1.518 |
| grpadff_dfsbp_1 | slave | s1 | sq | 2.665 | 1.375 | 2.736 | 1.508 | 1.375 |
| grpadff_sdfrbp_1 | master | m1 | m2 | 1.931 | 1.518 | 3.070 | 2.826 | 1.518 |
| grpadff_sdfrbp_1 | slave | s1 | sq | 2.665 | 1.375 | 2.736 | 1.508 | 1.375 |
| grpadff_sdfrbp_1_h | master | m1 | m2 | 2.500 | 8.260 | 3.670 | 6.747 | 2.500 |
| grpadff_sdfrbp_1_h | master | m1 | m3 | 5.380 | 5.380 | 3.695 | 4.621 | 3.695 |
| grpadff_sdfrbp_1_h | master | m1 | m4 | 8.260 | 2.500 | 6.747 | 1.769 | 1.769 |
| grpadff_sdfrbp_1_h | master | m2 | m3 | 2.500 | 0.680 | 2.244 | 6.304 | 0.680 |
| grpadff_sdfrbp_1_h | master | m2 | m4 | 5.380 | 5.380 | 4.621 | 8.806 | 4.621 |
| grpadff_sdfrbp_1_h | master | m3 | m4 | 2.500 | 2.500 | 3.670 | 6.304 | 2.500 |
| grpadff_sdfrbp_1_h | slave | s1 | s2 | 8.260 | 1.677 | 3.703 | 5.840 | 1.677 |
| grpadff_sdfrbp_1_h | slave | s1 | s3 | 5.380 | 5.380 | 9.840 | 4.052 | 4.052 |
| grpadff_sdfrbp_1_h | slave | s1 | s4 | 2.500 | 2.500 | 7.248 | 3.127 | 2.500 |
| grpadff_sdfrbp_1_h | slave | s2 | s3 | 2.500 | 8.260 | 3.703 | 5.840 | 2.500 |
| grpadff_sdfrbp_1_h | slave | s2 | s4 | 5.380 | 5.380 | 4.052 | 4.052 | 4.052 |
| grpadff_sdfrbp_1_h | slave | s3 | s4 | 2.500 | 2.500 | 3.703 | 7.248 | 2.500 |
| grpadff_dfrbpe_1 | master | m1 | m2 | 1.931 | 1.518 | 3.070 | 2.826 | 1.518 |
| grpadff_dfrbpe_1 | slave | s1 | sq | 2.665 | 1.375 | 2.736 | 1.508 | 1.375 |
| grpadff_sdfrbp_2 | master | m1 | m2 | 1.931 | 1.518 | 3.070 | 2.826 | 1.518 |
| grpadff_sdfrbp_2 | slave | s1 | sq | 1.685 | 0.395 | 1.795 | 0.735 | 0.395 |
| grpadff_sdfrsbp_1 | master | m1 | m2 | 2.305 | 1.577 | 3.099 | 3.094 | 1.577 |
| grpadff_sdfrsbp_1 | slave | s1 | sq | 5.545 | 3.745 | 5.073 | 4.300 | 3.745 |
| sg13g2_dfrbp_1 | master | net4 | net6 | 1.835 | 0.230 | 1.008 | 1.913 | 0.230 |
| sg13g2_dfrbp_1 | slave | net2 | net5 | 2.000 | 1.215 | 1.913 | 1.857 | 1.215 |
| sg13g2_sdfbbp_1 | master | DbLatchM | DbbTG | 1.920 | 1.140 | 2.044 | 1.598 | 1.140 |
| sg13g2_sdfbbp_1 | slave | DbbLatch2 | pre_q | 1.690 | 1.565 | 1.547 | 2.367 | 1.547 |

## Guard rings

Tie rings found on each layout by `grpadff/seu/rings.py` (klayout.db: a merged p+ substrate-tie or n+ well-tie polygon with a hole, the hole the proof that it is closed), and the storage-node drains that lie outside every closed ring of the opposite tie (n drains in p+ rings, p drains in n+ rings).

| cell | p+ rings | n+ rings | n drains outside | p drains outside | other findings |
|---|---|---|---|---|---|
| grpadff_dfrbp_1 | 0 | 0 | 4 | 4 | 0 |
| grpadff_dfrbp_1_h | 1 | 1 | 0 | 0 | 0 |
| grpadff_dfrbp_2 | 0 | 0 | 4 | 4 | 0 |
| grpadff_dfsbp_1 | 0 | 0 | 4 | 4 | 0 |
| grpadff_sdfrbp_1 | 0 | 0 | 4 | 4 | 0 |
| grpadff_sdfrbp_1_h | 1 | 1 | 0 | 0 | 0 |
| grpadff_dfrbpe_1 | 0 | 0 | 4 | 4 | 0 |
| grpadff_sdfrbp_2 | 0 | 0 | 4 | 4 | 0 |
| grpadff_sdfrsbp_1 | 0 | 0 | 4 | 4 | 0 |
| sg13g2_dfrbp_1 | 0 | 0 | 4 | 4 | 0 |
| sg13g2_sdfbbp_1 | 0 | 0 | 4 | 4 | 0 |

## Cost

ngspice runs and their CPU-minutes (each run's own user + system time) per table; one simulator thread per run, one run folder per run.

| cell | tt runs | tt CPU-min | ss runs | ss CPU-min |
|---|---|---|---|---|
| grpadff_dfrbp_1 | 900 | 7.7 | 894 | 7.5 |
| grpadff_dfrbp_1_h | 1883 | 19.0 | 1868 | 19.8 |
| grpadff_dfrbp_2 | 899 | 7.9 | 893 | 7.3 |
| grpadff_dfsbp_1 | 905 | 7.7 | 897 | 7.1 |
| grpadff_sdfrbp_1 | 904 | 9.4 | 896 | 9.5 |
| grpadff_sdfrbp_1_h | 1883 | 24.3 | 1868 | 23.8 |
| grpadff_dfrbpe_1 | 905 | 8.7 | 895 | 8.7 |
| grpadff_sdfrbp_2 | 902 | 10.1 | 895 | 10.0 |
| grpadff_sdfrsbp_1 | 903 | 10.6 | 893 | 11.3 |
| sg13g2_dfrbp_1 (schematic) | 892 | 7.1 | 883 | 7.1 |
| sg13g2_dfrbp_1 (extracted) | 897 | 6.6 | 891 | 6.7 |
| sg13g2_sdfbbp_1 (schematic) | 885 | 8.7 | 876 | 8.7 |
| sg13g2_sdfbbp_1 (extracted) | 889 | 8.7 | 885 | 8.7 |
