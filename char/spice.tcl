# ----------------------------------------------------------------------------
# spice.tcl    ngspice decks, runs and their output
# ----------------------------------------------------------------------------

namespace eval spice {
    variable jobs     1
    variable running  0
    variable queue    {}
    variable runs     0
    variable stopping 0
    variable home     [pwd]
    variable osdi     {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
}

# ============================================================================
# Numbers
# ============================================================================

# Times and values are written in plain seconds, volts and farads.
proc spice::num {value} {
    return [format %.9g $value]
}

# Full-swing time of a ramp with a 20% to 80% slew.
proc spice::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# ============================================================================
# Waveforms
# ============================================================================

# A waveform starts at a level (0 or 1) and has edges {t50 ramp} that
# alternate its level, with each ramp centred on its 50% time. Ramps that
# overlap meet where their lines cross, so a pulse narrower than its ramps
# keeps its 50% width but no longer reaches the rail.
proc spice::pwl {vdd level edges} {
    set points [list 0 [expr {$level * $vdd}]]
    set from $level
    set segments {}
    foreach edge $edges {
        lassign $edge t50 ramp
        set to [expr {1 - $from}]
        lappend segments [list [expr {$t50 - $ramp / 2.0}] [expr {$t50 + $ramp / 2.0}] $from $to]
        set from $to
    }
    set count [llength $segments]
    set starts {}
    set ends {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $segments $k] start end from to
        lappend starts [list $start [expr {$from * $vdd}]]
        lappend ends [list $end [expr {$to * $vdd}]]
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        lassign [lindex $segments $k] start end from to
        lassign [lindex $segments [expr {$k + 1}]] next_start next_end
        if {$end > $next_start} {
            # Lines of level against time, v = a + b t, meet at one point.
            set slope [expr {($to - $from) / ($end - $start)}]
            set next_slope [expr {($from - $to) / ($next_end - $next_start)}]
            set a [expr {$from - $slope * $start}]
            set next_a [expr {$to - $next_slope * $next_start}]
            set time [expr {($next_a - $a) / ($slope - $next_slope)}]
            set value [expr {($a + $slope * $time) * $vdd}]
            lset ends $k [list $time $value]
            lset starts [expr {$k + 1}] [list $time $value]
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        if {$k == 0 || [lindex $starts $k] ne [lindex $ends [expr {$k - 1}]]} {
            lappend points {*}[lindex $starts $k]
        }
        lappend points {*}[lindex $ends $k]
    }
    set last -1.0
    foreach {time value} $points {
        if {$time <= $last} {
            error "waveform edges overlap or start at time 0"
        }
        set last $time
    }
    set text {}
    foreach {time value} $points {
        lappend text [num $time] [num $value]
    }
    return $text
}

# Time points are forced near measured edges only: a breakpoint source with
# a corner every step inside each window and none outside.
proc spice::ticks {windows} {
    set corners {}
    foreach window [lsort -real -index 0 $windows] {
        lassign $window from to step
        set time [expr {max($from, 1e-12)}]
        while {$time <= $to} {
            lappend corners $time
            set time [expr {$time + $step}]
        }
    }
    set corners [lsort -real -unique $corners]
    set points [list 0 0]
    set level 0
    set last 0
    foreach time $corners {
        if {$time - $last < 1e-13} {
            continue
        }
        set level [expr {1 - $level}]
        lappend points [num $time] $level
        set last $time
    }
    return "vtick tick 0 pwl($points)\nrtick tick 0 1meg\n"
}

# ============================================================================
# Decks
# ============================================================================

# The work folder gets the kit's OSDI models and one thread, as the kit's
# ngspice setup loads them.
proc spice::prepare {folder} {
    variable osdi
    file mkdir $folder
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
    foreach name $osdi {
        set path [file join $models $name]
        if {![file exists $path]} {
            error "kit OSDI model $path not found"
        }
        append text "osdi '$path'\n"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $text
    close $channel
}

proc spice::header {context title} {
    set text "$title\n"
    append text ".lib '[dict get $context models]' [dict get $context section]\n"
    append text ".include '[dict get $context netlist]'\n"
    append text ".temp [num [dict get $context temp]]\n"
    return $text
}

# ============================================================================
# Runs
# ============================================================================

# A run is called from inside a task. It writes the deck, waits for a free
# slot and returns the measured values. Names in required must be printed as
# numbers; a measure that ngspice reports as failed is left out of the result.
proc spice::run {folder name text required} {
    variable queue
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    lappend queue [list $folder $name [info coroutine]]
    after 0 spice::start_queued
    lassign [yield] status output
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $output
    close $channel

    if {$status ne "ok"} {
        error "$deck: ngspice failed ($status), see $name.log"
    }
    set parsed [parse $output]
    if {[llength [dict get $parsed errors]] > 0} {
        error "$deck: ngspice error: [lindex [dict get $parsed errors] 0]"
    }
    set values [dict get $parsed values]
    foreach key $required {
        if {![dict exists $values $key]} {
            if {$key in [dict get $parsed failed]} {
                error "$deck: measure $key failed"
            }
            error "$deck: no value for $key in the output"
        }
    }
    return $values
}

proc spice::start_queued {} {
    variable queue
    variable running
    variable jobs
    variable stopping
    variable home
    variable runs
    while {!$stopping && $running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job folder name coroutine
        cd $folder
        set failed [catch {open "|ngspice -b $name.sp 2>@1" r} channel]
        cd $home
        if {$failed} {
            after 0 [list $coroutine [list "cannot start ngspice: $channel" ""]]
            continue
        }
        incr running
        incr runs
        fconfigure $channel -blocking 0 -translation auto
        fileevent $channel readable [list spice::collect $channel $coroutine]
        set ::spice::output($channel) ""
    }
}

proc spice::collect {channel coroutine} {
    variable running
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set text $output($channel)
    unset output($channel)
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exit [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set status "killed by [lindex $code 2]"
        } else {
            # Text on standard error alone is not a failure here, because
            # the output is read line by line below.
            set status ok
        }
    } else {
        set status ok
    }
    incr running -1
    after 0 spice::start_queued

    # Once a task has failed, queued runs never start, so the tasks behind
    # them never end. The last run to finish must end the wait.
    after 0 task::check
    $coroutine [list $status $text]
}

# ============================================================================
# Output
# ============================================================================

# Lines "name = number" are values. A failed measure names itself in an
# "Error: measure" line; any other error line voids the run.
proc spice::parse {text} {
    set values [dict create]
    set failed {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Error: measure\s+(\S+)} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp {^\s*\.meas.*failed!\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*warning} $line]} {
            continue
        }
        if {[regexp -nocase {error|fatal|abort|singular|too small} $line]} {
            lappend errors [string trim $line]
            continue
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {![string is double -strict $value]} {
                lappend errors "cannot read \"[string trim $line]\""
                continue
            }
            dict set values $name $value
        }
    }
    return [dict create values $values failed $failed errors $errors]
}

