# ----------------------------------------------------------------------------
# keeper_hold.test    hold bench measurements on ideal waveforms
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/bench_support.tcl

set bench   benches/keeper_hold.sp
set rundir  build/tests/keeper_hold
set vdd     1.2

# Bench timing with its 1 ms stop
set stop      1e-3
set end_high  [expr {3e-9 + $stop}]
set end_low   [expr {4e-9 + $stop}]
set p1        [expr {4e-9 + $stop}]
set p2        [expr {$p1 + 2e-9}]
set p3        [expr {$p1 + 4e-9}]
set run_end   [expr {$p3 + 2e-9}]

set cases {high_one high_zero high_raised low_one low_zero}

# Q at the end of the stop and after the three later edges, in volts
set good_levels {
    high_one    {1.2 0 1.2 0}
    high_zero   {0 1.2 0 1.2}
    high_raised {0 1.2 0 1.2}
    low_one     {1.2 0 1.2 0}
    low_zero    {0 1.2 0 1.2}
}

# ============================================================================
# Ideal flip-flops
# ============================================================================

# Q takes each later level 0.1 ns after its edge. An extra step list puts
# changes before that, for Q lost during the stop.
proc hold_q {levels {early {}}} {
    global p1 p2 p3 run_end
    lassign $levels stop_level post1 post2 post3
    set steps $early
    lappend steps [expr {$p1 + 0.1e-9}] $post1 [expr {$p2 + 0.1e-9}] $post2 \
        [expr {$p3 + 0.1e-9}] $post3
    return [steps_pwl $stop_level $steps $run_end]
}

# A, B and C each sit behind 1 Mohm, so a 60 nA sink moves the node by 60 mV
# in its own direction. They swing from rail to rail once at 0.2 ns and are
# held at 0.6 V from 0.52 ns on.
proc hold_cell {name q_pwl {inner yes} {levels {}}} {
    set text ".subckt $name CLK D Q VDD VSS\n"
    append text "vq Q VSS pwl($q_pwl)\n"
    if {$levels ne ""} {
        foreach node {A B C} {
            set level [dict get $levels $node]
            append text "v$node $node VSS pwl(0 0 0.2n 0 0.22n 1.2 0.5n 1.2 0.52n $level)\n"
        }
    } elseif {$inner} {
        append text "vref ref VSS pwl(0 0 0.2n 0 0.22n 1.2 0.5n 1.2 0.52n 0.6)\n"
        append text "ra A ref 1meg\nrb B ref 1meg\nrc C ref 1meg\n"
    }
    append text ".ends\n"
    return $text
}

# levels: case to Q levels, over good_levels. early: case to early steps.
proc hold_run {name args} {
    global bench rundir good_levels cases vdd
    set options [dict merge {levels {} early {} edit {} params {} added {} inner yes
        source {} nodes {}} $args]
    set path [expr {[dict get $options source] eq "" ? $bench : [dict get $options source]}]
    set text [read_text $path]

    set rules {}
    set header ".param vdd = $vdd\n"
    set levels [dict merge $good_levels [dict get $options levels]]
    foreach case $cases {
        lappend rules x$case tspckdff_1 ideal_$case
        set early {}
        if {[dict exists $options early $case]} {
            set early [dict get $options early $case]
        }
        set nodes {}
        if {[dict exists $options nodes $case]} {
            set nodes [dict get $options nodes $case]
        }
        append header [hold_cell ideal_$case [hold_q [dict get $levels $case] $early] \
            [dict get $options inner] $nodes]
    }
    set text [swap_instances $text $rules]
    if {[dict get $options edit] ne ""} {
        set text [swap_line $text {*}[dict get $options edit]]
    }
    if {[dict get $options params] ne ""} {
        set text [add_params $text [dict get $options params]]
    }
    if {[dict get $options added] ne ""} {
        set text [add_before_end $text [dict get $options added]]
    }
    return [run_deck $rundir $name [add_header $text $header]]
}

proc kept {figures} {
    set values {}
    foreach key {q_kept_high q_kept_low} {
        set value [figure $figures $key]
        lappend values [expr {$value eq "missing" ? $value : [format %g $value]}]
    }
    return $values
}

# ============================================================================
# Clocks and sinks
# ============================================================================

# The edges after the stop cross 50% at 1 ms plus 4.01 ns, 6.01 ns and
# 8.01 ns, read as picoseconds past 1 ms.
set clock_reads [list \
    ".meas tran high_before  find v(clk_high) at=2.5n" \
    ".meas tran high_start   find v(clk_high) at=3.5n" \
    ".meas tran high_end     find v(clk_high) at=[expr {$end_high - 1e-9}]" \
    ".meas tran high_after   find v(clk_high) at=[expr {$end_high + 0.5e-9}]" \
    ".meas tran low_start    find v(clk_low)  at=4.5n" \
    ".meas tran low_end      find v(clk_low)  at=[expr {$end_low - 1e-9}]" \
    ".meas tran rise_high    when v(clk_high)=0.6 rise=3" \
    ".meas tran rise_low     when v(clk_low)=0.6 rise=3" \
    ".meas tran rise_last    when v(clk_low)=0.6 rise=5" \
    ".meas tran high_ps      param='(rise_high - 1m)*1e12'" \
    ".meas tran low_ps       param='(rise_low - 1m)*1e12'" \
    ".meas tran last_ps      param='(rise_last - 1m)*1e12'"]

