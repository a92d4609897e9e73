* CLK first and node first
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 CLK a 5e-17
Cw1 a CLK 2e-17
Cw2 b CLK 3e-17
Cw3 CLK c 4e-17
.ends tspcdff_1
