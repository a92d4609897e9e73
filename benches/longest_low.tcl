#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# longest_low.tcl    longest clock-low interval of tspcdff_1
# ----------------------------------------------------------------------------
# usage: tclsh benches/longest_low.tcl ?-at SECONDS?
#        reads $SIGNOFF_NETLIST and $SIGNOFF_HEADER, runs in $SIGNOFF_DIR

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char spice.tcl]
source [file join $root benches netlist_read.tcl]

proc fail {message} {
    puts stderr "longest_low.tcl: $message"
    exit 1
}

# Search
set floor      1e-9
set ceiling    1e-3
set steps      10
set limit_pct  10.0

# Stimulus of benches/glitch.sp at its default 1 ns period
set first_rise   0.5e-9
set period       1e-9
set edge         20e-12
set flat_high    480e-12
set data_fall    0.25e-9

# Time points near the edges
set coarse_tick  2e-12
set fine_tick    1e-12

# Cells
set cell         tspcdff_1
set load_cell    sg13g2_inv_1

# ============================================================================
# Trial deck
# ============================================================================

proc time_text {seconds} {
    return [format %.12g $seconds]
}

# A breakpoint source with a corner every step inside each window. Between
# the windows the step is left to the simulator, so a 1 ms interval runs
# about as fast as a 1 ns one.
proc ticks {windows} {
    set corners {}
    foreach window $windows {
        lassign $window from to step
        set count [expr {int(round(($to - $from) / $step))}]
        for {set k 0} {$k <= $count} {incr k} {
            lappend corners [expr {$from + $k * $step}]
        }
    }
    set points [list 0 0]
    set level 0
    set last 0.0
    foreach time [lsort -real -unique $corners] {
        if {$time - $last < 0.5e-12} {
            continue
        }
        set level [expr {1 - $level}]
        lappend points [time_text $time] $level
        set last $time
    }
    return "vtick tick 0 pwl($points)\nrtick tick 0 1meg\n"
}

# Two rising edges 1 ns apart capture a 1 and then a 0. CLK then stays low
# for the interval, measured between the 50% points, and the third rising
# edge is the first capture of 0 after 0. The glitch window is that of
# benches/glitch.sp around its third edge. clock_low records the interval
# in the deck.
proc trial_deck {low} {
    global env first_rise period edge flat_high data_fall coarse_tick fine_tick
    global cell load_cell
    set rise_2 [expr {$first_rise + $period}]
    set rise_3 [expr {$rise_2 + $edge + $flat_high + $low}]
    set clock {}
    foreach rise [list $first_rise $rise_2 $rise_3] {
        lappend clock [time_text $rise] 0 \
            [time_text [expr {$rise + $edge}]] {{vdd}} \
            [time_text [expr {$rise + $edge + $flat_high}]] {{vdd}} \
            [time_text [expr {$rise + 2 * $edge + $flat_high}]] 0
    }
    set window_from [expr {$rise_3 - 0.25e-9}]
    set window_to   [expr {$rise_3 + 0.75e-9}]
    set stop        [expr {$window_to + 0.25e-9}]

    set text "first capture of 0 after 0 following a clock-low interval\n"
    append text ".include $env(SIGNOFF_HEADER)\n"
    append text ".include $env(SIGNOFF_NETLIST)\n"
    append text ".param clock_low = [time_text $low]\n\n"

    append text "vsupply  vdd  0  {vdd}\n"
    append text "vclk     clk  0  pwl(0 0 [join $clock])\n"
    append text "vd       d    0  pwl(0 {vdd} [time_text [expr {$rise_2 - $data_fall - 0.01e-9}]]\
        {vdd} [time_text [expr {$rise_2 - $data_fall + 0.01e-9}]] 0)\n\n"

    append text "xdut_cap  clk d q_cap vdd 0  $cell\n"
    append text "cload     q_cap 0  1f\n"
    append text "xdut_inv  clk d q_inv vdd 0  $cell\n"
    append text "xload     y_load q_inv vdd 0  $load_cell\n\n"

    # Without the fine steps at the edges the glitch read about 0.8% of VDD
    # low after 4 us at ff, so the maximum step stays coarse only in between.
    append text [ticks [list \
        [list [expr {$first_rise - 0.1e-9}] [expr {$rise_2 + 1e-9}] $coarse_tick] \
        [list $window_from $stop $fine_tick]]]
    append text ".tran [time_text [expr {$stop / 50.0}]] [time_text $stop]\n\n"

    set from [time_text $window_from]
    set to   [time_text $window_to]
    append text ".meas tran window_end        find v(clk) at=$to\n"
    append text ".meas tran q_max_cap_v       max  v(q_cap) from=$from to=$to\n"
    append text ".meas tran q_max_inv_v       max  v(q_inv) from=$from to=$to\n"
    append text ".meas tran q_glitch_1ff_pct  param='q_max_cap_v/vdd*100 + 0*window_end'\n"
    append text ".meas tran q_glitch_inv_pct  param='q_max_inv_v/vdd*100 + 0*window_end'\n"
    append text ".meas tran q_glitch_pct      param='max(q_glitch_1ff_pct, q_glitch_inv_pct)\
        + 0*q_glitch_1ff_pct + 0*q_glitch_inv_pct'\n\n"
    append text ".control\nset num_threads=1\n.endc\n\n.end\n"
    return $text
}

