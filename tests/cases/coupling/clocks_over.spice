* no clock net alone past 0.2 fF to B, their sum 0.201 fF
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 CLK a 1e-17
Cw1 clki b 1.5e-16
Cw2 clkn b 5.1e-17
Cw3 clki c 2e-17
.ends tspcdff_1