test hold-clock-1 {CLK stays high for 1 ms from 3 ns and low for 1 ms from 4 ns} -body {
    set figures [hold_run clocks added $clock_reads]
    list [near $figures high_before 0 0.01] [near $figures high_start 1.2 0.01] \
        [near $figures high_end 1.2 0.01] [near $figures high_after 0 0.01] \
        [near $figures low_start 0 0.01] [near $figures low_end 0 0.01] \
        [near $figures high_ps 4010 1] [near $figures low_ps 4010 1] \
        [near $figures last_ps 8010 1]
} -result {ok ok ok ok ok ok ok ok ok}

test hold-deck-1 {each case has its own clock and data source} -body {
    set found {}
    foreach line [split [read_text $bench] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words end] eq "tspckdff_1"} {
            lappend found [lrange $words 0 2]
        }
    }
    set found
} -result {{xhigh_one clk_high d_one} {xhigh_zero clk_high d_zero} {xhigh_raised clk_high d_raised} {xlow_one clk_low d_one} {xlow_zero clk_low d_raised}}

# D at the edges before the stop, in the middle of the stop and at the three
# edges after it
proc data_reads {} {
    global p1 p2 p3
    set reads {}
    foreach source {d_one d_zero d_raised} {
        foreach label {e1 e2 stop p1 p2 p3} time [list 1e-9 3e-9 0.5e-3 $p1 $p2 $p3] {
            lappend reads ".meas tran ${source}_$label find v($source) at=$time"
        }
    }
    return $reads
}

test hold-data-1 {D captures 0 1, 1 0 and 1 0 before the stop, then 0 1 0, 1 0 1 and 1 0 1} -body {
    set figures [hold_run data added [data_reads]]
    set levels {}
    foreach source {d_one d_zero d_raised} {
        set row {}
        foreach label {e1 e2 stop p1 p2 p3} {
            set value [figure $figures ${source}_$label]
            lappend row [expr {$value eq "missing" ? $value : round($value / 1.2)}]
        }
        lappend levels $row
    }
    set levels
} -result {{0 1 0 0 1 0} {1 0 0 1 0 1} {1 0 1 1 0 1}}

# Direction of every sink, read at the end of the stop: +60 mV is toward VDD.
set sink_table {
    high_one    {a 1 b -1 c 1}
    high_zero   {a -1 b 1 c -1}
    high_raised {a 1 b 1 c -1}
    low_one     {a -1 b -1 c 1}
    low_zero    {a 1 b -1 c -1}
}

proc sink_reads {} {
    global sink_table end_high
    set reads {}
    foreach {case nodes} $sink_table {
        foreach {node sense} $nodes {
            lappend reads ".meas tran ${node}_$case find v(x$case.$node) at=$end_high"
        }
    }
    return $reads
}

proc sink_check {figures} {
    global sink_table
    set wrong {}
    foreach {case nodes} $sink_table {
        foreach {node sense} $nodes {
            set result [near $figures ${node}_$case [expr {0.6 + $sense * 0.06}] 0.003]
            if {$result ne "ok"} {
                lappend wrong $result
            }
        }
    }
    return $wrong
}

test hold-sink-1 {each sink is 60 nA toward the rail opposite its node's level} -body {
    sink_check [hold_run sinks added [sink_reads]]
} -result {}

# ============================================================================
# Figures
# ============================================================================

test hold-figure-1 {every case kept reads 1 for both figures} -body {
    set figures [hold_run all_kept]
    list {*}[kept $figures] [near $figures kept_high_one 1 0] [near $figures kept_low_zero 1 0] \
        [near $figures reached_high 1 0] [near $figures reached_low 1 0]
} -result {1 1 ok ok ok ok}

# One case loses Q at the end of its stop, in each position.
foreach case $cases want {{0 1} {0 1} {0 1} {1 0} {1 0}} {
    test hold-figure-lost-$case "Q of $case lost at the end of the stop" -body {
        set levels [dict get $good_levels $case]
        lset levels 0 [expr {1.2 - [lindex $levels 0]}]
        kept [hold_run lost_$case levels [list $case $levels]]
    } -result $want
}

# A wrong capture after the stop, one at each position.
foreach case {high_one high_raised low_zero} position {1 2 3} want {{0 1} {0 1} {1 0}} {
    test hold-figure-post$position-$case "capture $position after the stop wrong in $case" -body {
        set levels [dict get $good_levels $case]
        lset levels $position [expr {1.2 - [lindex $levels $position]}]
        kept [hold_run post${position}_$case levels [list $case $levels]]
    } -result $want
}

test hold-figure-early {Q lost 0.1 ms before the end of the stop and not restored} -body {
    set early [list [expr {$end_high - 0.1e-3}] 0]
    kept [hold_run early_loss early [list high_one $early]]
} -result {0 1}

