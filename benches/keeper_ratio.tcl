#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# keeper_ratio.tcl    main pull-down against keeper on-current
# ----------------------------------------------------------------------------
# usage: tclsh benches/keeper_ratio.tcl ?CELL?
#        reads $SIGNOFF_NETLIST and $SIGNOFF_HEADER, runs in $SIGNOFF_DIR

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root char spice.tcl]

proc fail {message} {
    puts stderr "keeper_ratio.tcl: $message"
    exit 1
}

set cell tspckdff_1
if {[llength $argv] > 1} {
    fail "usage: tclsh benches/keeper_ratio.tcl ?CELL?"
}
if {[llength $argv] == 1} {
    set cell [lindex $argv 0]
}

# Contested stages
# Each row is a main pull-down and the keeper pull-down that fights it, both
# given as a name, the top net and the nets on the gates.
set stages {
    {stage2 b {clk a}}  {gi1 a {b clk}}
    {stage3 c {b clk}}  {gi2 b {c clk}}
}
set ground    vss
set supply    vdd
set nmos      {sg13_lv_nmos}
set pmos      {sg13_lv_pmos}

# ============================================================================
# Reading SPICE
# ============================================================================

source [file join [file dirname [info script]] netlist_read.tcl]

# An element is a dict: line, kind, name, nets, and for a MOS device its
# terminals, model and parameters.
proc element {number words} {
    global nmos pmos
    set name [lindex $words 0]
    set kind [string tolower [string index $name 0]]
    set shown [join $words]

    switch -- $kind {
        c {
            if {[llength $words] < 4} {
                fail "line $number: cannot read capacitor '$shown'"
            }
            return [dict create line $number kind c name $name nets {}]
        }
        r {
            if {[llength $words] < 4} {
                fail "line $number: cannot read resistor '$shown'"
            }
            set nets [list [netlist::net [lindex $words 1]] [netlist::net [lindex $words 2]]]
            if {[lindex $nets 0] eq [lindex $nets 1]} {
                set nets {}
            }
            return [dict create line $number kind r name $name nets $nets]
        }
        m - x {}
        default {
            fail "line $number: cannot read element '$shown'"
        }
    }

    set nodes {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                fail "line $number: cannot read parameter '$word' in '$shown'"
            }
            lappend params [string tolower $key] $value
        } elseif {[llength $params] > 0} {
            fail "line $number: '$word' after the parameters in '$shown'"
        } else {
            lappend nodes $word
        }
    }
    if {[llength $nodes] < 2} {
        fail "line $number: cannot read device '$shown'"
    }
    set model [string tolower [lindex $nodes end]]
    set nodes [lrange $nodes 0 end-1]

    if {$model ni [concat $nmos $pmos]} {
        if {$kind eq "m"} {
            fail "line $number: unknown MOS model $model in '$shown'"
        }
        set nets {}
        foreach node $nodes {
            lappend nets [netlist::net $node]
        }
        return [dict create line $number kind x name $name nets $nets]
    }

    if {[llength $nodes] != 4} {
        fail "line $number: $model device $name has [llength $nodes] nodes, expected 4"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            fail "line $number: $model device $name has no $key"
        }
        if {[catch {netlist::number [dict get $params $key]} value] || $value <= 0} {
            fail "line $number: $key of $name: [dict get $params $key] is not a length"
        }
    }
    set terminals {}
    foreach node $nodes {
        lappend terminals [netlist::net $node]
    }
    return [dict create line $number kind mos name $name nets $terminals \
        terminals $terminals model $model params $params \
        type [expr {$model in $nmos ? "nmos" : "pmos"}]]
}

# ============================================================================
# Netlist
# ============================================================================

foreach variable {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists env($variable)] || $env($variable) eq ""} {
        fail "$variable is not set"
    }
}
set path $env(SIGNOFF_NETLIST)
if {[catch {netlist::subcircuit $path $cell} subcircuit]} {
    fail $subcircuit
}
set ports [dict get $subcircuit ports]
set elements {}
foreach entry [dict get $subcircuit lines] {
    lassign $entry number words
    if {[string index [lindex $words 0] 0] ne "."} {
        lappend elements [element $number $words]
    }
}

# Connections of every net, one entry for each terminal that touches it
set present [dict create]
foreach port $ports {
    dict set present $port 1
}
set touches [dict create]
foreach item $elements {
    foreach node [dict get $item nets] {
        dict lappend touches $node [dict get $item name]
        dict set present $node 1
    }
}
foreach node [list $ground $supply a b c clk] {
    if {![dict exists $present $node]} {
        fail "node [string toupper $node] is not in subcircuit $cell"
    }
}

# ============================================================================
# Series paths
# ============================================================================

