* Test input of tests/40_char.test: a dice_latch netlist whose Q is a
* buffered copy of E, so Q never follows D nor holds a stored value; the
* characterizer must find a state the cell does not hold (its first
* check, the leakage states) and stop.
.subckt dice_latch D E Q VDD VSS
XN1 EB E VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 EB E VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN2 Q EB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP2 Q EB VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XN3 DN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP3 DN D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ends dice_latch
