* idealff: ideal rising-edge flip-flop.
* The master follows D while CLK is low and holds from the rising edge. It
* sees a rising D 100 ps late and a falling D 80 ps late (the lower of two
* delayed copies), so setup is 100 ps (D rising) and 80 ps (D falling), and
* hold is -100 ps (D rising) and -80 ps (D falling).
* A ready node charges through 20 ps while CLK is low and lets the slave copy
* the master while CLK is high, which gives the cell finite minimum pulse
* widths. Nodes that hold a level have 1 Tohm to VSS, so that every state has
* a DC operating point. Q follows the stored level through 5 kohm into 10 fF.
.subckt idealff CLK D Q VDD VSS
cclock CLK VSS 3f
cdata D VSS 2f
ein din VSS D VSS 1
tlate din VSS late VSS z0=1k td=100p
rlate late VSS 1k
tearly din VSS early VSS z0=1k td=80p
rearly early VSS 1k
blower lower VSS v = min(v(late), v(early))
bmaster VSS master i = (v(lower) - v(master)) * 1m * 0.5 * (1 - tanh(50 * (v(CLK) - v(VDD) / 2)))
cmaster master VSS 1f
rmaster master VSS 1e12
bready VSS ready i = (v(VDD) - v(ready)) * 1m * 0.5 * (1 - tanh(50 * (v(CLK) - v(VDD) / 2))) - v(ready) * 1m * 0.5 * (1 + tanh(50 * (v(CLK) - v(VDD) / 2)))
cready ready VSS 20f
bslave VSS slave i = (v(master) - v(slave)) * 1m * v(ready) / v(VDD) * 0.5 * (1 + tanh(50 * (v(CLK) - v(VDD) / 2)))
cslave slave VSS 5f
rslave slave VSS 1e12
blevel level VSS v = v(VDD) * 0.5 * (1 + tanh(40 * (v(slave) / v(VDD) - 0.5)))
rout level Q 5k
cout Q VSS 10f
rleak VDD VSS 100meg
.ends
