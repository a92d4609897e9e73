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

proc fail {message} {
    puts stderr "pin_rule: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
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

# ============================================================================
# LEF
# ============================================================================

# Returns a dict: macro, width, pins (name -> Metal1 rectangles), use (name ->
# USE) and blocks (Metal2 obstruction rectangles).
proc read_lef {path} {
    set cell [dict create macro "" width "" pins {} use {} blocks {}]
    set place outside
    set layer ""
    set pin ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} [string map {; " ; "} $line]]
        if {[llength $words] == 0} {
            continue
        }
        set where "$path:$number"
        switch -- [lindex $words 0] {
            MACRO {
                if {[dict get $cell macro] ne ""} {
                    fail "$where: a second MACRO; one cell a file"
                }
                dict set cell macro [lindex $words 1]
                set place macro
            }
            SIZE {
                if {[llength $words] < 4 || ![string is double -strict [lindex $words 1]]} {
                    fail "$where: SIZE not understood: [string trim $line]"
                }
                dict set cell width [lindex $words 1]
            }
            PIN {
                set pin [lindex $words 1]
                if {$pin eq "" || [dict exists [dict get $cell pins] $pin]} {
                    fail "$where: PIN without a name, or named twice"
                }
                dict set cell pins $pin {}
                dict set cell use $pin SIGNAL
                set place pin
                set layer ""
            }
            USE {
                if {$place eq "pin"} {
                    dict set cell use $pin [lindex $words 1]
                }
            }
            OBS {
                set place obs
                set layer ""
            }
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                set box [lrange $words 1 4]
                if {[llength $words] != 6 || [lindex $words 5] ne ";"} {
                    fail "$where: RECT not understood: [string trim $line]"
                }
                foreach value $box {
                    if {![string is double -strict $value]} {
                        fail "$where: RECT not understood: [string trim $line]"
                    }
                }
                lassign $box x1 y1 x2 y2
                if {$x2 < $x1 || $y2 < $y1} {
                    fail "$where: RECT corners out of order: [string trim $line]"
                }
                if {$place eq "pin" && $layer eq "Metal1"} {
                    dict with cell {
                        dict lappend pins $pin $box
                    }
                } elseif {$place eq "obs" && $layer eq "Metal2"} {
                    dict lappend cell blocks $box
                }
            }
            END {
                if {$place eq "pin" && [lindex $words 1] eq $pin} {
                    set place macro
                } elseif {$place eq "obs" && [llength $words] == 1} {
                    set place macro
                }
            }
        }
    }
    if {[dict get $cell macro] eq "" || [dict get $cell width] eq ""} {
        fail "$path: no MACRO with a SIZE"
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

if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/pin_rule.tcl TEMPLATE LEF ..."
}
lassign [columns_of [lindex $argv 0]] pitch offset

set problems {}
foreach path [lrange $argv 1 end] {
    lappend problems {*}[check_cell [read_lef $path] $pitch $offset]
}
foreach problem $problems {
    puts stderr "pin_rule: $problem"
}
if {[llength $problems]} {
    exit 1
}
puts "pin_rule: [expr {[llength $argv] - 1}] cells, every signal pin on columns of its own"
