* scale suffixes and plain exponents
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 CLK a 0.8f
Cw1 CLK b 8e-16
Cw2 CLK c 800a
Cw3 CLK a 0.0002p
Cw4 CLK b 2E-19
Cw5 CLK c 0.2F
.ends tspcdff_1
