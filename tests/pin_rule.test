# ----------------------------------------------------------------------------
# pin_rule.test    pin columns read from written and committed LEF files
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set script   scripts/pin_rule.tcl
set template template/sg13g2_row.tcl
set cases    tests/cases/pin_rule
set rundir   build/tests/pin_rule
file mkdir $rundir

# Runs the check and returns its exit status and its output lines. Tcl's
# own line for a failed child is dropped.
proc check {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    set lines [split $output \n]
    if {$status && [lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    list $status $lines
}

proc check_lef {args} {
    global template
    check $template {*}$args
}

# A copy of a case with each old string replaced once. The check reads a
# cell's LEF by the cell's name, so each copy is two.lef in a folder of its own.
proc edited {case name args} {
    global cases rundir
    set channel [open [file join $cases $case]]
    set text [read $channel]
    close $channel
    foreach {old new} $args {
        set at [string first $old $text]
        if {$at < 0} {
            error "$case: no '$old'"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    file mkdir [file join $rundir $name]
    set path [file join $rundir $name two.lef]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc last {result} {
    list [lindex $result 0] [lindex $result 1 end]
}

# ============================================================================
# Written cells
# ============================================================================

test pin-rule-1 {two pins on columns of their own pass} -body {
    check_lef $cases/two.lef
} -result {0 {{two          A      covers 0.480,0.960              free 0.480,0.960} {two          Y      covers 1.440,1.920              free 1.440,1.920} {pin_rule: 1 cells, every signal pin on columns of its own}}}

test pin-rule-2 {Y's Metal1 from 0.965 um stays off A's column at 0.96} -body {
    last [check_lef [edited two.lef near "RECT 1.400 1.000" "RECT 0.965 1.000"]]
} -result {0 {pin_rule: 1 cells, every signal pin on columns of its own}}

test pin-rule-3 {Y's Metal1 from 0.955 um covers A's column at 0.96} -body {
    last [check_lef [edited two.lef over "RECT 1.400 1.000" "RECT 0.955 1.000"]]
} -result {1 {pin_rule: two: A and Y both cover the column at 0.960}}

test pin-rule-4 {the same fault with the pins in the other order} -body {
    last [check_lef [edited swapped/two.lef over_swapped "RECT 1.400 1.000" "RECT 0.955 1.000"]]
} -result {1 {pin_rule: two: A and Y both cover the column at 0.960}}

test pin-rule-5 {A's Metal1 to 1.445 um covers Y's column at 1.44} -body {
    last [check_lef [edited swapped/two.lef reach "RECT 0.400 1.000 1.000" "RECT 0.400 1.000 1.445"]]
} -result {1 {pin_rule: two: A and Y both cover the column at 1.440}}

test pin-rule-6 {a Metal1 edge exactly on a column covers it} -body {
    last [check_lef [edited two.lef edge "RECT 1.400 1.000" "RECT 0.960 1.000"]]
} -result {1 {pin_rule: two: A and Y both cover the column at 0.960}}

# ============================================================================
# Metal2 obstructions
# ============================================================================

test pin-rule-7 {an obstruction ending 5 nm short of 1.92 leaves Y both columns} -body {
    lindex [check_lef [edited two.lef short "RECT 2.190 0.500 2.390" "RECT 1.715 0.500 1.915"]] 1 1
} -result {two          Y      covers 1.440,1.920              free 1.440,1.920}

test pin-rule-8 {an obstruction on 1.92 leaves Y one free column, which passes} -body {
    set result [check_lef [edited two.lef one "RECT 2.190 0.500 2.390" "RECT 1.720 0.500 1.920"]]
    list [lindex $result 0] [lindex $result 1 1]
} -result {0 {two          Y      covers 1.440,1.920              free 1.440}}

test pin-rule-9 {obstructions on both of Y's columns fail} -body {
    set path [edited two.lef none "RECT 2.190 0.500 2.390 3.000 ;" \
        "RECT 1.820 0.500 2.020 3.000 ;\n      RECT 1.340 0.500 1.540 3.000 ;"]
    last [check_lef $path]
} -result {1 {pin_rule: two: Y has no column free of Metal2}}

test pin-rule-10 {Metal1 obstructions and supply pins are not signal pins} -body {
    lindex [check_lef [edited two.lef supply "RECT 0.200 2.000 2.200" "RECT 0.200 2.000 2.390"]] 0
} -result 0

# ============================================================================
# Committed cells
# ============================================================================

# Read from lef/tspckdff_1.lef: D's Metal1 runs from 1.390 to 2.195 um, and
# the Metal2 obstruction from 1.340 to 1.540 um crosses the column at 1.44.
test pin-rule-11 {tspckdff_1's pins as read from its LEF} -body {
    lrange [lindex [check_lef lef/tspckdff_1.lef] 1] 0 2
} -result {{tspckdff_1   CLK    covers 0.480,0.960              free 0.480,0.960} {tspckdff_1   D      covers 1.440,1.920              free 1.920} {tspckdff_1   Q      covers 11.040,11.520            free 11.040,11.520}}

test pin-rule-12 {both committed cells pass} -body {
    last [check_lef lef/tspcdff_1.lef lef/tspckdff_1.lef]
} -result {0 {pin_rule: 2 cells, every signal pin on columns of its own}}

# ============================================================================
# Failures
# ============================================================================

test pin-rule-fail-1 {a missing LEF fails} -body {
    last [check_lef $rundir/none_such.lef]
} -result [list 1 "pin_rule: cannot read $rundir/none_such.lef"]

test pin-rule-fail-2 {a RECT with three numbers fails} -body {
    lindex [check_lef [edited two.lef three "RECT 0.400 1.000 1.000 1.200" "RECT 0.400 1.000 1.000"]] 0
} -result 1

test pin-rule-fail-3 {a RECT with a word for a number fails} -body {
    last [check_lef [edited two.lef word "RECT 0.400 1.000 1.000 1.200" "RECT 0.400 one 1.000 1.200"]]
} -result {1 {pin_rule: two.lef line 11: RECT in PIN A of two is not four numbers: 'RECT 0.400 one 1.000 1.200'}}

test pin-rule-fail-4 {a file without the cell's MACRO fails} -body {
    last [check_lef [edited two.lef nomacro "MACRO two" "" "SIZE 2.400 BY 3.780 ;" ""]]
} -result {1 {pin_rule: two.lef has no MACRO two}}

test pin-rule-fail-5 {a signal pin drawn on Metal2 alone fails} -body {
    last [check_lef [edited two.lef metal2 "LAYER Metal1 ;\n        RECT 1.400" "LAYER Metal2 ;\n        RECT 1.400"]]
} -result {1 {pin_rule: two: Y has no Metal1}}

test pin-rule-fail-6 {a template without the Metal2 pitch fails} -body {
    last [check $cases/no_pitch.tcl $cases/two.lef]
} -result [list 1 "pin_rule: $cases/no_pitch.tcl: no number for row(m2_pitch)"]

test pin-rule-fail-7 {no LEF given fails} -body {
    lindex [check_lef] 0
} -result 1

test pin-rule-fail-8 {a RECT with its corners swapped fails} -body {
    last [check_lef [edited two.lef swapped_corners "RECT 0.400 1.000 1.000 1.200" "RECT 1.000 1.000 0.400 1.200"]]
} -result {1 {pin_rule: two.lef line 11: RECT in PIN A of two has its corners out of order: 'RECT 1.000 1.000 0.400 1.200'}}

test pin-rule-fail-9 {a LEF not named after its cell fails} -body {
    file copy -force $cases/two.lef $rundir/other.lef
    last [check_lef $rundir/other.lef]
} -result {1 {pin_rule: other.lef has no MACRO other}}

test pin-rule-fail-10 {a POLYGON in an obstruction fails} -body {
    lindex [check_lef [edited two.lef polygon "RECT 2.190 0.500 2.390 3.000 ;" "POLYGON 2.19 0.5 2.39 0.5 2.39 3.0 ;"]] 0
} -result 1

cleanupTests
