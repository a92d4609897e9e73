# ----------------------------------------------------------------------------
# klvs.test    KLayout LVS runner on the kit's sg13g2_inv_1
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set work build/tests/klvs
file delete -force $work
file mkdir $work

set kitGds  [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set fixture tests/fixtures/klvs/sg13g2_inv_1.cdl
set cases   tests/cases/klvs

# ============================================================================
# Helpers
# ============================================================================

# Runs the runner into its own folder and returns its exit status followed by
# each summary row as {cell result words}.
proc klvs {name prefix args} {
    global work
    set out [file join $work $name]
    set status 0
    if {[catch {exec {*}$prefix tclsh lvs/klvs.tcl -out $out {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set rows {}
    set summary [file join $out summary.txt]
    if {[file isfile $summary]} {
        set channel [open $summary r]
        set lines [lrange [split [string trimright [read $channel] \n] \n] 1 end]
        close $channel
        foreach line $lines {
            if {[regexp {^(\S+)\s+(\S+)\s+\S+\s+(.*)$} $line -> cell result words]} {
                lappend rows [list $cell $result $words]
            } else {
                lappend rows [list unparsed $line]
            }
        }
    }
    return [list $status {*}$rows]
}

# Exit status and {cell result} pairs, without the deck's words
proc verdicts {outcome} {
    set pairs [list [lindex $outcome 0]]
    foreach row [lrange $outcome 1 end] {
        lappend pairs [lrange $row 0 1]
    }
    return $pairs
}

# Stand-in for the kit's python: takes --run_dir and runs BODY in sh there
proc stub {name body} {
    global work
    set path [file normalize [file join $work stub_$name.sh]]
    set channel [open $path w]
    puts $channel "#!/bin/sh"
    puts $channel {for word in "$@"; do case $word in --run_dir=*) dir=${word#--run_dir=};; esac; done}
    puts $channel {cd "$dir" || exit 9}
    puts $channel $body
    close $channel
    file attributes $path -permissions 0755
    return [list env PYTHON_EXE=$path]
}

# ============================================================================
# Kit deck
# ============================================================================

test klvs-match {the kit's own netlist matches its layout} -body {
    klvs match {} -gds $kitGds -cdl $fixture sg13g2_inv_1
} -result {0 {sg13g2_inv_1 match {Congratulations! Netlists match.}}}

test klvs-width {an NMOS at half width is a mismatch} -body {
    klvs width {} -gds $kitGds -cdl $cases/sg13g2_inv_1_narrow.cdl sg13g2_inv_1
} -result {1 {sg13g2_inv_1 mismatch {ERROR : Netlists don't match}}}

test klvs-swap {ports A and Y exchanged on the devices are a mismatch} -body {
    klvs swap {} -gds $kitGds -cdl $cases/sg13g2_inv_1_swapped.cdl sg13g2_inv_1
} -result {1 {sg13g2_inv_1 mismatch {ERROR : Netlists don't match}}}

test klvs-no-gds {a missing GDS is an error} -body {
    set outcome [klvs nogds {} -gds $work/absent.gds -cdl $fixture sg13g2_inv_1]
    list [verdicts $outcome] [string match "*GDS*absent.gds*exist*" [lindex $outcome 1 2]]
} -result {{1 {sg13g2_inv_1 error}} 1}

test klvs-no-cdl {a missing CDL is an error} -body {
    set outcome [klvs nocdl {} -gds $kitGds -cdl $work/absent.cdl sg13g2_inv_1]
    list [verdicts $outcome] [string match "*netlist*absent.cdl*exist*" [lindex $outcome 1 2]]
} -result {{1 {sg13g2_inv_1 error}} 1}

test klvs-no-topcell {a top cell that is not in the GDS is an error} -body {
    set outcome [klvs notop {} -gds $kitGds -cdl $fixture sg13g2_absent_1]
    list [verdicts $outcome] \
        [string match "*sg13g2_absent_1 not found in input layout*" [lindex $outcome 1 2]]
} -result {{1 {sg13g2_absent_1 error}} 1}

test klvs-garbled {a garbled CDL is an error} -body {
    verdicts [klvs garbled {} -gds $kitGds -cdl $cases/sg13g2_inv_1_garbled.cdl sg13g2_inv_1]
} -result {1 {sg13g2_inv_1 error}}

test klvs-order-1 {a match then an error exits 1 with both rows} -body {
    verdicts [klvs order1 {} -gds $kitGds -cdl $fixture sg13g2_inv_1 sg13g2_absent_1]
} -result {1 {sg13g2_inv_1 match} {sg13g2_absent_1 error}}

test klvs-order-2 {an error then a match exits 1 with both rows} -body {
    verdicts [klvs order2 {} -gds $kitGds -cdl $fixture sg13g2_absent_1 sg13g2_inv_1]
} -result {1 {sg13g2_absent_1 error} {sg13g2_inv_1 match}}

# ============================================================================
# Results that can't be read
# ============================================================================

test klvs-no-log {a run that leaves no log is an error} -body {
    verdicts [klvs nolog [stub nolog {exit 0}] -gds $kitGds -cdl $fixture sg13g2_inv_1]
} -result {1 {sg13g2_inv_1 error}}

test klvs-no-verdict {a log without a verdict is an error} -body {
    set body {echo "LVS Total Run time 0.9 seconds" > sg13g2_stdcell.log; : > sg13g2_stdcell.lvsdb}
    verdicts [klvs noverdict [stub noverdict $body] -gds $kitGds -cdl $fixture sg13g2_inv_1]
} -result {1 {sg13g2_inv_1 error}}

test klvs-no-lvsdb {a match stated without an lvsdb is an error} -body {
    set body {echo "INFO : Congratulations! Netlists match." > sg13g2_stdcell.log}
    verdicts [klvs nolvsdb [stub nolvsdb $body] -gds $kitGds -cdl $fixture sg13g2_inv_1]
} -result {1 {sg13g2_inv_1 error}}

test klvs-both {a log stating match and mismatch is an error} -body {
    set body {printf 'INFO : Congratulations! Netlists match.\nERROR : Netlists don'"'"'t match\n' > sg13g2_stdcell.log; : > sg13g2_stdcell.lvsdb}
    verdicts [klvs both [stub both $body] -gds $kitGds -cdl $fixture sg13g2_inv_1]
} -result {1 {sg13g2_inv_1 error}}

test klvs-crash {a crash after a match was logged is an error} -body {
    set body {echo "INFO : Congratulations! Netlists match." > sg13g2_stdcell.log; : > sg13g2_stdcell.lvsdb; kill -SEGV $$}
    verdicts [klvs crash [stub crash $body] -gds $kitGds -cdl $fixture sg13g2_inv_1]
} -result {1 {sg13g2_inv_1 error}}

test klvs-no-python {an unset PYTHON_EXE fails with no summary} -body {
    klvs nopython {env -u PYTHON_EXE} -gds $kitGds -cdl $fixture sg13g2_inv_1
} -result {1}

test klvs-no-cell {a run naming no cell fails} -body {
    klvs nocell {} -gds $kitGds -cdl $fixture
} -result {1}

cleanupTests
