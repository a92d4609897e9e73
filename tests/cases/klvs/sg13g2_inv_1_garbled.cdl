* sg13g2_inv_1 cut short in its first device card
.SUBCKT sg13g2_inv_1 Y A VDD VSS
MN0 Y A
GARBLED Y A VDD VSS
