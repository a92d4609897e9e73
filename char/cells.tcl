# ----------------------------------------------------------------------------
# cells.tcl    cell table, extracted netlists and LEF sizes
# ----------------------------------------------------------------------------

namespace eval cells {
    variable kinds {
        flop     {clock data output}
        buffer   {input output}
        inverter {input output}
    }
    variable optional {power ground tie open dont_use}
}

# ============================================================================
# Cell table
# ============================================================================

# A row is a Tcl list: the cell, its kind, then settings as name value pairs.
proc cells::read_table {path} {
    variable kinds
    variable optional
    if {[catch {open $path} channel]} {
        error "cannot open cell table $path"
    }
    set lines [split [read $channel] \n]
    close $channel

    set table [dict create]
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[catch {llength $text} count] || $count < 2 || $count % 2 != 0} {
            error "$path:$number: a row is a cell, a kind and name value pairs"
        }
        set settings [lassign $text cell kind]
        if {![dict exists $kinds $kind]} {
            error "$path:$number: unknown kind $kind"
        }
        if {[dict exists $table $cell]} {
            error "$path:$number: $cell given twice"
        }
        set row [dict create kind $kind power VDD ground VSS tie {} open {} dont_use {}]
        foreach {key value} $settings {
            if {$key ni [dict get $kinds $kind] && $key ni $optional} {
                error "$path:$number: $kind has no setting $key"
            }
            dict set row $key $value
        }
        foreach key [dict get $kinds $kind] {
            if {![dict exists $row $key]} {
                error "$path:$number: $cell needs $key"
            }
        }
        foreach tie [dict get $row tie] {
            if {![regexp {^\w+=[01]$} $tie]} {
                error "$path:$number: a tie is PIN=0 or PIN=1, not $tie"
            }
        }
        dict set table $cell $row
    }
    if {[dict size $table] == 0} {
        error "$path: no cells"
    }
    return $table
}

# Signal pins in Liberty order, inputs first.
proc cells::inputs {row} {
    if {[dict get $row kind] eq "flop"} {
        return [list [dict get $row clock] [dict get $row data]]
    }
    return [list [dict get $row input]]
}

proc cells::output {row} {
    return [dict get $row output]
}

# ============================================================================
# Extracted netlist
# ============================================================================

# Element letters and how many nodes follow the name.
namespace eval cells {
    variable node_counts {r 2 c 2 l 2 d 2 v 2 i 2 b 2 f 2 h 2 e 4 g 4 t 4 s 4 m 4}
}

# Returns the ports in order and every inner node of the subcircuit.
proc cells::read_netlist {path cell} {
    variable node_counts
    if {[catch {open $path} channel]} {
        error "cannot open netlist $path"
    }
    set text [read $channel]
    close $channel

    # Continuation lines join the line before.
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation with no line before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports {}
    set nodes {}
    set inside 0
    set found 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] eq "."} {
            continue
        }
        set letter [string index $first 0]
        set words [lrange $words 1 end]
        if {$letter eq "x"} {
            set plain {}
            foreach word $words {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend plain $word
            }
            set element_nodes [lrange $plain 0 end-1]
        } elseif {[dict exists $node_counts $letter]} {
            set element_nodes [lrange $words 0 [expr {[dict get $node_counts $letter] - 1}]]
        } else {
            error "$path: cannot read element \"$line\""
        }
        foreach node $element_nodes {
            if {[string first ( $node] >= 0 || [string first = $node] >= 0} {
                error "$path: cannot read the nodes of \"$line\""
            }
            if {$node ni $ports && $node ni $nodes && $node ne "0"} {
                lappend nodes $node
            }
        }
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    return [dict create ports $ports nodes $nodes]
}

# Every port must have a role in the table, and every pin of the table must
# be a port.
proc cells::check_ports {row ports cell} {
    set roles [concat [inputs $row] [list [output $row] [dict get $row power] [dict get $row ground]]]
    foreach tie [dict get $row tie] {
        lappend roles [lindex [split $tie =] 0]
    }
    set roles [concat $roles [dict get $row open]]
    foreach pin $roles {
        if {$pin ni $ports} {
            error "$cell: the netlist has no port $pin"
        }
    }
    foreach port $ports {
        if {$port ni $roles} {
            error "$cell: port $port has no role in the cell table"
        }
    }
}

# ============================================================================
# LEF
# ============================================================================

proc cells::lef_area {path cell} {
    if {[catch {open $path} channel]} {
        error "cannot open LEF $path"
    }
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [string equal [lindex $words 1] $cell]
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words - width by height
            if {$by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]} {
                error "$path: cannot read \"[string trim $line]\""
            }
            return [expr {$width * $height}]
        }
    }
    error "$path: no SIZE for MACRO $cell"
}
