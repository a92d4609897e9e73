* sg13g2_inv_1 of the kit's CDL with ports A and Y exchanged on both devices
.SUBCKT sg13g2_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 A Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 A Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
