* bolide compare bench (DC leakage): ${cell}, corner ${corner}, stored ${state}
* Written from bolide/reports/benches/compare_op.spice by bolide.reports.compare.
* Clock in the holding phase, D at the stored value; .nodeset on every internal node
* (values from a transient that wrote the state), so op finds the stored state and not a
* metastable point (kit-notes: a bare op found 31.8 uA on dlhq_1).
${lib_line}
.include ${netlist}
.temp ${temp}
.options method=gear reltol=1e-6 abstol=1e-15
Vdut vddut 0 ${vdd}
Vvss vss 0 0
${stimulus}
Xdut ${dut_nodes} ${subckt}
Cload q 0 ${cload_ff}f
${nodesets}
.control
op
print i(vdut) v(q)
quit
.endc
.end
