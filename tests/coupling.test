# ----------------------------------------------------------------------------
# coupling.test    CLK coupling bench on written netlists
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set bench   benches/coupling.tcl
set cases   tests/cases/coupling
set rundir  build/tests/coupling
file mkdir $rundir

# ============================================================================
# Running the bench
# ============================================================================

# Runs the bench on a netlist as signoff does, through $SIGNOFF_NETLIST, and
# returns its exit status, figures and message.
proc run_bench {netlist args} {
    global bench env
    set saved [expr {[info exists env(SIGNOFF_NETLIST)] ? $env(SIGNOFF_NETLIST) : ""}]
    set env(SIGNOFF_NETLIST) $netlist
    set status [catch {exec tclsh $bench {*}$args 2>@1} output]
    if {$saved eq ""} {
        unset env(SIGNOFF_NETLIST)
    } else {
        set env(SIGNOFF_NETLIST) $saved
    }

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures $output]
}

proc figures_of {name} {
    global cases
    lassign [run_bench [file join $cases $name.spice]] status figures output
    if {$status != 0} {
        return "exit $status: $output"
    }
    return $figures
}

# Compares each expected figure within 0.00001 fF.
proc check {figures expected} {
    if {[llength $figures] % 2} {
        return $figures
    }
    set wrong {}
    foreach {key want} $expected {
        if {![dict exists $figures $key]} {
            lappend wrong "$key missing"
        } elseif {abs([dict get $figures $key] - $want) > 1e-5} {
            lappend wrong "$key = [dict get $figures $key], expected $want"
        }
    }
    if {[llength $wrong] == 0} {
        return ok
    }
    return [join $wrong "; "]
}

# Exit status and the first line of the message, for the failure cases
proc refusal {netlist args} {
    lassign [run_bench $netlist {*}$args] status figures output
    list [expr {$status != 0}] [dict size $figures] [lindex [split $output \n] 0]
}

# ============================================================================
# Limit
# ============================================================================

test coupling-limit-1 {0.201 fF from CLK to B reads just past the limit} -body {
    set figures [figures_of limit_over]
    list [check $figures {clk_a_ff 0.12 clk_b_ff 0.201 clk_c_ff 0.05 clk_coupling_ff 0.201}] \
        [expr {[dict get $figures clk_coupling_ff] > 0.2}]
} -result {ok 1}

test coupling-limit-2 {0.199 fF from CLK to B reads just under the limit} -body {
    set figures [figures_of limit_under]
    list [check $figures {clk_a_ff 0.12 clk_b_ff 0.199 clk_c_ff 0.05 clk_coupling_ff 0.199}] \
        [expr {[dict get $figures clk_coupling_ff] < 0.2}]
} -result {ok 1}

# ============================================================================
# Sums and node order
# ============================================================================

test coupling-sum-1 {capacitors in parallel are summed, supply capacitors left out} -body {
    check [figures_of parallel] {clk_a_ff 0.01 clk_b_ff 0.15 clk_c_ff 0.02 clk_coupling_ff 0.15}
} -result ok

test coupling-order-1 {CLK first and node first both count} -body {
    check [figures_of orders] {clk_a_ff 0.07 clk_b_ff 0.03 clk_c_ff 0.04 clk_coupling_ff 0.07}
} -result ok

test coupling-greatest-1 {A the largest, written node first} -body {
    check [figures_of greatest_a] {clk_a_ff 0.15 clk_b_ff 0.05 clk_c_ff 0.10 clk_coupling_ff 0.15}
} -result ok

test coupling-greatest-2 {C the largest, written node first} -body {
    check [figures_of greatest_c] {clk_a_ff 0.10 clk_b_ff 0.05 clk_c_ff 0.15 clk_coupling_ff 0.15}
} -result ok

# ============================================================================
# Values and names
# ============================================================================

test coupling-units-1 {scale suffixes f, p, a, F and plain exponents} -body {
    check [figures_of units] {clk_a_ff 1.0 clk_b_ff 0.8002 clk_c_ff 1.0 clk_coupling_ff 1.0}
} -result ok

test coupling-names-1 {node names in any case, and net pieces joined} -body {
    check [figures_of names] {clk_a_ff 0.03 clk_b_ff 0.10 clk_c_ff 0.02 clk_coupling_ff 0.10}
} -result ok

test coupling-zero-1 {C present with no capacitor to CLK reads 0} -body {
    check [figures_of zero] {clk_a_ff 0.03 clk_b_ff 0.04 clk_c_ff 0 clk_coupling_ff 0.04}
} -result ok

# ============================================================================
# Several clock nets
# ============================================================================

test coupling-clocks-1 {CLK, CLKN and CLKI summed into each node, clock to clock left out} -body {
    lassign [run_bench [file join $cases clocks.spice] tspcdff_1 clk clkn clki] status figures
    list $status [check $figures {clk_a_ff 0.18 clk_b_ff 0.13 clk_c_ff 0.04 clk_coupling_ff 0.18}]
} -result {0 ok}

test coupling-clocks-2 {with no clock named, CLK alone is read} -body {
    lassign [run_bench [file join $cases clocks.spice] tspcdff_1] status figures
    list $status [check $figures {clk_a_ff 0.01 clk_b_ff 0 clk_c_ff 0 clk_coupling_ff 0.01}]
} -result {0 ok}

