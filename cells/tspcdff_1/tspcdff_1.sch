v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tspcdff_1.sch    conventional TSPC D flip-flop, rising edge
* ----------------------------------------------------------------------------
* MN2 and MN3 (1.68 um each) are drawn as two series stacks of 0.84 um in
* parallel, MN2A with MN3A and MN2B with MN3B, because the two fingers of
* each stack share no middle node in the layout.
* CLK is buffered by two inverters (CLKN, CLKI), so the stages switch on a
* sharp edge whatever the slew at the pin.
}
G {}
K {}
V {}
S {}
E {}
N -200 -280 20 -280 {}
N -200 80 20 80 {}
N 20 -280 220 -280 {}
N 20 80 220 80 {}
N 220 -280 420 -280 {}
N 220 80 420 80 {}
N 420 -280 620 -280 {}
N 420 80 620 80 {}
N 20 -280 20 -230 {}
N 220 -280 220 -230 {}
N 420 -280 420 -230 {}
N 620 -280 620 -230 {}
N 20 30 20 80 {}
N 220 30 220 80 {}
N 420 30 420 80 {}
N 620 30 620 80 {}
N -200 -360 -160 -360 {}
N -200 -400 -160 -400 {}
N -60 -200 -20 -200 {}
N -60 -100 -20 -100 {}
N -60 0 -20 0 {}
N 20 -200 50 -200 {}
N 20 -100 50 -100 {}
N 20 0 50 0 {}
N 20 -170 20 -150 {}
N 20 -150 20 -130 {}
N 20 -150 60 -150 {}
N 20 -70 20 -50 {}
N 20 -50 20 -30 {}
N 20 -50 60 -50 {}
N 140 -200 180 -200 {}
N 140 -100 180 -100 {}
N 140 0 180 0 {}
N 220 -200 250 -200 {}
N 220 -100 250 -100 {}
N 220 0 250 0 {}
N 220 -170 220 -150 {}
N 220 -150 220 -130 {}
N 220 -150 260 -150 {}
N 220 -70 220 -50 {}
N 220 -50 220 -30 {}
N 220 -50 260 -50 {}
N 340 -200 380 -200 {}
N 340 -100 380 -100 {}
N 340 0 380 0 {}
N 420 -200 450 -200 {}
N 420 -100 450 -100 {}
N 420 0 450 0 {}
N 420 -170 420 -150 {}
N 420 -150 420 -130 {}
N 420 -150 460 -150 {}
N 420 -70 420 -50 {}
N 420 -50 420 -30 {}
N 420 -50 460 -50 {}
N 540 -200 580 -200 {}
N 540 0 580 0 {}
N 620 -200 650 -200 {}
N 620 0 650 0 {}
N 620 -170 620 -100 {}
N 620 -100 620 -30 {}
N 620 -100 700 -100 {}
N 140 200 180 200 {}
N 220 200 250 200 {}
N 220 150 220 170 {}
N 220 230 220 270 {}
N 220 250 260 250 {}
N 140 300 180 300 {}
N 220 300 250 300 {}
N 220 330 220 350 {}
N 820 -170 820 -100 {}
N 820 -100 820 -30 {}
N 820 -100 900 -100 {}
N 740 -200 780 -200 {}
N 740 0 780 0 {}
N 820 -200 850 -200 {}
N 820 0 850 0 {}
N 820 -230 820 -260 {}
N 820 30 820 60 {}
N 1020 -170 1020 -100 {}
N 1020 -100 1020 -30 {}
N 1020 -100 1100 -100 {}
N 940 -200 980 -200 {}
N 940 0 980 0 {}
N 1020 -200 1050 -200 {}
N 1020 0 1050 0 {}
N 1020 -230 1020 -260 {}
N 1020 30 1020 60 {}
C {iopin.sym} -200 -280 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -200 80 0 1 {name=p_vss lab=VSS}
C {ipin.sym} -200 -360 0 0 {name=p_clk lab=CLK}
C {lab_pin.sym} -160 -360 0 1 {name=p1 sig_type=std_logic lab=CLK}
C {ipin.sym} -200 -400 0 0 {name=p_d lab=D}
C {lab_pin.sym} -160 -400 0 1 {name=p2 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -200 0 0 {name=p3 sig_type=std_logic lab=D}
C {lab_pin.sym} -60 -100 0 0 {name=p4 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} -60 0 0 0 {name=p5 sig_type=std_logic lab=D}
C {lab_pin.sym} 50 -200 0 1 {name=p6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -100 0 1 {name=p7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 0 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -150 0 1 {name=p9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 60 -50 0 1 {name=p10 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MP3
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN2A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN3A
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 -200 0 0 {name=p11 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 140 -100 0 0 {name=p12 sig_type=std_logic lab=A}
C {lab_pin.sym} 140 0 0 0 {name=p13 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 250 -200 0 1 {name=p14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 -100 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 0 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -150 0 1 {name=p17 sig_type=std_logic lab=B}
C {lab_pin.sym} 260 -50 0 1 {name=p18 sig_type=std_logic lab=n2a}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN4
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN5
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -200 0 0 {name=p19 sig_type=std_logic lab=B}
C {lab_pin.sym} 340 -100 0 0 {name=p20 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 340 0 0 0 {name=p21 sig_type=std_logic lab=B}
C {lab_pin.sym} 450 -200 0 1 {name=p22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 -100 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 0 0 1 {name=p24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -150 0 1 {name=p25 sig_type=std_logic lab=C}
C {lab_pin.sym} 460 -50 0 1 {name=p26 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP5
l=0.13u
w=1.12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN6
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -200 0 0 {name=p27 sig_type=std_logic lab=C}
C {lab_pin.sym} 540 0 0 0 {name=p28 sig_type=std_logic lab=C}
C {lab_pin.sym} 650 -200 0 1 {name=p29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 650 0 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {opin.sym} 700 -100 0 0 {name=p_q lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN2B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN3B
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 150 0 1 {name=p31 sig_type=std_logic lab=B}
C {lab_pin.sym} 140 200 0 0 {name=p32 sig_type=std_logic lab=A}
C {lab_pin.sym} 250 200 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 250 0 1 {name=p34 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 140 300 0 0 {name=p35 sig_type=std_logic lab=CLKI}
C {lab_pin.sym} 250 300 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 350 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP6
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN7
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -200 0 0 {name=p38 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 0 0 0 {name=p39 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 850 -200 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 0 0 1 {name=p41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -260 0 1 {name=p42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 60 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -100 0 1 {name=p44 sig_type=std_logic lab=CLKN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MP7
l=0.13u
w=1.68u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN8
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 -200 0 0 {name=p45 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 940 0 0 0 {name=p46 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 1050 -200 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 0 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -260 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 60 0 1 {name=p50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -100 0 1 {name=p51 sig_type=std_logic lab=CLKI}
