* CLK to B just under the limit
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 CLK a 1.2e-16
Cw1 CLK b 1.99e-16
Cw2 CLK c 5e-17
Cw3 VSS b 3e-16
.ends tspcdff_1
