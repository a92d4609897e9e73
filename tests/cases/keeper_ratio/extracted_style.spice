* base.spice as Magic writes an extracted netlist: devices renumbered, inner nets in lower case, areas and perimeters
.subckt tspckdff_1 CLK D Q VDD VSS
X0 n2 a VSS VSS sg13_lv_nmos ad=0.2394p pd=3.06u as=0.2394p ps=3.06u w=1.26u l=0.13u pre_layout=0
X1 VDD D n1 VDD sg13_lv_pmos ad=0.1596p pd=2.22u as=0.1596p ps=2.22u w=0.84u l=0.13u pre_layout=0
X2 c_n c VSS VSS sg13_lv_nmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X3 VDD CLK b VDD sg13_lv_pmos ad=0.1596p pd=2.22u as=0.1596p ps=2.22u w=0.84u l=0.13u pre_layout=0
X4 k2n CLK VSS VSS sg13_lv_nmos ad=0.057p pd=1.14u as=0.057p ps=1.14u w=0.3u l=0.13u pre_layout=0
X5 n3 b c VSS sg13_lv_nmos ad=0.1596p pd=2.22u as=0.1596p ps=2.22u w=0.84u l=0.13u pre_layout=0
X6 k1n CLK VSS VSS sg13_lv_nmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X7 n1 CLK a VDD sg13_lv_pmos ad=0.1596p pd=2.22u as=0.1596p ps=2.22u w=0.84u l=0.13u pre_layout=0
X8 Q c VDD VDD sg13_lv_pmos ad=0.2128p pd=2.78u as=0.2128p ps=2.78u w=1.12u l=0.13u pre_layout=0
X9 k1p b a VDD sg13_lv_pmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X10 c c_n k3p VDD sg13_lv_pmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X11 n2 CLK b VSS sg13_lv_nmos ad=0.2394p pd=3.06u as=0.2394p ps=3.06u w=1.26u l=0.13u pre_layout=0
X12 b c k2p VDD sg13_lv_pmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X13 VSS c Q VSS sg13_lv_nmos ad=0.1406p pd=2.02u as=0.1406p ps=2.02u w=0.74u l=0.13u pre_layout=0
X14 c b VDD VDD sg13_lv_pmos ad=0.1596p pd=2.22u as=0.1596p ps=2.22u w=0.84u l=0.13u pre_layout=0
X15 VSS b k3n VSS sg13_lv_nmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X16 a D VSS VSS sg13_lv_nmos ad=0.0798p pd=1.38u as=0.0798p ps=1.38u w=0.42u l=0.13u pre_layout=0
X17 VDD D k1p VDD sg13_lv_pmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X18 k3p CLK VDD VDD sg13_lv_pmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X19 VSS CLK n3 VSS sg13_lv_nmos ad=0.1596p pd=2.22u as=0.1596p ps=2.22u w=0.84u l=0.13u pre_layout=0
X20 k2p a VDD VDD sg13_lv_pmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X21 VDD c c_n VDD sg13_lv_pmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X22 c c_n k3n VSS sg13_lv_nmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X23 k1n b a VSS sg13_lv_nmos ad=0.0285p pd=0.84u as=0.0285p ps=0.84u w=0.15u l=0.13u pre_layout=0
X24 b c k2n VSS sg13_lv_nmos ad=0.057p pd=1.14u as=0.057p ps=1.14u w=0.3u l=0.13u pre_layout=0
Cw0 n2 VSS 5.5e-17
Cw1 CLK n2 4e-18
Cw2 k1n VSS 2e-17
Cw3 n3 b 6e-18
.ends tspckdff_1
