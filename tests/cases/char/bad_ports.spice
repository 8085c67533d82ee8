* Test input of tests/40_char.test: a dice_latch netlist whose ports do
* not match the cell (Q missing); the characterizer must refuse it.
.subckt dice_latch D E VDD VSS
XN1 DN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 DN D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ends dice_latch
