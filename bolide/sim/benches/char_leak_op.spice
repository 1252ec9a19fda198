* bolide leakage bench: cell ${cell}, corner ${corner}, ${ncopies} states
* Generated from bolide/sim/benches/char_leak_op.spice by bolide.liberty.char.
* Each copy is one state: inputs at their final values, the outputs and the cell's named
* internal nodes held through 10 Mohm at the voltages a transient left them at (so a
* floating node keeps its state), and its own supply source; leakage = VDD x the supply current at
* the DC operating point (the holding sources' currents are not part of it).
${lib_line}
.include ${netlist}
.temp ${temp}
.options gmin=1e-15
Vvss vss 0 0
${copies}
.control
option numdgt=7
op
${prints}
quit
.endc
.end