test coupling-clocks-3 {clock names in any case} -body {
    lassign [run_bench [file join $cases clocks.spice] tspcdff_1 CLK CLKN CLKI] status figures
    list $status [check $figures {clk_a_ff 0.18 clk_b_ff 0.13 clk_c_ff 0.04 clk_coupling_ff 0.18}]
} -result {0 ok}

test coupling-clocks-limit {two clock nets each under 0.2 fF to B, together 0.201 fF, read past the limit} -body {
    lassign [run_bench [file join $cases clocks_over.spice] tspcdff_1 clk clkn clki] status figures
    list $status [check $figures {clk_b_ff 0.201 clk_coupling_ff 0.201}] \
        [expr {[dict get $figures clk_coupling_ff] > 0.2}]
} -result {0 ok 1}

test coupling-clocks-fail-1 {a named clock net absent from the subcircuit} -body {
    refusal [file join $cases limit_under.spice] tspcdff_1 clk clki
} -result {1 0 {coupling.tcl: node CLKI is not in subcircuit tspcdff_1}}

test coupling-clocks-fail-2 {a node named as a clock net} -body {
    refusal [file join $cases clocks.spice] tspcdff_1 clk a
} -result {1 0 {coupling.tcl: usage: tclsh benches/coupling.tcl ?CELL ?CLOCK ...??, and a is a node, not a clock}}

# ============================================================================
# Refusals
# ============================================================================

test coupling-fail-1 {missing netlist} -body {
    refusal [file join $cases absent.spice]
} -match glob -result {1 0 {coupling.tcl: cannot read the netlist: *}}

test coupling-fail-2 {SIGNOFF_NETLIST not set} -body {
    refusal ""
} -result {1 0 {coupling.tcl: SIGNOFF_NETLIST is not set}}

test coupling-fail-3 {capacitor value with a stray letter} -body {
    refusal [file join $cases garbled_value.spice]
} -match glob -result {1 0 {coupling.tcl: line 4: value 8.19e-16x *}}

test coupling-fail-4 {capacitor line with no value} -body {
    refusal [file join $cases garbled_short.spice]
} -result {1 0 {coupling.tcl: line 4: cannot read capacitor 'Cw1 CLK b'}}

test coupling-fail-5 {unit after the scale is refused} -body {
    refusal [file join $cases garbled_unit.spice]
} -match glob -result {1 0 {coupling.tcl: line 4: value 0.8pF *}}

test coupling-fail-6 {negative capacitor} -body {
    refusal [file join $cases negative.spice]
} -result {1 0 {coupling.tcl: line 4: value -8e-16 is negative}}

test coupling-fail-7 {node C absent from the subcircuit} -body {
    refusal [file join $cases no_node.spice]
} -result {1 0 {coupling.tcl: node C is not in subcircuit tspcdff_1}}

test coupling-fail-8 {no subcircuit for the cell} -body {
    refusal [file join $cases no_subckt.spice]
} -match glob -result {1 0 {coupling.tcl: no subcircuit tspcdff_1 in *}}

test coupling-fail-9 {subcircuit with no .ends} -body {
    refusal [file join $cases no_ends.spice]
} -result {1 0 {coupling.tcl: subcircuit tspcdff_1 has no .ends}}

test coupling-fail-10 {another cell named on the command line} -body {
    refusal [file join $cases limit_under.spice] nokit_1
} -match glob -result {1 0 {coupling.tcl: no subcircuit nokit_1 in *}}

# ============================================================================
# Against a simulation
# ============================================================================

# The capacitors of the case netlist are simulated at the top level. CLK
# rises by 1 V in 1 ns and every other net is held at 0 V by its own source,
# so the charge through B's source divided by 1 V is the capacitance from CLK
# to B alone. The devices are left out, because the bench reads capacitors only.
proc simulated_clk_b {netlist} {
    global rundir
    set step 1.0
    set handle [open $netlist]
    set text [read $handle]
    close $handle

    set deck "charge from CLK into B\n"
    set held {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        append deck "[join $words]\n"
        foreach node [lrange $words 1 2] {
            set node [string tolower $node]
            if {$node ne "clk" && $node ni $held} {
                lappend held $node
            }
        }
    }
    append deck "vclk clk 0 pwl(0 0 1n $step 2n $step)\n"
    foreach node $held {
        append deck "vhold_$node $node 0 0\n"
    }
    append deck ".tran 1p 2n 0 1p\n"
    append deck ".meas tran charge_b integ i(vhold_b) from=0 to=2n\n"
    append deck ".control\nset num_threads=1\n.endc\n.end\n"

    set path [file join $rundir simulated.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice: $output"
    }
    if {![regexp -line {^\s*charge_b\s*=\s*(\S+)} $output -> charge]} {
        error "ngspice printed no charge_b"
    }
    # The charge enters B's source at its positive node, so it is positive.
    return [expr {$charge / $step * 1e15}]
}

test coupling-sim-1 {clk_b_ff agrees with the charge through B's source within 2%} -body {
    set netlist [file join $cases simulated.spice]
    lassign [run_bench $netlist] status figures
    set bench_b [dict get $figures clk_b_ff]
    set simulated [simulated_clk_b $netlist]
    list $status [expr {abs($simulated - $bench_b) <= 0.02 * abs($simulated)}] \
        [format %.3f $bench_b]
} -result {0 1 0.187}

cleanupTests
