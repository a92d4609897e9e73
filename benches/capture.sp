capture of 0 1 1 0 0 1 0 by tspckdff_1 at two clock slews
* ----------------------------------------------------------------------------
* capture.sp    captures of a fixed sequence, sharp and slow clock
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and clocks
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

.param period       = 4n
.param slew_sharp   = 20p
.param slew_slow    = 500p
.param cload        = 1f

* signoff finds a row's parameter only where the deck writes it alone in
* braces, so each is copied once before it is used in an expression.
.param clock_period = {period}
.param sharp_slew   = {slew_sharp}
.param slow_slew    = {slew_slow}
.param load         = {cload}

* Slews are taken from 20% to 80% as in the library's Liberty files, so each
* edge is a ramp of slew / 0.6. Both clocks cross 50% rising at t0 and every
* period after it, with a 50% duty cycle.
.param t0           = 1n
.param ramp_sharp   = {sharp_slew/0.6}
.param ramp_slow    = {slow_slew/0.6}
.param ramp_data    = {20p/0.6}

* ngspice takes a pulse width of 0 as the whole run, which turns a triangle
* clock into a sawtooth, so each width is kept to at least 1 fs.
vclk_sharp  clk_sharp  0  pulse(0 {vdd} {t0 - ramp_sharp/2} {ramp_sharp} {ramp_sharp}
+                               {max(clock_period/2 - ramp_sharp, 1f)} {clock_period})
vclk_slow   clk_slow   0  pulse(0 {vdd} {t0 - ramp_slow/2} {ramp_slow} {ramp_slow}
+                               {max(clock_period/2 - ramp_slow, 1f)} {clock_period})

* ----------------------------------------------------------------------------
* Data
* ----------------------------------------------------------------------------

* Edges 0 to 3 capture 1 and let Q settle high, edges 4 to 10 capture the
* sequence, and edges 11 to 14 capture 0 and let Q settle low. D changes a
* quarter period after an edge, while CLK is high.
.param after3       = {t0 + 3.25*clock_period}
.param after4       = {t0 + 4.25*clock_period}
.param after6       = {t0 + 6.25*clock_period}
.param after8       = {t0 + 8.25*clock_period}
.param after9       = {t0 + 9.25*clock_period}

vd  d  0  pwl(0 {vdd} {after3} {vdd} {after3 + ramp_data} 0 {after4} 0
+             {after4 + ramp_data} {vdd} {after6} {vdd} {after6 + ramp_data} 0
+             {after8} 0 {after8 + ramp_data} {vdd} {after9} {vdd} {after9 + ramp_data} 0)

* ----------------------------------------------------------------------------
* Flip-flops and loads
* ----------------------------------------------------------------------------

xsharp   clk_sharp  d  q_sharp  vdd 0  tspckdff_1
csharp   q_sharp    0  {load}

xslow    clk_slow   d  q_slow   vdd 0  tspckdff_1
cslow    q_slow     0  {load}

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* A 10 ps step bound keeps clock to Q within 1% of a run with 1 ps steps.
.param run_end      = {t0 + 15*clock_period}
.tran 10p {run_end}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Every level is read where the next rising ramp starts. With a heavy load Q
* lags C by more than a period at the slow corner, so each captured value is
* judged on C, and Q only after four captures of the same value.
.param sample_sharp = {t0 - ramp_sharp/2}
.param sample_slow  = {t0 - ramp_slow/2}

.meas tran sharp_q_high  find v(q_sharp)    at={sample_sharp + 4*clock_period}
.meas tran sharp_c1      find v(xsharp.c)   at={sample_sharp + 5*clock_period}
.meas tran sharp_c2      find v(xsharp.c)   at={sample_sharp + 6*clock_period}
.meas tran sharp_c3      find v(xsharp.c)   at={sample_sharp + 7*clock_period}
.meas tran sharp_c4      find v(xsharp.c)   at={sample_sharp + 8*clock_period}
.meas tran sharp_c5      find v(xsharp.c)   at={sample_sharp + 9*clock_period}
.meas tran sharp_c6      find v(xsharp.c)   at={sample_sharp + 10*clock_period}
.meas tran sharp_c7      find v(xsharp.c)   at={sample_sharp + 11*clock_period}
.meas tran sharp_q_low   find v(q_sharp)    at={sample_sharp + 15*clock_period}

.meas tran slow_q_high   find v(q_slow)     at={sample_slow + 4*clock_period}
.meas tran slow_c1       find v(xslow.c)    at={sample_slow + 5*clock_period}
.meas tran slow_c2       find v(xslow.c)    at={sample_slow + 6*clock_period}
.meas tran slow_c3       find v(xslow.c)    at={sample_slow + 7*clock_period}
.meas tran slow_c4       find v(xslow.c)    at={sample_slow + 8*clock_period}
.meas tran slow_c5       find v(xslow.c)    at={sample_slow + 9*clock_period}
.meas tran slow_c6       find v(xslow.c)    at={sample_slow + 10*clock_period}
.meas tran slow_c7       find v(xslow.c)    at={sample_slow + 11*clock_period}
.meas tran slow_q_low    find v(q_slow)     at={sample_slow + 15*clock_period}

* C is the inverse of the captured value. A level within 10% of VDD counts as
* 1 and within 10% of VSS as 0.
.meas tran correct_sharp param='(sharp_q_high > 0.9*vdd) * (sharp_c1 > 0.9*vdd)
+                              * (sharp_c2 < 0.1*vdd) * (sharp_c3 < 0.1*vdd) * (sharp_c4 > 0.9*vdd)
+                              * (sharp_c5 > 0.9*vdd) * (sharp_c6 < 0.1*vdd) * (sharp_c7 > 0.9*vdd)
+                              * (sharp_q_low < 0.1*vdd)'
.meas tran correct_slow  param='(slow_q_high > 0.9*vdd) * (slow_c1 > 0.9*vdd)
+                              * (slow_c2 < 0.1*vdd) * (slow_c3 < 0.1*vdd) * (slow_c4 > 0.9*vdd)
+                              * (slow_c5 > 0.9*vdd) * (slow_c6 < 0.1*vdd) * (slow_c7 > 0.9*vdd)
+                              * (slow_q_low < 0.1*vdd)'

* A clock whose ramps do not fit in half a period reads 0.
.meas tran correct       param='correct_sharp * correct_slow * (ramp_slow <= clock_period/2)'

.control
set num_threads=1
.endc

.end
