#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# coupling.tcl    wiring capacitance from the clock nets to A, B and C
# ----------------------------------------------------------------------------
# usage: tclsh benches/coupling.tcl ?CELL ?CLOCK ...??    reads $SIGNOFF_NETLIST

proc fail {message} {
    puts stderr "coupling.tcl: $message"
    exit 1
}

# Every net that carries the clock inside the cell is named, and its
# capacitance to each node is added to that node's figure.
set cell   tspcdff_1
set clocks {clk}
if {[llength $argv] >= 1} {
    set cell [lindex $argv 0]
}
if {[llength $argv] >= 2} {
    set clocks [lmap name [lrange $argv 1 end] {string tolower $name}]
}
set nodes  {a b c}
foreach name $clocks {
    if {$name in $nodes} {
        fail "usage: tclsh benches/coupling.tcl ?CELL ?CLOCK ...??, and $name is a node, not a clock"
    }
}

# ============================================================================
# Reading SPICE
# ============================================================================

source [file join [file dirname [info script]] netlist_read.tcl]

# A capacitance in farads, never negative
proc farads {word} {
    if {[catch {netlist::number $word} value]} {
        return -code error "value $value"
    }
    if {$value < 0} {
        return -code error "value $word is negative"
    }
    return $value
}

# ============================================================================
# Netlist
# ============================================================================

if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
    fail "SIGNOFF_NETLIST is not set"
}
set path $env(SIGNOFF_NETLIST)
if {[catch {netlist::subcircuit $path $cell} subcircuit]} {
    fail $subcircuit
}
set ports [dict get $subcircuit ports]
set body  [dict get $subcircuit lines]

# ============================================================================
# Capacitance to the clock nets
# ============================================================================

set present [dict create]
foreach port $ports {
    dict set present $port 1
}
set total [dict create]
foreach node $nodes {
    dict set total $node 0.0
}

foreach entry $body {
    lassign $entry number words
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind eq "."} {
        continue
    }
    if {$kind ne "c"} {
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                dict set present [netlist::net $word] 1
            }
        }
        continue
    }
    if {[llength $words] != 4} {
        fail "line $number: cannot read capacitor '[join $words]'"
    }
    lassign $words name one two value
    if {[catch {farads $value} farad]} {
        fail "line $number: $farad"
    }
    set one [netlist::net $one]
    set two [netlist::net $two]
    dict set present $one 1
    dict set present $two 1
    if {$one in $clocks && [dict exists $total $two]} {
        dict set total $two [expr {[dict get $total $two] + $farad}]
    } elseif {$two in $clocks && [dict exists $total $one]} {
        dict set total $one [expr {[dict get $total $one] + $farad}]
    }
}

foreach node [concat $clocks $nodes] {
    if {![dict exists $present $node]} {
        fail "node [string toupper $node] is not in subcircuit $cell"
    }
}

# ============================================================================
# Figures
# ============================================================================

set greatest 0.0
foreach node $nodes {
    set femto [expr {[dict get $total $node] * 1e15}]
    set greatest [expr {max($greatest, $femto)}]
    puts [format "clk_%s_ff = %.5f" $node $femto]
}
puts [format "clk_coupling_ff = %.5f" $greatest]