# Paths from top to ground through two NMOS devices in series, the upper
# gated by one net of gates and the lower by the other. The inner node must
# be touched by these two channel terminals and nothing else. A stack whose
# inner node is touched elsewhere is never counted; on a keeper it is an
# error, because leaving it out would raise the ratio.
proc paths {top gates keeper label} {
    global elements touches ground
    set found {}
    set shared {}
    foreach upper $elements {
        if {[dict get $upper kind] ne "mos" || [dict get $upper type] ne "nmos"} {
            continue
        }
        lassign [dict get $upper terminals] drain gate source
        if {$gate ni $gates} {
            continue
        }
        if {$drain eq $top} {
            set inner $source
        } elseif {$source eq $top} {
            set inner $drain
        } else {
            continue
        }
        if {$inner in [list $top $ground]} {
            continue
        }
        set other [lindex $gates [expr {1 - [lsearch -exact $gates $gate]}]]
        foreach lower $elements {
            if {$lower eq $upper || [dict get $lower kind] ne "mos"
                    || [dict get $lower type] ne "nmos"} {
                continue
            }
            lassign [dict get $lower terminals] drain_2 gate_2 source_2
            if {$gate_2 ne $other} {
                continue
            }
            if {!(($drain_2 eq $inner && $source_2 eq $ground)
                    || ($source_2 eq $inner && $drain_2 eq $ground))} {
                continue
            }
            set names [list [dict get $upper name] [dict get $lower name]]
            if {[llength [dict get $touches $inner]] == 2} {
                lappend found [list $upper $lower $inner]
            } else {
                lappend shared "[join $names { and }] (inner node $inner also\
                    touched by [join [lsort -unique [dict get $touches $inner]] {, }])"
            }
        }
    }

    set description "from [string toupper $top] to VSS gated by\
        [string toupper [lindex $gates 0]] and [string toupper [lindex $gates 1]]"
    if {$keeper && [llength $shared] > 0} {
        fail "$label: ambiguous path $description: [lindex $shared 0]"
    }
    foreach item $shared {
        puts stderr "keeper_ratio.tcl: $label: not counted: $item"
    }
    if {[llength $found] == 0} {
        fail "$label: no path $description"
    }
    return $found
}

# ============================================================================
# DC deck
# ============================================================================

# Every path is copied with its own device lines. Its top node gets a source
# of its own, its gates go to VDD, its inner node is renamed and its bottom
# and bulk go to ground.
proc path_lines {index path top gates} {
    global ground
    lassign $path upper lower inner
    set text ""
    foreach device [list $upper $lower] {
        set nodes {}
        foreach node [dict get $device terminals] {
            if {$node eq $top} {
                lappend nodes top_$index
            } elseif {$node eq $inner} {
                lappend nodes inner_$index
            } elseif {$node in $gates} {
                lappend nodes vdd
            } elseif {$node eq $ground} {
                lappend nodes 0
            } else {
                fail "[dict get $device name]: bulk on [string toupper $node], expected VSS"
            }
        }
        set name [dict get $device name]
        if {![string match -nocase x* $name]} {
            set name x$name
        }
        set params {}
        foreach {key value} [dict get $device params] {
            lappend params $key=$value
        }
        append text "$name [join $nodes] [dict get $device model] [join $params]\n"
    }
    append text "vtop_$index top_$index 0 {vdd}\n"
    return $text
}

set deck "on-current of the contested pull-downs of $cell\n"
append deck ".include $env(SIGNOFF_HEADER)\n\n"
append deck "vsupply vdd 0 {vdd}\n"
set index 0
set members [dict create]
set prints {}
foreach {main keeper} $stages {
    foreach side [list $main $keeper] is_keeper {0 1} {
        lassign $side label top gates
        foreach path [paths $top $gates $is_keeper $label] {
            incr index
            append deck "\n* $label path $index\n"
            append deck [path_lines $index $path $top $gates]
            dict lappend members $label $index
            lappend prints path_$index
        }
    }
}

append deck "\n.control\nset num_threads=1\nop\n"
foreach name $prints {
    append deck "let $name = -i(vtop_[string range $name 5 end])\n"
}
append deck "print [join $prints]\n.endc\n.end\n"

# ============================================================================
# Run
# ============================================================================

set folder $env(SIGNOFF_DIR)
if {[catch {spice::prepare $folder} message]} {
    fail $message
}
if {[catch {netlist::simulate $folder keeper_ratio $deck} values]} {
    fail $values
}

# ============================================================================
# Figures
# ============================================================================

proc current {label} {
    global members values
    set total 0.0
    foreach index [dict get $members $label] {
        if {![dict exists $values path_$index]} {
            fail "no current for path $index of $label in the ngspice output"
        }
        set amperes [dict get $values path_$index]
        if {!($amperes > 0)} {
            fail "current of path $index of $label is $amperes A"
        }
        set total [expr {$total + $amperes}]
    }
    return [expr {$total * 1e6}]
}

foreach {main keeper} $stages {
    set main_ua   [current [lindex $main 0]]
    set keeper_ua [current [lindex $keeper 0]]
    puts [format "%s_ua = %.4f" [lindex $main 0] $main_ua]
    puts [format "%s_ua = %.4f" [lindex $keeper 0] $keeper_ua]
    puts [format "ratio_%s = %.4f" [lindex $main 0] [expr {$main_ua / $keeper_ua}]]
}
