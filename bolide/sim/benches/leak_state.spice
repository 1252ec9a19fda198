* bolide leak: node values of a latch after writing D (transparent 0-5 ns) and holding (5-10 ns)
${lib_line}
.include ${netlist}
.temp ${temp}
.options method=gear
Vvdd vdd 0 ${vdd}
Vd d 0 ${d}
Vclk clk 0 ${clk}
Vclkf clkf 0 ${clkf}
Vgate gate 0 ${gate}
Cq q 0 2f
Xdut ${nodes} ${subckt}
.tran 5p 15n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata ${outfile} ${probes}
quit
.endc
.end
