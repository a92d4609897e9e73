v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tspckdff_1.sch    TSPC D flip-flop with gated-inverter keepers
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -200 -480 -160 -480 {}
N -200 -440 -160 -440 {}
N -200 -400 -160 -400 {}
N -200 -360 -160 -360 {}
N -140 -320 -100 -320 {}
N -60 -200 -20 -200 {}
N 20 -230 20 -250 {}
N 20 -170 20 -150 {}
N 20 -200 50 -200 {}
N -60 -40 -20 -40 {}
N 20 -70 20 -90 {}
N 20 -10 20 10 {}
N 20 -40 50 -40 {}
N -60 120 -20 120 {}
N 20 90 20 70 {}
N 20 150 20 170 {}
N 20 120 50 120 {}
N -60 280 -20 280 {}
N 20 250 20 230 {}
N 20 310 20 330 {}
N 20 280 50 280 {}
N 160 -200 200 -200 {}
N 240 -230 240 -250 {}
N 240 -170 240 -150 {}
N 240 -200 270 -200 {}
N 160 -40 200 -40 {}
N 240 -70 240 -90 {}
N 240 -10 240 10 {}
N 240 -40 270 -40 {}
N 160 120 200 120 {}
N 240 90 240 70 {}
N 240 150 240 170 {}
N 240 120 270 120 {}
N 160 280 200 280 {}
N 240 250 240 230 {}
N 240 310 240 330 {}
N 240 280 270 280 {}
N 380 -200 420 -200 {}
N 460 -230 460 -250 {}
N 460 -170 460 -150 {}
N 460 -200 490 -200 {}
N 380 -40 420 -40 {}
N 460 -70 460 -90 {}
N 460 -10 460 10 {}
N 460 -40 490 -40 {}
N 380 120 420 120 {}
N 460 90 460 70 {}
N 460 150 460 170 {}
N 460 120 490 120 {}
N 380 280 420 280 {}
N 460 250 460 230 {}
N 460 310 460 330 {}
N 460 280 490 280 {}
N 600 -200 640 -200 {}
N 680 -230 680 -250 {}
N 680 -170 680 -150 {}
N 680 -200 710 -200 {}
N 600 -40 640 -40 {}
N 680 -70 680 -90 {}
N 680 -10 680 10 {}
N 680 -40 710 -40 {}
N 600 120 640 120 {}
N 680 90 680 70 {}
N 680 150 680 170 {}
N 680 120 710 120 {}
N 600 280 640 280 {}
N 680 250 680 230 {}
N 680 310 680 330 {}
N 680 280 710 280 {}
N 820 -200 860 -200 {}
N 900 -230 900 -250 {}
N 900 -170 900 -150 {}
N 900 -200 930 -200 {}
N 820 -40 860 -40 {}
N 900 -70 900 -90 {}
N 900 -10 900 10 {}
N 900 -40 930 -40 {}
N 820 120 860 120 {}
N 900 90 900 70 {}
N 900 150 900 170 {}
N 900 120 930 120 {}
N 820 280 860 280 {}
N 900 250 900 230 {}
N 900 310 900 330 {}
N 900 280 930 280 {}
N 1040 -200 1080 -200 {}
N 1120 -230 1120 -250 {}
N 1120 -170 1120 -150 {}
N 1120 -200 1150 -200 {}
N 1040 -40 1080 -40 {}
N 1120 -70 1120 -90 {}
N 1120 -10 1120 10 {}
N 1120 -40 1150 -40 {}
N 1040 120 1080 120 {}
N 1120 90 1120 70 {}
N 1120 150 1120 170 {}
N 1120 120 1150 120 {}
N 1040 280 1080 280 {}
N 1120 250 1120 230 {}
N 1120 310 1120 330 {}
N 1120 280 1150 280 {}
N 1260 -200 1300 -200 {}
N 1340 -230 1340 -250 {}
N 1340 -170 1340 -150 {}
N 1340 -200 1370 -200 {}
N 1260 -40 1300 -40 {}
N 1340 -70 1340 -90 {}
N 1340 -10 1340 10 {}
N 1340 -40 1370 -40 {}
N 1260 120 1300 120 {}
N 1340 90 1340 70 {}
N 1340 150 1340 170 {}
N 1340 120 1370 120 {}
N 1260 280 1300 280 {}
N 1340 250 1340 230 {}
N 1340 310 1340 330 {}
N 1340 280 1370 280 {}
N 1480 -200 1520 -200 {}
N 1560 -230 1560 -250 {}
N 1560 -170 1560 -150 {}
N 1560 -200 1590 -200 {}
C {iopin.sym} -200 -480 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -200 -440 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p_clk lab=CLK}
C {ipin.sym} -200 -360 0 0 {name=p_d lab=D}
C {opin.sym} -100 -320 0 0 {name=p_q lab=Q}
C {lab_pin.sym} -160 -480 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 -440 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -400 0 1 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -160 -360 0 1 {name=l4 sig_type=std_logic lab=D}
C {lab_pin.sym} -140 -320 0 0 {name=l5 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -200 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l8 sig_type=std_logic lab=n1}
C {lab_pin.sym} 50 -200 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -40 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -90 0 1 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 10 0 1 {name=l12 sig_type=std_logic lab=A}
C {lab_pin.sym} 50 -40 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 120 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 70 0 1 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 170 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 120 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MP3
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 280 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=l20 sig_type=std_logic lab=B}
C {lab_pin.sym} 50 280 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -200 0 0 {name=MN3A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -200 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 -250 0 1 {name=l23 sig_type=std_logic lab=B}
C {lab_pin.sym} 240 -150 0 1 {name=l24 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 270 -200 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -40 0 0 {name=MN2A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 -40 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 240 -90 0 1 {name=l27 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 240 10 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -40 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 120 0 0 {name=MN3B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 120 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 70 0 1 {name=l31 sig_type=std_logic lab=B}
C {lab_pin.sym} 240 170 0 1 {name=l32 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 270 120 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 280 0 0 {name=MN2B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 160 280 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 240 230 0 1 {name=l35 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 240 330 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 280 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 0 {name=MP4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -200 0 0 {name=l38 sig_type=std_logic lab=B}
C {lab_pin.sym} 460 -250 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -150 0 1 {name=l40 sig_type=std_logic lab=C}
C {lab_pin.sym} 490 -200 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 0 {name=MN5A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -40 0 0 {name=l42 sig_type=std_logic lab=B}
C {lab_pin.sym} 460 -90 0 1 {name=l43 sig_type=std_logic lab=C}
C {lab_pin.sym} 460 10 0 1 {name=l44 sig_type=std_logic lab=n3a}
C {lab_pin.sym} 490 -40 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 120 0 0 {name=MN4A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 120 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 460 70 0 1 {name=l47 sig_type=std_logic lab=n3a}
C {lab_pin.sym} 460 170 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 490 120 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 280 0 0 {name=MN5B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 280 0 0 {name=l50 sig_type=std_logic lab=B}
C {lab_pin.sym} 460 230 0 1 {name=l51 sig_type=std_logic lab=C}
C {lab_pin.sym} 460 330 0 1 {name=l52 sig_type=std_logic lab=n3b}
C {lab_pin.sym} 490 280 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -200 0 0 {name=MN4B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 -200 0 0 {name=l54 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 680 -250 0 1 {name=l55 sig_type=std_logic lab=n3b}
C {lab_pin.sym} 680 -150 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 -200 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -40 0 0 {name=MP5
l=0.13u
w=1.12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 -40 0 0 {name=l58 sig_type=std_logic lab=C}
C {lab_pin.sym} 680 -90 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 10 0 1 {name=l60 sig_type=std_logic lab=Q}
C {lab_pin.sym} 710 -40 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 120 0 0 {name=MN6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 600 120 0 0 {name=l62 sig_type=std_logic lab=C}
C {lab_pin.sym} 680 70 0 1 {name=l63 sig_type=std_logic lab=Q}
C {lab_pin.sym} 680 170 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 710 120 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 280 0 0 {name=MP7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 600 280 0 0 {name=l66 sig_type=std_logic lab=C}
C {lab_pin.sym} 680 230 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 330 0 1 {name=l68 sig_type=std_logic lab=C_N}
C {lab_pin.sym} 710 280 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=MN7
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -200 0 0 {name=l70 sig_type=std_logic lab=C}
C {lab_pin.sym} 900 -250 0 1 {name=l71 sig_type=std_logic lab=C_N}
C {lab_pin.sym} 900 -150 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 930 -200 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -40 0 0 {name=MG1P1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -40 0 0 {name=l74 sig_type=std_logic lab=D}
C {lab_pin.sym} 900 -90 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 10 0 1 {name=l76 sig_type=std_logic lab=k1p}
C {lab_pin.sym} 930 -40 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 120 0 0 {name=MG1P0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 120 0 0 {name=l78 sig_type=std_logic lab=B}
C {lab_pin.sym} 900 70 0 1 {name=l79 sig_type=std_logic lab=k1p}
C {lab_pin.sym} 900 170 0 1 {name=l80 sig_type=std_logic lab=A}
C {lab_pin.sym} 930 120 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=MG1N0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 280 0 0 {name=l82 sig_type=std_logic lab=B}
C {lab_pin.sym} 900 230 0 1 {name=l83 sig_type=std_logic lab=A}
C {lab_pin.sym} 900 330 0 1 {name=l84 sig_type=std_logic lab=k1n}
C {lab_pin.sym} 930 280 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MG1N1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -200 0 0 {name=l86 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1120 -250 0 1 {name=l87 sig_type=std_logic lab=k1n}
C {lab_pin.sym} 1120 -150 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 -200 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -40 0 0 {name=MG2P1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -40 0 0 {name=l90 sig_type=std_logic lab=A}
C {lab_pin.sym} 1120 -90 0 1 {name=l91 sig_type=std_logic lab=k2p}
C {lab_pin.sym} 1120 10 0 1 {name=l92 sig_type=std_logic lab=B}
C {lab_pin.sym} 1150 -40 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=MG2P0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 120 0 0 {name=l94 sig_type=std_logic lab=C}
C {lab_pin.sym} 1120 70 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 170 0 1 {name=l96 sig_type=std_logic lab=k2p}
C {lab_pin.sym} 1150 120 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=MG2N0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 280 0 0 {name=l98 sig_type=std_logic lab=C}
C {lab_pin.sym} 1120 230 0 1 {name=l99 sig_type=std_logic lab=B}
C {lab_pin.sym} 1120 330 0 1 {name=l100 sig_type=std_logic lab=k2n}
C {lab_pin.sym} 1150 280 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -200 0 0 {name=MG2N1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -200 0 0 {name=l102 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1340 -250 0 1 {name=l103 sig_type=std_logic lab=k2n}
C {lab_pin.sym} 1340 -150 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 -200 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -40 0 0 {name=MG3P1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -40 0 0 {name=l106 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1340 -90 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 10 0 1 {name=l108 sig_type=std_logic lab=k3p}
C {lab_pin.sym} 1370 -40 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 120 0 0 {name=MG3P0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 120 0 0 {name=l110 sig_type=std_logic lab=C_N}
C {lab_pin.sym} 1340 70 0 1 {name=l111 sig_type=std_logic lab=k3p}
C {lab_pin.sym} 1340 170 0 1 {name=l112 sig_type=std_logic lab=C}
C {lab_pin.sym} 1370 120 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 280 0 0 {name=MG3N0
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 280 0 0 {name=l114 sig_type=std_logic lab=C_N}
C {lab_pin.sym} 1340 230 0 1 {name=l115 sig_type=std_logic lab=k3n}
C {lab_pin.sym} 1340 330 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 280 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -200 0 0 {name=MG3N1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 -200 0 0 {name=l118 sig_type=std_logic lab=B}
C {lab_pin.sym} 1560 -250 0 1 {name=l119 sig_type=std_logic lab=C}
C {lab_pin.sym} 1560 -150 0 1 {name=l120 sig_type=std_logic lab=k3n}
C {lab_pin.sym} 1590 -200 0 1 {name=l121 sig_type=std_logic lab=VSS}
