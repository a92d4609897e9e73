# ----------------------------------------------------------------------------
# glitch.test    glitch bench measurements on ideal waveforms
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set bench   benches/glitch.sp
set rundir  build/tests/glitch
file mkdir $rundir

# ============================================================================
# Deck from the bench
# ============================================================================

# Each rule names an instance, the subcircuit it must instantiate and the one
# put in its place. Exactly one line has to match every rule, so a renamed or
# repeated instance stops the test instead of leaving the real cell in place.
proc swap_instances {text rules} {
    set lines [split $text \n]
    foreach {instance from to} $rules {
        set found {}
        set index 0
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[string equal -nocase [lindex $words 0] $instance]} {
                lappend found $index
            }
            incr index
        }
        if {[llength $found] != 1} {
            error "$instance: [llength $found] instance lines, expected 1"
        }
        set index [lindex $found 0]
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {![string equal -nocase [lindex $words end] $from]} {
            error "$instance: instantiates [lindex $words end], expected $from"
        }
        lset lines $index [join [lreplace $words end end $to]]
    }
    return [join $lines \n]
}

# The transient line is changed only by the short-run case.
proc swap_line {text pattern replacement} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        error "$pattern: [llength $found] lines, expected 1"
    }
    lset lines [lindex $found 0] $replacement
    return [join $lines \n]
}

# An ideal flip-flop drives Q and its inner node C from PWL sources.
proc ideal_flop {name q_pwl c_pwl} {
    set text ".subckt $name CLK D Q VDD VSS\n"
    append text "vq Q VSS pwl($q_pwl)\n"
    if {$c_pwl ne ""} {
        append text "vc C VSS pwl($c_pwl)\n"
    }
    append text ".ends\n"
    return $text
}

set ideal_load ".subckt ideal_load Y A VDD VSS\nrin A VSS 1e12\nvy Y VSS 0\n.ends\n"

set instance_rules {
    xdut_cap tspcdff_1    ideal_cap
    xdut_inv tspcdff_1    ideal_inv
    xload    sg13g2_inv_1 ideal_load
}

# ============================================================================
# Run and read figures
# ============================================================================

# Parameters are added at the end of the deck, where signoff places a row's.
proc run_case {name cap_q cap_c inv_q inv_c {edit {}} {params {}} {deck_source ""}} {
    global bench rundir ideal_load instance_rules
    if {$deck_source eq ""} {
        set deck_source $bench
    }
    set handle [open $deck_source]
    set text [read $handle]
    close $handle

    set text [swap_instances $text $instance_rules]
    if {$edit ne ""} {
        set text [swap_line $text {*}$edit]
    }

    set lines  [split $text \n]
    if {[llength $params] > 0} {
        set end [lsearch -regexp $lines {^\.end\s*$}]
        if {$end < 0} {
            error "$bench has no .end line"
        }
        foreach {key value} $params {
            set lines [linsert $lines $end ".param $key = $value"]
        }
    }
    set header ".param vdd = 1.2\n"
    append header [ideal_flop ideal_cap $cap_q $cap_c]
    append header [ideal_flop ideal_inv $inv_q $inv_c]
    append header $ideal_load
    set text [join [linsert $lines 1 $header] \n]

    set deck [file join $rundir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle

    set here [pwd]
    cd $rundir
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set handle [open [file join $rundir $name.log] w]
    puts $handle $output
    close $handle

    # A figure that ngspice reports as failed, or does not print, is absent.
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)} $line -> key value]
                && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} {
        return missing
    }
    return [dict get $figures $key]
}

# Compares within the tolerance and returns the value otherwise.
proc near {figures key want tolerance} {
    set got [figure $figures $key]
    if {$got eq "missing"} {
        return "$key missing"
    }
    if {abs($got - $want) <= $tolerance} {
        return ok
    }
    return "$key = $got, expected $want"
}

# ============================================================================
# Waveforms
# ============================================================================

# The bench's window runs from 2.25 ns to 10.25 ns, and the run ends at 10.5 ns.
set flat_q       "0 0 10.5n 0"
set flat_c       "0 1.2 10.5n 1.2"

# Triangles peak at 5.02 ns, inside the window.
proc triangle {base peak} {
    return "0 $base 5n $base 5.02n $peak 5.04n $base 10.5n $base"
}

# Pulses of 0.50 V at 1 ns and at 10.4 ns fall outside the window.
set outside_q    "0 0 1n 0 1.02n 0.5 1.1n 0.5 1.12n 0 10.38n 0 10.4n 0.5 10.5n 0.5"
set outside_in_q "0 0 1n 0 1.02n 0.5 1.1n 0.5 1.12n 0 5n 0 5.02n 0.10 5.04n 0 10.38n 0 10.4n 0.5 10.5n 0.5"

# Dips of C to 0 V at 1 ns and at 10.4 ns fall outside the window.
set outside_c    "0 1.2 1n 1.2 1.02n 0 1.1n 0 1.12n 1.2 10.38n 1.2 10.4n 0 10.5n 0"

