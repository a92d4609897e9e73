keeper_hold of tspckdff_1 through 1 ms clock stops
* ----------------------------------------------------------------------------
* keeper_hold.sp    state kept through clock stops against 60 nA sinks
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and clocks
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

.param stop         = 1m
.param sink         = 60n

* signoff finds a row's parameter only where the deck writes it alone in
* braces, so stop is copied once before it is used in an expression.
.param stop_length  = {stop}

* Clock edges are 20 ps from 0 to 100%. Rising edges at 1 ns and 3 ns come
* before the stop and three at p1, p2 and p3 after it, 2 ns apart. The
* clock-high stop runs from 3 ns and the clock-low stop from 4 ns, each for
* the stop length.
.param end_high     = {3n + stop_length}
.param end_low      = {4n + stop_length}
.param p1           = {4n + stop_length}
.param p2           = {p1 + 2n}
.param p3           = {p1 + 4n}
.param run_end      = {p3 + 2n}

vclk_high  clk_high  0  pwl(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0 3n 0 3.02n {vdd}
+   {end_high} {vdd} {end_high + 20p} 0 {p1} 0 {p1 + 20p} {vdd} {p1 + 1n} {vdd}
+   {p1 + 1.02n} 0 {p2} 0 {p2 + 20p} {vdd} {p2 + 1n} {vdd} {p2 + 1.02n} 0
+   {p3} 0 {p3 + 20p} {vdd} {p3 + 1n} {vdd} {p3 + 1.02n} 0)

vclk_low   clk_low   0  pwl(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0 3n 0 3.02n {vdd}
+   4n {vdd} 4.02n 0 {p1} 0 {p1 + 20p} {vdd} {p1 + 1n} {vdd}
+   {p1 + 1.02n} 0 {p2} 0 {p2 + 20p} {vdd} {p2 + 1n} {vdd} {p2 + 1.02n} 0
+   {p3} 0 {p3 + 20p} {vdd} {p3 + 1n} {vdd} {p3 + 1.02n} 0)

* ----------------------------------------------------------------------------
* Data
* ----------------------------------------------------------------------------

* D changes 0.5 ns after a rising edge, while CLK is high. Every capture after
* the stop changes Q, so d_zero rises 0.5 ns before p1.

* 1 captured at 3 ns, D low through the stop, then 0 1 0
vd_one     d_one     0  pwl(0 0 1.5n 0 1.52n {vdd} 3.5n {vdd} 3.52n 0
+   {p1 + 0.5n} 0 {p1 + 0.52n} {vdd} {p2 + 0.5n} {vdd} {p2 + 0.52n} 0)

* 0 captured at 3 ns, D low through the stop, then 1 0 1
vd_zero    d_zero    0  pwl(0 {vdd} 1.5n {vdd} 1.52n 0 {p1 - 0.5n} 0 {p1 - 0.48n} {vdd}
+   {p1 + 0.5n} {vdd} {p1 + 0.52n} 0 {p2 + 0.5n} 0 {p2 + 0.52n} {vdd})

* 0 captured at 3 ns, D high through the stop, then 1 0 1
vd_raised  d_raised  0  pwl(0 {vdd} 1.5n {vdd} 1.52n 0 3.5n 0 3.52n {vdd}
+   {p1 + 0.5n} {vdd} {p1 + 0.52n} 0 {p2 + 0.5n} 0 {p2 + 0.52n} {vdd})

* ----------------------------------------------------------------------------
* Flip-flops and sinks
* ----------------------------------------------------------------------------

* Each sink pulls its node toward the rail opposite the level that the node
* holds during the stop. A sink from vdd into a node pulls it up, a sink from
* a node into 0 pulls it down.

* Stopped high after a 1, A floats low and B floats high
xhigh_one     clk_high  d_one     q_high_one     vdd 0  tspckdff_1
chigh_one     q_high_one     0  1f
ia_high_one   vdd  xhigh_one.a    {sink}
ib_high_one   xhigh_one.b    0    {sink}
ic_high_one   vdd  xhigh_one.c    {sink}

