* A .subckt line continued on a second line, with a parameter, and a
* second subcircuit whose ports must not be read.
.subckt other A B
.ends
.subckt dice_latch D E
+ Q VDD VSS par=1
.ends