# ============================================================================
# Glitch of Q
# ============================================================================

test glitch-q-1 {glitch on the 1 fF copy only} -body {
    set figures [run_case q_cap_only [triangle 0 0.10] $flat_c $flat_q $flat_c]
    list [near $figures q_glitch_pct 8.333 0.2] \
        [near $figures q_glitch_1ff_pct 8.333 0.2] \
        [near $figures q_glitch_inv_pct 0 0.2]
} -result {ok ok ok}

test glitch-q-2 {glitch on the inverter copy only} -body {
    set figures [run_case q_inv_only $flat_q $flat_c [triangle 0 0.10] $flat_c]
    list [near $figures q_glitch_pct 8.333 0.2] \
        [near $figures q_glitch_1ff_pct 0 0.2] \
        [near $figures q_glitch_inv_pct 8.333 0.2]
} -result {ok ok ok}

test glitch-q-3 {greater glitch on the 1 fF copy is picked} -body {
    set figures [run_case q_cap_greater [triangle 0 0.10] $flat_c \
        [triangle 0 0.06] $flat_c]
    list [near $figures q_glitch_pct 8.333 0.2] \
        [near $figures q_glitch_inv_pct 5.000 0.2]
} -result {ok ok}

test glitch-q-4 {greater glitch on the inverter copy is picked} -body {
    set figures [run_case q_inv_greater [triangle 0 0.06] $flat_c \
        [triangle 0 0.10] $flat_c]
    list [near $figures q_glitch_pct 8.333 0.2] \
        [near $figures q_glitch_1ff_pct 5.000 0.2]
} -result {ok ok}

test glitch-q-5 {glitch of 0.1212 V reads just above the limit} -body {
    set figures [run_case q_over_limit [triangle 0 0.1212] $flat_c $flat_q $flat_c]
    set got [figure $figures q_glitch_pct]
    list [near $figures q_glitch_pct 10.100 0.05] [expr {$got ne "missing" && $got > 10}]
} -result {ok 1}

test glitch-q-6 {glitch of 0.1188 V reads just below the limit} -body {
    set figures [run_case q_under_limit $flat_q $flat_c [triangle 0 0.1188] $flat_c]
    set got [figure $figures q_glitch_pct]
    list [near $figures q_glitch_pct 9.900 0.05] [expr {$got ne "missing" && $got < 10}]
} -result {ok 1}

test glitch-q-7 {pulses outside the window are not counted} -body {
    set figures [run_case q_outside $outside_in_q $flat_c $outside_q $flat_c]
    list [near $figures q_glitch_pct 8.333 0.2] \
        [near $figures q_glitch_inv_pct 0 0.2]
} -result {ok ok}

# ============================================================================
# Minimum of C
# ============================================================================

test glitch-c-1 {lower dip of C on the 1 fF copy is picked} -body {
    set figures [run_case c_cap_lower $flat_q [triangle 1.2 0.45] \
        $flat_q [triangle 1.2 0.60]]
    near $figures c_min_v 0.45 0.01
} -result ok

test glitch-c-2 {lower dip of C on the inverter copy is picked} -body {
    set figures [run_case c_inv_lower $flat_q [triangle 1.2 0.60] \
        $flat_q [triangle 1.2 0.45]]
    near $figures c_min_v 0.45 0.01
} -result ok

test glitch-c-3 {dips of C outside the window are not counted} -body {
    set figures [run_case c_outside $flat_q $outside_c $flat_q [triangle 1.2 0.60]]
    near $figures c_min_v 0.60 0.01
} -result ok

# ============================================================================
# Slow clock
# ============================================================================

# With a 100 ns period and two captures the window runs from 200.25 ns to
# 301.25 ns. Pulses of 0.50 V at 150 ns and at 301.4 ns fall outside it.
set slow_params {period 100n captures 2}
set slow_flat_q "0 0 301.5n 0"
set slow_flat_c "0 1.2 301.5n 1.2"
set slow_q "0 0 150n 0 150.02n 0.5 150.1n 0.5 150.12n 0 250n 0 250.02n 0.12 250.04n 0 301.38n 0 301.4n 0.5 301.5n 0.5"
set slow_c "0 1.2 150n 1.2 150.02n 0 150.1n 0 150.12n 1.2 250n 1.2 250.02n 0.7 250.04n 1.2 301.5n 1.2"

test glitch-slow-1 {a longer period moves the window: only the glitch inside it counts} -body {
    set figures [run_case slow $slow_q $slow_c $slow_flat_q $slow_flat_c {} $slow_params]
    list [near $figures q_glitch_pct 10.0 0.1] [near $figures c_min_v 0.70 0.01]
} -result {ok ok}

# ============================================================================
# First capture after the long interval
# ============================================================================

