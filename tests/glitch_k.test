# ----------------------------------------------------------------------------
# glitch_k.test    keeper glitch bench measurements on ideal waveforms
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/bench_support.tcl

set bench   benches/glitch_k.sp
set rundir  build/tests/glitch_k

set instance_rules {
    xdut_cap tspckdff_1   ideal_cap
    xdut_inv tspckdff_1   ideal_inv
    xload    sg13g2_inv_1 ideal_load
}

set ideal_load ".subckt ideal_load Y A VDD VSS\nrin A VSS 1e12\nvy Y VSS 0\n.ends\n"

# ============================================================================
# Runs
# ============================================================================

# cap and inv are each the text of a subcircuit for that copy.
proc glitch_run {name cap inv {edit {}} {source {}}} {
    global bench rundir ideal_load instance_rules
    set path [expr {$source eq "" ? $bench : $source}]
    set text [swap_instances [read_text $path] $instance_rules]
    if {$edit ne ""} {
        set text [swap_line $text {*}$edit]
    }
    set header ".param vdd = 1.2\n"
    append header [string map {NAME ideal_cap} $cap]
    append header [string map {NAME ideal_inv} $inv]
    append header $ideal_load
    return [run_deck $rundir $name [add_header $text $header]]
}

proc flop {q_pwl {c_pwl {}}} {
    if {$c_pwl eq ""} {
        return [ideal_cell NAME $q_pwl]
    }
    return [ideal_cell NAME $q_pwl [list C $c_pwl]]
}

# A latch of two steep inverters on C, whose state at the operating point is
# the one that the nodeset picks.
set latch {.subckt NAME CLK D Q VDD VSS
bcn drive_n VSS v = 0.6 - 0.6*tanh(20*(v(C) - 0.6))
rcn drive_n C_N 1k
bc  drive   VSS v = 0.6 - 0.6*tanh(20*(v(C_N) - 0.6))
rc  drive   C   1k
bq  Q       VSS v = 1.2 - v(C)
.ends
}

# ============================================================================
# Waveforms
# ============================================================================

# Edges are at 0.5 ns to 8.5 ns, the window runs from 0.25 ns to 9.25 ns, the
# first capture's window ends at 1.25 ns and the run at 9.5 ns.
set flat_q  "0 0 9.5n 0"
set flat_c  "0 1.2 9.5n 1.2"

proc triangle {base peak {at 5n}} {
    set start [expr {[string map {n e-9} $at]}]
    set top   [format %.4e [expr {$start + 20e-12}]]
    set end   [format %.4e [expr {$start + 40e-12}]]
    return "0 $base $at $base $top $peak $end $base 9.5n $base"
}

# Pulses of 0.50 V at 0.1 ns and at 9.4 ns fall outside the window.
set outside_q    "0 0 0.1n 0.5 0.2n 0.5 0.22n 0 9.38n 0 9.4n 0.5 9.5n 0.5"
set outside_in_q "0 0 0.1n 0.5 0.2n 0.5 0.22n 0 5n 0 5.02n 0.10 5.04n 0 9.38n 0 9.4n 0.5 9.5n 0.5"
set outside_c    "0 0 0.2n 0 0.22n 1.2 9.38n 1.2 9.4n 0 9.5n 0"

# ============================================================================
# Glitch of Q
# ============================================================================

test glitch_k-q-1 {glitch at the first capture from the settled state is counted} -body {
    set figures [glitch_run q_first [flop [triangle 0 0.10 0.52n] $flat_c] [flop $flat_q $flat_c]]
    list [near $figures q_glitch_pct 8.333 0.2] [near $figures q_first_pct 8.333 0.2] \
        [near $figures q_glitch_1ff_pct 8.333 0.2] [near $figures q_glitch_inv_pct 0 0.2]
} -result {ok ok ok ok}