* Stopped high after a 0 with D low, A floats high
xhigh_zero    clk_high  d_zero    q_high_zero    vdd 0  tspckdff_1
chigh_zero    q_high_zero    0  1f
ia_high_zero  xhigh_zero.a   0    {sink}
ib_high_zero  vdd  xhigh_zero.b   {sink}
ic_high_zero  xhigh_zero.c   0    {sink}

* Stopped high after a 0 with D raised, B floats low
xhigh_raised  clk_high  d_raised  q_high_raised  vdd 0  tspckdff_1
chigh_raised  q_high_raised  0  1f
ia_high_raised  vdd  xhigh_raised.a  {sink}
ib_high_raised  vdd  xhigh_raised.b  {sink}
ic_high_raised  xhigh_raised.c  0    {sink}

* Stopped low with Q = 1 and D low, C floats low
xlow_one      clk_low   d_one     q_low_one      vdd 0  tspckdff_1
clow_one      q_low_one      0  1f
ia_low_one    xlow_one.a     0    {sink}
ib_low_one    xlow_one.b     0    {sink}
ic_low_one    vdd  xlow_one.c     {sink}

* Stopped low with Q = 0 and D high, C floats high
xlow_zero     clk_low   d_raised  q_low_zero     vdd 0  tspckdff_1
clow_zero     q_low_zero     0  1f
ia_low_zero   vdd  xlow_zero.a    {sink}
ib_low_zero   xlow_zero.b    0    {sink}
ic_low_zero   xlow_zero.c    0    {sink}

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The step bound of 1 us lets the stop pass in about a thousand steps. Every
* clock and data corner is a breakpoint, so the steps near the edges stay
* fine. Clock to Q after the stop was within 5% of a run with 1 ps steps.
* Gear integration is used because the trapezoidal rule rings on steps this
* long and gave microamps of false supply current and mid-rail nodes.
.options method=gear
.tran 1u {run_end}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Q is read at the end of the stop and 1.9 ns after each later edge.
.meas tran stop_high_one     find v(q_high_one)    at={end_high}
.meas tran post1_high_one    find v(q_high_one)    at={p1 + 1.9n}
.meas tran post2_high_one    find v(q_high_one)    at={p2 + 1.9n}
.meas tran post3_high_one    find v(q_high_one)    at={p3 + 1.9n}

.meas tran stop_high_zero    find v(q_high_zero)   at={end_high}
.meas tran post1_high_zero   find v(q_high_zero)   at={p1 + 1.9n}
.meas tran post2_high_zero   find v(q_high_zero)   at={p2 + 1.9n}
.meas tran post3_high_zero   find v(q_high_zero)   at={p3 + 1.9n}

.meas tran stop_high_raised  find v(q_high_raised) at={end_high}
.meas tran post1_high_raised find v(q_high_raised) at={p1 + 1.9n}
.meas tran post2_high_raised find v(q_high_raised) at={p2 + 1.9n}
.meas tran post3_high_raised find v(q_high_raised) at={p3 + 1.9n}

.meas tran stop_low_one      find v(q_low_one)     at={end_low}
.meas tran post1_low_one     find v(q_low_one)     at={p1 + 1.9n}
.meas tran post2_low_one     find v(q_low_one)     at={p2 + 1.9n}
.meas tran post3_low_one     find v(q_low_one)     at={p3 + 1.9n}

.meas tran stop_low_zero     find v(q_low_zero)    at={end_low}
.meas tran post1_low_zero    find v(q_low_zero)    at={p1 + 1.9n}
.meas tran post2_low_zero    find v(q_low_zero)    at={p2 + 1.9n}
.meas tran post3_low_zero    find v(q_low_zero)    at={p3 + 1.9n}

