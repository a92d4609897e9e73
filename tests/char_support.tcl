# ----------------------------------------------------------------------------
# char_support.tcl    procedures shared by the characteriser's tests
# ----------------------------------------------------------------------------

source char/liberty.tcl

set cases tests/cases/char

# ============================================================================
# Runs
# ============================================================================

# Runs a characteriser script and returns its exit status and output.
proc characterise {script args} {
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

# Options for the ideal cells of tests/cases/char, written under
# build/tests/NAME with the library named after NAME's last part.
proc ideal_options {name args} {
    global cases
    return [list -limits $cases/limits.toml -table $cases/cells.table \
        -netlists $cases/netlists -lef $cases/ideal.lef \
        -out build/tests/$name/lib -work build/tests/$name/work -library [file tail $name] \
        -jobs 2 {*}$args]
}

# Runs once per name and returns the Liberty path, or an error with the
# characteriser's output.
proc ideal_library {name script args} {
    global libraries
    if {![info exists libraries($name)]} {
        file delete -force build/tests/$name
        lassign [characterise $script {*}[ideal_options $name {*}$args]] status output
        set libraries($name) [list $status $output build/tests/$name/lib/[file tail $name]_typ.lib]
    }
    lassign $libraries($name) status output path
    if {$status} {
        error "characteriser failed: [string range $output end-600 end]"
    }
    return $path
}

# ============================================================================
# Liberty values
# ============================================================================

proc library_cell {path cell} {
    global parsed
    if {![info exists parsed($path)]} {
        set parsed($path) [liberty::read_file $path]
    }
    return [liberty::group $parsed($path) cell $cell]
}

# One entry of a timing table, in Liberty units.
proc timing_value {path cell pin related type table {i 0} {j 0}} {
    set group [liberty::group [library_cell $path $cell] pin $pin]
    set timing [liberty::timing $group $related $type]
    set found [liberty::groups $timing $table]
    if {[llength $found] != 1} {
        error "$cell $pin: [llength $found] $table tables"
    }
    lassign [liberty::read_table [lindex $found 0]] index_1 index_2 rows
    if {$index_2 eq ""} {
        return [lindex $rows 0 $i]
    }
    return [lindex $rows $i $j]
}

proc power_value {path cell pin table {i 0} {j 0}} {
    set group [liberty::group [library_cell $path $cell] pin $pin]
    set power [lindex [liberty::groups $group internal_power] 0]
    lassign [liberty::read_table [lindex [liberty::groups $power $table] 0]] index_1 index_2 rows
    if {$index_2 eq ""} {
        return [lindex $rows 0 $i]
    }
    return [lindex $rows $i $j]
}

proc pin_value {path cell pin name} {
    return [liberty::attr [liberty::group [library_cell $path $cell] pin $pin] $name]
}

proc cell_value {path cell name} {
    return [liberty::attr [library_cell $path $cell] $name]
}

# Leakage of every state, as a dict from its when string to its value.
proc leakage_states {path cell} {
    set states [dict create]
    foreach group [liberty::groups [library_cell $path $cell] leakage_power] {
        dict set states [liberty::attr $group when] [liberty::attr $group value]
    }
    return $states
}

# ============================================================================
# Comparison
# ============================================================================

# Returns ok, or what was found against what was expected.
proc near {label got want tolerance} {
    if {![string is double -strict $got]} {
        return "$label: no number ($got)"
    }
    if {abs($got - $want) <= $tolerance} {
        return ok
    }
    return "$label: [format %.6g $got], expected [format %.6g $want] within $tolerance"
}

proc within {label got low high} {
    if {![string is double -strict $got]} {
        return "$label: no number ($got)"
    }
    if {$got >= $low && $got <= $high} {
        return ok
    }
    return "$label: [format %.6g $got], expected $low to $high"
}

# The RC stage: 10 kohm into the 10 fF load, so RC is 100 ps. The 50% delay
# of an exponential is ln 2 RC and its 20% to 80% slew ln 4 RC; the 17 ps
# input ramp adds well under 0.5 ps to either.
proc rc_comparison {path} {
    set rc 0.1
    set result {}
    foreach table {cell_rise cell_fall} {
        lappend result [near $table [timing_value $path rcbuf Y A combinational $table] \
            [expr {log(2) * $rc}] 0.001]
    }
    foreach table {rise_transition fall_transition} {
        lappend result [near $table [timing_value $path rcbuf Y A combinational $table] \
            [expr {log(4) * $rc}] 0.0015]
    }
    return $result
}
