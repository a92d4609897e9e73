v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* tspckdff_1.sym    symbol of the keeper TSPC D flip-flop
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -28 -50 -20 {}
L 4 -60 -12 -50 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {CLK} -45 -26 0 0 0.2 0.2 {}
T {D} -52 14 0 0 0.2 0.2 {}
T {Q} 52 -6 0 1 0.2 0.2 {}
T {VDD} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 22 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -58 0 0 0.2 0.2 {}
T {@name} 65 -58 0 0 0.2 0.2 {}
