# ----------------------------------------------------------------------------
# pin_rule.tcl    signal pins against the row template's Metal2 columns
# ----------------------------------------------------------------------------
# usage: tclsh scripts/pin_rule.tcl TEMPLATE LEF ...
#
# A pin's Metal1 covers a column where the column's centre line lies on one
# of its rectangles, edges included. No column may be covered by two pins,
# and every signal pin needs a covered column that no Metal2 obstruction
# crosses. Two free columns are asked for only where the width allows, so a
# pin with one is printed, not failed.

# The LEF reader of the template generator, whose own run is guarded
source [file join [file dirname [info script]] .. template measure.tcl]

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# Metal2 pitch and offset from the template
proc columns_of {template} {
    set text [read_text $template]
    foreach key {m2_pitch m2_offset} {
        if {![regexp "set row\\($key\\)\\s+(\\S+)" $text - value] || ![string is double -strict $value]} {
            fail "$template: no number for row($key)"
        }
        set row($key) $value
    }
    if {$row(m2_pitch) <= 0} {
        fail "$template: Metal2 pitch $row(m2_pitch) is not positive"
    }
    list $row(m2_pitch) $row(m2_offset)
}

# A cell's LEF is named after it. Returns a dict: macro, width, pins (name ->
# Metal1 rectangles), use (name -> USE) and blocks (Metal2 obstructions).
proc read_cell {path} {
    set name [file rootname [file tail $path]]
    set macro [dict get [lef::read $path [list [list MACRO $name]]] MACRO $name]
    set cell [dict create macro $name width [lindex [dict get $macro size] 0] pins {} use {} blocks {}]
    dict for {pin port} [dict get $macro pins] {
        set use [string toupper [dict get $port use]]
        dict set cell use $pin [expr {$use eq "" ? "SIGNAL" : $use}]
        dict set cell pins $pin [lmap rect [dict get $port rects] {
            if {[lindex $rect 0] ne "Metal1"} continue
            lrange $rect 1 end
        }]
    }
    foreach rect [dict get $macro obs] {
        if {[lindex $rect 0] eq "Metal2"} {
            dict lappend cell blocks [lrange $rect 1 end]
        }
    }
    return $cell
}

# ============================================================================
# Columns
# ============================================================================

# Columns inside the cell that a rectangle's x span holds
proc covered {box pitch offset width} {
    lassign $box x1 - x2
    set first [expr {int(ceil(($x1 - $offset) / $pitch - 1e-9))}]
    set last  [expr {int(floor(($x2 - $offset) / $pitch + 1e-9))}]
    set found {}
    for {set index $first} {$index <= $last} {incr index} {
        set x [expr {$offset + $index * $pitch}]
        if {$x > 1e-9 && $x < $width - 1e-9} {
            lappend found [format %.3f $x]
        }
    }
    return $found
}

proc crossed {x blocks} {
    foreach box $blocks {
        lassign $box x1 - x2
        if {$x >= $x1 - 1e-9 && $x <= $x2 + 1e-9} {
            return 1
        }
    }
    return 0
}

# Returns the list of problems of one cell and prints each pin's columns.
proc check_cell {cell pitch offset} {
    set macro  [dict get $cell macro]
    set width  [dict get $cell width]
    set blocks [dict get $cell blocks]
    set problems {}
    set owner [dict create]
    set signals {}

    dict for {pin boxes} [dict get $cell pins] {
        if {[dict get $cell use $pin] in {POWER GROUND}} {
            continue
        }
        lappend signals $pin
        if {[llength $boxes] == 0} {
            lappend problems "$macro: $pin has no Metal1"
            continue
        }
        set columns {}
        foreach box $boxes {
            foreach x [covered $box $pitch $offset $width] {
                if {$x ni $columns} {
                    lappend columns $x
                }
            }
        }
        dict set owner $pin [lsort -real $columns]
    }

    foreach pin $signals {
        if {![dict exists $owner $pin]} {
            continue
        }
        set free {}
        foreach x [dict get $owner $pin] {
            foreach other $signals {
                if {$other ne $pin && [dict exists $owner $other] && $x in [dict get $owner $other]} {
                    set pair [lsort [list $pin $other]]
                    set problem "$macro: [lindex $pair 0] and [lindex $pair 1] both cover the column at $x"
                    if {$problem ni $problems} {
                        lappend problems $problem
                    }
                }
            }
            if {![crossed $x $blocks]} {
                lappend free $x
            }
        }
        if {[llength $free] == 0} {
            lappend problems "$macro: $pin has no column free of Metal2"
        }
        set shown [join $free ,]
        if {$shown eq ""} {
            set shown none
        }
        puts [format "%-12s %-6s covers %-24s free %s" $macro $pin [join [dict get $owner $pin] ,] $shown]
    }
    if {[llength $signals] == 0} {
        lappend problems "$macro: no signal pin"
    }
    return $problems
}

# ============================================================================
# Main
# ============================================================================

proc check_files {arguments} {
    if {[llength $arguments] < 2} {
        fail "usage: tclsh scripts/pin_rule.tcl TEMPLATE LEF ..."
    }
    lassign [columns_of [lindex $arguments 0]] pitch offset
    set problems {}
    foreach path [lrange $arguments 1 end] {
        if {![file isfile $path]} {
            fail "cannot read $path"
        }
        lappend problems {*}[check_cell [read_cell $path] $pitch $offset]
    }
    return $problems
}

if {[catch {check_files $argv} problems]} {
    puts stderr "pin_rule: $problems"
    exit 1
}
foreach problem $problems {
    puts stderr "pin_rule: $problem"
}
if {[llength $problems]} {
    exit 1
}
puts "pin_rule: [expr {[llength $argv] - 1}] cells, every signal pin on columns of its own"
