* coupling from CLK, CLKN and CLKI, one capacitor between two clock nets
.subckt tspcdff_1 CLK D Q VDD VSS
Cw0 CLK a 1e-17
Cw1 clkn a 2e-17
Cw2 a CLKI 1.5e-16
Cw3 clki b 1e-16
Cw4 b clkn 3e-17
Cw5 CLKI c 4e-17
Cw6 clk clki 5e-17
Cw7 clkn clki 1e-16
Cw8 VDD clki 2e-16
.ends tspcdff_1