# ============================================================================
# Trials
# ============================================================================

set runs 0

# One transient. Every figure must be printed as a number, or the trial
# and the bench fail.
proc trial {low} {
    global env runs
    incr runs
    set name [format trial_%02d $runs]
    set folder $env(SIGNOFF_DIR)
    set interval "[format %.4g [expr {$low * 1e9}]] ns"
    if {[catch {netlist::simulate $folder $name [trial_deck $low] $interval} values]} {
        fail $values
    }
    foreach key {q_glitch_1ff_pct q_glitch_inv_pct q_glitch_pct} {
        if {![dict exists $values $key]} {
            fail "$name.sp ($interval): no value for $key, see $name.log"
        }
    }
    set worst [expr {max([dict get $values q_glitch_1ff_pct], [dict get $values q_glitch_inv_pct])}]
    if {abs($worst - [dict get $values q_glitch_pct]) > 1e-6 * max(1.0, abs($worst))} {
        fail "$name.sp ($interval): q_glitch_pct is not the worst of the two loads"
    }
    return $worst
}

proc passes {glitch} {
    global limit_pct
    return [expr {$glitch <= $limit_pct}]
}

foreach variable {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists env($variable)] || $env($variable) eq ""} {
        fail "$variable is not set"
    }
}
if {[catch {open $env(SIGNOFF_HEADER)} channel]} {
    fail "cannot read the header: $channel"
}
close $channel
if {[catch {open $env(SIGNOFF_NETLIST)} channel]} {
    fail "cannot read the netlist: $channel"
}
set text [read $channel]
close $channel

# The loads are those of the extracted cells, so the netlist must hold both.
foreach name [list $cell $load_cell] {
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text]} {
        fail "no subcircuit $name in $env(SIGNOFF_NETLIST)"
    }
}
if {[catch {spice::prepare $env(SIGNOFF_DIR)} message]} {
    fail $message
}

# One trial at a given interval
if {[llength $argv] == 2 && [lindex $argv 0] eq "-at"} {
    set low [lindex $argv 1]
    if {![string is double -strict $low] || $low <= 0} {
        fail "-at needs an interval in seconds"
    }
    puts [format "glitch_pct = %.4f" [trial $low]]
    exit 0
}
if {[llength $argv] != 0} {
    fail "usage: tclsh benches/longest_low.tcl ?-at SECONDS?"
}

# ============================================================================
# Bisection
# ============================================================================

# The search runs on a log scale with a fixed count of steps, so the figure
# is the last passing interval and lies within a factor of
# (ceiling/floor)^(1/2^steps) of the boundary, 1.36% for 1 ns to 1 ms and
# 10 steps. The glitch is taken to grow with the interval.
set glitch [trial $floor]
if {![passes $glitch]} {
    fail [format "glitch of %.4f%% of VDD after %.4g ns with CLK low, past %g%%" \
        $glitch [expr {$floor * 1e9}] $limit_pct]
}
set passing $floor
set passing_glitch $glitch

set glitch [trial $ceiling]
if {[passes $glitch]} {
    set passing $ceiling
    set passing_glitch $glitch
    puts stderr "longest_low.tcl: every interval up to the ceiling passes; the figure is a lower bound"
} else {
    set low  [expr {log10($floor)}]
    set high [expr {log10($ceiling)}]
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set glitch [trial [expr {10 ** $middle}]]
        if {[passes $glitch]} {
            set low $middle
            set passing [expr {10 ** $middle}]
            set passing_glitch $glitch
        } else {
            set high $middle
        }
    }
}

puts [format "longest_low_ns = %.6g" [expr {$passing * 1e9}]]
puts [format "longest_low_glitch_pct = %.4f" $passing_glitch]
puts [format "longest_low_runs = %d" $runs]
