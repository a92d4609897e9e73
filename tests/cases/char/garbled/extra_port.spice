* extra_port: a cell with an enable pin that the cell table does not name
.subckt extraport A Y EN VDD VSS
rseries A Y 10k
ren EN VSS 1meg
.ends