# At the slow-clock row's setting (period 100.5 ns, two captures) the edges
# rise at 0.5, 101, 201.5 and 302 ns, and the window runs from 201.25 ns to
# 302.75 ns. Q rises to 1.2 V after the first edge and falls after the
# second, outside the window. The first capture of 0 after 0, at 201.5 ns,
# glitches by 0.12 V and the next one by 0.03 V.
set first_params {period 100.5n captures 2}
set first_cap_q  "0 0 0.55n 0 0.6n 1.2 101.05n 1.2 101.1n 0 201.52n 0 201.54n 0.12 201.56n 0 302.02n 0 302.04n 0.03 302.06n 0 303n 0"
set first_cap_c  "0 1.2 0.55n 1.2 0.6n 0 101.05n 0 101.1n 1.2 201.52n 1.2 201.54n 0.6 201.56n 1.2 302.02n 1.2 302.04n 1.0 302.06n 1.2 303n 1.2"
set first_inv_q  "0 0 0.55n 0 0.6n 1.2 101.05n 1.2 101.1n 0 201.52n 0 201.54n 0.09 201.56n 0 302.02n 0 302.04n 0.02 302.06n 0 303n 0"
set first_inv_c  "0 1.2 0.55n 1.2 0.6n 0 101.05n 0 101.1n 1.2 201.52n 1.2 201.54n 0.7 201.56n 1.2 302.02n 1.2 302.04n 1.1 302.06n 1.2 303n 1.2"

proc first_capture {name {deck_source ""}} {
    global first_params first_cap_q first_cap_c first_inv_q first_inv_c
    set figures [run_case $name $first_cap_q $first_cap_c $first_inv_q $first_inv_c \
        {} $first_params $deck_source]
    list [near $figures q_glitch_pct 10.0 0.05] [near $figures q_glitch_inv_pct 7.5 0.05] \
        [near $figures c_min_v 0.60 0.01]
}

test glitch-first-1 {the window holds the first capture after the long interval} -body {
    first_capture first_capture
} -result {ok ok ok}

# The planted late window is applied to a copy of benches/, and the same
# case must then fail.
set fault_copy [file join $rundir fault_copy]

test glitch-first-2 {planted late window applies to a copy of benches/} -body {
    file delete -force $fault_copy
    file mkdir $fault_copy
    file copy benches $fault_copy/benches
    exec patch -p1 -s -d $fault_copy -i [file normalize tests/faults/glitch_late_window.patch]
    list [file exists $fault_copy/benches/glitch.sp] \
        [catch {exec cmp -s $bench $fault_copy/benches/glitch.sp}]
} -result {1 1}

test glitch-first-3 {planted late window is caught by the first-capture case} -body {
    set result [first_capture late_window $fault_copy/benches/glitch.sp]
    list [expr {$result ne {ok ok ok}}] $result
} -result {1 {{q_glitch_pct = 2.50000e+00, expected 10.0} {q_glitch_inv_pct = 1.66667e+00, expected 7.5} {c_min_v = 1.00000e+00, expected 0.60}}}

# ============================================================================
# Failures
# ============================================================================

test glitch-fail-1 {run ending inside the window gives no figures} -body {
    set figures [run_case short_run [triangle 0 0.10] [triangle 1.2 0.45] \
        [triangle 0 0.06] [triangle 1.2 0.60] \
        [list {^\.tran\s} ".tran 1p 8n 0 1p"]]
    list [figure $figures q_glitch_pct] [figure $figures c_min_v] \
        [figure $figures q_glitch_1ff_pct] [figure $figures q_glitch_inv_pct]
} -result {missing missing missing missing}

test glitch-fail-2 {flip-flop without node C gives no minimum of C} -body {
    set figures [run_case no_inner_node [triangle 0 0.10] "" $flat_q $flat_c]
    figure $figures c_min_v
} -result missing

test glitch-fail-3 {renamed instance stops the deck edit} -body {
    set handle [open $bench]
    set text [read $handle]
    close $handle
    regsub -all -line {^xdut_inv\M} $text xflop_inv text
    list [catch {swap_instances $text $instance_rules} message] $message
} -result {1 {xdut_inv: 0 instance lines, expected 1}}

test glitch-fail-4 {repeated instance stops the deck edit} -body {
    set handle [open $bench]
    set text [read $handle]
    close $handle
    regsub -line {^(xload\s.*)$} $text "\\1\n\\1" text
    list [catch {swap_instances $text $instance_rules} message] $message
} -result {1 {xload: 2 instance lines, expected 1}}

test glitch-fail-5 {instance of another cell stops the deck edit} -body {
    set handle [open $bench]
    set text [read $handle]
    close $handle
    regsub -line {^(xdut_cap\s.*)tspcdff_1} $text {\1tspckdff_1} text
    list [catch {swap_instances $text $instance_rules} message] $message
} -result {1 {xdut_cap: instantiates tspckdff_1, expected tspcdff_1}}

cleanupTests
