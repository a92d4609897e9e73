# ----------------------------------------------------------------------------
# netlist_read.tcl    SPICE reading and runs for the command benches
# ----------------------------------------------------------------------------

namespace eval netlist {}

# Lines with their numbers, continuations joined and comments dropped
proc netlist::lines {text} {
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
                return -code error "line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# A number with an optional SPICE scale. Anything else, a unit such as pF
# included, is refused rather than guessed.
proc netlist::number {word} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase $pattern $word -> mantissa scale]} {
        return -code error "$word is not a number with a SPICE scale"
    }
    set factor [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 \
                            p 1e-12 f 1e-15 a 1e-18]
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $factor [string tolower $scale]]}]
}

# With resistance extracted, the pieces of a net are named NET__n.
proc netlist::net {node} {
    regsub {__.*$} [string tolower $node] {}
}

# The ports and body lines of one subcircuit in a netlist file, as a dict of
# ports (net names) and lines ({number words} each)
proc netlist::subcircuit {path cell} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read the netlist: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        return -code error "cannot read the netlist: $text"
    }
    close $channel

    set body  {}
    set ports {}
    set inside 0
    set count 0
    foreach entry [lines $text] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                return -code error "line $number: subcircuit inside $cell"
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
        return -code error "no subcircuit $cell in $path"
    }
    if {$count > 1} {
        return -code error "$count subcircuits named $cell in $path"
    }
    if {$inside} {
        return -code error "subcircuit $cell has no .ends"
    }
    return [dict create ports $ports lines $body]
}

# ============================================================================
# Runs
# ============================================================================

# Writes NAME.sp in folder, runs ngspice on it, keeps its output in NAME.log
# and returns the values that spice::parse (char/spice.tcl) reads. A failed
# run or an error line is an error, with what in brackets after the deck name.
proc netlist::simulate {folder name text {what ""}} {
    set label [expr {$what eq "" ? "$name.sp" : "$name.sp ($what)"}]
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $output
    close $channel

    if {$status} {
        return -code error "ngspice failed on $label, see $name.log"
    }
    set parsed [spice::parse $output]
    if {[llength [dict get $parsed errors]] > 0} {
        return -code error "ngspice error on $label: [lindex [dict get $parsed errors] 0]"
    }
    return [dict get $parsed values]
}
