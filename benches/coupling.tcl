#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# coupling.tcl    wiring capacitance from CLK to A, B and C
# ----------------------------------------------------------------------------
# usage: tclsh benches/coupling.tcl ?CELL?    reads the netlist in $SIGNOFF_NETLIST

proc fail {message} {
    puts stderr "coupling.tcl: $message"
    exit 1
}

set cell tspcdff_1
if {[llength $argv] > 1} {
    fail "usage: tclsh benches/coupling.tcl ?CELL?"
}
if {[llength $argv] == 1} {
    set cell [lindex $argv 0]
}
set clock  clk
set nodes  {a b c}

# ============================================================================
# Reading SPICE
# ============================================================================

# Lines with their numbers, continuations joined and comments dropped
proc spice_lines {text} {
    set lines {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# A number with an optional SPICE scale, in farads. Anything else, a unit
# such as pF included, is refused rather than guessed.
proc farads {word} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $word -> mantissa scale]} {
        return -code error "value $word is not a number with a SPICE scale"
    }
    set factor [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 \
                            p 1e-12 f 1e-15 a 1e-18]
    set value $mantissa
    if {$scale ne ""} {
        set value [expr {$mantissa * [dict get $factor [string tolower $scale]]}]
    }
    if {$value < 0} {
        return -code error "value $word is negative"
    }
    return [expr {double($value)}]
}

# With resistance extracted, the pieces of a net are named NET__n.
proc net {node} {
    regsub {__.*$} [string tolower $node] {}
}

# ============================================================================
# Netlist
# ============================================================================

if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
    fail "SIGNOFF_NETLIST is not set"
}
set path $env(SIGNOFF_NETLIST)
if {[catch {open $path} channel]} {
    fail "cannot read the netlist: $channel"
}
if {[catch {read $channel} text]} {
    close $channel
    fail "cannot read the netlist: $text"
}
close $channel

# Subcircuit of the cell
set body  {}
set ports {}
set inside 0
set count 0
foreach entry [spice_lines $text] {
    lassign $entry number line
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        if {$inside} {
            fail "line $number: subcircuit inside $cell"
        }
        if {[string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            incr count
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports [net $word]
                }
            }
        }
        continue
    }
    if {$first eq ".ends" && $inside} {
        set inside 0
        continue
    }
    if {$inside} {
        lappend body [list $number $words]
    }
}
if {$count == 0} {
    fail "no subcircuit $cell in $path"
}
if {$count > 1} {
    fail "$count subcircuits named $cell in $path"
}
if {$inside} {
    fail "subcircuit $cell has no .ends"
}

# ============================================================================
# Capacitance to CLK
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
                dict set present [net $word] 1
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
    set one [net $one]
    set two [net $two]
    dict set present $one 1
    dict set present $two 1
    if {$one eq $clock && [dict exists $total $two]} {
        dict set total $two [expr {[dict get $total $two] + $farad}]
    } elseif {$two eq $clock && [dict exists $total $one]} {
        dict set total $one [expr {[dict get $total $one] + $farad}]
    }
}

foreach node [concat $clock $nodes] {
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