# ============================================================================
# Tasks
# ============================================================================

# Each measurement runs as a task in a coroutine, so that its runs wait for a
# free ngspice slot while other tasks go on. A task that fails stops new runs.
namespace eval task {
    variable active 0
    variable count  0
    variable errors {}
    variable done   0
    variable values
    variable waiting
}

proc task::spawn {args} {
    variable active
    variable count
    incr active
    incr count
    coroutine ::task::t$count ::task::body $args
}

proc task::body {command} {
    variable active
    variable errors
    if {[catch {{*}$command} message]} {
        lappend errors $message
        set ::spice::stopping 1
    }
    incr active -1
    after 0 task::check
}

proc task::check {} {
    variable active
    variable errors
    variable done
    if {$active == 0 || ([llength $errors] > 0 && $::spice::running == 0)} {
        set done 1
    }
}

# Results that another task waits for.
proc task::put {key value} {
    variable values
    variable waiting
    set values($key) $value
    if {[info exists waiting($key)]} {
        foreach coroutine $waiting($key) {
            after 0 [list $coroutine $value]
        }
        unset waiting($key)
    }
}

proc task::get {key} {
    variable values
    variable waiting
    if {[info exists values($key)]} {
        return $values($key)
    }
    lappend waiting($key) [info coroutine]
    return [yield]
}

proc task::wait_all {} {
    variable done
    variable errors
    after 0 task::check
    vwait ::task::done
    return $errors
}
