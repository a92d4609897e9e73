#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl    runs every test file and totals the results
# ----------------------------------------------------------------------------
# usage: tclsh tests/run.tcl ?-misses FILE? ?FILE.test ...?

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# Known misses
# Each row names a test that fails today and why. A listed test that fails is
# printed as a miss and does not fail the run; a listed test that passes does,
# so that the list stays true.
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "$path:$number: a row needs a test name and a reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# One file
# Each file runs in its own tclsh, so a crash or an exit stops only that file.
# A file that prints no tcltest total has failed as a whole.
proc run_file {path} {
    set status [catch {exec tclsh $path 2>@1} output options]
    set total {}
    set failed {}
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> all pass skip fail]} {
            set total [list $all $pass $skip $fail]
        }
        if {[regexp {^==== (\S+) .* FAILED$} $line -> name]} {
            lappend failed $name
        }
    }
    return [list $total $failed $output]
}

set misses_file tests/misses
set files $argv
set every_file 0
if {[lindex $files 0] eq "-misses"} {
    if {[llength $files] < 2} {
        puts "-misses needs a file"
        puts "0 passed, 1 failed"
        exit 1
    }
    set misses_file [lindex $files 1]
    set files [lrange $files 2 end]
}
if {[llength $files] == 0} {
    set files [lsort [glob -nocomplain tests/*.test]]
    set every_file 1
}
if {[llength $files] == 0} {
    puts "no test files found"
    puts "0 passed, 1 failed"
    exit 1
}

if {[catch {read_misses $misses_file} misses]} {
    puts $misses
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set missed {}
set seen {}
set defined {}
set broken 0
foreach path $files {
    if {![catch {open $path} channel]} {
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*test\s+(\S+)} $line -> name]} {
                lappend defined $name
            }
        }
        close $channel
    }
    set start [clock milliseconds]
    lassign [run_file $path] total names output
    set seconds [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {$total eq ""} {
        puts $output
        puts [format "%-28s no tcltest total, counted as one failure (%s s)" $path $seconds]
        incr failed
        set broken 1
        continue
    }
    lassign $total all pass skip fail
    if {$fail != [llength $names]} {
        puts $output
        puts "$path: $fail failures counted but [llength $names] named"
        incr failed
        set broken 1
        continue
    }
    # A skipped test has not run, so it counts as failed.
    set fail_here [expr {$skip}]
    foreach name $names {
        lappend seen $name
        if {[dict exists $misses $name]} {
            lappend missed $name
        } else {
            incr fail_here
        }
    }
    if {$fail_here > 0} {
        puts $output
    }
    incr passed $pass
    incr failed $fail_here
    puts [format "%-28s %4d passed %4d skipped %4d failed (%s s)" $path $pass $skip $fail $seconds]
}

# Misses
foreach name $missed {
    puts "miss: $name  [dict get $misses $name]"
}
if {!$broken} {
    foreach name [dict keys $misses] {
        if {$name in $defined && $name ni $seen} {
            puts "listed miss $name did not fail; remove its row from $misses_file"
            incr failed
        } elseif {$every_file && $name ni $defined} {
            puts "listed miss $name names no test; remove its row from $misses_file"
            incr failed
        }
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
