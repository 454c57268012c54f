# Not met

Every target of the library that is not met today, one row each; written by `python -m grpadff.targets` from the targets in `template/grpadff.yaml` (`targets:`) and `cells/receiver/receiver.yaml` against the committed reports and views; CI prints it; `make release` refuses while it holds a row.

| what | target | measured | where the target is written | command |
|---|---|---|---|---|
| grpadff_dfrbp_1 energy, tt | <= 38.4 fJ/clock (sg13g2_dfrbp_1) | 69.9 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| grpadff_dfrbp_1 energy, ss | <= 30.9 fJ/clock (sg13g2_dfrbp_1) | 56 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| grpadff_dfrbp_2 energy, tt | <= 43.7 fJ/clock (sg13g2_dfrbp_2) | 67.5 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| grpadff_dfrbp_2 energy, ss | <= 34.9 fJ/clock (sg13g2_dfrbp_2) | 54 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| grpadff_sdfrbp_1 energy, tt | <= 37.9 fJ/clock (sg13g2_sdfrbp_1) | 55.8 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| grpadff_sdfrbp_1 energy, ss | <= 30.5 fJ/clock (sg13g2_sdfrbp_1) | 44.6 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| grpadff_sdfrbp_2 energy, tt | <= 43.8 fJ/clock (sg13g2_sdfrbp_2) | 65.7 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| grpadff_sdfrbp_2 energy, ss | <= 34.9 fJ/clock (sg13g2_sdfrbp_2) | 52.4 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| grpadff_sdfrsbp_1 area, tt | <= 63.5 um2 (sg13g2_sdfbbp_1) | 97.98 um2 | issue 3 (each plain flop at or below its kit twin in area and clk->Q) | `python -m grpadff.report` |
| grpadff_sdfrsbp_1 energy, tt | <= 40.3 fJ/clock (sg13g2_sdfbbp_1) | 58.8 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| grpadff_sdfrsbp_1 energy, ss | <= 32.5 fJ/clock (sg13g2_sdfbbp_1) | 47.1 fJ/clock | issue 9 (flop energy per clock against the kit twins) | `python -m grpadff.report` |
| window drecl / vbb, tt (extracted) | >= 2.7 (window_ratio_min) | 1.1 | issue 9; DRECL paper (seed 000) up to 170 % more than the fixed-VBB buffer | `python -m cells.receiver.flow bench --netlist pex` |
| window drecl / vbb, ss (extracted) | >= 2.7 (window_ratio_min) | 1.11 | issue 9; DRECL paper (seed 000) up to 170 % more than the fixed-VBB buffer | `python -m cells.receiver.flow bench --netlist pex` |
| grpadff_dfrbp_1_h area | <= 127.008 um2 (2.5 x grpadff_dfrbp_1) | 177.811 um2 | issue 12 (hardened flops grpadff_dfrbp_1_h and grpadff_sdfrbp_1_h) | `make seu` |
| grpadff_sdfrbp_1_h area | <= 172.368 um2 (2.5 x grpadff_sdfrbp_1) | 210.47 um2 | issue 12 (hardened flops grpadff_dfrbp_1_h and grpadff_sdfrbp_1_h) | `make seu` |
| hardened flop grpadff_dfsbp_1_h in every view | built | in no view | issue 17 | `python -m grpadff.targets` |
| hardened flop grpadff_dfrbpe_1_h in every view | built | in no view | issue 17 | `python -m grpadff.targets` |
| hardened flop grpadff_sdfrsbp_1_h in every view | built | in no view | issue 17 | `python -m grpadff.targets` |
| hardened flop grpadff_sdfrbp_2_h in every view | built | in no view | issue 17 | `python -m grpadff.targets` |
| capture slice (receiver, bias, converter, scan flop) latching PRBS7 after extraction, tt and ss | built | no '# Capture slice' in reports/capture.md | issue 15 | `python -m grpadff.targets` |
| 16-input capture block with its scan chain, routed, the chain shifted by Icarus | built | no '# grpadff_capture16' in reports/capture16.md | issue 16 | `python -m grpadff.targets` |
| next release: every Liberty entry type and reported figure against an independent bench | built | no '# Independent bench' in reports/independent.md | issue 13 | `python -m grpadff.targets` |
| next release: receiver over the supply and input-level grid | built | no '## Supply and input grid' in reports/receiver.md | issue 14 | `python -m grpadff.targets` |
