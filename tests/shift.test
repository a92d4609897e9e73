# ----------------------------------------------------------------------------
# shift.test    shift register bench measurements on ideal waveforms
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/bench_support.tcl

set bench    benches/shift.sp
set rundir   build/tests/shift
set vdd      1.2
set period   4e-9
set run_end  53e-9

# Bench timing: edge k crosses 50% rising at 1 ns + k periods. The first
# flip-flop captures the bits below at edges 0 to 12 and the second the same
# bits one edge later.
set bits     {1 0 0 0 1 1 1 0 0 1 0 0 0}

# ============================================================================
# Ideal cells
# ============================================================================

proc volts {bits} {
    global vdd
    lmap bit $bits {expr {$bit * $vdd}}
}

proc first_levels {} {
    global bits
    volts $bits
}

# The second flip-flop holds 0 before edge 0.
proc second_levels {} {
    global bits
    volts [concat 0 [lrange $bits 0 end-1]]
}

# Q takes the level of edge k 100 ps after that edge. An entry in early
# moves one edge's change to the given offset from the start of its clock
# ramp, for which the slew is needed.
proc shift_q {levels {early {}} {slew 400e-12}} {
    global period run_end
    set ramp [expr {$slew / 0.6}]
    set steps {}
    set k 0
    foreach level $levels {
        set edge [expr {1e-9 + $k * $period}]
        if {[dict exists $early $k]} {
            lappend steps [expr {$edge - $ramp / 2 + [dict get $early $k]}] $level
        } else {
            lappend steps [expr {$edge + 100e-12}] $level
        }
        incr k
    }
    return [steps_pwl 0 $steps $run_end]
}

proc ideal_buffer {} {
    return ".subckt ideal_buffer X A VDD VSS\nrin A VSS 1e12\nbx X VSS v='v(A)'\n.ends\n"
}

set instance_rules {
    xfirst   tspcdff_1     ideal_first
    xsecond  tspcdff_1     ideal_second
    xdrive   sg13g2_buf_1  ideal_buffer
    xload    sg13g2_inv_1  ideal_inverter
}

# ============================================================================
# Runs
# ============================================================================

