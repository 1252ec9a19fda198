* bolide characterization bench: cell ${cell}, corner ${corner}, ${ncopies} DUT copies
* Generated from bolide/sim/benches/char_tran.spice by bolide.liberty.bench.
* Each copy has its own supply source (energy), its own input sources (slews, timing)
* and its own output loads; copies differ only in what they are driven with.
${lib_line}
.include ${netlist}
.temp ${temp}
.options method=gear reltol=${reltol} trtol=${trtol}
Vvss vss 0 0
${copies}
.tran ${tstep} ${tstop}
.control
option numdgt=7
run
quit
.endc
.end
