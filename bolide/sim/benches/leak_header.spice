* bolide leak: ${name} at ${corner} behind a ${kind} header held off (SLEEP = VPAD), DC op
${lib_line}
.lib cornerMOShv.lib ${mos_lib}
.include ${netlist}
.include ${header}
.temp ${temp}
.options gmin=1e-15
Vvpad vpad 0 ${vdd}
Vsleep sleep 0 ${vdd}
Vvss vss 0 0
${sources}
Xhdr ${hdr_nodes} ${hdr_subckt}
Xdut ${dut_nodes} ${subckt}
.control
option numdgt=7
${ops}
quit
.endc
.end