# The slew is in picoseconds and is added as a row parameter. Cells lists
# the subcircuits put in the header, and garble the ideal cells whose Q list
# loses its first level.
proc shift_run {name args} {
    global bench rundir vdd instance_rules
    set options [dict merge [list first [first_levels] second [second_levels] \
        first_early {} second_early {} slew {} edit {} added {} source $bench \
        cells {ideal_first ideal_second ideal_buffer ideal_inverter} garble {}] $args]
    set slew [dict get $options slew]
    set slew_seconds [expr {$slew eq "" ? 400e-12 : $slew * 1e-12}]

    set text [swap_instances [read_text [dict get $options source]] $instance_rules]
    if {[dict get $options edit] ne ""} {
        set text [swap_line $text {*}[dict get $options edit]]
    }
    if {$slew ne ""} {
        set text [add_params $text [list slew ${slew}p]]
    }
    if {[dict get $options added] ne ""} {
        set text [add_before_end $text [dict get $options added]]
    }

    set cells [dict create \
        ideal_first    [ideal_cell ideal_first [shift_q [dict get $options first] \
                           [dict get $options first_early] $slew_seconds]] \
        ideal_second   [ideal_cell ideal_second [shift_q [dict get $options second] \
                           [dict get $options second_early] $slew_seconds]] \
        ideal_buffer   [ideal_buffer] \
        ideal_inverter [ideal_inverter $vdd]]
    foreach cell [dict get $options garble] {
        dict set cells $cell [regsub {pwl\((\S+) \S+ } [dict get $cells $cell] {pwl(\1 }]
    }
    set header ".param vdd = $vdd\n"
    foreach cell [dict get $options cells] {
        append header [dict get $cells $cell]
    }
    return [run_deck $rundir $name [add_header $text $header]]
}

proc correct {figures} {
    set values {}
    foreach key {correct first_correct second_correct} {
        set value [figure $figures $key]
        lappend values [expr {$value eq "missing" ? $value : [format %g $value]}]
    }
    return $values
}

proc shift_correct {name args} {
    correct [shift_run $name {*}$args]
}

# ============================================================================
# Stimulus
# ============================================================================

# D at each edge's 50% crossing, and the times of its 50% crossings
set stimulus_reads {}
for {set k 0} {$k < 13} {incr k} {
    lappend stimulus_reads ".meas tran d_$k find v(d) at=[expr {1e-9 + $k * $period}]"
}
for {set cross 1} {$cross <= 5} {incr cross} {
    lappend stimulus_reads ".meas tran d_cross_$cross when v(d)=0.6 cross=$cross"
}

test shift-stimulus-1 {D at edges 0 to 12 is 1 0 0 0 1 1 1 0 0 1 0 0 0} -body {
    set figures [shift_run stimulus added $stimulus_reads]
    set levels {}
    for {set k 0} {$k < 13} {incr k} {
        set value [figure $figures d_$k]
        lappend levels [expr {$value eq "missing" ? $value : round($value / $vdd)}]
    }
    set levels
} -result {1 0 0 0 1 1 1 0 0 1 0 0 0}

# A data ramp of 20 ps slew crosses 50% 16.7 ps after it starts.
test shift-stimulus-2 {D changes half a period before edges 1, 4, 7, 9 and 10} -body {
    set figures [shift_run stimulus added $stimulus_reads]
    set reads {}
    foreach cross {1 2 3 4 5} edge {1 4 7 9 10} {
        set want [expr {1e-9 + $edge * $period - $period / 2 + 20e-12 / 1.2}]
        lappend reads [near $figures d_cross_$cross $want 1e-12]
    }
    set reads
} -result {ok ok ok ok ok}

test shift-stimulus-3 {no kit or project cell is left in the deck} -body {
    shift_run stimulus added $stimulus_reads
    set text [read_text [file join $rundir stimulus.sp]]
    regexp -all -line -nocase {^x\S*\s.*\m(sg13g2_\w+|tspc\w*)\s*$} $text
} -result 0

# ============================================================================
# Figures
# ============================================================================

test shift-figure-1 {both flip-flops shifting correctly read 1} -body {
    shift_correct all_correct
} -result {1 1 1}

# The fault the bench is made for: at an edge where the first flip-flop
# captures 1 after 0, the second takes the new 1 instead of the old 0.
foreach edge {4 9} {
    test shift-figure-race-$edge "second flip-flop taking the new 1 at edge $edge reads 0" -body {
        set levels [second_levels]
        lset levels $edge $vdd
        shift_correct race_$edge second $levels
    } -result {0 1 0}
}

test shift-figure-race-all {second flip-flop following the first at every edge reads 0} -body {
    shift_correct race_all second [first_levels]
} -result {0 1 0}

test shift-figure-first {first flip-flop capturing 0 at edge 5 reads 0} -body {
    set levels [first_levels]
    lset levels 5 0
    shift_correct first_wrong first $levels
} -result {0 0 1}

test shift-figure-first-last {first flip-flop capturing 1 at edge 12 reads 0} -body {
    set levels [first_levels]
    lset levels 12 $vdd
    shift_correct first_wrong_last first $levels
} -result {0 0 1}

test shift-figure-stuck {second flip-flop stuck low reads 0} -body {
    shift_correct second_stuck second [lrepeat 13 0]
} -result {0 1 0}

# ============================================================================
# Limit of 10%
# ============================================================================

proc inside {levels} {
    lmap level $levels {expr {$level > 0 ? 1.092 : 0.108}}
}

test shift-limit-1 {levels at 91% and 9% of VDD read 1} -body {
    shift_correct inside first [inside [first_levels]] second [inside [second_levels]]
} -result {1 1 1}

test shift-limit-2 {Q2 reaching only 89% of VDD once reads 0} -body {
    set levels [second_levels]
    lset levels 6 1.068
    shift_correct q2_high_89 second $levels
} -result {0 1 0}

test shift-limit-3 {Q2 falling only to 11% of VDD once reads 0} -body {
    set levels [second_levels]
    lset levels 3 0.132
    shift_correct q2_low_11 second $levels
} -result {0 1 0}

test shift-limit-4 {Q1 reaching only 89% of VDD once reads 0} -body {
    set levels [first_levels]
    lset levels 9 1.068
    shift_correct q1_high_89 first $levels
} -result {0 0 1}

test shift-limit-5 {Q1 falling only to 11% of VDD once reads 0} -body {
    set levels [first_levels]
    lset levels 2 0.132
    shift_correct q1_low_11 first $levels
} -result {0 0 1}

# ============================================================================
# Reading times
# ============================================================================

test shift-read-1 {reading k of Q1 and Q2 is taken k periods after the first sample} -body {
    set q1 {}
    set q2 {}
    set wrong {}
    foreach line [split [read_text $bench] \n] {
        if {[regexp {^\.meas tran (q[12])_(\d+)\s+find v\((\w+)\)\s+at=\{sample \+ (\d+)\*clock_period\}} \
                $line -> name index node multiple]} {
            lappend $name $index
            if {$node ne $name || $multiple != $index} {
                lappend wrong $line
            }
        }
    }
    list $q1 $q2 $wrong
} -result {{0 1 2 3 4 5 6 7 8 9 10 11 12} {1 2 3 4 5 6 7 8 9 10 11 12} {}}

test shift-read-2 {the first sample is where the ramp of edge 1 starts} -body {
    set text [read_text $bench]
    list [regexp -line {^\.param sample\s+= \{t0 \+ clock_period - ramp/2\}$} $text] \
        [regexp -line {^vclk\s+clk\s+0\s+pulse\(0 \{vdd\} \{t0 - ramp/2\} \{ramp\} \{ramp\} } $text] \
        [regexp -line {^\.param ramp\s+= \{clock_slew/0\.6\}$} $text]
} -result {1 1 1}

# Q1 changes at edge 9 and Q2 at edge 8. Moved to 10 ps after the start of
# the ramp, the change must not be seen by the reading before that edge.
# Moved to 30 ps before it, the 20 ps step is complete and must be seen.
foreach slew {400 500} {
    test shift-read-after-$slew "changes just after the ramp starts at $slew ps are not seen" -body {
        shift_correct after_$slew slew $slew \
            first_early {9 10e-12} second_early {8 10e-12}
    } -result {1 1 1}
}

test shift-read-before-1 {Q1 changing just before the ramp starts at 400 ps reads 0} -body {
    shift_correct q1_before_400 slew 400 first_early {9 -30e-12}
} -result {0 0 1}

test shift-read-before-2 {Q2 changing just before the ramp starts at 500 ps reads 0} -body {
    shift_correct q2_before_500 slew 500 second_early {8 -30e-12}
} -result {0 1 0}

# ============================================================================
# Clock
# ============================================================================

# The slew is in picoseconds.
# The clock is read after edge 6 (1 ns + 6 periods).
proc clock_run {name slew} {
    global vdd period
    set slew_seconds [expr {$slew * 1e-12}]
    set reads [clock_reads $vdd [expr {1e-9 + 6 * $period}] $period $slew_seconds 7]
    set figures [shift_run $name slew $slew added $reads]
    list [near $figures clock_top 1.2 0.012] [near $figures clock_high 1.2 0.012] \
        [near $figures clock_half 0.6 0.012] [near $figures clock_low 0 0.012] \
        [near $figures clock_end 0 0.012] [near $figures clock_mid [expr {1e-9 + 6 * $period}] 1e-12] \
        [near $figures clock_rise $slew_seconds 0.5e-12] [near $figures clock_fall $slew_seconds 0.5e-12] \
        {*}[correct $figures]
}

foreach slew {400 500} {
    test shift-clock-$slew "at $slew ps the clock has a flat top and $slew ps ramps" -body {
        clock_run clock_$slew $slew
    } -result {ok ok ok ok ok ok ok ok 1 1 1}
}

test shift-clock-triangle {at 1200 ps the clock is a triangle of 1200 ps ramps} -body {
    clock_run triangle 1200
} -result {ok ok ok ok ok ok ok ok 1 1 1}

test shift-clock-past {a 1210 ps slew does not fit in half of 4 ns and reads 0} -body {
    shift_correct past_triangle slew 1210
} -result {0 1 1}

# ============================================================================
# Failures
# ============================================================================

test shift-fail-1 {run ending before the last reading gives no figure} -body {
    shift_correct short_run edit [list {^\.tran\s} ".tran 1p 50n 0 2p"]
} -result {missing missing missing}

test shift-fail-2 {renamed instance stops the deck edit} -body {
    set text [read_text $bench]
    regsub -line {^xsecond\M} $text xsecond_copy text
    list [catch {swap_instances $text $instance_rules} message] $message
} -result {1 {xsecond: 0 instance lines, expected 1}}

test shift-fail-3 {instance of another cell stops the deck edit} -body {
    set text [read_text $bench]
    regsub -line {^(xfirst\s.*)tspcdff_1} $text {\1tspckdff_1} text
    list [catch {swap_instances $text $instance_rules} message] $message
} -result {1 {xfirst: instantiates tspckdff_1, expected tspcdff_1}}

test shift-fail-4 {repeated load instance stops the deck edit} -body {
    set text [read_text $bench]
    regsub -line {^(xload\s.*)$} $text "\\1\n\\1" text
    list [catch {swap_instances $text $instance_rules} message] $message
} -result {1 {xload: 2 instance lines, expected 1}}

test shift-fail-5 {missing bench stops the run} -body {
    list [catch {shift_run no_bench source $rundir/no_such_bench.sp} message] $message
} -result [list 1 "couldn't open \"$rundir/no_such_bench.sp\": no such file or directory"]

test shift-fail-6 {missing ideal flip-flop gives no figure} -body {
    shift_correct no_second cells {ideal_first ideal_buffer ideal_inverter}
} -result {missing missing missing}

# ngspice takes a PWL list that has lost a value, so its times and levels
# change places, with only a warning.
test shift-fail-7 {garbled Q1 waveform reads 0} -body {
    shift_correct garbled_q1 garble ideal_first
} -result {0 0 1}

# The copy ends just before the second flip-flop's figure.
proc cut_bench {} {
    global bench rundir
    set text [read_text $bench]
    set cut [string first ".meas tran second_correct" $text]
    set copy [file join $rundir cut_bench.txt]
    set handle [open $copy w]
    puts -nonewline $handle [string range $text 0 [expr {$cut - 1}]]
    close $handle
    return $copy
}

test shift-fail-8 {bench cut short gives no second or overall figure} -body {
    shift_correct cut_bench source [cut_bench]
} -result {missing 1 missing}

test shift-fail-9 {bench cut short stops the parameter edit} -body {
    list [catch {shift_run cut_bench_slew source [cut_bench] slew 500} message] $message
} -result {1 {deck has no .end line}}

cleanupTests
