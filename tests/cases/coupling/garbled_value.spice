* capacitor value with a stray letter
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 CLK a 3e-17
Cw1 CLK b 8.19e-16x
Cw2 CLK c 2e-17
.ends tspcdff_1
