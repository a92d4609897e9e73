* slew19: Y follows A, and rests at 0.19 of VDD while A is between 0.1 and 0.4 of VDD
.subckt slew19 A Y VDD VSS
btransfer Y VSS v = v(VDD) * pwl(v(A) / v(VDD), 0, 0, 0.1, 0.19, 0.4, 0.19, 1, 1)
.ends
