* capacitor line with no value
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 CLK a 3e-17
Cw1 CLK b
Cw2 CLK c 2e-17
.ends tspcdff_1
