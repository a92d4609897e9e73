# ----------------------------------------------------------------------------
# char_corners.test    corner reader, cell table, netlist and LEF readers
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source char/corners.tcl
source char/cells.tcl

set garbled tests/cases/char/garbled

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# ============================================================================
# Corners
# ============================================================================

test corners-1 {the locked limits file gives three corners in order} -body {
    corners::read signoff/clockcells.limits.toml
} -result {{name typ_1p20V_25C process tt vdd 1.2 temp 25.0} {name slow_1p08V_125C process ss vdd 1.08 temp 125.0} {name fast_1p32V_m40C process ff vdd 1.32 temp -40.0}}

test corners-2 {rows of other tables, with inline tables and arrays, are passed over} -body {
    corners::read tests/cases/char/limits.toml
} -result {{name typ process tt vdd 1.2 temp 25.0}}

test corners-3 {an unknown corner is an error} -body {
    failure {corners::find [corners::read tests/cases/char/limits.toml] nokit}
} -result {1 {unknown corner nokit}}

test corners-garbled-1 {a line without = stops the reader} -body {
    failure {corners::read $garbled/no_equals.toml}
} -result [list 1 "$garbled/no_equals.toml:6: cannot read \"vdd     1.2\""]

test corners-garbled-2 {a string that is not closed} -body {
    failure {corners::read $garbled/open_string.toml}
} -result [list 1 "$garbled/open_string.toml:4: string not closed"]

test corners-garbled-3 {an array that runs on to the next line} -body {
    failure {corners::read $garbled/open_array.toml}
} -result [list 1 "$garbled/open_array.toml:11: array not closed on its line"]

test corners-garbled-4 {text after a value} -body {
    failure {corners::read $garbled/trailing.toml}
} -result [list 1 "$garbled/trailing.toml:6: text after the value: \"volts\""]

test corners-garbled-5 {a table header that is not closed} -body {
    failure {corners::read $garbled/header.toml}
} -result [list 1 "$garbled/header.toml:3: cannot read \"\[\[corner\]\""]

test corners-missing-1 {a corner without vdd} -body {
    failure {corners::read $garbled/no_vdd.toml}
} -result [list 1 "$garbled/no_vdd.toml:3: corner has no vdd"]

test corners-missing-2 {a vdd that is no number} -body {
    failure {corners::read $garbled/text_vdd.toml}
} -result [list 1 "$garbled/text_vdd.toml:3: corner vdd is not a number"]

test corners-missing-3 {the same corner twice} -body {
    failure {corners::read $garbled/twice.toml}
} -result [list 1 "$garbled/twice.toml:9: corner typ given twice"]

test corners-missing-4 {a file without corners} -body {
    failure {corners::read $garbled/no_corner.toml}
} -result [list 1 "$garbled/no_corner.toml: no \[\[corner\]\]"]

test corners-missing-5 {a file that is not there} -body {
    failure {corners::read $garbled/nothing.toml}
} -result [list 1 "cannot open limits file $garbled/nothing.toml"]

# ============================================================================
# Cell table
# ============================================================================

test table-1 {the library's table: tspcdff_1 is a flip-flop kept from synthesis} -body {
    set row [dict get [cells::read_table char/cells.table] tspcdff_1]
    list [dict get $row kind] [cells::inputs $row] [cells::output $row] \
        [dict get $row power] [dict get $row ground] [expr {[dict get $row dont_use] ne ""}]
} -result {flop {CLK D} Q VDD VSS 1}

test table-2 {ties and open pins} -body {
    set row [dict get [cells::read_table tests/cases/char/kit.table] sg13g2_dfrbp_1]
    list [dict get $row tie] [dict get $row open]
} -result {RESET_B=1 Q_N}

test table-garbled-1 {an unknown kind} -body {
    failure {cells::read_table $garbled/kind.table}
} -result [list 1 "$garbled/kind.table:3: unknown kind latch"]

test table-garbled-2 {a flip-flop without its data pin} -body {
    failure {cells::read_table $garbled/missing.table}
} -result [list 1 "$garbled/missing.table:3: idealff needs data"]

test table-garbled-3 {a setting without its value} -body {
    failure {cells::read_table $garbled/pairs.table}
} -result [list 1 "$garbled/pairs.table:3: a row is a cell, a kind and name value pairs"]

test table-garbled-4 {a tie that is not 0 or 1} -body {
    failure {cells::read_table $garbled/tie.table}
} -result [list 1 "$garbled/tie.table:3: a tie is PIN=0 or PIN=1, not EN=2"]

# ============================================================================
# Netlists and LEF
# ============================================================================

test netlist-1 {ports in order and inner nodes of a subcircuit} -body {
    cells::read_netlist tests/cases/char/netlists/idealff.spice idealff
} -result {ports {CLK D Q VDD VSS} nodes {din late early lower master ready slave level}}

test netlist-2 {a netlist without the cell} -body {
    failure {cells::read_netlist tests/cases/char/netlists/rcbuf.spice capbuf}
} -result {1 {tests/cases/char/netlists/rcbuf.spice: no subcircuit capbuf}}

test netlist-3 {a port with no role in the table} -body {
    set found [cells::read_netlist $garbled/extra_port.spice extraport]
    set row [dict create kind buffer input A output Y power VDD ground VSS tie {} open {} dont_use {}]
    failure {cells::check_ports $row [dict get $found ports] extraport}
} -result {1 {extraport: port EN has no role in the cell table}}

test netlist-4 {a pin of the table that the netlist lacks} -body {
    set row [dict create kind flop clock CLK data D output Q power VDD ground VSS tie {} open {} dont_use {}]
    failure {cells::check_ports $row {CLK DATA Q VDD VSS} tspcdff_1}
} -result {1 {tspcdff_1: the netlist has no port D}}

# 17 sites of 0.48 um by 3.78 um
test lef-1 {area is the SIZE width times height} -body {
    format %.4f [cells::lef_area lef/tspcdff_1.lef tspcdff_1]
} -result 30.8448

test lef-2 {a LEF without the cell} -body {
    failure {cells::lef_area lef/tspcdff_1.lef tspckdff_1}
} -result {1 {lef/tspcdff_1.lef: no SIZE for MACRO tspckdff_1}}

cleanupTests
