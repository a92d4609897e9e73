* stand-in cells for runs on the stub simulator
.subckt tspcdff_1 CLK D Q VDD VSS
.ends tspcdff_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
