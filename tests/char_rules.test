# ----------------------------------------------------------------------------
# char_rules.test    characteriser rules, picks and output reading
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
foreach part {corners cells spice measure liberty} {
    source char/$part.tcl
}

# ============================================================================
# Limits
# ============================================================================

test rules-push-out-1 {CLK to Q 9.9% above relaxed passes} -body {
    measure::within_push_out 109.9e-12 100e-12
} -result 1

test rules-push-out-2 {CLK to Q 10.1% above relaxed fails} -body {
    measure::within_push_out 110.1e-12 100e-12
} -result 0

test rules-rail-1 {a rising output must end within 10% of VDD} -body {
    list [measure::at_rail 1.081 1 1.2] [measure::at_rail 1.079 1 1.2]
} -result {1 0}

test rules-rail-2 {a falling output must end within 10% of VSS} -body {
    list [measure::at_rail 0.119 0 1.2] [measure::at_rail 0.121 0 1.2]
} -result {1 0}

test rules-threshold-1 {delay and slew thresholds are 50%, 20% and 80% of the swing} -body {
    list $measure::delay_level $measure::slew_low $measure::slew_high
} -result {0.5 0.2 0.8}

test rules-threshold-2 {crossing measures use the shares of VDD} -body {
    list [measure::cross t50 q 0.5 rise 1e-9 1.2] [measure::cross t20 q 0.2 fall 2e-9 1.08]
} -result {{.meas tran t50 when v(q)=0.6 rise=1 td=1e-09} {.meas tran t20 when v(q)=0.216 fall=1 td=2e-09}}

test rules-slew-1 {rising slew runs from 20% to 80%, falling from 80% to 20%} -body {
    list [format %.3g [measure::slew_of rise 1.0e-9 1.3e-9]] [format %.3g [measure::slew_of fall 1.3e-9 1.0e-9]]
} -result {3e-10 3e-10}

# ============================================================================
# Picks
# ============================================================================

test rules-pick-1 {the larger of rise and fall, in both orders} -body {
    list [measure::larger 2.0 3.0] [measure::larger 3.0 2.0]
} -result {3.0 3.0}

test rules-pick-2 {the greatest state, wherever it stands} -body {
    list [measure::greatest {5 1 2}] [measure::greatest {1 5 2}] [measure::greatest {1 2 5}]
} -result {5 5 5}

test rules-pick-3 {leakage is the mean of the states} -body {
    list [measure::mean {1.0 3.0}] [measure::mean {3.0 1.0}]
} -result {2.0 2.0}

test rules-pick-4 {nothing to pick from is an error} -body {
    list [catch {measure::greatest {}} message] $message
} -result {1 {no values to pick from}}

test rules-pick-5 {pin capacitance is the greatest over states and slews} -body {
    set low  [dict create pin,D,rise,0,a 1e-15 pin,D,rise,1,b 3e-15 pin,D,fall,0,a 9e-15]
    set high [dict create pin,D,rise,0,b 3e-15 pin,D,rise,1,a 1e-15 pin,D,fall,0,a 9e-15]
    list [liberty::pin_capacitance $low D rise] [liberty::pin_capacitance $high D rise]
} -result {3e-15 3e-15}

test rules-pick-6 {input energy is the greatest state at each slew} -body {
    set figures [dict create passive,D,rise,0,a 1e-15 passive,D,rise,0,b 4e-15 \
        passive,D,rise,1,a 6e-15 passive,D,rise,1,b 2e-15]
    list [liberty::passive_energy $figures D rise 0] [liberty::passive_energy $figures D rise 1]
} -result {4e-15 6e-15}

# Both pulses of a width run must work; either one failing fails the run.
test rules-pick-7 {a width run fails if either stored level fails} -body {
    set checks {{x 1e-9 rise 50e-12} {y 3e-9 fall 80e-12}}
    set good [dict create x_t50 1.05e-9 x_worst 1.2 y_t50 3.08e-9 y_worst 0]
    set late_x [dict replace $good x_t50 1.06e-9]
    set late_y [dict replace $good y_t50 3.09e-9]
    set low_x  [dict replace $good x_worst 1.0]
    set no_y   [dict remove $good y_t50]
    list [measure::width_passes $good $checks 1.2] [measure::width_passes $late_x $checks 1.2] \
        [measure::width_passes $late_y $checks 1.2] [measure::width_passes $low_x $checks 1.2] \
        [measure::width_passes $no_y $checks 1.2]
} -result {1 0 0 0 0}

# ============================================================================
# Energy and capacitance
# ============================================================================

