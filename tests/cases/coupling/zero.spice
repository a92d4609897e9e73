* C present but with no capacitor to CLK
.subckt tspcdff_1 CLK D Q VDD VSS
X0 VSS c Q VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 CLK a 3e-17
Cw1 CLK b 4e-17
Cw2 VSS c 2e-16
.ends tspcdff_1
