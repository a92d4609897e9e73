glitch of tspckdff_1 while a 0 is captured after a 0
* ----------------------------------------------------------------------------
* glitch_k.sp    rise of Q on captures of 0 from a settled state
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

.param period       = 1n
.param captures     = 8

.param edges        = {captures}
.param window_from  = {0.25n}
.param window_to    = {0.5n + edges*period + 0.75n}
.param first_to     = {0.5n + 0.75n}

* The first rising edge is at 0.5 ns, then every period, 20 ps from 0 to 100%.
* D is low throughout, so every edge captures 0 after 0.
vclk     clk  0  pulse(0 {vdd} 0.5n 20p 20p 480p {period})
vd       d    0  0

* The run starts from the operating point with CLK low, D low and Q = 0, the
* state after an arbitrarily long clock-low interval. C is held only by GI3
* there, so it is set high to pick that state and not the one with Q = 1.
.nodeset v(xdut_cap.c)={vdd} v(xdut_inv.c)={vdd}

* ----------------------------------------------------------------------------
* Flip-flops and loads
* ----------------------------------------------------------------------------

xdut_cap  clk d q_cap vdd 0  tspckdff_1
cload     q_cap 0  1f

xdut_inv  clk d q_inv vdd 0  tspckdff_1
xload     y_load q_inv vdd 0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

.tran 1p {window_to + 0.25n} 0 1p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* The window starts before the first edge, so it holds the first capture
* from the settled state and the eight after it (edges at 0.5 ns to 8.5 ns by
* default). A window past the end of the run is measured without error, so
* window_end fails a short run.
.meas tran window_end        find v(clk) at={window_to}
.meas tran q_max_cap_v       max  v(q_cap)         from={window_from} to={window_to}
.meas tran q_max_inv_v       max  v(q_inv)         from={window_from} to={window_to}
.meas tran q_first_cap_v     max  v(q_cap)         from={window_from} to={first_to}
.meas tran q_first_inv_v     max  v(q_inv)         from={window_from} to={first_to}
.meas tran c_min_cap_v       min  v(xdut_cap.c)    from={window_from} to={window_to}
.meas tran c_min_inv_v       min  v(xdut_inv.c)    from={window_from} to={window_to}

* A failed measure inside max() or min() is dropped, so each one is also
* added as 0*NAME, which does fail the figure.
.meas tran q_glitch_1ff_pct  param='q_max_cap_v/vdd*100 + 0*window_end'
.meas tran q_glitch_inv_pct  param='q_max_inv_v/vdd*100 + 0*window_end'
.meas tran q_glitch_pct      param='max(q_glitch_1ff_pct, q_glitch_inv_pct)
+                                   + 0*q_glitch_1ff_pct + 0*q_glitch_inv_pct'
.meas tran q_first_pct       param='max(q_first_cap_v, q_first_inv_v)/vdd*100
+                                   + 0*q_first_cap_v + 0*q_first_inv_v + 0*window_end'
.meas tran c_min_v           param='min(c_min_cap_v, c_min_inv_v)
+                                   + 0*c_min_cap_v + 0*c_min_inv_v + 0*window_end'

.control
set num_threads=1
.endc

.end
