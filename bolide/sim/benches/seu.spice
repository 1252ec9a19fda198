* bolide SEU bench: cell ${cell}, node ${node}, D=${dval}, charge ${q_fc} fC, corner ${corner}
* Generated from bolide/sim/benches/seu.spice by bolide.seu.
* Transparent (CLK=0) until ${t_clk_ns} ns, then latching (CLK=1, CLKF=0) until ${t_end_ns} ns.
* D goes to the opposite value at ${t_dflip_ns} ns (inside the latching phase), so only the
* latch's own storage can keep Q. Strike at ${t_strike_ns} ns: double-exponential current
* I(t) = Q/(tf-tr) * (exp(-t/tf) - exp(-t/tr)), tr ${tr_ps} ps, tf ${tf_ps} ps (integral Q),
* ${direction}.
* A strike on a node pair (charge sharing) puts the same charge on each node of the pair.
${lib_line}
.include ${netlist}
.temp ${temp}
.options method=gear reltol=1e-4
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
Vd d 0 PWL(0 ${vd0} ${t_dflip_ns}n ${vd0} ${t_dflip_end_ns}n ${vd1})
Vclk clk 0 PWL(0 0 ${t_clk_ns}n 0 ${t_clk_end_ns}n ${vdd})
Vclkf clkf 0 PWL(0 ${vdd} ${t_clk_ns}n ${vdd} ${t_clk_end_ns}n 0)
Cload q 0 ${cload_ff}f
Xdut ${dut_nodes} ${subckt}
${strikes}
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
