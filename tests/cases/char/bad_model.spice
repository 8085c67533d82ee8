* Test input of tests/40_char.test: a dice_latch netlist with a device of
* a model that does not exist; ngspice reports an error and the
* characterizer must stop.
.subckt dice_latch D E Q VDD VSS
XN1 Q D VSS VSS no_such_model w=0.3u l=0.13u ng=1 m=1
XP1 Q D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
.ends dice_latch