test glitch_k-q-2 {glitch at a later capture does not count as the first} -body {
    set figures [glitch_run q_later [flop $flat_q $flat_c] [flop [triangle 0 0.10] $flat_c]]
    list [near $figures q_glitch_pct 8.333 0.2] [near $figures q_first_pct 0 0.2] \
        [near $figures q_glitch_inv_pct 8.333 0.2]
} -result {ok ok ok}

test glitch_k-q-3 {greater glitch on the 1 fF copy is picked} -body {
    set figures [glitch_run q_cap_greater [flop [triangle 0 0.10] $flat_c] \
        [flop [triangle 0 0.06] $flat_c]]
    list [near $figures q_glitch_pct 8.333 0.2] [near $figures q_glitch_inv_pct 5.000 0.2]
} -result {ok ok}

test glitch_k-q-4 {greater glitch on the inverter copy is picked} -body {
    set figures [glitch_run q_inv_greater [flop [triangle 0 0.06] $flat_c] \
        [flop [triangle 0 0.10] $flat_c]]
    list [near $figures q_glitch_pct 8.333 0.2] [near $figures q_glitch_1ff_pct 5.000 0.2]
} -result {ok ok}

test glitch_k-q-5 {greater first glitch on the 1 fF copy is picked} -body {
    set figures [glitch_run first_cap_greater [flop [triangle 0 0.10 0.52n] $flat_c] \
        [flop [triangle 0 0.06 0.52n] $flat_c]]
    near $figures q_first_pct 8.333 0.2
} -result ok

test glitch_k-q-6 {greater first glitch on the inverter copy is picked} -body {
    set figures [glitch_run first_inv_greater [flop [triangle 0 0.06 0.52n] $flat_c] \
        [flop [triangle 0 0.10 0.52n] $flat_c]]
    near $figures q_first_pct 8.333 0.2
} -result ok

test glitch_k-q-7 {glitch of 0.1212 V reads just above the limit} -body {
    set figures [glitch_run q_over_limit [flop [triangle 0 0.1212 0.52n] $flat_c] \
        [flop $flat_q $flat_c]]
    set got [figure $figures q_glitch_pct]
    list [near $figures q_glitch_pct 10.100 0.05] [expr {$got ne "missing" && $got > 10}]
} -result {ok 1}

test glitch_k-q-8 {glitch of 0.1188 V reads just below the limit} -body {
    set figures [glitch_run q_under_limit [flop $flat_q $flat_c] \
        [flop [triangle 0 0.1188] $flat_c]]
    set got [figure $figures q_glitch_pct]
    list [near $figures q_glitch_pct 9.900 0.05] [expr {$got ne "missing" && $got < 10}]
} -result {ok 1}

test glitch_k-q-9 {pulses outside the window are not counted} -body {
    set figures [glitch_run q_outside [flop $outside_in_q $flat_c] [flop $outside_q $flat_c]]
    list [near $figures q_glitch_pct 8.333 0.2] [near $figures q_glitch_inv_pct 0 0.2] \
        [near $figures q_first_pct 0 0.2]
} -result {ok ok ok}

# ============================================================================
# Minimum of C
# ============================================================================

test glitch_k-c-1 {lower dip of C on the 1 fF copy is picked} -body {
    set figures [glitch_run c_cap_lower [flop $flat_q [triangle 1.2 0.45]] \
        [flop $flat_q [triangle 1.2 0.60]]]
    near $figures c_min_v 0.45 0.01
} -result ok

test glitch_k-c-2 {lower dip of C on the inverter copy is picked} -body {
    set figures [glitch_run c_inv_lower [flop $flat_q [triangle 1.2 0.60 0.52n]] \
        [flop $flat_q [triangle 1.2 0.45 0.52n]]]
    near $figures c_min_v 0.45 0.01
} -result ok

test glitch_k-c-3 {dips of C outside the window are not counted} -body {
    set figures [glitch_run c_outside [flop $flat_q $outside_c] [flop $flat_q [triangle 1.2 0.60]]]
    near $figures c_min_v 0.60 0.01
} -result ok

