# ----------------------------------------------------------------------------
# bench_support.tcl    procedures shared by the bench tests
# ----------------------------------------------------------------------------

# ============================================================================
# Deck edits
# ============================================================================

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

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

# Replaces the one line that matches pattern.
proc swap_line {text pattern replacement} {
    set lines [split $text \n]
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] != 1} {
        error "$pattern: [llength $found] lines, expected 1"
    }
    lset lines [lindex $found 0] $replacement
    return [join $lines \n]
}

# Lines go in front of .end, where signoff places a row's parameters.
proc add_before_end {text added} {
    set lines [split $text \n]
    set end [lsearch -regexp $lines {^\.end\s*$}]
    if {$end < 0} {
        error "deck has no .end line"
    }
    return [join [linsert $lines $end {*}$added] \n]
}

proc add_params {text params} {
    set added {}
    foreach {key value} $params {
        lappend added ".param $key = $value"
    }
    return [add_before_end $text $added]
}

# The header follows the title line, as signoff's does.
proc add_header {text header} {
    set lines [split $text \n]
    return [join [linsert $lines 1 $header] \n]
}

# ============================================================================
# Runs
# ============================================================================

# Runs a deck in rundir and returns its figures. A figure that ngspice
# reports as failed, or does not print, is absent.
proc run_deck {rundir name text} {
    file mkdir $rundir
    set deck [file join $rundir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle

    set here [pwd]
    cd $rundir
    catch {exec ngspice -b $name.sp 2>@1} output
    cd $here
    set handle [open [file join $rundir $name.log] w]
    puts $handle $output
    close $handle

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
# Waveforms and ideal cells
# ============================================================================

# A PWL list from a start level and steps of {time level}, each step a 20 ps
# ramp that starts at its time.
proc steps_pwl {start steps end} {
    set points [list 0 $start]
    set level $start
    foreach {time next} $steps {
        lappend points [format %.6e $time] $level [format %.6e [expr {$time + 20e-12}]] $next
        set level $next
    }
    lappend points [format %.6e $end] $level
    return [join $points]
}

# An ideal flip-flop drives Q and each named inner node from PWL sources.
proc ideal_cell {name q_pwl {inner {}}} {
    set text ".subckt $name CLK D Q VDD VSS\n"
    append text "vq Q VSS pwl($q_pwl)\n"
    foreach {node pwl} $inner {
        append text "v[string tolower $node] $node VSS pwl($pwl)\n"
    }
    append text ".ends\n"
    return $text
}

# Stand-in for sg13g2_inv_1 that draws no input current
proc ideal_inverter {vdd} {
    return ".subckt ideal_inverter Y A VDD VSS\nrin A VSS 1e12\nby Y VSS v='$vdd - v(A)'\n.ends\n"
}

# The clock after its rising edge at time edge (crossing index of that edge):
# top, quarter, half, three quarters and where the next ramp starts, the 50%
# crossing, and the 20% to 80% times of the edge's ramps
proc clock_reads {vdd edge period slew index} {
    set ramp [expr {$slew / 0.6}]
    set low  [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    list \
        ".meas tran clock_top  find v(clk) at=[expr {$edge + $ramp / 2}]" \
        ".meas tran clock_high find v(clk) at=[expr {$edge + $period / 4}]" \
        ".meas tran clock_half find v(clk) at=[expr {$edge + $period / 2}]" \
        ".meas tran clock_low  find v(clk) at=[expr {$edge + 3 * $period / 4}]" \
        ".meas tran clock_end  find v(clk) at=[expr {$edge + $period - $ramp / 2}]" \
        ".meas tran clock_mid  when v(clk)=[expr {$vdd / 2}] rise=$index" \
        ".meas tran clock_rise trig v(clk) val=$low rise=$index targ v(clk) val=$high rise=$index" \
        ".meas tran clock_fall trig v(clk) val=$high fall=$index targ v(clk) val=$low fall=$index"
}

# A planted bug is applied to a copy of the benches, never to the project's.
proc patched_copy {copy patch} {
    file delete -force $copy
    file mkdir $copy
    file copy benches $copy/benches
    exec patch -p1 -s -d $copy -i [file normalize $patch]
    return $copy/benches
}
