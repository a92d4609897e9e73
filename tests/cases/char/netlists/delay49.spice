* delay49: Y follows A, and rests at 0.49 of VDD while A is between 0.3 and 0.7 of VDD
.subckt delay49 A Y VDD VSS
btransfer Y VSS v = v(VDD) * pwl(v(A) / v(VDD), 0, 0, 0.3, 0.49, 0.7, 0.49, 1, 1)
.ends
