* only a subcircuit of another cell
.subckt tspckdff_1 CLK D Q VDD VSS
Cw0 CLK a 3e-17
Cw1 CLK b 4e-17
Cw2 CLK c 2e-17
.ends tspckdff_1
