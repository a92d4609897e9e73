* C largest, then A, then B
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 CLK a 1e-16
Cw1 b CLK 5e-17
Cw2 c CLK 1.5e-16
.ends tspcdff_1
