* bolide ring bench: ${name}, corner ${corner}
* Generated from bolide/sim/benches/ring.spice by bolide.structures.bench.
* EN rises at ${ten_ns} ns (ring held stopped before); OUT loaded with ${cload_ff} fF.
${lib_line}
.include ${netlist}
.temp ${temp}
.options method=gear reltol=${reltol} trtol=${trtol} klu
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Ven en 0 PWL(0 0 ${ten_s} 0 ${ten_end_s} ${vdd})
Cout out 0 ${cload_ff}f
Xdut ${dut_nodes} ${subckt}
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata ${outfile} ${probes}
quit
.endc
.end
