# ----------------------------------------------------------------------------
# char_fault.test    planted wrong-edge fault in a copy of the characteriser
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/char_support.tcl

set copy build/tests/char_fault/copy

# The copy holds char/ with the patch applied; the project's char/ is left
# as it is.
proc patched_copy {} {
    global copy
    file delete -force $copy
    file mkdir $copy
    file copy char $copy/char
    set patch [file normalize tests/faults/char_wrong_edge.patch]
    exec patch -p1 -s -d $copy -i $patch
    return $copy/char/characterise.tcl
}

test fault-wrong-edge-1 {the patch applies to a copy of char/} -body {
    set script [patched_copy]
    list [file exists $script] [catch {exec cmp -s char/measure.tcl $copy/char/measure.tcl}]
} -result {1 1}

test fault-wrong-edge-2 {measuring the wrong edge fails the RC stage comparison} -body {
    set path [ideal_library char_fault/rc [patched_copy] -slews 0.01 -loads 0.01 \
        -constraint_slews 0.01 -cells rcbuf]
    set result [rc_comparison $path]
    list [expr {$result ne {ok ok ok ok}}] [lrange $result 0 1]
} -match glob -result {1 {{cell_rise: -*} {cell_fall: *}}}

cleanupTests
