divide-by-2 of tspckdff_1 at 2 GHz
* ----------------------------------------------------------------------------
* divider.sp    tspckdff_1 toggling through sg13g2_inv_1 feedback
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

.param period       = 500p
.param slew         = 20p
.param n2_extra     = 0

* signoff finds a row's parameter only where the deck writes it alone in
* braces, so each is copied once before it is used in an expression.
.param clock_period = {period}
.param clock_slew   = {slew}
.param middle_extra = {n2_extra}

* The slew is taken from 20% to 80%, so the edge is a ramp of slew / 0.6.
* Rising edges cross 50% at t0 and every period after it.
.param t0           = 1n
.param ramp         = {clock_slew/0.6}

* ngspice takes a pulse width of 0 as the whole run, which turns a triangle
* clock into a sawtooth, so the width is kept to at least 1 fs.
vclk  clk  0  pulse(0 {vdd} {t0 - ramp/2} {ramp} {ramp} {max(clock_period/2 - ramp, 1f)}
+                {clock_period})

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* The block divides by two in this way. No initial state is set, because the
* divider must start from whatever state the operating point gives.
xdut  clk  d  q  vdd 0  tspckdff_1
xfb   d    q  vdd 0  sg13g2_inv_1

* Capacitance added on the stage-2 middle nodes measures the margin of the
* charge sharing from B while a 1 is captured.
cn2a  xdut.n2a  0  {middle_extra}
cn2b  xdut.n2b  0  {middle_extra}

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

.tran 1p {t0 + 17*clock_period} 0 2p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Q is read 20 ps before each rising edge from edge 4 to edge 16, after four
* edges to settle. Every reading must lie within 10% of a rail and differ
* from the one before.
.meas tran q0   find v(q)  at={t0 + 4*clock_period - 20p}
.meas tran q1   find v(q)  at={t0 + 5*clock_period - 20p}
.meas tran q2   find v(q)  at={t0 + 6*clock_period - 20p}
.meas tran q3   find v(q)  at={t0 + 7*clock_period - 20p}
.meas tran q4   find v(q)  at={t0 + 8*clock_period - 20p}
.meas tran q5   find v(q)  at={t0 + 9*clock_period - 20p}
.meas tran q6   find v(q)  at={t0 + 10*clock_period - 20p}
.meas tran q7   find v(q)  at={t0 + 11*clock_period - 20p}
.meas tran q8   find v(q)  at={t0 + 12*clock_period - 20p}
.meas tran q9   find v(q)  at={t0 + 13*clock_period - 20p}
.meas tran q10  find v(q)  at={t0 + 14*clock_period - 20p}
.meas tran q11  find v(q)  at={t0 + 15*clock_period - 20p}
.meas tran q12  find v(q)  at={t0 + 16*clock_period - 20p}

.meas tran high0  param='(q0 > 0.9*vdd)'
.meas tran low0   param='(q0 < 0.1*vdd)'
.meas tran high1  param='(q1 > 0.9*vdd)'
.meas tran low1   param='(q1 < 0.1*vdd)'
.meas tran high2  param='(q2 > 0.9*vdd)'
.meas tran low2   param='(q2 < 0.1*vdd)'
.meas tran high3  param='(q3 > 0.9*vdd)'
.meas tran low3   param='(q3 < 0.1*vdd)'
.meas tran high4  param='(q4 > 0.9*vdd)'
.meas tran low4   param='(q4 < 0.1*vdd)'
.meas tran high5  param='(q5 > 0.9*vdd)'
.meas tran low5   param='(q5 < 0.1*vdd)'
.meas tran high6  param='(q6 > 0.9*vdd)'
.meas tran low6   param='(q6 < 0.1*vdd)'
.meas tran high7  param='(q7 > 0.9*vdd)'
.meas tran low7   param='(q7 < 0.1*vdd)'
.meas tran high8  param='(q8 > 0.9*vdd)'
.meas tran low8   param='(q8 < 0.1*vdd)'
.meas tran high9  param='(q9 > 0.9*vdd)'
.meas tran low9   param='(q9 < 0.1*vdd)'
.meas tran high10 param='(q10 > 0.9*vdd)'
.meas tran low10  param='(q10 < 0.1*vdd)'
.meas tran high11 param='(q11 > 0.9*vdd)'
.meas tran low11  param='(q11 < 0.1*vdd)'
.meas tran high12 param='(q12 > 0.9*vdd)'
.meas tran low12  param='(q12 < 0.1*vdd)'

.meas tran toggles   param='(high0*low1 + low0*high1) * (high1*low2 + low1*high2) * (high2*low3 + low2*high3)
+                 * (high3*low4 + low3*high4) * (high4*low5 + low4*high5) * (high5*low6 + low5*high6)
+                 * (high6*low7 + low6*high7) * (high7*low8 + low7*high8) * (high8*low9 + low8*high9)
+                 * (high9*low10 + low9*high10) * (high10*low11 + low10*high11) * (high11*low12 + low11*high12)
+                 * (ramp <= clock_period/2)'

.control
set num_threads=1
.endc

.end
