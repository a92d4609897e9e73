# ----------------------------------------------------------------------------
# divider.test    divide-by-2 bench measurement on ideal waveforms
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/bench_support.tcl

set bench   benches/divider.sp
set rundir  build/tests/divider
set vdd     1.2
set period  500e-12

# ============================================================================
# Ideal flip-flops
# ============================================================================

# Q takes the level of each listed edge 100 ps after it, from edge 0 at 1 ns.
# The bench reads Q before edges 4 to 16, so it sees the levels that edges 3
# to 15 leave.
proc divider_q {levels} {
    global period
    set steps {}
    set k 0
    foreach level $levels {
        lappend steps [expr {1e-9 + $k * $period + 100e-12}] $level
        incr k
    }
    return [steps_pwl 0 $steps [expr {1e-9 + 18 * $period}]]
}

# Levels that toggle at every edge, starting high at edge 0
proc toggling {count} {
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        lappend levels [expr {$k % 2 ? 0 : 1.2}]
    }
    return $levels
}

proc divider_figures {name levels args} {
    global bench rundir vdd
    set options [dict merge {edit {} source {} params {} added {}} $args]
    set path [expr {[dict get $options source] eq "" ? $bench : [dict get $options source]}]
    set text [swap_instances [read_text $path] {
        xdut  tspckdff_1    ideal_divider
        xfb   sg13g2_inv_1  ideal_inverter
    }]
    if {[dict get $options edit] ne ""} {
        set text [swap_line $text {*}[dict get $options edit]]
    }
    if {[dict get $options params] ne ""} {
        set text [add_params $text [dict get $options params]]
    }
    if {[dict get $options added] ne ""} {
        set text [add_before_end $text [dict get $options added]]
    }
    set header ".param vdd = $vdd\n[ideal_cell ideal_divider [divider_q $levels]]"
    append header [ideal_inverter $vdd]
    return [run_deck $rundir $name [add_header $text $header]]
}

proc toggles {figures} {
    set value [figure $figures toggles]
    return [expr {$value eq "missing" ? $value : [format %g $value]}]
}

proc divider_run {name levels args} {
    toggles [divider_figures $name $levels {*}$args]
}

# ============================================================================
# Figures
# ============================================================================

test divider-1 {Q toggling at every edge reads 1} -body {
    divider_run toggling [toggling 17]
} -result 1

test divider-2 {Q toggling from the other level reads 1} -body {
    divider_run toggling_low [lrange [toggling 18] 1 end]
} -result 1

# One edge that leaves Q where it was, at the first, a middle and the last
# edge whose toggle is read
foreach edge {4 10 15} {
    test divider-miss-$edge "Q not toggled at edge $edge reads 0" -body {
        set levels [toggling 17]
        for {set k $edge} {$k < 17} {incr k} {
            lset levels $k [expr {1.2 - [lindex $levels $k]}]
        }
        divider_run miss_$edge $levels
    } -result 0
}

test divider-settle {Q not toggled at edge 3, before the first toggle read, reads 1} -body {
    set levels [toggling 17]
    for {set k 3} {$k < 17} {incr k} {
        lset levels $k [expr {1.2 - [lindex $levels $k]}]
    }
    divider_run settle $levels
} -result 1

test divider-stuck {Q stuck high reads 0} -body {
    divider_run stuck [lrepeat 17 1.2]
} -result 0

# ============================================================================
# Limit of 10%
# ============================================================================

test divider-limit-1 {Q reaching 91% and 9% of VDD reads 1} -body {
    set levels [lmap level [toggling 17] {expr {$level > 0 ? 1.092 : 0.108}}]
    divider_run inside $levels
} -result 1

test divider-limit-2 {Q reaching only 89% of VDD once reads 0} -body {
    set levels [toggling 17]
    lset levels 8 1.068
    divider_run high_89 $levels
} -result 0

