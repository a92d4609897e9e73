* swbuf: Y is switched to VDD through 2 kohm while A is high and to VSS
* through 1 kohm while A is low, with 20 fF inside
.subckt swbuf A Y VDD VSS
bup VDD Y i = (v(VDD) - v(Y)) * 0.5m * 0.5 * (1 + tanh(50 * (v(A) - v(VDD) / 2)))
bdown Y VSS i = v(Y) * 1m * 0.5 * (1 - tanh(50 * (v(A) - v(VDD) / 2)))
cinner Y VSS 20f
.ends
