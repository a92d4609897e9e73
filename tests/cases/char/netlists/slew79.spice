* slew79: Y follows A, and rests at 0.79 of VDD while A is between 0.6 and 0.9 of VDD
.subckt slew79 A Y VDD VSS
btransfer Y VSS v = v(VDD) * pwl(v(A) / v(VDD), 0, 0, 0.6, 0.79, 0.9, 0.79, 1, 1)
.ends
