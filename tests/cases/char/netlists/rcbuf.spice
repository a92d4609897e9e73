* rcbuf: 10 kohm from A to Y, so the load alone sets the time constant, and
* 1.2 Mohm across the supply
.subckt rcbuf A Y VDD VSS
rseries A Y 10k
rleak VDD VSS 1.2meg
.ends
