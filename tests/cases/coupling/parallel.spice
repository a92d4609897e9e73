* three capacitors in parallel from CLK to B
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 CLK a 1e-17
Cw1 CLK b 5e-17
Cw2 CLK b 7e-17
Cw3 b CLK 3e-17
Cw4 CLK c 2e-17
Cw5 VDD b 1e-16
.ends tspcdff_1
