* dcaphigh: the flip-flop of idealff, with D 100 ps late for both edges and
* 5 fF more on D while CLK is high
.subckt dcaphigh CLK D Q VDD VSS
cclock CLK VSS 3f
cdata D VSS 2f
ein din VSS D VSS 1
tlate din VSS late VSS z0=1k td=100p
rlate late VSS 1k
bmaster VSS master i = (v(late) - v(master)) * 1m * 0.5 * (1 - tanh(50 * (v(CLK) - v(VDD) / 2)))
cmaster master VSS 1f
rmaster master VSS 1e12
bready VSS ready i = (v(VDD) - v(ready)) * 1m * 0.5 * (1 - tanh(50 * (v(CLK) - v(VDD) / 2))) - v(ready) * 1m * 0.5 * (1 + tanh(50 * (v(CLK) - v(VDD) / 2)))
cready ready VSS 20f
bslave VSS slave i = (v(master) - v(slave)) * 1m * v(ready) / v(VDD) * 0.5 * (1 + tanh(50 * (v(CLK) - v(VDD) / 2)))
cslave slave VSS 5f
rslave slave VSS 1e12
blevel level VSS v = v(VDD) * 0.5 * (1 + tanh(40 * (v(slave) / v(VDD) - 0.5)))
bswitch D extra i = (v(D) - v(extra)) * 1m * 0.5 * (1 + 1 * tanh(50 * (v(CLK) - v(VDD) / 2)))
cextra extra VSS 5f
rextra extra VSS 1e12
rout level Q 5k
cout Q VSS 10f
rleak VDD VSS 100meg
.ends
