* unequal coupling to A, B and C, with devices and other nets as extracted
.subckt tspcdff_1 CLK D Q VDD VSS
X0 n1 D VDD VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.2856p ps=2.36u w=0.84u l=0.13u
X1 n2b a b VSS sg13_lv_nmos ad=0.1596p pd=1.22u as=0.1596p ps=1.22u w=0.84u l=0.13u
X2 a CLK n1 VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.1596p ps=1.22u w=0.84u l=0.13u
Cw0 CLK D 5.895e-17
Cw1 CLK VDD 2.4925e-16
Cw2 CLK VSS 2.8102e-16
Cw3 CLK a 1.174e-16
Cw4 CLK b 1.2735e-16
Cw5 c CLK 5.843e-17
Cw6 b CLK 6e-17
Cw7 a b 3.2826e-16
Cw8 VDD b 2.57e-16
Cw9 b c 8.977e-17
Cw10 VSS b 1.0561e-16
Cw11 b n2b 6.717e-17
.ends tspcdff_1