test divider-limit-3 {Q falling only to 11% of VDD once reads 0} -body {
    set levels [toggling 17]
    lset levels 11 0.132
    divider_run low_11 $levels
} -result 0

# ============================================================================
# Reading times
# ============================================================================

# Each reading must fall 20 ps before an edge, so that it sees the level
# that the edge before left.
test divider-read-1 {each reading is taken before the next edge} -body {
    set text [read_text $bench]
    set times {}
    foreach line [split $text \n] {
        if {[regexp {^\.meas tran q(\d+)\s+find v\(q\)\s+at=\{t0 \+ (\d+)\*clock_period - 20p\}} \
                $line -> index edge]} {
            lappend times [list $index $edge]
        }
    }
    set times
} -result {{0 4} {1 5} {2 6} {3 7} {4 8} {5 9} {6 10} {7 11} {8 12} {9 13} {10 14} {11 15} {12 16}}

# ============================================================================
# Triangle clock
# ============================================================================

# The slew is in picoseconds.
# The clock is read after edge 6 (1 ns + 6 periods).
proc clock_run {name slew args} {
    global vdd period
    set slew_seconds [expr {$slew * 1e-12}]
    set reads [clock_reads $vdd [expr {1e-9 + 6 * $period}] $period $slew_seconds 7]
    set figures [divider_figures $name [toggling 17] params [list slew ${slew}p] \
        added $reads {*}$args]
    list [near $figures clock_top 1.2 0.012] [near $figures clock_half 0.6 0.012] \
        [near $figures clock_end 0 0.012] [near $figures clock_rise $slew_seconds 0.5e-12] \
        [near $figures clock_fall $slew_seconds 0.5e-12] [toggles $figures]
}

test divider-triangle-1 {at 150 ps the clock is a triangle of 150 ps ramps} -body {
    clock_run triangle 150
} -result {ok ok ok ok ok 1}

test divider-triangle-2 {at 149 ps the clock has a short top and 149 ps ramps} -body {
    clock_run short_top 149
} -result {ok ok ok ok ok 1}

test divider-triangle-3 {a 151 ps slew does not fit in half of 500 ps and reads 0} -body {
    divider_run past_triangle [toggling 17] params {slew 151p}
} -result 0

# ============================================================================
# Failures
# ============================================================================

test divider-fail-1 {run ending before the last reading gives no figure} -body {
    divider_run short_run [toggling 17] edit [list {^\.tran\s} ".tran 1p 8n 0 2p"]
} -result missing

test divider-fail-2 {renamed instance stops the deck edit} -body {
    set text [read_text $bench]
    regsub -line {^xdut\M} $text xdut_copy text
    list [catch {swap_instances $text {xdut tspckdff_1 ideal}} message] $message
} -result {1 {xdut: 0 instance lines, expected 1}}

test divider-fail-3 {instance of another cell stops the deck edit} -body {
    set text [read_text $bench]
    regsub -line {^(xdut\s.*)tspckdff_1} $text {\1tspcdff_1} text
    list [catch {swap_instances $text {xdut tspckdff_1 ideal}} message] $message
} -result {1 {xdut: instantiates tspcdff_1, expected tspckdff_1}}

# ============================================================================
# Planted bug
# ============================================================================

set fault tests/faults/divider_zero_width.patch

test divider-fault-1 {the planted zero-width patch applies to a copy of the benches} -body {
    set copy [patched_copy build/tests/divider_fault $fault]
    catch {exec cmp -s $bench $copy/divider.sp}
} -result 1

test divider-fault-2 {a zero pulse width at 150 ps gives a sawtooth that the triangle reads see} -body {
    set copy [patched_copy build/tests/divider_fault $fault]
    set reads [clock_run zero_width 150 source $copy/divider.sp]
    lmap read [lrange $reads 0 4] {expr {$read eq "ok"}}
} -result {1 0 0 1 0}

cleanupTests
