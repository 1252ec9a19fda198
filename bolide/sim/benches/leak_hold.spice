* bolide leak: how long Q holds while its driver is off (floating Q), same load for DUT and reference
${lib_line}
.include ${hpst}
.include ${kit}
.temp ${temp}
.options method=gear
Vvdd vdd 0 ${vdd}
${extra}
${dut}
${load}
Cwire q 0 ${cwire}
.ic v(q)=${q0}
.tran ${tprint} ${tstop} 0 ${tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata ${outfile} v(q)
quit
.endc
.end
