* base.spice with the bulk missing from one device
.subckt tspckdff_1 CLK D Q VDD VSS
XMP1 n1 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMP2 A CLK n1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN1 A D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMP3 B CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN3 B CLK n2 VSS sg13_lv_nmos w=1.26u l=0.13u ng=1 m=1
XMN2 n2 A VSS sg13_lv_nmos w=1.26u l=0.13u ng=1 m=1
XMP4 C B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMN5 C B n3 VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
XMN4 n3 CLK VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
XMP5 Q C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2 m=1
XMN6 Q C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP7 C_N C VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN7 C_N C VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG1P1 k1p D VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMG1P0 A B k1p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMG1N0 A B k1n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG1N1 k1n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG2P1 k2p A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMG2P0 B C k2p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMG2N0 B C k2n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMG2N1 k2n CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMG3P1 k3p CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMG3P0 C C_N k3p VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMG3N0 C C_N k3n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG3N1 k3n B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Cw0 n2 VSS 5.5e-17
Cw1 CLK n2 4e-18
Cw2 k1n VSS 2e-17
Cw3 n3 B 6e-18
.ends tspckdff_1