* A level within 10% of VDD counts as 1 and within 10% of VSS as 0.
.meas tran kept_high_one     param='(stop_high_one > 0.9*vdd) * (post1_high_one < 0.1*vdd)
+                                  * (post2_high_one > 0.9*vdd) * (post3_high_one < 0.1*vdd)'
.meas tran kept_high_zero    param='(stop_high_zero < 0.1*vdd) * (post1_high_zero > 0.9*vdd)
+                                  * (post2_high_zero < 0.1*vdd) * (post3_high_zero > 0.9*vdd)'
.meas tran kept_high_raised  param='(stop_high_raised < 0.1*vdd) * (post1_high_raised > 0.9*vdd)
+                                  * (post2_high_raised < 0.1*vdd) * (post3_high_raised > 0.9*vdd)'
.meas tran kept_low_one      param='(stop_low_one > 0.9*vdd) * (post1_low_one < 0.1*vdd)
+                                  * (post2_low_one > 0.9*vdd) * (post3_low_one < 0.1*vdd)'
.meas tran kept_low_zero     param='(stop_low_zero < 0.1*vdd) * (post1_low_zero > 0.9*vdd)
+                                  * (post2_low_zero < 0.1*vdd) * (post3_low_zero > 0.9*vdd)'

* A sink on a node that the cell does not have makes a node of its own, which
* floats near 0 V and passes the hold. Every sunk node must therefore swing
* from rail to rail at some time in the run.
.meas tran swing_a_high_one       pp   v(xhigh_one.a)
.meas tran swing_b_high_one       pp   v(xhigh_one.b)
.meas tran swing_c_high_one       pp   v(xhigh_one.c)
.meas tran swing_a_high_zero      pp   v(xhigh_zero.a)
.meas tran swing_b_high_zero      pp   v(xhigh_zero.b)
.meas tran swing_c_high_zero      pp   v(xhigh_zero.c)
.meas tran swing_a_high_raised    pp   v(xhigh_raised.a)
.meas tran swing_b_high_raised    pp   v(xhigh_raised.b)
.meas tran swing_c_high_raised    pp   v(xhigh_raised.c)
.meas tran swing_a_low_one        pp   v(xlow_one.a)
.meas tran swing_b_low_one        pp   v(xlow_one.b)
.meas tran swing_c_low_one        pp   v(xlow_one.c)
.meas tran swing_a_low_zero       pp   v(xlow_zero.a)
.meas tran swing_b_low_zero       pp   v(xlow_zero.b)
.meas tran swing_c_low_zero       pp   v(xlow_zero.c)

.meas tran reached_high      param='(swing_a_high_one > 0.8*vdd) * (swing_b_high_one > 0.8*vdd)
+                                  * (swing_c_high_one > 0.8*vdd) * (swing_a_high_zero > 0.8*vdd)
+                                  * (swing_b_high_zero > 0.8*vdd) * (swing_c_high_zero > 0.8*vdd)
+                                  * (swing_a_high_raised > 0.8*vdd) * (swing_b_high_raised > 0.8*vdd)
+                                  * (swing_c_high_raised > 0.8*vdd)'
.meas tran reached_low       param='(swing_a_low_one > 0.8*vdd) * (swing_b_low_one > 0.8*vdd)
+                                  * (swing_c_low_one > 0.8*vdd) * (swing_a_low_zero > 0.8*vdd)
+                                  * (swing_b_low_zero > 0.8*vdd) * (swing_c_low_zero > 0.8*vdd)'

.meas tran q_kept_high       param='kept_high_one * kept_high_zero * kept_high_raised * reached_high'
.meas tran q_kept_low        param='kept_low_one * kept_low_zero * reached_low'

* Each floating node at the end of its stop, so that both halves of every
* gated inverter are seen. GI1's pull-up half keeps A high after a 0 with D
* low, and its loss does not reach Q while GI2 keeps B low.
.meas tran node_a_high_one     find v(xhigh_one.a)     at={end_high}
.meas tran node_b_high_one     find v(xhigh_one.b)     at={end_high}
.meas tran node_a_high_zero    find v(xhigh_zero.a)    at={end_high}
.meas tran node_b_high_raised  find v(xhigh_raised.b)  at={end_high}
.meas tran node_c_low_one      find v(xlow_one.c)      at={end_low}
.meas tran node_c_low_zero     find v(xlow_zero.c)     at={end_low}

.meas tran nodes_kept        param='(node_a_high_one < 0.1*vdd) * (node_b_high_one > 0.9*vdd)
+                                  * (node_a_high_zero > 0.9*vdd) * (node_b_high_raised < 0.1*vdd)
+                                  * (node_c_low_one < 0.1*vdd) * (node_c_low_zero > 0.9*vdd)
+                                  * reached_high * reached_low'

.control
set num_threads=1
.endc

.end
