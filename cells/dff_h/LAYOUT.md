# grpadff_dfrbp_1_h layout: state and plan (work in progress, not registered)

## Done
- cells/dff_h/compact_h.py rewritten (K0=5, SITES=38, class Piece + COLS labels). Draws 55 devices: the 48
  storage devices + 7 resets (all but MP36). NOT registered (library.DESIGN unchanged, TIER_DATA unchanged).
  Development: GRPADFF_H_CDL=<a device-subset CDL of the drawn devices> draws the partial cell.
  Subset checks: kit DRC (tap|cell|cell|tap, 2 rows, the second flipped) = 0;
  a short/open probe of the spec's own points on the extracted layout: only cb open (its driver is missing).
- cells/dff_h/dice.cdl (grpadff_dfrbp_1_h only) + xschem .sch: storage writers MN/MP 6-9, 17-28 and resets
  MN15/16/35/36, MP15/16/35/36 at W=0.46 (40 devices). xschem grpadff_dfrbp_1_h MATCH; seqbench schematic
  check tt/ss/ff -> [] [] []. tests/test_seu.py -k "dice_node or every_table" pass.
- template/grpadff.yaml bridges.m3_track_3: 12 (+ grpadff/template_check.py BRIDGE_KEYS/distinct check,
  tests/cases/bad_template.yaml gets the key); grpadff/tiers.py level "bridge3". Other cells' GDS unchanged
  (XOR: 19/19 identical). pytest tests/test_tiers.py test_seu_rings.py test_seu_spacing.py test_xschem.py
  test_dff.py test_template.py: 84 passed.

- spacing on the 55-device layout: every listed pair (n-n, p-p, p-n as in the brief, m and s) >= 5.38 um.
- pytest tests/test_lvs.py: 3 passed (library unchanged).

## Bugs found in helper 2's layout (fixed)
- c / w short at md3 in every period (IP w contact at t4-1p overlapped the c Via1 pad on t3): IP w gate now AT t4,
  contact under the t4 Via1 (Metal1 area: W_UP stub up along the gate).
- inner supply Via1 (IN.m-0.1 / IP.m+0.1, upright) within M1.b of ln3 / un0 once those lanes carry nets: flat
  Via1 at levels computed in supply_levels() (middle of the window lane..next Metal2); supply jogs "via" width.

## Reset placement (spacing >= 2.75 um per listed pair; checked by hand from column positions)
 MN15 m2: IN left of period 1, strip to md1, md1 to m2's Y track.      MN16 m4: IN right end, m4 hop md1 extended.
 MN36 s4 / MN35 s2: ON "slots" in periods 2 / 4 (VSS(t1) [rst] s on the U track t2, ON.m Via1; writer restarts
   on its own VSS column).                                              rst: ln0 lane, contacts on ln0.
 MP35 s1 + MP16 m3: IP chain "Pl" left of period 2 (s1 jog to U track t(1,2); VDD strap on t(1,3) to the
   rail; m3 on t(1,4) + Metal3 bridges.m3_track_3 to m3's Y track t(3,0)). RESET_B: un0 lane.
 MP15 m1: OP right end on m1's Y track (t(5,0)), RESET_B contact un1 + stub to un0.
 MP36 s3: NOT PLACED. Must be right of ~track 21 (x>10.4): s3 reaches the right end on md2 from t(4,1).
 Why m3 needs the third bridge: p(m3)'s partners (p(m1) at the right end, n(m4)) forbid the right; no IP/OP
 slot near m3's clusters can be linked (un0/un1/un2/un3 and all M2 tracks of period 3 are taken).

## Left to do: 16 shared devices + MP36 + pins + registration
The P half at the two ends is the bottleneck at 38 sites. Free end regions (K0=5, W=18.24):
 left : ON [0.8,2.76], IN [0.8,2.25], IP tall devices only [0.6,2.165] (period-1 OP src contact at un1, x 2.385;
        moving that contact to un3 (m1's M2 t(1,0) up to un3) widens it to [0.6,3.12]), OP [0.6,1.77] (+ share
        the core VDD column t(1,0,-2)).
 right: ON >=15.0, IN >=15.51 (after m4r), IP >=15.93 (or share VDDr at 15.57), OP >=14.52 (after m1r); <=17.44 N,
        <=17.64 P.
 Rules that bite: an OP gate needs its contact in the upper band; over an IP device of W>=0.9 it must stay
 >=0.31 (side pad) / 0.395 (centred) in x from every IP gate; OP W=0.9 leaves one contact height (~5.95) only,
 OP 0.46 can use un3 over anything. IP gates contact at md3 (never below: ring strip). IN gates at md0, ON
 gates on ln1/ln2 (ON W>=0.64 blocks ln0 above it, IN W>=0.64 blocks ln3). Lanes end where drivers must join
 them; un3 (cb) cannot pass under OP W>=0.9.
 P capacity found: left 4 (IP outputs MP40 MP41 + one wide in [0.6,3.12] with the src contact on un3, OP-left one
 0.9 at gate x~1.875 side r) + right 4 (IP chain sharing VDDr: VDDr [MP3 D] dn [MP4 RB] VDD [Mc] C; OP over the
 narrow m1 writer: one device + MP36) = 8 + MP36. Routing at the right end then needs ~9 vertical nets (D, RB,
 CLK, dn, cb or rst, da, s3, c, VDD/VSS straps) on tracks 30..37 (30 c, 31 da + VDDr strap already used):
 every attempt left 1-2 nets without a track (cb lane join, CLK, s3, VDD strap of the IP chain).
 Useful tricks found: IN gates aligned with IP gates at 0.51 pitch -> vertical Metal1 md0..md3 links gate pairs
 of the same net (D, RB) without Metal2; bridges.m3_track_3 is free right of track 17 (e.g. cb from a right-end
 driver to track 27 -> un3 lane); off-track Metal2 is allowed for internal nets (cells/dff/compact.py K2),
 pins must be on tracks.
 Recommendation for the lead: 40 sites (one more track each end) most likely closes it; alternatives: narrower
 shared PMOS, or fingers + LVS device combination.
Then: pins (Q Q_N left, D CLK RESET_B right) on Metal2 tracks; register (TIER_DATA += dff_h/compact_h.py, FAMILIES
+= dff_h, DESIGN -> undrawn CELLS ("grpadff_sdfrbp_1_h",), schematic.library_text/all_text, seu.sources.drawn,
library.family *_h -> dff_h); full checks (drc, lvs, pex + seqbench pex, seu rings/spacing/nodes, xschem, tests).
