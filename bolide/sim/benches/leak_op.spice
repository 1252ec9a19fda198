* bolide leak: standby current of ${name} at ${corner}, clock stopped, DC op with nodesets
${lib_line}
.include ${netlist}
.temp ${temp}
.options gmin=1e-15
Vvdd vdd 0 ${vdd}
Vvss vss 0 0
${sources}
${nodesets}
Xdut ${dut_nodes} ${subckt}
.control
option numdgt=7
${ops}
quit
.endc
.end
