# Pin access of one cell as the detailed router sees it in the project's blocks: the cell
# placed 7 times in an N row and 7 times in an FS row on the kit's routing tracks
# (flow/block/kit_tracks.tcl, as the blocks lay them), each signal pin on a net of its own;
# TritonRoute's pin_access on one thread. Prints "PA <cell> instances <n> seconds <s>"
# (or the router's DRT-0073 errors); the router's log says how many placements were unique.
#   PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 TRACKS_TCL=flow/block/kit_tracks.tcl \
#     KIT_TRACKS=$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/sg13g2_stdcell/tracks.info \
#     CELL_LEF=lib/lef/x.lef MASTER=x openroad -no_init -exit pin_access.tcl   (CELL_LEF= for a kit cell)
set P $::env(PLATFORM_DIR)
read_lef $P/lef/sg13g2_tech.lef
read_lef $P/lef/sg13g2_stdcell.lef
if {$::env(CELL_LEF) ne ""} { read_lef $::env(CELL_LEF) }
set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip top]
$block setDieArea [odb::new_Rect 0 0 400000 60000]
set master [$db findMaster $::env(MASTER)]
set w [$master getWidth]
# 3.36 um = lcm(0.48, 0.42) plus a site per step: on tracks of another pitch (the ORFS
# platform's 0.42 um Metal2) the 7 placements meet them at 7 offsets
set step [expr {(($w + 2000) / 3360 + 1) * 3360 + 480}]
set i 0
foreach orient {R0 MX} row {0 1} {
  for {set k 0} {$k < 7} {incr k} {
    set inst [odb::dbInst_create $block $master "i$i"]
    set y [expr {22680 + $row * 3780}]
    if {$orient eq "MX"} { set y [expr {$y + 3780}] }
    $inst setOrient $orient
    $inst setLocation [expr {20160 + $k * $step}] $y
    $inst setPlacementStatus PLACED
    foreach it [$inst getITerms] {
      if {[[$it getMTerm] getSigType] eq "SIGNAL"} {
        $it connect [odb::dbNet_create $block "n${i}_[[$it getMTerm] getName]"]
      }
    }
    incr i
  }
}
source $::env(TRACKS_TCL)
set_thread_count 1
set t0 [clock milliseconds]
pin_access
puts "PA $::env(MASTER) instances [llength [$block getInsts]] seconds [expr {([clock milliseconds] - $t0) / 1000.0}]"
