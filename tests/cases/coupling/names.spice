* node names in either case, and net pieces from a resistance extraction
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 clk A 3e-17
Cw1 CLK__1 b__2 4e-17
Cw2 CLK b 6e-17
Cw3 Clk C__3 2e-17
.ends tspcdff_1
