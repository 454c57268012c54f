# grpadff template table: the one place for every template value.
# Kit values (rule widths, routing pitches, pad width, layer numbers) are NOT
# repeated here: grpadff/kit.py reads them from the kit's own files.
# Lengths in um.
library: grpadff
site:
  name: grpadff_site
  width: 0.50            # = Metal2 vertical pitch of the kit tech LEF (checked by a test)
  height: 7.56           # = 18 x Metal1 horizontal pitch of the kit tech LEF (checked by a test)
  m1_tracks: 18
supply:
  vdd_volts: 1.2
  vss_volts: 0.0
rails:
  layer: Metal1
  width: 0.44            # VSS centred on y=0, VDD centred on y=site.height; half of each inside the cell
wells:
  nwell_bottom: 3.78     # NWell from here to the VDD edge (upper half of the cell)
  nwell_overhang: 0.50   # NWell beyond the VDD edge (merges with the flipped row above)
  psd_bottom: 3.78       # pSD edge, same line as NWell
devices:
  l: 0.13                # channel length of sg13_lv_nmos/pmos
  nmos_bottom: 0.56      # lowest Activ edge of an NMOS (above the VSS rail)
  pmos_top: 7.00         # highest Activ edge of a PMOS (below the VDD rail)
  activ_edge_inset: 0.18   # Activ to cell edge: >= pSD.c (the in-cell pSD band encloses P+Activ) and >= Act.b/2
  poly_edge_inset: 0.09    # GatPoly to cell edge: half of Gat.b
  m1_edge_inset: 0.09      # Metal1 (not rails) to cell edge: half of M1.b
taps:
  pitch: 45.0            # max distance between tap cells in a row (half of it must stay within LU.a and LU.b)
  tie_half_height: 0.15  # ptap/ntap Activ extends this far either side of its rail centre
pins:
  layer: Metal2
  width: 0.20            # Metal2 pin strip on a vertical track (= M2.a)
  length: 1.00
  via_bar_height: 0.26   # Metal1 bar under a Via1
bridges:
  m3_track: 9            # damaged: on the receiver strap track
  m3_track_2: 10
  m3_track_3: 12
receiver:
  strap_layer: Metal3    # receiver supply: own Metal3 strap, never the shared rails
  strap_track: 9         # Metal3 horizontal track index (0..17) reserved for VCC_RX across the slice
  strap_width: 0.40
corners:
  tt: {mos: mos_tt, hbt: hbt_typ, res: res_typ, vdd: 1.20, temp: 25, lib: grpadff_typ_1p20V_25C}
  ss: {mos: mos_ss, hbt: hbt_wcs, res: res_wcs, vdd: 1.08, temp: 125, lib: grpadff_slow_1p08V_125C}
