* push108: the flip-flop of idealff, with D 100 ps late for both edges and a
* second master that follows D 120 ps late. While the two masters disagree
* (D arrived 100 to 120 ps before CLK), Q drives through 1.08 times the
* resistance, so CLK to Q is 1.08 times its relaxed value.
.subckt push108 CLK D Q VDD VSS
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
tlater din VSS later VSS z0=1k td=120p
rlater later VSS 1k
bmaster2 VSS master2 i = (v(later) - v(master2)) * 1m * 0.5 * (1 - tanh(50 * (v(CLK) - v(VDD) / 2)))
cmaster2 master2 VSS 1f
rmaster2 master2 VSS 1e12
bslave2 VSS slave2 i = (v(master2) - v(slave2)) * 1m * v(ready) / v(VDD) * 0.5 * (1 + tanh(50 * (v(CLK) - v(VDD) / 2)))
cslave2 slave2 VSS 5f
rslave2 slave2 VSS 1e12
blevel2 level2 VSS v = v(VDD) * 0.5 * (1 + tanh(40 * (v(slave2) / v(VDD) - 0.5)))
bout VSS Q i = (v(level) - v(Q)) / (5k * (1 + 0.08 * abs(v(level) - v(level2)) / v(VDD)))
cout Q VSS 10f
rleak VDD VSS 100meg
.ends
