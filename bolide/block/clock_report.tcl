# Slow-corner timing of a routed block and the CLK/CLKF skew at each two-phase cell: the
# final ODB and SPEF of the flow with the kit's slow Liberty and bolide's ss Liberty,
# clocks propagated. Prints "WNS <ns>", "TNS <ns>" and per cell
# "SKEW <inst> <cell> <ns>": how far apart CLK and CLKF switch for the same clock edge.
#   RESULTS=... KIT_SLOW_LIB=... BOLIDE_SS_LIB=... openroad -no_init -exit clock_report.tcl
set R $::env(RESULTS)
read_db $R/6_final.odb
read_liberty $::env(KIT_SLOW_LIB)
read_liberty $::env(BOLIDE_SS_LIB)
read_sdc $R/6_final.sdc
read_spef $R/6_final.spef
set_propagated_clock [all_clocks]
puts "WNS [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "TNS [format %.3f [expr {[sta::total_negative_slack_cmd max] * 1e9}]]"
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  if {![string match *latch_1 $ref] && $ref ne "celem2clk_1"} continue
  set n [get_full_name $inst]
  set clk [get_pins $n/CLK]
  set clkf [get_pins $n/CLKF]
  # CLK rises with CLKF falling, and the other way round
  set a [expr {abs([get_property $clk arrival_max_rise] - [get_property $clkf arrival_max_fall])}]
  set b [expr {abs([get_property $clk arrival_max_fall] - [get_property $clkf arrival_max_rise])}]
  puts "SKEW $n $ref [format %.3f [expr {max($a, $b)}]]"
}