# 30 fC from a 1.2 V supply is 36 fJ; 1 uA of leakage over 1 ns takes
# 1.2 fJ off, and a rising output takes off its 10 fF load's 14.4 fJ.
test rules-energy-1 {energy less leakage, and less the load on a rising output} -body {
    list [format %.4g [measure::energy 1.2 30e-15 1e-6 1e-9 10e-15 rise]] \
        [format %.4g [measure::energy 1.2 30e-15 1e-6 1e-9 10e-15 fall]]
} -result {2.04e-14 3.48e-14}

test rules-capacitance-1 {charge over swing, with the sign of the edge} -body {
    list [format %.3g [measure::capacitance 6e-15 1.2 rise]] [format %.3g [measure::capacitance -6e-15 1.2 fall]]
} -result {5e-15 5e-15}

# ============================================================================
# Driver waveform
# ============================================================================

# A 60 ps slew is a 100 ps ramp centred on its 50% time.
test rules-driver-1 {a ramp takes slew / 0.6 for the full swing} -body {
    spice::pwl 1.2 0 {{1e-9 100e-12}}
} -result {0 0 9.5e-10 0 1.05e-09 1.2}

test rules-driver-2 {a falling ramp starts at the rail} -body {
    spice::pwl 1.2 1 {{1e-9 100e-12}}
} -result {0 1.2 9.5e-10 1.2 1.05e-09 0}

test rules-driver-3 {the ramp of a slew} -body {
    format %.4g [spice::ramp 60e-12]
} -result 1e-10

# Ramps of 1 ns, 50% times 0.5 ns apart, meet at 75% of the swing.
test rules-driver-4 {a pulse narrower than its ramps keeps its 50% width} -body {
    spice::pwl 1.2 0 {{1e-9 1e-9} {1.5e-9 1e-9}}
} -result {0 0 5e-10 0 1.25e-09 0.9 2e-09 0}

test rules-driver-5 {a ramp that starts at time 0 is refused} -body {
    list [catch {spice::pwl 1.2 0 {{0.5e-9 1e-9}}} message] $message
} -result {1 {waveform edges overlap or start at time 0}}

# ============================================================================
# Bisection
# ============================================================================

# Passes from 123 ps up; twelve steps over 800 ps resolve 0.2 ps.
test rules-bisect-1 {the result is the last passing value, within 0.2 ps above the boundary} -body {
    lassign [measure::bisect -400e-12 400e-12 {apply {x {expr {$x >= 123e-12}}}}] value passed failed
    list [expr {$value >= 123e-12 && $value < 123.2e-12}] $passed $failed
} -result {1 1 1}

test rules-bisect-2 {a 200 ps window takes 10 steps and an 800 ps window 12} -body {
    set counts {}
    foreach half {100e-12 400e-12} {
        set ::steps 0
        measure::bisect -$half $half {apply {x {incr ::steps; expr {$x > 3e-12}}}}
        lappend counts $::steps
    }
    set counts
} -result {10 12}

test rules-search-1 {a later point searches 100 ps each side, then 400 ps} -body {
    set ::tried {}
    set value [measure::search label 0.0 0 -1.0 {apply {x {lappend ::tried $x; expr {$x >= 250e-12}}}}]
    list [expr {$value >= 250e-12 && $value < 250.2e-12}] [llength $::tried] \
        [expr {[lindex $::tried 0] == 0.0}] [expr {[lindex $::tried 10] == 0.0}]
} -result {1 22 1 1}

test rules-search-2 {no boundary in either window is an error} -body {
    list [catch {measure::search label 0.0 0 -1.0 {apply {x {return 1}}}} message] $message
} -result {1 {label: no boundary found from -100 to 100 ps (every step passed) or -400 to 400 ps (every step passed)}}

test rules-search-3 {a first point has one window} -body {
    list [catch {measure::search label 0.0 1 -1.0 {apply {x {return 0}}}} message] $message
} -result {1 {label: no boundary found from -400 to 400 ps (no step passed)}}

# ============================================================================
# Data histories
# ============================================================================

# At 10 ps slews both ramps are 16.7 ps. t1 is at 108.3 ps and the high
# phase lasts 1.325 ns, so CLK starts to fall at 1.425 ns. The low phase
# lasts 1.233 ns, which puts t2 at 2.667 ns, and D leads it by 1.017 ns when
# relaxed.
proc history_edges {kind history offset} {
    set timing [measure::constraint_timing 10e-12 10e-12]
    set result {}
    foreach edge [measure::data_edges $timing $kind $history $offset] {
        lassign $edge time ramp
        lappend result [format %.4g [expr {$time * 1e12}]]
    }
    return $result
}

test rules-history-1 {hold: the earlier change at t2 - lead, or ending as CLK starts to fall} -body {
    list [history_edges hold low 20e-12] [history_edges hold high 20e-12]
} -result {{1650 2687} {1417 2687}}

test rules-history-2 {setup: the tested change only, or after a pulse that ends as CLK starts to fall} -body {
    list [history_edges setup low 20e-12] [history_edges setup high 20e-12]
} -result {2647 {525 1417 2647}}

