# ----------------------------------------------------------------------------
# char_kit.test    kit cells against the kit's own typical Liberty file
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/char_support.tcl

set work    build/tests/char_kit
set fixture tests/fixtures/char/sg13g2_stdcell_typ_1p20V_25C_excerpt.lib
set kit_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]

# The kit cells are extracted as signoff extracts every cell, with its logs
# in a folder of their own. Both are characterised at the kit's first table
# point only: 18.6 ps and 1 fF, and 18.6 ps on data and clock.
proc kit_library {} {
    global work kit_lef kit_result
    if {![info exists kit_result]} {
        file delete -force $work
        set status [catch {exec signoff extract signoff/clockcells.toml sg13g2_inv_1 sg13g2_dfrbp_1 \
            --out $work/extract --to $work/netlists 2>@1} output]
        if {!$status} {
            lassign [characterise char/characterise.tcl \
                -limits tests/cases/char/limits.toml -table tests/cases/char/kit.table \
                -netlists $work/netlists -lef $kit_lef -out $work/lib -work $work/work \
                -library kit -jobs 2 -slews 0.0186 -loads 0.001 -constraint_slews 0.0186] status output
        }
        set kit_result [list $status $output]
    }
    lassign $kit_result status output
    if {$status} {
        error "kit characterisation failed: [string range $output end-600 end]"
    }
    return $work/lib/kit_typ.lib
}

# The kit's Liberty file was made from its own extraction and characterisation
# set-up, and these runs from signoff's Magic extraction (capacitance only),
# so single table points differ by up to about 16% here. 20% is allowed,
# which still catches a factor of 2, a unit error or a delay taken from the
# wrong edge (tens of ps off on these cells).
set tolerance 0.20

proc kit_comparison {cell pin related type} {
    global fixture tolerance
    set ours [kit_library]
    set result {}
    foreach table {cell_rise cell_fall rise_transition fall_transition} {
        set got  [timing_value $ours $cell $pin $related $type $table]
        set want [timing_value $fixture $cell $pin $related $type $table]
        lappend result [near $table $got $want [expr {$tolerance * $want}]]
    }
    return $result
}

test kit-inv-1 {sg13g2_inv_1, A to Y at 18.6 ps and 1 fF, against the kit's table} -body {
    kit_comparison sg13g2_inv_1 Y A combinational
} -result {ok ok ok ok}

test kit-dfrbp-1 {sg13g2_dfrbp_1, CLK to Q at 18.6 ps and 1 fF, against the kit's table} -body {
    kit_comparison sg13g2_dfrbp_1 Q CLK rising_edge
} -result {ok ok ok ok}

# The kit's setup boundary may follow another push-out rule than the
# characteriser's 10%, so this comparison can fail while the delays agree.
test kit-dfrbp-2 {sg13g2_dfrbp_1, D setup and hold at 18.6 ps, against the kit's table} -body {
    set ours [kit_library]
    set result {}
    foreach type {setup_rising hold_rising} {
        foreach table {rise_constraint fall_constraint} {
            set got  [timing_value $ours sg13g2_dfrbp_1 D CLK $type $table]
            set want [timing_value $fixture sg13g2_dfrbp_1 D CLK $type $table]
            lappend result [near "$type $table" $got $want [expr {max($tolerance * abs($want), 0.005)}]]
        }
    }
    set result
} -result {ok ok ok ok}

cleanupTests
