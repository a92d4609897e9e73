# ----------------------------------------------------------------------------
# netlist.tcl    CDL of one cell from its xschem schematic
# ----------------------------------------------------------------------------
# usage: tclsh scripts/netlist.tcl CELL OUTDIR    (writes OUTDIR/CELL.cdl)

proc fail {message} {
    puts stderr "netlist.tcl: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/netlist.tcl CELL OUTDIR"
}
lassign $argv cell outdir

# ============================================================================
# Inputs
# ============================================================================

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set rcfile    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set schematic [file join cells $cell $cell.sch]
set symbol    [file join cells $cell $cell.sym]
foreach path [list $rcfile $schematic $symbol] {
    if {![file isfile $path]} {
        fail "$path not found"
    }
}
if {[auto_execok xschem] eq ""} {
    fail "xschem not found on PATH"
}

# The kit's xschemrc picks its model and DRC files by $PDK.
set env(PDK) ihp-sg13g2

# xschem exits 1 with no netlist when $HOME/.xschem is missing or when runs
# started together share the undo files, so both are avoided here.
file mkdir [file join $env(HOME) .xschem]

file mkdir $outdir
set target [file join $outdir $cell.cdl]
set raw    [file join $outdir $cell.xschem.cdl]
file delete -force $target $raw

# ============================================================================
# Netlist
# ============================================================================

# Top level as a .subckt with the symbol's pin order, and no spiceprefix, so
# devices are M cards named as in the schematic, which the kit's KLayout deck
# reads as devices (an X card would be an unknown subcircuit).
set settings {set undo_type memory; set top_is_subckt 1; set spiceprefix 0}
set command [list xschem -n -s -q -x --rcfile $rcfile --tcl $settings \
                 -o $outdir -N [file tail $raw] $schematic]
if {[catch {exec {*}$command 2>@1} output options]} {
    file delete -force $raw
    set status [dict get $options -errorcode]
    if {[lindex $status 0] eq "CHILDSTATUS"} {
        fail "xschem exited with status [lindex $status 2]\n$output"
    }
    fail "xschem failed: $output"
}
if {![file isfile $raw]} {
    fail "xschem wrote no netlist\n$output"
}

set channel [open $raw r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
file delete $raw

# ============================================================================
# Checks and clean-up
# ============================================================================

# xschem heads the netlist with the schematic's absolute path. It is written
# relative to the repository instead, so a rebuilt copy equals the committed one.
set cleaned {}
set subckt 0
set ends 0
foreach line $lines {
    if {[string match "** sch_path:*" $line]} {
        lappend cleaned "** sch_path: $schematic"
        continue
    }
    if {[string match "*IS MISSING*" $line]} {
        fail "symbol missing in $schematic: [string trim $line {* }]"
    }
    if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $cell]\\s" $line]} {
        incr subckt
    }
    if {[regexp -nocase {^\.ends\M} $line]} {
        incr ends
    }
    lappend cleaned $line
}
if {$subckt != 1 || $ends != 1} {
    fail "netlist of $cell holds $subckt .subckt $cell and $ends .ends lines, not one each"
}
set home [file normalize $env(HOME)]
set here [file normalize [pwd]]
foreach line $cleaned {
    foreach path [list $here $home] {
        if {[string length $path] > 1 && [string first $path $line] >= 0} {
            fail "machine path left in netlist: $line"
        }
    }
}

set channel [open $target w]
puts $channel [join $cleaned \n]
close $channel
puts "netlist.tcl: wrote $target"