test rules-history-3 {at 500 ps data slew the high phase grows to hold the guard and two ramps} -body {
    set timing [measure::constraint_timing 500e-12 10e-12]
    lassign [measure::data_edges $timing setup high 0] first early
    set ramp [dict get $timing data_ramp]
    set rise_end [expr {[dict get $timing t1] + [dict get $timing clock_ramp] / 2.0}]
    set fall_start [expr {[dict get $timing t1] + [dict get $timing high] - [dict get $timing clock_ramp] / 2.0}]
    list [format %.3f [expr {([lindex $first 0] - $ramp / 2.0 - $rise_end) * 1e12}]] \
        [format %.3f [expr {([lindex $early 0] + $ramp / 2.0 - $fall_start) * 1e12}]] \
        [format %.3f [expr {([lindex $early 0] - [lindex $first 0] - $ramp) * 1e12}]]
} -result {400.000 0.000 0.000}

test rules-history-4 {an unknown history is an error} -body {
    list [catch {history_edges hold middle 0} message] $message
} -result {1 {no data history middle for a hold run}}

# Each history passes at and above its own boundary. The worse (later)
# boundary must be written whichever history holds it, to the 0.2 ps of the
# bisection.
proc worse_history {high low} {
    set ::boundaries [dict create high $high low $low]
    rename measure::constraint_passes passes_as_built
    proc measure::constraint_passes {context kind history value i j offset} {
        return [expr {$offset >= [dict get $::boundaries $history]}]
    }
    try {
        set context [dict create key picked constraint_slews {10e-12}]
        task::spawn measure::constraint_point $context hold rise 0 0
        task::wait_all
        set figure $measure::figures(picked,hold,rise,0,0)
        set worse [expr {max($high, $low)}]
        return [expr {$figure >= $worse && $figure < $worse + 0.2e-12}]
    } finally {
        rename measure::constraint_passes {}
        rename passes_as_built measure::constraint_passes
    }
}

test rules-history-5 {the worse history gives the figure, in both orders} -body {
    list [worse_history 30e-12 10e-12] [worse_history 10e-12 30e-12] [worse_history 20e-12 20e-12]
} -result {1 1 1}

# ============================================================================
# Time step
# ============================================================================

proc tran_line {tstop} {
    set context [dict create models m.lib section mos_tt netlist cell.spice temp 25 vdd 1.2 \
        row [dict create kind buffer input A output Y power VDD ground VSS tie {} open {}] \
        ports {A Y VDD VSS} cell rcbuf]
    set text [measure::transient $context title {A {0 {{1e-10 1e-11}}}} 1e-15 $tstop {}]
    return [lsearch -all -inline -regexp [split $text \n] {^\.(tran|options)}]
}

# The stop time is rounded up to a whole picosecond and moved on by 0.37 of
# the 2 ps step, and breakpoints within 1e-16 s of a time point are dropped.
test rules-step-1 {every step is bounded at 2 ps and the run stops off the picosecond grid} -body {
    list [tran_line 1e-9] [tran_line 1.0000001e-9]
} -result {{{.options minbreak=1e-16} {.tran 2e-12 1.00074e-09 0 2e-12}} {{.options minbreak=1e-16} {.tran 2e-12 1.00174e-09 0 2e-12}}}

# ============================================================================
# ngspice output
# ============================================================================

test rules-parse-1 {values, with or without a space before =} -body {
    set parsed [spice::parse "rise_t50            =  4.702487e-11 targ= 1\nclock_rise_q0_supply=   -3.68e-15 from= 1"]
    dict get $parsed values
} -result {rise_t50 4.702487e-11 clock_rise_q0_supply -3.68e-15}

test rules-parse-2 {a failed measure is named} -body {
    set parsed [spice::parse "Error: measure  tq  when(WHEN) : out of interval\n .meas tran tq when v(q)=0.6 rise=1 failed!"]
    list [dict get $parsed failed] [dict get $parsed errors]
} -result {tq {}}

test rules-parse-3 {any other error line voids the run} -body {
    set parsed [spice::parse "Error: unknown subckt: xn y a 0 0 nokit_nmos\nq = 1.0"]
    llength [dict get $parsed errors]
} -result 1

test rules-parse-4 {a value that is no number is an error} -body {
    set parsed [spice::parse "rise_t50 = 1.2e-9ns"]
    list [dict get $parsed values] [dict get $parsed errors]
} -result {{} {{cannot read "rise_t50 = 1.2e-9ns"}}}

test rules-parse-5 {warnings are passed over} -body {
    set parsed [spice::parse "Warning: Model issue on line 344\nq = 2"]
    list [dict get $parsed values] [dict get $parsed errors]
} -result {{q 2} {}}

cleanupTests
