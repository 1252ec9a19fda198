* bolide leak: ${cell} with its clock stopped at ${level}. Copy t: clocked for two cycles, then
* stopped; its supply current over a long stop (transient). Copy o: clock held at ${level}; its
* supply current at the DC operating point (no nodesets: the state DC settles to).
${lib_line}
.include ${netlist}
.temp ${temp}
.options gmin=1e-15 method=gear
Vvddt vddt 0 ${vdd}
Vvddo vddo 0 ${vdd}
Vclkt clkt 0 PWL(0 0 1n 0 1.05n ${vdd} 2n ${vdd} 2.05n 0 3n 0 3.05n ${vdd} 4n ${vdd} 4.05n 0 5n 0 5.05n ${vstop})
Vclko clko 0 ${vstop}
Xt ${tran_nodes} ${subckt}
Xo ${op_nodes} ${subckt}
Cqt qt 0 5f
Cqo qo 0 5f
.control
option numdgt=7
tran 10n ${tstop} 0 ${tmax} uic
let it = -i(vvddt)
${meas}
op
let io = -i(vvddo)
print io
quit
.endc
.end
