# ----------------------------------------------------------------------------
# klvs.tcl    kit KLayout LVS deck run on each cell
# ----------------------------------------------------------------------------
# usage: tclsh lvs/klvs.tcl [-gds PATTERN] [-cdl PATTERN] [-out DIR] CELL ...
#        PATTERN holds {cell}; defaults build/gds/{cell}.gds, cdl/{cell}.cdl,
#        build/klvs

proc usage {message} {
    puts stderr "klvs.tcl: $message"
    puts stderr "usage: tclsh lvs/klvs.tcl \[-gds PATTERN\] \[-cdl PATTERN\] \[-out DIR\] CELL ..."
    exit 1
}

# ============================================================================
# Arguments
# ============================================================================

set gdsPattern build/gds/{cell}.gds
set cdlPattern cdl/{cell}.cdl
set outdir     build/klvs
set cells      {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -glob -- $word {
        -gds - -cdl - -out {
            if {$index + 1 >= [llength $argv]} {
                usage "$word needs a value"
            }
            set value [lindex $argv [incr index]]
            switch -- $word {
                -gds { set gdsPattern $value }
                -cdl { set cdlPattern $value }
                -out { set outdir $value }
            }
        }
        -* { usage "unknown option $word" }
        default { lappend cells $word }
    }
}
if {[llength $cells] == 0} {
    usage "no cell named"
}

# ============================================================================
# Deck
# ============================================================================

foreach name {PDK_ROOT PYTHON_EXE} {
    if {![info exists env($name)] || $env($name) eq ""} {
        usage "$name is not set"
    }
}
set deck [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech lvs run_lvs.py]
if {![file isfile $deck]} {
    usage "kit LVS deck $deck not found"
}
if {[auto_execok $env(PYTHON_EXE)] eq ""} {
    usage "PYTHON_EXE $env(PYTHON_EXE) cannot be run"
}
set env(PDK) ihp-sg13g2

# ============================================================================
# One cell
# ============================================================================

# The deck's outcome is read from KLayout's own log. The exit status of
# run_lvs.py is 0 on a mismatch, and its summary says PASS even when KLayout
# failed, so neither is taken as a result.
set matchText    "Congratulations! Netlists match."
set mismatchText "ERROR : Netlists don't match"

# The last item of the deck's "Key errors" list, else its last ERROR line
proc lastError {text} {
    set keyError ""
    set anyError ""
    foreach line [split $text \n] {
        if {[regexp {ERROR\s*\|\s+-\s+(.*\S)} $line -> message]} {
            set keyError $message
        } elseif {[regexp {(ERROR.*\S)} $line -> message]} {
            set anyError $message
        }
    }
    if {$keyError ne ""} {
        return $keyError
    }
    return $anyError
}

proc runCell {cell} {
    global deck gdsPattern cdlPattern outdir env matchText mismatchText

    set gds    [string map [list \{cell\} $cell] $gdsPattern]
    set cdl    [string map [list \{cell\} $cell] $cdlPattern]
    set rundir [file join $outdir $cell]
    file delete -force $rundir
    file mkdir $rundir

    set command [list $env(PYTHON_EXE) $deck --layout=$gds --netlist=$cdl \
                     --topcell=$cell --run_dir=$rundir --run_mode=deep]
    set started [clock milliseconds]
    set failed [catch {exec {*}$command 2>@1} output options]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set channel [open [file join $rundir run_lvs.out] w]
    puts $channel $output
    close $channel

    if {$failed} {
        set status [dict get $options -errorcode]
        set words [lastError $output]
        if {$words eq ""} {
            set words "run_lvs.py failed ([lrange $status 0 2])"
        }
        return [list error $words $seconds]
    }

    set log [file join $rundir [file rootname [file tail $gds]].log]
    if {![file isfile $log]} {
        return [list error "no KLayout log $log" $seconds]
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set matched    [expr {[string first $matchText $text] >= 0}]
    set mismatched [expr {[string first $mismatchText $text] >= 0}]
    set lvsdb [file join $rundir [file rootname [file tail $gds]].lvsdb]

    if {$matched && !$mismatched && [file isfile $lvsdb]} {
        return [list match $matchText $seconds]
    }
    if {$mismatched && !$matched} {
        return [list mismatch $mismatchText $seconds]
    }
    if {$matched && !$mismatched} {
        return [list error "match stated but no $lvsdb" $seconds]
    }
    if {$matched && $mismatched} {
        return [list error "$log states both a match and a mismatch" $seconds]
    }
    return [list error "no verdict in $log" $seconds]
}

# ============================================================================
# Summary
# ============================================================================

set rows {}
set width 4
foreach cell $cells {
    lappend rows [list $cell {*}[runCell $cell]]
    set width [expr {max($width, [string length $cell])}]
}

file mkdir $outdir
set summary [file join $outdir summary.txt]
set channel [open $summary w]
set header [format "%-*s  %-8s  %7s  %s" $width cell result seconds "deck's words"]
puts $channel $header
puts $header
set worst 0
foreach row $rows {
    lassign $row cell result words seconds
    set line [format "%-*s  %-8s  %7.1f  %s" $width $cell $result $seconds $words]
    puts $channel $line
    puts $line
    if {$result ne "match"} {
        set worst 1
    }
}
close $channel
exit $worst
