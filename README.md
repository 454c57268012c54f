# grpadff

```sh
make library     # build the whole library: every cell from source, kit DRC, kit LVS, extraction, characterization, views
make test        # run the test suite (what CI runs)
```

Both commands install what they need (`make setup`: a venv `.venv` with the Python packages in `requirements.txt`,
klayout-pex in `build/kpex-venv`, the Debian packages of missing system commands) and check every tool's version
against the template table's `tools:` (`grpadff/tools.py`); the
kit must be in `$PDK_ROOT/ihp-sg13g2` (a `PDK` naming another kit is refused: make sets `PDK=ihp-sg13g2`, a direct
`python -m grpadff...` needs it exported), the EDA tools (KLayout, Magic, Netgen, xschem, ngspice, OpenSTA, Yosys, Icarus, OpenROAD-flow-scripts
in `$FLOW_HOME`) on `PATH`, and the kit DRC/LVS scripts run with `$GRPADFF_KIT_PYTHON`, else the machine's `$PYTHON_EXE`.
Generated data (GDS, run directories, extracted netlists, simulation logs) lands in `build/` and is never committed.

`make test` builds, extracts and characterizes afresh every combinational cell at every corner and one flip-flop at one corner, both drawn with the project's fixed seed (`verification.seed` in the template table, printed by every test that draws; `GRPADFF_FLOPS=grpadff_sdfrsbp_1:ss,...` picks others; a full flop characterization costs 6 to 20 CPU-minutes per corner, listed per flop and corner in `reports/flops.md`, too long for all of them in CI on two cores): the committed Liberty and Verilog must equal the regenerated groups of those cells at those corners, and every flop's committed tables, constraints and pulse widths are re-simulated at a drawn point. `make char views` regenerates all of them; `make char CELLS=a,b CORNERS=tt` or `python -m grpadff.char <cell...>` then `python -m grpadff.views <cell...>` re-characterizes only those cells and puts their Liberty groups and Verilog modules into the committed files (new cells in library order; the other groups stay byte-identical; a Liberty header that differs only in the template's limit defaults `default_max_*` is taken from the regeneration, any other header change or a pin limit the kept groups lack is refused: `make char views`).

Every simulator and tool process starts through `grpadff/procs.py`: at most the CPU budget of `grpadff/machine.py` at once (affinity mask, cgroup quota, or `GRPADFF_JOBS`), however the thread pools above them nest, each ngspice deck in a run folder of its own; timeouts are hang guards only. Targets not met today are in one list, `reports/not_met.md`, written by `make not-met` from the targets of the template table and the measured reports; CI prints it and `make release` refuses while it holds a row.

grpadff is an open cell library for the IHP SG13G2 130 nm SiGe BiCMOS kit, made for a pin-limited
I/O ring: one input per pad slice (as wide as the kit's `sg13g2_IOPadIn`, read from the kit LEF), each slice
holding a single-ended dynamic-reference ECL receiver, an ECL-to-CMOS converter and upset-tolerant capture
flip-flops, plus the row cells on the project's own site `grpadff_site`, 0.48 x 7.56 um (18 Metal1 tracks).

## What is here

| path | what |
|---|---|
| `template/grpadff.yaml` | the template table: site, rails, well/implant edges, device band, tap pitch, pins, receiver strap, corners, and the flow block's timing spec (`block:` clock, delays, load, uncertainty, derates, Liberty limits, corner-to-RC pairs; kit values named by file, not retyped). Every generator, view writer and test reads it (`grpadff/template.py`); `grpadff/template_check.py` checks it against the kit |
| `grpadff/kit.py` | every kit value (rule values, layer numbers, routing pitches, pad width) read from the kit's own files |
| `grpadff/flowspec.py` | the template's `block:` made into the flow's SDC, per-corner RC (kit layer RC, kit OpenRCX rules) and ORFS corner variables (`build/flow/`), and the Liberty limits; reads back what the flow used and compares it with the spec |
| `grpadff/cmos.py` | the row-cell generator: a chain of vertical gates shared by an NMOS band and a PMOS band; a cell is data |
| `grpadff/char/` | the characterizer, one measurement one module behind one registry (`procedures.py`): `loads`, `delay`, `async_arc`, `constraint`, `pulse_width`, `power`, `leakage`, on shared benches (`bench.py`), count-limited searches (`search.py`) and the data settings read from `next_state` (`settings.py`) |
| `grpadff/verify/` | checks written apart from the characterizer: `arcs.py` (every clear/preset arc typed by its output edge and timed by OpenSTA), `flopbench.py` (an independent flop bench: hold edges, worst data setting, pulse widths of both stored values, clear arcs at both CLK levels, setup over the slews), `liberty.py` (every flop entry of the Liberty and the Verilog checks against the tables, each finding naming its cell and pin) |
| `grpadff/seu/` | single-event upset of the flops: `nodes.py` (storage nodes found from the schematic: the nets on a feedback loop of restoring stages in the clock phase where it holds), `xref.py` (schematic nets to an extraction's by KLayout's netlist comparer), `strike.py` (the double-exponential strike bench and upset verdict), `search.py` (bound by doubling, bisection by count), `table.py` (every node, level, phase and strike time), `spacing.py` (drain spacing of the storage nodes on the layout, klayout.db), `report.py`; the independent bench is `grpadff/verify/qcrit.py` |
| `grpadff/tiers.py` | the four-tier generator for the flops: an outer and an inner NMOS tier below the NWell edge, an inner and an outer PMOS tier above it, Metal1 in the bands between them, Metal2 on the tracks; device W and nets read from the hand CDL; a cell is data (`cells/dff/compact*.py`) |
| `cells/<family>/` | one folder per family: cell data (`cells.py`) or generator (`tap.py`, `fill.py`), hand-written schematic (`*.cdl`); `cells/dff/` the flip-flops, `cells/receiver/` the DRECL receiver, its fixed-VBB twin and the ECL-to-CMOS converter (own generator on the kit device PCells, benches, klayout-pex) |
| `lib/` | committed views: `grpadff.lef`, `grpadff.v`, `grpadff.cdl`, `grpadff_typ_1p20V_25C.lib`, `grpadff_slow_1p08V_125C.lib`, `grpadff_fast_1p32V_m40C.lib` (mos_ff, 1.32 V, -40 C: hold analysis) |
| `reports/` | short measured reports: `row_cells.md`, `flops.md`, `seu.md`, `receiver.md`, `flow.md` |
| `tests/` | pytest suite; `tests/cases/` holds the damaged-copy recipes and a bad template table |
| `docs/references/` | the reference papers, copied by `make refs` |

## Make targets

| target | does | output |
|---|---|---|
| `cells` | GDS of every cell (KLayout Python, `klayout.db`) | `build/gds/<cell>.gds`, `build/gds/grpadff.gds` |
| `drc` | kit `run_drc.py --no_density` on every tapless cell between two taps and on an abutment array (every ordered pair of cells side by side, 4 rows, alternately flipped) | violations per cell and rule |
| `lvs` | kit `run_lvs.py`, each cell between taps (cells without devices: tap, cell, inverter probe) against `lib/grpadff.cdl`; verdict from the lvsdb and the deck's "Netlists match" line | match per cell |
| `pex` | Magic extraction (devices and coupling C); bodies tied as the taps tie them | `build/pex/<cell>.spice` |
| `func` | extracted netlists at tt, ss and ff against the cell functions (whole truth table, ties at DC, fill/tap leakage) | ok per cell and corner |
| `char` | ngspice characterization, one measurement one module (`grpadff/char/`, registry in `procedures.py`): each output's `max_capacitance` (its worst transition at the kit's `max_transition`) and load axis; NLDM delay and transition 7x7 (the kit's slews and thresholds); clear/preset arcs at both CLK levels (the worse kept); setup, hold, recovery, removal as 3x3 tables over the kit's constraint index (constrained pin slew x clock slew), each entry the worst over the data settings `next_state` allows; minimum pulse widths over the slew (CLK high/low: the worse of storing 0 and 1); internal energy of every arc and of every input pin (CLK: clock-only); capacitances; leakage of every input level and stored value, input gate leakage included; the ngspice runs and CPU seconds of each procedure | `build/char/<corner>/<cell>.json` |
| `views` | Liberty, LEF (pins read back from the GDS), Verilog with `specify`, CDL | `lib/` |
| `report` | the row cells and flops beside the kit's, same bench | `reports/row_cells.md`, `reports/flops.md` |
| `seu` | critical charge of every storage node (found from the schematic) of every plain and hardened flop and of the kit's `sg13g2_dfrbp_1` and `sg13g2_sdfbbp_1` (schematic and own layout extracted), at tt and ss: a double-exponential strike per node, level, latch phase and strike time across the edge, bisection by count; the weakest node's strike-time curve and fall times 20/200 ps; drain spacing of the storage nodes and the tie rings from the layout; pair strikes | `build/seu/`, `reports/seu.md`, `reports/seu_curve.png` |
| `receiver` | receiver family: layout, kit DRC/LVS, klayout-pex, benches, block LEF, report | `lib/grpadff_receiver.lef`, `reports/receiver.md` |
| `not-met` | the targets of the template table (`targets:`) against the committed reports and views | `reports/not_met.md`, printed |
| `release` | refuses, naming the rows, while `reports/not_met.md` holds any | exit status |
| `flow` | a registered block (16 lanes of row cells ending in the seven flop kinds and the two hardened ones, clock tree of grpadff buffers) placed and routed with OpenROAD-flow-scripts on `grpadff_site` rows, its SDC and RC written from the template (`grpadff.flowspec`), timed at tt, ss and ff each with its own Liberty and kit RC extraction (`flow/corners.tcl`), setup and hold slack >= 0 required at every corner (ORFS timing repair may add grpadff hold buffers, never change the netlist's cells); kit DRC and kit LVS of the routed GDS (top-level text); headless whatever `DISPLAY` holds (ORFS's pictures rendered offscreen), each stage under `STAGE_TIMEOUT` | `build/flow/`, `reports/flow.md` |

Corners (template table): tt = mos_tt, hbt_typ, res_typ, 1.20 V, 25 C; ss = mos_ss, hbt_wcs, res_wcs, 1.08 V, 125 C; ff = mos_ff, hbt_bcs, res_bcs, 1.32 V, -40 C (the kit's three stdcell corners; the kit Liberty of each corner gives the table axes, thresholds and `max_transition`). The flow block times tt with the kit's nominal RC, ss with the maximum, ff with the minimum (template `block.rc`).

## Cells

| family | cells | status |
|---|---|---|
| row | `grpadff_tap`, `fill_1/2/4`, `tiehi`, `tielo`, `inv_1`, `inv_2`, `inv_4`, `buf_2`, `buf_4`, `buf_8` | kit DRC 0 (between taps and abutted in flipped rows), LVS match (inverters and buffers also against xschem drawings, `make schematics`), extracted tt/ss/ff benches, Liberty tt/ss/ff, routed in `make flow` |
| flop | `grpadff_dfrbp_1`, `dfrbp_2`, `dfsbp_1`, `dfrbpe_1`, `sdfrbp_1`, `sdfrbp_2`, `sdfrsbp_1` | kit DRC 0, LVS match against hand schematics (xschem drawings checked against the CDL by `make schematics`), extracted sequential bench tt/ss/ff (capture, hold, enable, scan, set/reset and their priority), Liberty ff group (CLK->Q and RESET_B/SET_B NLDM, timed by OpenSTA with `sta_preset_clear_arcs_enabled`; setup/hold tables per data pin, recovery/removal tables, minimum pulse width tables; internal power on every pin; `cell_footprint`; `test_cell` on the scan flops, used by OpenROAD `scan_replace`; `next_state` on IQ for the enable flop; `clear_preset_var1/2` on the set-reset flop), Verilog with `$setuphold`, `$recrem`, `$width`; all placed, clock-tree synthesized and routed in the `make flow` block. All are drawn in four device tiers (`grpadff/tiers.py`, data `cells/dff/compact*.py`): `dfrbp_1` 14 sites, `dfrbp_2` and `dfsbp_1` 15, `sdfrbp_1` and `dfrbpe_1` 19, `sdfrbp_2` 20, i.e. at or below the area of the kit twins `sg13g2_dfrbp_1/2`, `sg13g2_sdfrbp_1/2`, and `sdfrsbp_1` 27 (12.96 um, 98.0 um2, 1.5x the kit's `sdfbbp_1`); clk->Q against the twins in `reports/flops.md`. Long internal nets cross a cell on the template's Metal3 bridge tracks 8 and 10 (the receiver strap keeps track 9), declared as OBS in the LEF |
| hardened flop | `grpadff_dfrbp_1_h`, `grpadff_sdfrbp_1_h` | DICE master and slave (hand CDL `cells/dff_h/dice.cdl`, `dice_scan.cdl`, xschem drawings, `make schematics` MATCH): four C2MOS writers per latch, reset on every node, Q = NOR(s3, rst), Q_N = !Q. Drawn by `grpadff/tiers.py` (`cells/dff_h/compact_h.py`, the scan twin `compact_h_scan.py`): the 56 storage-latch devices inside a closed p+ substrate-tie ring and a closed n+ well-tie ring (33 sites, checked by `grpadff/seu/rings.py`), the shared devices right of the rings; 49 and 58 sites (3.5 x and 3.05 x their plain twins: the area target of 2.5 x is a row of `reports/not_met.md`). Kit DRC 0, LVS match, extracted sequential bench tt/ss/ff, Liberty tt/ss/ff, LEF, Verilog, placed and routed in the `make flow` block (lanes 6 and 8); `make seu` after extraction: no single-node upset up to 2560 fC at any node, level, phase or strike time (tt, ss), pair strikes upset at 8.5 fC and above, the drains of the pairs that upset together 5.38 um apart (target 2 x the twin's 1.375 um); damaged copies (ring opened, drains moved together, a feedback gate cut) in `tests/test_dff_h.py` |
| receiver | `grpadff_drecl`, `grpadff_vbb`, `grpadff_ecl2cmos` | kit DRC 0, LVS match, klayout-pex; see `reports/receiver.md` for what meets its target and what does not |

## Substitutions

- Row-cell schematics are hand-written SPICE/CDL (`cells/<family>/*.cdl`), which the foundation issue allows in place
  of xschem; the inverters, buffers, flops and the receiver family also have hand-drawn xschem schematics (`cells/*/xschem/`), each
  compared with its CDL by netgen (`make schematics`). The CDL stays the LVS reference.
- Extraction of the MOS row cells uses Magic (C only); Magic drops npn13G2 `Nx`, so bipolar cells use klayout-pex
  (PyPI `klayout-pex`, in its own Python 3.12 venv `build/kpex-venv`, made by `make setup`).
- Icarus does not run `specify` timing checks: the flop models carry the same setup checks in procedural form too.
- The flop report (`reports/flops.md`) measures each kit twin twice on our bench: from the kit's schematic SPICE, and
  from the kit cell's own layout extracted by the same Magic flow as ours (under `build/report/kitpex`, for the
  measurement only; no kit shape enters the library).
