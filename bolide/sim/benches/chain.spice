* bolide chain bench: ${name}, corner ${corner}
* Generated from bolide/sim/benches/chain.spice by bolide.structures.bench.
* CK: ${period_ns} ns period, 50 % duty, ${trf_ps} ps edges, first rise at ${t0_ns} ns.
* D changes at each falling edge of CK (half a period of set-up before the rising edge).
* Q loaded with ${cload_ff} fF.
${lib_line}
.include ${netlist}
.temp ${temp}
.options method=gear reltol=${reltol} trtol=${trtol} klu
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Vck ck 0 PULSE(0 ${vdd} ${t0_s} ${trf_s} ${trf_s} ${high_s} ${period_s})
Vd d 0 PWL(${d_pwl})
Cq q 0 ${cload_ff}f
Xdut ${dut_nodes} ${subckt}
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata ${outfile} v(ck) v(d) v(q)
quit
.endc
.end
