# ----------------------------------------------------------------------------
# rowcell.test    gate column placement of the layout procedures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout rowcell.tcl]

# ============================================================================
# Contact clearance
# ============================================================================

test rowcell-clearance-1 {a device that encloses the contact keeps Cnt.f} -body {
    rowcell::contact_clearance 0.84
} -result 0.11

test rowcell-clearance-2 {exactly the contact with its enclosure keeps Cnt.f} -body {
    rowcell::contact_clearance 0.30
} -result 0.11

test rowcell-clearance-3 {just narrower moves the contact to Gat.d plus Cnt.c} -body {
    rowcell::contact_clearance 0.295
} -result 0.140

test rowcell-clearance-4 {minimum device} -body {
    rowcell::contact_clearance 0.15
} -result 0.140

test rowcell-clearance-5 {zero width is refused} -body {
    rowcell::contact_clearance 0
} -returnCodes error -match glob -result {*0 is not a positive number*}

# ============================================================================
# Gap between gates
# ============================================================================

test rowcell-gap-1 {two wide devices give the contacted pitch less the gate} -body {
    expr {[rowcell::contact_gap 0.84 0.84] + $rowcell::rule(gate_length) == [rowcell::pitch]}
} -result 1

test rowcell-gap-2 {a narrow device on the left only} -body {
    rowcell::contact_gap 0.15 0.84
} -result 0.410

test rowcell-gap-3 {a narrow device on the right only} -body {
    rowcell::contact_gap 0.84 0.15
} -result 0.410

test rowcell-gap-4 {the narrowest device of a side sets it, in either order} -body {
    list [rowcell::contact_gap {0.84 0.15} 0.84] [rowcell::contact_gap {0.15 0.84} 0.84]
} -result {0.410 0.410}

test rowcell-gap-5 {narrow devices on both sides} -body {
    rowcell::contact_gap 0.15 0.15
} -result 0.440

test rowcell-gap-6 {a side with no device is refused} -body {
    rowcell::contact_gap {} 0.84
} -returnCodes error -match glob -result {*each side*}

test rowcell-gap-7 {a garbled width is refused} -body {
    rowcell::contact_gap 0.84 wide
} -returnCodes error -match glob -result {*wide is not a positive number*}

# ============================================================================
# Gate edges
# ============================================================================

test rowcell-edges-1 {edges step by gate length and gap} -body {
    rowcell::gate_edges 0.52 {0.38 0.41 0.18}
} -result {0.520 1.030 1.570 1.880}

test rowcell-edges-2 {a single gate} -body {
    rowcell::gate_edges 0.52 {}
} -result {0.520}

test rowcell-edges-3 {a gap just under Gat.b is refused} -body {
    rowcell::gate_edges 0.52 {0.38 0.175}
} -returnCodes error -match glob -result {*Gat.b*}

test rowcell-edges-4 {a gap of exactly Gat.b is kept} -body {
    rowcell::gate_edges 0 {0.18}
} -result {0.000 0.310}

# ============================================================================
# Pin pads
# ============================================================================

test rowcell-span-1 {a pad runs from the first landing to the last} -body {
    rowcell::span {0.335 1.575 0.625 1.785} {0.815 1.575 1.105 1.785}
} -result {0.335 1.575 1.105 1.785}

test rowcell-span-2 {one landing spans itself} -body {
    rowcell::span {0.335 1.575 0.625 1.785} {0.335 1.575 0.625 1.785}
} -result {0.335 1.575 0.625 1.785}

cleanupTests