# ============================================================================
# Settled state
# ============================================================================

test glitch_k-settled-1 {the operating point starts with C high and Q at 0} -body {
    set figures [glitch_run latch $latch $latch]
    list [near $figures q_glitch_pct 0 0.01] [near $figures c_min_v 1.2 0.01]
} -result {ok ok}

# Without a nodeset the symmetric latch settles half way.
test glitch_k-settled-2 {without the bench's nodeset the latch does not start with Q at 0} -body {
    set figures [glitch_run latch_free $latch $latch {{^\.nodeset\s} "* no nodeset"}]
    set got [figure $figures q_glitch_pct]
    expr {$got ne "missing" && $got > 40}
} -result 1

test glitch_k-settled-3 {a nodeset of C at 0 V starts the latch with Q high} -body {
    set figures [glitch_run latch_low $latch $latch \
        {{^\.nodeset\s} ".nodeset v(xdut_cap.c)=0 v(xdut_inv.c)=0"}]
    list [near $figures q_glitch_pct 100 0.01] [near $figures c_min_v 0 0.01]
} -result {ok ok}

# ============================================================================
# Failures
# ============================================================================

test glitch_k-fail-1 {run ending inside the window gives no figures} -body {
    set figures [glitch_run short_run [flop [triangle 0 0.10] [triangle 1.2 0.45]] \
        [flop [triangle 0 0.06] [triangle 1.2 0.60]] {{^\.tran\s} ".tran 1p 8n 0 1p"}]
    list [figure $figures q_glitch_pct] [figure $figures q_first_pct] [figure $figures c_min_v] \
        [figure $figures q_glitch_1ff_pct] [figure $figures q_glitch_inv_pct]
} -result {missing missing missing missing missing}

test glitch_k-fail-2 {flip-flop without node C gives no minimum of C} -body {
    set figures [glitch_run no_inner_node [flop [triangle 0 0.10]] [flop $flat_q $flat_c]]
    figure $figures c_min_v
} -result missing

test glitch_k-fail-3 {renamed instance stops the deck edit} -body {
    set text [read_text $bench]
    regsub -all -line {^xdut_inv\M} $text xflop_inv text
    list [catch {swap_instances $text $instance_rules} message] $message
} -result {1 {xdut_inv: 0 instance lines, expected 1}}

test glitch_k-fail-4 {repeated instance stops the deck edit} -body {
    set text [read_text $bench]
    regsub -line {^(xload\s.*)$} $text "\\1\n\\1" text
    list [catch {swap_instances $text $instance_rules} message] $message
} -result {1 {xload: 2 instance lines, expected 1}}

test glitch_k-fail-5 {instance of another cell stops the deck edit} -body {
    set text [read_text $bench]
    regsub -line {^(xdut_cap\s.*)tspckdff_1} $text {\1tspcdff_1} text
    list [catch {swap_instances $text $instance_rules} message] $message
} -result {1 {xdut_cap: instantiates tspcdff_1, expected tspckdff_1}}

# ============================================================================
# Planted bug
# ============================================================================

set fault tests/faults/glitch_k_late_window.patch

test glitch_k-fault-1 {the planted window patch applies to a copy of the benches} -body {
    set copy [patched_copy build/tests/glitch_k_fault $fault]
    catch {exec cmp -s $bench $copy/glitch_k.sp}
} -result 1

test glitch_k-fault-2 {a window that starts after the first edge misses the first glitch} -body {
    set copy [patched_copy build/tests/glitch_k_fault $fault]
    set figures [glitch_run fault_first [flop [triangle 0 0.10 0.52n] $flat_c] \
        [flop $flat_q $flat_c] {} $copy/glitch_k.sp]
    list [near $figures q_glitch_pct 8.333 0.2] [near $figures q_first_pct 8.333 0.2]
} -match glob -result {{q_glitch_pct = *, expected 8.333} {q_first_pct = *, expected 8.333}}

cleanupTests
