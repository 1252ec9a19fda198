* Thick-oxide standby header (bolide/structures/header.py): one sg13_hv_pmos,
* 16 fingers of 2.5 um (W = 40 um), L = 0.40 um (Gat.a4).
* VPAD pad-side supply (source, NWell), VDDS structure-side supply (drain), SLEEP gate.
.SUBCKT header_hv VPAD VDDS SLEEP VSS
MP0 VDDS SLEEP VPAD VPAD sg13_hv_pmos w=40.00u l=400.00n ng=16
.ENDS
