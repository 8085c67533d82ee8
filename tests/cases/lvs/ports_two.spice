* Two .subckt lines for the same cell: not a netlist the check can judge.
.subckt dice_latch D E Q VDD VSS
.ends
.subckt dice_latch E D Q VDD VSS
.ends
