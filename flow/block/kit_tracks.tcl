# Routing tracks from the kit's own track file (KIT_TRACKS, given by bolide/block/flow.py:
# libs.tech/librelane/sg13g2_stdcell/tracks.info), which agrees with the kit's tech LEF: vertical layers on the 0.48 um site pitch, horizontal
# layers on 0.42 um (a ninth of the 3.78 um row). ORFS's platform script lays Metal2 on 0.42 um
# and Metal1/Metal3 on 0.48 um instead, so every placement of a cell meets the tracks at
# another offset and the router computes pin access once per placement, not once per cell.
set tracks_file $::env(KIT_TRACKS)
if {![file readable $tracks_file]} {
  error "kit track file not found: $tracks_file"
}
set fh [open $tracks_file]
set order {}
foreach line [split [read $fh] "\n"] {
  if {[llength $line] != 4} { continue }
  lassign $line layer axis offset pitch
  set t($layer,$axis) [list $offset $pitch]
  if {[lsearch -exact $order $layer] < 0} { lappend order $layer }
}
close $fh
foreach layer $order {
  lassign $t($layer,X) xo xp
  lassign $t($layer,Y) yo yp
  make_tracks $layer -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp
}
