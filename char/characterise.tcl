#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# characterise.tcl    Liberty of the clock cells at every corner
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {corners cells spice measure liberty} {
    source [file join $here $part.tcl]
}

# ============================================================================
# Options
# ============================================================================

# Grids are in Liberty units (ns and pF).
set options [dict create \
    -limits           signoff/clockcells.limits.toml \
    -table            char/cells.table \
    -netlists         build/extracted \
    -lef              lef/{cell}.lef \
    -corners          {} \
    -cells            {} \
    -out              build/lib \
    -work             build/char \
    -library          clockcells \
    -jobs             1 \
    -slews            {0.01 0.03 0.08 0.2 0.5} \
    -loads            {0.001 0.003 0.01 0.03 0.1} \
    -constraint_slews {0.01 0.08 0.5}]

proc usage {message} {
    puts stderr "characterise.tcl: $message"
    puts stderr "usage: tclsh char/characterise.tcl ?-corners NAMES? ?-cells NAMES? ?-jobs N?"
    puts stderr "       ?-limits FILE? ?-table FILE? ?-netlists DIR? ?-lef PATTERN? ?-out DIR? ?-work DIR?"
    puts stderr "       ?-library NAME? ?-slews NS? ?-loads PF? ?-constraint_slews NS?"
    exit 2
}

if {[llength $argv] % 2 != 0} {
    usage "options come in pairs"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        usage "unknown option $key"
    }
    dict set options $key $value
}
dict with options {}

set jobs ${-jobs}
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage "-jobs needs a whole number of at least 1"
}
foreach key {-slews -loads -constraint_slews} {
    set values [dict get $options $key]
    if {[llength $values] == 0} {
        usage "$key is empty"
    }
    set last 0
    foreach value $values {
        if {![string is double -strict $value] || $value <= $last} {
            usage "$key must hold rising positive numbers"
        }
        set last $value
    }
}

# ============================================================================
# Inputs
# ============================================================================

proc fail {message} {
    puts stderr "characterise.tcl: $message"
    exit 1
}

# Named outputs go before any input is read, so that a run that fails early
# leaves no Liberty file. With no -corners they go once the corners are known.
foreach name ${-corners} {
    file delete [file join ${-out} ${-library}_$name.lib]
}

if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
if {[catch {open $models} channel]} {
    fail "kit model file $models not found"
}
set model_text [read $channel]
close $channel

if {[catch {corners::read ${-limits}} all_corners]} {
    fail $all_corners
}
if {${-corners} eq ""} {
    set chosen {}
    foreach corner $all_corners {
        lappend chosen [dict get $corner name]
    }
} else {
    set chosen ${-corners}
}
if {[catch {cells::read_table ${-table}} table]} {
    fail $table
}
set cell_names [expr {${-cells} eq "" ? [dict keys $table] : ${-cells}}]

foreach name $chosen {
    file delete [file join ${-out} ${-library}_$name.lib]
}

set contexts {}
foreach name $chosen {
    if {[catch {corners::find $all_corners $name} corner]} {
        fail $corner
    }
    set section mos_[dict get $corner process]
    if {![regexp -nocase -line "^\\s*\\.lib\\s+$section\\s*$" $model_text]} {
        fail "corner $name: the kit's model file has no section $section"
    }
    foreach cell $cell_names {
        if {![dict exists $table $cell]} {
            fail "$cell is not in ${-table}"
        }
        set row [dict get $table $cell]
        set netlist [file normalize [file join ${-netlists} $cell.spice]]
        if {![file exists $netlist]} {
            fail "$cell: no extracted netlist $netlist (run signoff extract first)"
        }
        if {[catch {cells::read_netlist $netlist $cell} found]} {
            fail $found
        }
        if {[catch {cells::check_ports $row [dict get $found ports] $cell} message]} {
            fail $message
        }
        set lef [string map [list \{cell\} $cell] ${-lef}]
        if {[catch {cells::lef_area $lef $cell} area]} {
            fail $area
        }
        set folder [file normalize [file join ${-work} $name $cell]]
        file delete -force $folder
        if {[catch {spice::prepare $folder} message]} {
            fail $message
        }
        set seconds {}
        foreach key {-slews -loads -constraint_slews} scale {1e-9 1e-12 1e-9} {
            set values {}
            foreach value [dict get $options $key] {
                lappend values [expr {$value * $scale}]
            }
            lappend seconds $values
        }
        lassign $seconds slews loads constraint_slews
        lappend contexts [dict create \
            key $name/$cell cell $cell corner $corner row $row area $area \
            ports [dict get $found ports] nodes [dict get $found nodes] \
            vdd [dict get $corner vdd] temp [dict get $corner temp] \
            section $section models $models netlist $netlist folder $folder \
            slews $slews loads $loads constraint_slews $constraint_slews \
            data_slew [lindex $slews 0]]
    }
}

# ============================================================================
# Runs
# ============================================================================

set spice::jobs $jobs
set start [clock milliseconds]
foreach context $contexts {
    measure::spawn_cell $context
}
set errors [task::wait_all]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {[llength $errors] > 0} {
    foreach message [lrange $errors 0 9] {
        puts stderr "characterise.tcl: $message"
    }
    fail "[llength $errors] measurement(s) failed after $spice::runs ngspice runs; no Liberty written"
}
foreach label $measure::widened {
    puts "note: $label was searched again over 400 ps each side"
}

# ============================================================================
# Liberty
# ============================================================================

file mkdir ${-out}
set grids [list ${-slews} ${-loads} ${-constraint_slews}]
foreach name $chosen {
    set corner [corners::find $all_corners $name]
    set library ${-library}_$name
    set sources {}
    foreach cell $cell_names {
        lappend sources [file join ${-netlists} $cell.spice]
    }
    set text [liberty::header $library $corner $grids char/characterise.tcl [join $sources {, }]]
    foreach context $contexts {
        if {[dict get $context corner name] ne $name} {
            continue
        }
        set figures [dict create]
        set prefix [dict get $context key],
        foreach key [array names measure::figures $prefix*] {
            dict set figures [string range $key [string length $prefix] end] $measure::figures($key)
        }
        append text [liberty::cell [dict get $context cell] [dict get $context row] \
            [dict get $context area] $figures $grids]

        set channel [open [file join [dict get $context folder] figures.txt] w]
        foreach key [lsort [dict keys $figures]] {
            puts $channel "$key [dict get $figures $key]"
        }
        close $channel
    }
    append text "\}\n"
    set path [file join ${-out} $library.lib]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
    puts "wrote $path"
}
puts [format "%d ngspice runs in %.1f s with %d jobs" $spice::runs $seconds $jobs]
