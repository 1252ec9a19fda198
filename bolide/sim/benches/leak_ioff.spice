* bolide leak: off current per um of W (W = 1 um, L = 0.13 um, Vgs = 0, Vds = VDD, bulk at source)
${lib_line}
.temp ${temp}
Vdd vdd 0 ${vdd}
Vnd nd 0 ${vdd}
Xn nd 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vpd pd 0 0
Xp pd vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.control
op
let ioffn = -i(vnd)
let ioffp = i(vpd)
print ioffn
print ioffp
quit
.endc
.end
