* capbuf: 20 fF on A, and 1 kohm from A to Y
.subckt capbuf A Y VDD VSS
cpin A VSS 20f
rseries A Y 1k
.ends
