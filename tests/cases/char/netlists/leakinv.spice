* leakinv: 2.4 Mohm across the supply, and 1.2 Mohm more while A is low
.subckt leakinv A Y VDD VSS
binvert Y VSS v = v(VDD) - v(A)
rfixed VDD VSS 2.4meg
bswitched VDD VSS i = v(VDD) / 1.2meg * 0.5 * (1 - tanh(50 * (v(A) - v(VDD) / 2)))
.ends