test hold-figure-restored {Q lost during the stop and restored before its end reads 1} -body {
    set early [list [expr {$end_low - 0.2e-3}] 0 [expr {$end_low - 0.1e-3}] 1.2]
    kept [hold_run restored early [list low_one $early]]
} -result {1 1}

# ============================================================================
# Limit of 10%
# ============================================================================

test hold-limit-1 {Q at 91% of VDD at the end of the stop counts as 1} -body {
    kept [hold_run high_91 levels {high_one {1.092 0 1.2 0}}]
} -result {1 1}

test hold-limit-2 {Q at 89% of VDD at the end of the stop counts as 0} -body {
    kept [hold_run high_89 levels {high_one {1.068 0 1.2 0}}]
} -result {0 1}

test hold-limit-3 {Q at 9% of VDD at the end of the stop counts as 0} -body {
    kept [hold_run low_9 levels {low_zero {0.108 1.2 0 1.2}}]
} -result {1 1}

test hold-limit-4 {Q at 11% of VDD at the end of the stop counts as 1} -body {
    kept [hold_run low_11 levels {low_zero {0.132 1.2 0 1.2}}]
} -result {1 0}

# ============================================================================
# Floating nodes
# ============================================================================

# Levels of A, B and C at the end of each stop in an ideal cell that keeps
# every floating node, with the driven nodes at their rails too
set good_nodes {
    high_one    {A 0 B 1.2 C 0}
    high_zero   {A 1.2 B 0 C 1.2}
    high_raised {A 0 B 0 C 1.2}
    low_one     {A 0 B 1.2 C 0}
    low_zero    {A 0 B 1.2 C 1.2}
}

proc nodes_run {name changes} {
    global good_nodes
    set nodes $good_nodes
    foreach {case node level} $changes {
        dict set nodes $case $node $level
    }
    set figures [hold_run $name nodes $nodes]
    set value [figure $figures nodes_kept]
    return [expr {$value eq "missing" ? $value : [format %g $value]}]
}

test hold-nodes-1 {every floating node kept reads 1} -body {
    nodes_run nodes_good {}
} -result 1

# One floating node just past 10% of VDD from its level, in each position
foreach {case node level} {high_one A 0.132 high_one B 1.068 high_zero A 1.068
        high_raised B 0.132 low_one C 0.132 low_zero C 1.068} {
    test hold-nodes-lost-$case-$node "$node of $case at [expr {$level / 0.012}]% of VDD reads 0" -body {
        nodes_run nodes_${case}_$node [list $case $node $level]
    } -result 0
}

test hold-nodes-limit-1 {floating nodes just inside 10% of VDD read 1} -body {
    nodes_run nodes_inside {high_one A 0.108 high_one B 1.092 high_zero A 1.092
        high_raised B 0.108 low_one C 0.108 low_zero C 1.092}
} -result 1

test hold-nodes-driven {a driven node away from its rail does not count} -body {
    nodes_run nodes_driven {high_zero B 0.6 low_one A 0.6}
} -result 1

# ============================================================================
# Failures
# ============================================================================

test hold-fail-1 {run ending before the last capture gives no figures} -body {
    set figures [hold_run short_run edit [list {^\.tran\s} ".tran 1u [expr {$p3 + 1e-9}]"]]
    list {*}[kept $figures] [figure $figures kept_low_one]
} -result {missing missing missing}

test hold-fail-2 {flip-flop without inner nodes reads 0} -body {
    set figures [hold_run no_inner inner no]
    list {*}[kept $figures] [near $figures kept_high_one 1 0] [near $figures reached_high 0 0]
} -result {0 0 ok ok}

test hold-fail-3 {renamed instance stops the deck edit} -body {
    set text [read_text $bench]
    regsub -all -line {^xlow_zero\M} $text xlow_zero_copy text
    list [catch {swap_instances $text {xlow_zero tspckdff_1 ideal}} message] $message
} -result {1 {xlow_zero: 0 instance lines, expected 1}}

test hold-fail-4 {instance of another cell stops the deck edit} -body {
    set text [read_text $bench]
    regsub -line {^(xhigh_one\s.*)tspckdff_1} $text {\1tspcdff_1} text
    list [catch {swap_instances $text {xhigh_one tspckdff_1 ideal}} message] $message
} -result {1 {xhigh_one: instantiates tspcdff_1, expected tspckdff_1}}

# ============================================================================
# Planted bug
# ============================================================================

set fault tests/faults/keeper_hold_sink_sign.patch

test hold-fault-1 {the planted sink patch applies to a copy of the benches} -body {
    set copy [patched_copy build/tests/keeper_hold_fault $fault]
    catch {exec cmp -s $bench $copy/keeper_hold.sp}
} -result 1

test hold-fault-2 {the sink check finds the sink of the wrong sign} -body {
    set copy [patched_copy build/tests/keeper_hold_fault $fault]
    sink_check [hold_run fault_sinks source $copy/keeper_hold.sp added [sink_reads]]
} -match glob -result {{b_high_one = 6.6*e-01, expected 0.54}}

cleanupTests
