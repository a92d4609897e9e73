# ----------------------------------------------------------------------------
# char_fail.test    inputs and runs that must stop the characteriser
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/char_support.tcl

set grid {-slews 0.01 -loads 0.01 -constraint_slews 0.01}

# Runs the characteriser with a stale Liberty file in place and returns its
# exit status, whether a Liberty file is left, and whether the output holds
# the expected message. A run that hangs is stopped after 10 minutes and
# fails, because timeout's message is not the expected one.
proc failing_run {name message args} {
    global grid
    set folder build/tests/char_fail/$name
    file delete -force $folder
    file mkdir $folder/lib
    set corner typ
    if {[dict exists $args -corners]} {
        set corner [dict get $args -corners]
    }
    set stale $folder/lib/${name}_$corner.lib
    set channel [open $stale w]
    puts $channel "stale"
    close $channel
    set options [ideal_options char_fail/$name {*}$grid {*}$args]
    set options [dict replace $options -out $folder/lib -work $folder/work -library $name]
    set status [catch {exec {*}[environment] timeout 600 tclsh char/characterise.tcl {*}$options 2>@1} output]
    set found [expr {[string first $message $output] >= 0}]
    if {!$found} {
        puts "output of $name:\n[string range $output end-800 end]"
    }
    return [list $status [file exists $stale] $found]
}

# A stub folder goes first on PATH, so that its ngspice is the one started.
set stub ""
proc environment {} {
    global stub env
    if {$stub eq ""} {
        return {}
    }
    return [list env PATH=[file normalize $stub]:$env(PATH)]
}

proc with_stub {folder script} {
    global stub
    set stub $folder
    set result [uplevel 1 $script]
    set stub ""
    return $result
}

# ============================================================================
# Inputs
# ============================================================================

test fail-netlist-1 {a missing netlist} -body {
    file mkdir build/tests/char_fail/empty
    failing_run netlist "no extracted netlist" -netlists build/tests/char_fail/empty -cells rcbuf
} -result {1 0 1}

test fail-corner-1 {an unknown corner} -body {
    failing_run corner "unknown corner nokit" -corners nokit -cells rcbuf
} -result {1 0 1}

test fail-limits-1 {a garbled limits file} -body {
    failing_run limits "no_equals.toml:6: cannot read" \
        -limits tests/cases/char/garbled/no_equals.toml -corners typ -cells rcbuf
} -result {1 0 1}

test fail-limits-2 {a process the kit's model file has no section for} -body {
    failing_run process "has no section mos_nokit" \
        -limits tests/cases/char/garbled/unknown_process.toml -cells rcbuf
} -result {1 0 1}

test fail-table-1 {a cell that the table does not list} -body {
    failing_run table "nokit_1 is not in" -cells nokit_1
} -result {1 0 1}

# ============================================================================
# Runs
# ============================================================================

test fail-ngspice-1 {a model the kit does not have stops ngspice} -body {
    failing_run model "ngspice failed (exit 1)" -cells badmodel
} -result {1 0 1}

test fail-ngspice-2 {an error line voids a run that ngspice calls a success} -body {
    with_stub tests/cases/char/stub_error {
        failing_run error "ngspice error: Error: no such vector v(q)" -cells rcbuf
    }
} -result {1 0 1}

test fail-ngspice-3 {ngspice exits with an error} -body {
    with_stub tests/cases/char/stub_exit {
        failing_run exit "ngspice failed (exit 1)" -cells rcbuf
    }
} -result {1 0 1}

test fail-ngspice-4 {a run fails while other searches go on} -body {
    with_stub tests/cases/char/stub_late_failure {
        failing_run late "_12.sp: ngspice failed (exit 1)" -cells idealff
    }
} -result {1 0 1}

test fail-output-1 {an output line whose value cannot be read} -body {
    with_stub tests/cases/char/stub_garbled {
        failing_run garbled "cannot read \"rise_t50            =  4.7e-11s\"" -cells rcbuf
    }
} -result {1 0 1}

test fail-output-2 {a measure that is not printed} -body {
    with_stub tests/cases/char/stub_silent {
        failing_run silent "in the output" -cells rcbuf
    }
} -result {1 0 1}

test fail-switch-1 {a flip-flop whose Q never switches} -body {
    failing_run stuck "measure rise_t50 failed" -cells stuckff
} -result {1 0 1}

cleanupTests
