# ----------------------------------------------------------------------------
# runner.test    totals and misses of the test runner
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set cases tests/cases/runner
set none  $cases/no_such_misses

# exec adds its own line after the output of a command that exits non-zero
proc runner {args} {
    set status [catch {exec tclsh tests/run.tcl {*}$args 2>@1} output]
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $status [lindex $lines end]]
}

test runner-1 {passing tests total and exit 0} -body {
    runner -misses $none $::cases/pass.test
} -result {0 {2 passed, 0 failed}}

test runner-2 {a failing test fails the run} -body {
    runner -misses $none $::cases/fail.test
} -result {1 {1 passed, 1 failed}}

test runner-3 {a listed miss is printed and does not fail the run} -body {
    set status [catch {exec tclsh tests/run.tcl -misses $::cases/misses_fail $::cases/fail.test 2>@1} output]
    list $status [regexp {miss: fail-1} $output] [lindex [split $output \n] end]
} -result {0 1 {1 passed, 0 failed}}

test runner-4 {a listed miss that passes fails the run} -body {
    runner -misses $::cases/misses_pass $::cases/pass.test
} -result {1 {2 passed, 1 failed}}

test runner-5 {a file that exits before its totals counts as a failure} -body {
    runner -misses $none $::cases/crash.test
} -result {1 {0 passed, 1 failed}}

test runner-6 {a skipped test counts as failed} -body {
    runner -misses $none $::cases/skip.test
} -result {1 {1 passed, 1 failed}}

test runner-7 {a misses row without a reason fails the run} -body {
    runner -misses $::cases/misses_garbled $::cases/fail.test
} -result {1 {0 passed, 1 failed}}

test runner-8 {a missing test file counts as a failure} -body {
    runner -misses $none $::cases/no_such.test
} -result {1 {0 passed, 1 failed}}

test runner-9 {totals add up over files in either order} -body {
    list [runner -misses $none $::cases/pass.test $::cases/fail.test] \
         [runner -misses $none $::cases/fail.test $::cases/pass.test]
} -result {{1 {3 passed, 1 failed}} {1 {3 passed, 1 failed}}}

cleanupTests
