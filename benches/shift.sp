two tspcdff_1 in a shift register on one slow clock
* ----------------------------------------------------------------------------
* shift.sp    Q of one flip-flop into D of the next
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

.param period       = 4n
.param slew         = 400p

* signoff finds a row's parameter only where the deck writes it alone in
* braces, so each is copied once before it is used in an expression.
.param clock_period = {period}
.param clock_slew   = {slew}

* The slew is taken from 20% to 80% at the CLK pins, so each edge is a ramp
* of slew / 0.6. Rising edges cross 50% at t0 and every period after it.
.param t0           = 1n
.param ramp         = {clock_slew/0.6}

vclk  clk  0  pulse(0 {vdd} {t0 - ramp/2} {ramp} {ramp} {max(clock_period/2 - ramp, 1f)}
+                {clock_period})

* ----------------------------------------------------------------------------
* Data
* ----------------------------------------------------------------------------

* The first flip-flop captures 1 0 0 0 1 1 1 0 0 1 0 0 0 at edges 0 to 12.
* Its D is driven by sg13g2_buf_1, starts at 1 and changes half a period
* before each edge.
.param ramp_data    = {20p/0.6}
.param lead         = {clock_period/2}
.param e1           = {t0 + clock_period - lead}
.param e4           = {t0 + 4*clock_period - lead}
.param e7           = {t0 + 7*clock_period - lead}
.param e9           = {t0 + 9*clock_period - lead}
.param e10          = {t0 + 10*clock_period - lead}

vdata  data  0  pwl(0 {vdd}
+                  {e1} {vdd} {e1 + ramp_data} 0 {e4} 0 {e4 + ramp_data} {vdd}
+                  {e7} {vdd} {e7 + ramp_data} 0 {e9} 0 {e9 + ramp_data} {vdd}
+                  {e10} {vdd} {e10 + ramp_data} 0)
xdrive  d  data  vdd 0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Shift register and load
* ----------------------------------------------------------------------------

xfirst   clk  d   q1  vdd 0  tspcdff_1
xsecond  clk  q1  q2  vdd 0  tspcdff_1

cload    q2  0  1f
xload    y_load  q2  vdd 0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

.param run_end      = {t0 + 13*clock_period}
.tran 1p {run_end} 0 2p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Each stored value is read where the next rising ramp starts. Q1 holds the
* first flip-flop's capture at edge k and Q2 the second's, which is the
* first's capture at edge k - 1. A level within 10% of VDD counts as 1 and
* within 10% of VSS as 0.
.param sample       = {t0 + clock_period - ramp/2}

.meas tran q1_0   find v(q1)  at={sample + 0*clock_period}
.meas tran q1_1   find v(q1)  at={sample + 1*clock_period}
.meas tran q1_2   find v(q1)  at={sample + 2*clock_period}
.meas tran q1_3   find v(q1)  at={sample + 3*clock_period}
.meas tran q1_4   find v(q1)  at={sample + 4*clock_period}
.meas tran q1_5   find v(q1)  at={sample + 5*clock_period}
.meas tran q1_6   find v(q1)  at={sample + 6*clock_period}
.meas tran q1_7   find v(q1)  at={sample + 7*clock_period}
.meas tran q1_8   find v(q1)  at={sample + 8*clock_period}
.meas tran q1_9   find v(q1)  at={sample + 9*clock_period}
.meas tran q1_10  find v(q1)  at={sample + 10*clock_period}
.meas tran q1_11  find v(q1)  at={sample + 11*clock_period}
.meas tran q1_12  find v(q1)  at={sample + 12*clock_period}

.meas tran q2_1   find v(q2)  at={sample + 1*clock_period}
.meas tran q2_2   find v(q2)  at={sample + 2*clock_period}
.meas tran q2_3   find v(q2)  at={sample + 3*clock_period}
.meas tran q2_4   find v(q2)  at={sample + 4*clock_period}
.meas tran q2_5   find v(q2)  at={sample + 5*clock_period}
.meas tran q2_6   find v(q2)  at={sample + 6*clock_period}
.meas tran q2_7   find v(q2)  at={sample + 7*clock_period}
.meas tran q2_8   find v(q2)  at={sample + 8*clock_period}
.meas tran q2_9   find v(q2)  at={sample + 9*clock_period}
.meas tran q2_10  find v(q2)  at={sample + 10*clock_period}
.meas tran q2_11  find v(q2)  at={sample + 11*clock_period}
.meas tran q2_12  find v(q2)  at={sample + 12*clock_period}

.meas tran first_correct param='(q1_0 > 0.9*vdd) * (q1_1 < 0.1*vdd) * (q1_2 < 0.1*vdd) * (q1_3 < 0.1*vdd)
+                              * (q1_4 > 0.9*vdd) * (q1_5 > 0.9*vdd) * (q1_6 > 0.9*vdd) * (q1_7 < 0.1*vdd)
+                              * (q1_8 < 0.1*vdd) * (q1_9 > 0.9*vdd) * (q1_10 < 0.1*vdd) * (q1_11 < 0.1*vdd)
+                              * (q1_12 < 0.1*vdd)'
.meas tran second_correct param='(q2_1 > 0.9*vdd) * (q2_2 < 0.1*vdd) * (q2_3 < 0.1*vdd) * (q2_4 < 0.1*vdd)
+                               * (q2_5 > 0.9*vdd) * (q2_6 > 0.9*vdd) * (q2_7 > 0.9*vdd) * (q2_8 < 0.1*vdd)
+                               * (q2_9 < 0.1*vdd) * (q2_10 > 0.9*vdd) * (q2_11 < 0.1*vdd) * (q2_12 < 0.1*vdd)'

* A clock whose ramps do not fit in half a period reads 0.
.meas tran correct        param='first_correct * second_correct * (ramp <= clock_period/2)'

.control
set num_threads=1
.endc

.end
