* delay51: Y follows A, and rests at 0.51 of VDD while A is between 0.3 and 0.7 of VDD
.subckt delay51 A Y VDD VSS
btransfer Y VSS v = v(VDD) * pwl(v(A) / v(VDD), 0, 0, 0.3, 0.51, 0.7, 0.51, 1, 1)
.ends
