* stuckff: a flip-flop whose Q never leaves 0
.subckt stuckff CLK D Q VDD VSS
cclock CLK VSS 3f
cdata D VSS 2f
rout Q VSS 5k
.ends
