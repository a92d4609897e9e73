* flip-flop without its load cell
.subckt tspcdff_1 CLK D Q VDD VSS
.ends tspcdff_1
