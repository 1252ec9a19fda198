* dice_latch_1 -- DICE latch: dual interlocked storage cell of Calin, Nicolaidis, Velazco,
* IEEE TNS 43(6) 1996, with clocked access to all four nodes,
* driven by two input inverters (D -> DN -> DP).
* Transparent while CLK=0, CLKF=1; latching while CLK=1, CLKF=0.
* Storage nodes X1 X2 X3 X4 (X1 = X3 = D, X2 = X4 = !D). Each node Xi is pulled up by a
* PMOS gated by X(i-1) and pulled down by an NMOS gated by X(i+1) (X0 = X4, X5 = X1).
* Hand-written from the circuit (not derived from layout). Sizing: docs/cells.md.
.SUBCKT dice_latch_1 D CLK CLKF Q VDD VSS
*.PININFO D:I CLK:I CLKF:I Q:O VDD:B VSS:B
* Input inverters: D drives only the gates of INVN (D -> DN, data for X2 and X4), which
* drives INVP (DN -> DP, data for X1 and X3). Each is two fingers of the unit inverter
* (written as two parallel devices, A and B): it must overpower the hold devices of two
* nodes through their TGs (docs/cells.md).
MPDA DN D VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MPDB DN D VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MNDA DN D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MNDB DN D VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPDPA DP DN VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MPDPB DP DN VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MNDPA DP DN VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MNDPB DP DN VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
* DICE core: node X1 (P gate X4, N gate X2)
MP1 X1 X4 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MN1 X1 X2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
* node X2 (P gate X1, N gate X3)
MP2 X2 X1 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MN2 X2 X3 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
* node X3 (P gate X2, N gate X4)
MP3 X3 X2 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MN3 X3 X4 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
* node X4 (P gate X3, N gate X1)
MP4 X4 X3 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MN4 X4 X1 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
* Access transmission gates, ON while CLK=0 (NMOS gate CLKF, PMOS gate CLK):
* TG1 DP -> X1, TG2 DN -> X2, TG3 DP -> X3, TG4 DN -> X4
MNTG1 X1 CLKF DP VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPTG1 X1 CLK DP VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MNTG2 X2 CLKF DN VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPTG2 X2 CLK DN VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MNTG3 X3 CLKF DP VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPTG3 X3 CLK DP VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
MNTG4 X4 CLKF DN VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MPTG4 X4 CLK DN VDD sg13_lv_pmos w=420.00n l=130.00n ng=1
* Output inverter X2 -> Q (Q = D), driven in both phases
MPQ Q X2 VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
MNQ Q X2 VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
.ENDS
