* A largest, then C, then B
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 a CLK 1.5e-16
Cw1 CLK b 5e-17
Cw2 CLK c 1e-16
.ends tspcdff_1
