glitch of tspcdff_1 while a 0 is captured after a 0
* ----------------------------------------------------------------------------
* glitch.sp    rise of Q on repeated captures of 0
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

vsupply  vdd  0  {vdd}

* The glitch grows with the time CLK is low, because n2a and n2b charge further
* through MN2A and MN2B. The default period is twice that of the 2 GHz block
* clock, and a row may set a longer one with fewer captures.
.param period       = 1n
.param captures     = 8

* signoff finds a row's parameter only where the deck writes it alone in
* braces, so captures is copied once before it is used in an expression.
.param edges        = {captures}
.param window_from  = {0.5n + 2*period - 0.25n}
.param window_to    = {0.5n + (edges + 1)*period + 0.75n}

* Rising edges start at 0.5 ns and every period after it, 20 ps from 0 to 100%.
vclk     clk  0  pulse(0 {vdd} 0.5n 20p 20p 480p {period})

* A 1 is captured at the first edge and a 0 at every later one.
vd       d    0  pwl(0 {vdd} {0.5n + period - 0.26n} {vdd} {0.5n + period - 0.24n} 0)

* ----------------------------------------------------------------------------
* Flip-flops and loads
* ----------------------------------------------------------------------------

xdut_cap  clk d q_cap vdd 0  tspcdff_1
cload     q_cap 0  1f

xdut_inv  clk d q_inv vdd 0  tspcdff_1
xload     y_load q_inv vdd 0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

* The step is held to 1 ps because the glitch is only tens of ps wide.
.tran 1p {window_to + 0.25n} 0 1p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* The window holds the captures of 0 after 0, from the third edge on (edges at
* 2.5 ns to 9.5 ns by default).
* ngspice measures a window that lies past the end of the run without error,
* so window_end fails a short run and every figure uses it.
.meas tran window_end        find v(clk) at={window_to}
.meas tran q_max_cap_v       max  v(q_cap)         from={window_from} to={window_to}
.meas tran q_max_inv_v       max  v(q_inv)         from={window_from} to={window_to}
.meas tran c_min_cap_v       min  v(xdut_cap.c)    from={window_from} to={window_to}
.meas tran c_min_inv_v       min  v(xdut_inv.c)    from={window_from} to={window_to}

* A failed measure inside max() or min() is silently dropped, so each one is
* also added once as 0*NAME, which does fail the figure.
.meas tran q_glitch_1ff_pct  param='q_max_cap_v/vdd*100 + 0*window_end'
.meas tran q_glitch_inv_pct  param='q_max_inv_v/vdd*100 + 0*window_end'
.meas tran q_glitch_pct      param='max(q_glitch_1ff_pct, q_glitch_inv_pct)
+                                   + 0*q_glitch_1ff_pct + 0*q_glitch_inv_pct'
.meas tran c_min_v           param='min(c_min_cap_v, c_min_inv_v)
+                                   + 0*c_min_cap_v + 0*c_min_inv_v + 0*window_end'

.control
set num_threads=1
.endc

.end
