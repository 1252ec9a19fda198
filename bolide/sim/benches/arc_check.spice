* bolide arc spot check: cell ${cell}, corner ${corner}, one DUT at one (slew, load) point
* Generated from bolide/sim/benches/arc_check.spice by bolide.liberty.check.
${lib_line}
.include ${netlist}
.temp ${temp}
.options method=gear reltol=1e-4
Vvdd vdd 0 ${vdd}
${sources}
${loads}
Xdut ${dut} ${cell}
.tran 10p ${tstop}
${meas}
.control
option numdgt=7
run
quit
.endc
.end
