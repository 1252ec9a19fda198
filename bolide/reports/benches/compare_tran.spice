* bolide compare bench (transient): ${what}, ${cell}, corner ${corner}
* Written from bolide/reports/benches/compare_tran.spice by bolide.reports.compare.
* Driver cells (kit sg13g2_buf_1 / sg13g2_inv_1) sit on vdd; the device under test on
* its own supply vddut so that its current alone is measured. Output q loaded with ${cload_ff} fF.
${lib_line}
.include ${drivers}
.include ${netlist}
.temp ${temp}
.options method=gear reltol=1e-4
Vvdd vdd 0 ${vdd}
Vdut vddut 0 ${vdd}
Vvss vss 0 0
${stimulus}
Xdut ${dut_nodes} ${subckt}
Cload q 0 ${cload_ff}f
.tran ${tstep} ${tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata ${outfile} ${probes}
quit
.endc
.end
