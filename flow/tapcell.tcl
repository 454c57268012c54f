# Well taps in rows of grpadff_site: grpadff_tap every GRPADFF_TAP_PITCH um
# along each row (pitch from template/grpadff.yaml taps.pitch, via config.mk),
# and a grpadff_tap at both ends of every row.
#
# End caps: the grpadff logic cells put P+ Activ 0.18 um from a cell edge while
# their NWell stops at that edge. Inside a row the neighbour continues the
# NWell; a logic cell alone at a row end fails kit rule NW.c (NWell enclosure of
# P+Activ >= 0.31 um, measured: inv_1 at the left row end). A tap at each row
# end (NWell, no P+ Activ near its edge) keeps every logic cell inside the row.
cut_rows
# OpenROAD tapcell places taps in a checkerboard: inside a row they repeat every
# 2 x distance (boundary rows every distance), so distance = pitch / 2 gives the
# template pitch in every row.
tapcell -tapcell_master grpadff_tap -endcap_master grpadff_tap \
  -distance [expr {$::env(GRPADFF_TAP_PITCH) / 2.0}]
