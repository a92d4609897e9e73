# ----------------------------------------------------------------------------
# capture.test    capture bench measurements on ideal waveforms
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/bench_support.tcl

set bench   benches/capture.sp
set rundir  build/tests/capture
set vdd     1.2

# Bench timing: edge k crosses 50% at 1 ns + k periods. Edges 0 to 3 capture
# 1, edges 4 to 10 the sequence and edges 11 to 14 capture 0.
set sequence {0 1 1 0 0 1 0}
set bits     [concat {1 1 1 1} $sequence {0 0 0 0}]

# ============================================================================
# Ideal flip-flops
# ============================================================================

# C takes the inverse of each captured bit 50 ps after its edge and Q takes
# the bit 100 ps after it. A bit list other than bits makes wrong captures,
# and pullback puts C back to its previous level 1 ns before the next edge.
proc capture_cell {name period captured {options {}}} {
    global vdd
    set options [dict merge {c_high 1.2 c_low 0 inner yes pullback {}} $options]
    set c_steps {}
    set q_steps {}
    set previous 1
    set k 0
    foreach bit $captured {
        set edge [expr {1e-9 + $k * $period}]
        set c_level [expr {$bit ? [dict get $options c_low] : [dict get $options c_high]}]
        lappend c_steps [expr {$edge + 50e-12}] $c_level
        if {$k in [dict get $options pullback]} {
            set old [expr {$previous ? [dict get $options c_low] : [dict get $options c_high]}]
            lappend c_steps [expr {$edge + $period - 1e-9}] $old
        }
        lappend q_steps [expr {$edge + 100e-12}] [expr {$bit * $vdd}]
        set previous $bit
        incr k
    }
    set end [expr {1e-9 + 16 * $period}]
    set inner {}
    if {[dict get $options inner]} {
        set inner [list C [steps_pwl 0 $c_steps $end]]
    }
    return [ideal_cell $name [steps_pwl 0 $q_steps $end] $inner]
}

