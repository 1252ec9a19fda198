* bolide leak: divider clocked by a slow clock; Q sampled before each rising edge
${lib_line}
${inc}
.include ${kit}
.temp ${temp}
.options method=gear
Vvdd vdd 0 ${vdd}
Vclk clk 0 ${clock}
${dut}
Cq q 0 5f
.tran ${tstep} ${tstop} 0 ${tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata ${outfile} v(q) v(clk)
quit
.endc
.end