# sharp and slow are each a captured bit list and options.
proc capture_run {name args} {
    global bench rundir bits vdd
    set options [dict merge [list sharp [list $bits {}] slow [list $bits {}] \
        period 4e-9 edit {} params {} added {} source {}] $args]
    set path [expr {[dict get $options source] eq "" ? $bench : [dict get $options source]}]
    set text [read_text $path]
    set text [swap_instances $text {
        xsharp tspckdff_1 ideal_sharp
        xslow  tspckdff_1 ideal_slow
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
    set period [dict get $options period]
    set header ".param vdd = $vdd\n"
    append header [capture_cell ideal_sharp $period {*}[dict get $options sharp]]
    append header [capture_cell ideal_slow $period {*}[dict get $options slow]]
    return [run_deck $rundir $name [add_header $text $header]]
}

proc correct {figures} {
    set values {}
    foreach key {correct correct_sharp correct_slow} {
        set value [figure $figures $key]
        lappend values [expr {$value eq "missing" ? $value : [format %g $value]}]
    }
    return $values
}

proc flipped {list index} {
    lset list $index [expr {1 - [lindex $list $index]}]
    return $list
}

# ============================================================================
# Stimulus
# ============================================================================

# D read at each edge, and both clocks' 20% to 80% rise times
set stimulus_reads {}
for {set k 0} {$k < 15} {incr k} {
    lappend stimulus_reads ".meas tran d_$k find v(d) at=[expr {1e-9 + $k * 4e-9}]"
}
lappend stimulus_reads \
    ".meas tran sharp_rise trig v(clk_sharp) val=0.24 rise=1 targ v(clk_sharp) val=0.96 rise=1" \
    ".meas tran slow_rise  trig v(clk_slow)  val=0.24 rise=1 targ v(clk_slow)  val=0.96 rise=1" \
    ".meas tran sharp_fall trig v(clk_sharp) val=0.96 fall=1 targ v(clk_sharp) val=0.24 fall=1" \
    ".meas tran slow_fall  trig v(clk_slow)  val=0.96 fall=1 targ v(clk_slow)  val=0.24 fall=1" \
    ".meas tran sharp_mid  when v(clk_sharp)=0.6 rise=2" \
    ".meas tran slow_mid   when v(clk_slow)=0.6 rise=2" \
    ".meas tran slow_down  when v(clk_slow)=0.6 fall=2"

test capture-stimulus-1 {D at each edge is 1 1 1 1, the sequence, then 0 0 0 0} -body {
    set figures [capture_run stimulus added $stimulus_reads]
    set levels {}
    for {set k 0} {$k < 15} {incr k} {
        set value [figure $figures d_$k]
        lappend levels [expr {$value eq "missing" ? $value : round($value / 1.2)}]
    }
    set levels
} -result {1 1 1 1 0 1 1 0 0 1 0 0 0 0 0}

test capture-stimulus-2 {clock slews of 20 ps and 500 ps from 20% to 80%, edges at 1 ns + k periods} -body {
    set figures [capture_run stimulus added $stimulus_reads]
    list [near $figures sharp_rise 20e-12 0.5e-12] [near $figures slow_rise 500e-12 0.5e-12] \
        [near $figures sharp_fall 20e-12 0.5e-12] [near $figures slow_fall 500e-12 0.5e-12] \
        [near $figures sharp_mid 5e-9 1e-12] [near $figures slow_mid 5e-9 1e-12] \
        [near $figures slow_down 7e-9 1e-12]
} -result {ok ok ok ok ok ok ok}

# ============================================================================
# Figures
# ============================================================================

test capture-figure-1 {every capture correct reads 1} -body {
    correct [capture_run all_correct]
} -result {1 1 1}

foreach position {1 2 3 4 5 6 7} {
    test capture-figure-sharp-$position "capture $position of the sharp clock wrong reads 0" -body {
        correct [capture_run sharp_wrong_$position \
            sharp [list [flipped $bits [expr {3 + $position}]] {}]]
    } -result {0 0 1}
}

test capture-figure-slow {capture 4 of the slow clock wrong reads 0} -body {
    correct [capture_run slow_wrong_4 slow [list [flipped $bits 7] {}]]
} -result {0 1 0}

test capture-figure-q-high {Q not settled high before the sequence reads 0} -body {
    correct [capture_run q_high_wrong sharp [list [flipped $bits 3] {}]]
} -result {0 0 1}

test capture-figure-q-low {Q not settled low after the sequence reads 0} -body {
    correct [capture_run q_low_wrong slow [list [flipped $bits 14] {}]]
} -result {0 1 0}

test capture-figure-pullback {C put back to its old level before the next edge reads 0} -body {
    correct [capture_run pullback sharp [list $bits {pullback 4}]]
} -result {0 0 1}

# ============================================================================
# Limit of 10%
# ============================================================================

test capture-limit-1 {C at 91% of VDD and 9% of VDD counts as captured} -body {
    correct [capture_run c_91_9 sharp [list $bits {c_high 1.092 c_low 0.108}]]
} -result {1 1 1}

test capture-limit-2 {C at 89% of VDD does not count as a captured 0} -body {
    correct [capture_run c_89 sharp [list $bits {c_high 1.068}]]
} -result {0 0 1}

test capture-limit-3 {C at 11% of VDD does not count as a captured 1} -body {
    correct [capture_run c_11 slow [list $bits {c_low 0.132}]]
} -result {0 1 0}

# ============================================================================
# 2 GHz row
# ============================================================================

test capture-2ghz-1 {the row's 500 ps period, 150 ps slew and 100 fF move every read} -body {
    correct [capture_run fast_clock period 500e-12 \
        params {period 500p slew_slow 150p cload 100f}]
} -result {1 1 1}

test capture-2ghz-2 {a wrong capture at 500 ps reads 0} -body {
    correct [capture_run fast_clock_wrong period 500e-12 \
        params {period 500p slew_slow 150p cload 100f} slow [list [flipped $bits 9] {}]]
} -result {0 1 0}

test capture-2ghz-3 {a 500 ps slew that does not fit in a 500 ps period does not read 1} -body {
    set result [lindex [correct [capture_run no_fit period 500e-12 \
        params {period 500p slew_slow 500p cload 100f}]] 0]
    expr {$result in {0 missing}}
} -result 1

# ============================================================================
# Triangle clock
# ============================================================================

# The slow clock after edge 6 (1 ns + 6 periods) at its top, halfway down and
# where the next ramp starts, and the 20% to 80% times of that edge's ramps
proc slow_clock_reads {period slew} {
    set ramp [expr {$slew / 0.6}]
    set edge [expr {1e-9 + 6 * $period}]
    list \
        ".meas tran slow_top  find v(clk_slow) at=[expr {$edge + $ramp / 2}]" \
        ".meas tran slow_half find v(clk_slow) at=[expr {$edge + $period / 2}]" \
        ".meas tran slow_end  find v(clk_slow) at=[expr {$edge + $period - $ramp / 2}]" \
        ".meas tran slow_rise trig v(clk_slow) val=0.24 rise=7 targ v(clk_slow) val=0.96 rise=7" \
        ".meas tran slow_fall trig v(clk_slow) val=0.96 fall=7 targ v(clk_slow) val=0.24 fall=7"
}

proc slow_clock {figures slew} {
    list [near $figures slow_top 1.2 0.012] [near $figures slow_half 0.6 0.012] \
        [near $figures slow_end 0 0.012] [near $figures slow_rise $slew 0.5e-12] \
        [near $figures slow_fall $slew 0.5e-12] {*}[correct $figures]
}

# The slew is in picoseconds.
proc triangle_run {name slew args} {
    capture_run $name period 500e-12 params [list period 500p slew_slow ${slew}p cload 100f] \
        added [slow_clock_reads 500e-12 [expr {$slew * 1e-12}]] {*}$args
}

test capture-triangle-1 {at 500 ps and 150 ps the slow clock is a triangle of 150 ps ramps} -body {
    slow_clock [triangle_run triangle 150] 150e-12
} -result {ok ok ok ok ok 1 1 1}

test capture-triangle-2 {at 149 ps the slow clock has a short top and 149 ps ramps} -body {
    slow_clock [triangle_run short_top 149] 149e-12
} -result {ok ok ok ok ok 1 1 1}

test capture-triangle-3 {a 151 ps slew does not fit in half of 500 ps and reads 0} -body {
    correct [triangle_run past_triangle 151]
} -result {0 1 1}

# ============================================================================
# Failures
# ============================================================================

test capture-fail-1 {run ending before the last read gives no figure} -body {
    correct [capture_run short_run edit {{^\.tran\s} ".tran 10p 60n"}]
} -result {missing missing missing}

test capture-fail-2 {flip-flop without node C gives no figure} -body {
    correct [capture_run no_inner slow [list $bits {inner no}]]
} -result {missing 1 missing}

test capture-fail-3 {renamed instance stops the deck edit} -body {
    set text [read_text $bench]
    regsub -all -line {^xslow\M} $text xslow_copy text
    list [catch {swap_instances $text {xslow tspckdff_1 ideal}} message] $message
} -result {1 {xslow: 0 instance lines, expected 1}}

test capture-fail-4 {instance of another cell stops the deck edit} -body {
    set text [read_text $bench]
    regsub -line {^(xsharp\s.*)tspckdff_1} $text {\1tspcdff_1} text
    list [catch {swap_instances $text {xsharp tspckdff_1 ideal}} message] $message
} -result {1 {xsharp: instantiates tspcdff_1, expected tspckdff_1}}

# ============================================================================
# Planted bug
# ============================================================================

set fault tests/faults/capture_early_read.patch

test capture-fault-1 {the planted early-read patch applies to a copy of the benches} -body {
    set copy [patched_copy build/tests/capture_fault $fault]
    catch {exec cmp -s $bench $copy/capture.sp}
} -result 1

test capture-fault-2 {reading C early misses the C that is put back} -body {
    set copy [patched_copy build/tests/capture_fault $fault]
    correct [capture_run fault_pullback source $copy/capture.sp sharp [list $bits {pullback 4}]]
} -result {1 1 1}

set zero_width tests/faults/capture_zero_width.patch

test capture-fault-3 {the planted zero-width patch applies to a copy of the benches} -body {
    set copy [patched_copy build/tests/capture_zero_width $zero_width]
    catch {exec cmp -s $bench $copy/capture.sp}
} -result 1

test capture-fault-4 {a zero pulse width at 150 ps gives a sawtooth that the triangle reads see} -body {
    set copy [patched_copy build/tests/capture_zero_width $zero_width]
    set reads [slow_clock [triangle_run zero_width 150 source $copy/capture.sp] 150e-12]
    lmap read [lrange $reads 0 4] {expr {$read eq "ok"}}
} -result {1 0 0 1 0}

cleanupTests
