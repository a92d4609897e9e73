# ----------------------------------------------------------------------------
# keeper_ratio.test    keeper current-ratio bench on written netlists
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source char/spice.tcl

set bench   benches/keeper_ratio.tcl
set cases   [file normalize tests/cases/keeper_ratio]
set rundir  [file normalize build/tests/keeper_ratio]
file delete -force $rundir
file mkdir $rundir

# Typical corner, as signoff writes its header
proc write_header {path library} {
    set channel [open $path w]
    puts $channel "* typ_1p20V_25C"
    puts $channel ".lib $library mos_tt"
    puts $channel ".temp 25"
    puts $channel ".param vdd=1.2"
    close $channel
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
write_header $rundir/header.spice [file join $models cornerMOSlv.lib]
write_header $rundir/nokit.spice [file join $env(PDK_ROOT) nokit cornerMOSlv.lib]

# ============================================================================
# Running the bench
# ============================================================================

# Runs the bench as signoff does, in a folder of its own, and returns its
# exit status, figures and message. A stub folder goes first on the PATH.
proc run_bench {name netlist {header header.spice} {stub ""}} {
    global bench rundir env
    set folder [file join $rundir $name]
    file mkdir $folder
    set path $env(PATH)
    set env(SIGNOFF_NETLIST) $netlist
    set env(SIGNOFF_HEADER)  [file join $rundir $header]
    set env(SIGNOFF_DIR)     $folder
    if {$stub ne ""} {
        set env(PATH) "$stub:$path"
    }
    set status [catch {exec tclsh $bench 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    set env(PATH) $path
    unset env(SIGNOFF_NETLIST) env(SIGNOFF_HEADER) env(SIGNOFF_DIR)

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
    lassign [run_bench $name [file join $cases $name.spice]] status figures output
    if {$status != 0} {
        return "exit $status: $output"
    }
    return $figures
}

# Exit status, number of figures and the last line of the message
proc refusal {name netlist args} {
    lassign [run_bench $name $netlist {*}$args] status figures output
    list [expr {$status != 0}] [dict size $figures] [lindex [split $output \n] end]
}

# Compares each expected figure within a tolerance in its own unit.
proc check {figures expected tolerance} {
    if {[llength $figures] % 2} {
        return $figures
    }
    set wrong {}
    foreach {key want} $expected {
        if {![dict exists $figures $key]} {
            lappend wrong "$key missing"
        } elseif {abs([dict get $figures $key] - $want) > $tolerance} {
            lappend wrong "$key = [dict get $figures $key], expected $want"
        }
    }
    if {[llength $wrong] == 0} {
        return ok
    }
    return [join $wrong "; "]
}

# Figures of base.spice at tt, from the bench itself. The currents are
# compared with a second deck below.
set base {
    stage2_ua 276.0420  gi1_ua 48.0962  ratio_stage2 5.7394
    stage3_ua 176.5159  gi2_ua 60.9517  ratio_stage3 2.8960
}

# ============================================================================
# Stacks found by their connections
# ============================================================================

test keeper-ratio-find-1 {one stack in each pull-down} -body {
    check [figures_of base] $base 0.0002
} -result ok

test keeper-ratio-find-2 {devices listed in reverse order} -body {
    check [figures_of device_order] $base 0.0002
} -result ok

test keeper-ratio-find-3 {drain and source swapped on every device line} -body {
    check [figures_of net_order] $base 0.0002
} -result ok

test keeper-ratio-find-4 {the other gate at the top of every stack} -body {
    check [figures_of gate_order] $base 0.0002
} -result ok

test keeper-ratio-find-5 {a second stack in stages 2 and 3 adds its current} -body {
    check [figures_of parallel] {
        stage2_ua 552.0841  gi1_ua 48.0962  ratio_stage2 11.4787
        stage3_ua 353.0318  gi2_ua 60.9517  ratio_stage3 5.7920
    } 0.0002
} -result ok

test keeper-ratio-find-6 {a stack whose inner node has a third device is not counted} -body {
    lassign [run_bench shared_middle [file join $cases shared_middle.spice]] status figures output
    list $status [check $figures $base 0.0002] \
        [regexp -all {stage2: not counted: XMN3X and XMN2[XY] } $output]
} -result {0 ok 2}

test keeper-ratio-find-7 {extracted form: renumbered devices, areas and wiring capacitors} -body {
    check [figures_of extracted_style] $base 0.0002
} -result ok

# ============================================================================
# Limit
# ============================================================================

test keeper-ratio-limit-1 {stage 2 just under six times GI1, stage 3 just over} -body {
    set figures [figures_of limit_under]
    list [check $figures {ratio_stage2 5.9908 ratio_stage3 6.0110} 0.0002] \
        [expr {[dict get $figures ratio_stage2] < 6}] \
        [expr {[dict get $figures ratio_stage3] > 6}]
} -result {ok 1 1}

test keeper-ratio-limit-2 {stage 2 just over six times GI1, stage 3 just under} -body {
    set figures [figures_of limit_over]
    list [check $figures {ratio_stage2 6.0110 ratio_stage3 5.9908} 0.0002] \
        [expr {[dict get $figures ratio_stage2] > 6}] \
        [expr {[dict get $figures ratio_stage3] < 6}]
} -result {ok 1 1}

# ============================================================================
# Missing and ambiguous paths
# ============================================================================

test keeper-ratio-path-1 {no stage-3 stack} -body {
    refusal missing_stage3 [file join $cases missing_stage3.spice]
} -result {1 0 {keeper_ratio.tcl: stage3: no path from C to VSS gated by B and CLK}}

test keeper-ratio-path-2 {GI1 without its CLK-gated device} -body {
    refusal missing_gi1 [file join $cases missing_gi1.spice]
} -result {1 0 {keeper_ratio.tcl: gi1: no path from A to VSS gated by B and CLK}}

test keeper-ratio-path-3 {the only stage-2 inner node also on a gate} -body {
    refusal middle_gate [file join $cases middle_gate.spice]
} -result {1 0 {keeper_ratio.tcl: stage2: no path from B to VSS gated by CLK and A}}

test keeper-ratio-path-4 {GI1 and GI2 sharing one CLK-gated device} -body {
    refusal shared_keeper [file join $cases shared_keeper.spice]
} -match glob -result {1 0 {keeper_ratio.tcl: gi1: ambiguous path from A to VSS gated by B and CLK: XMG1N0 and XMG1N1 *}}

# ============================================================================
# Inputs that must fail
# ============================================================================

test keeper-ratio-fail-1 {missing netlist} -body {
    refusal absent [file join $cases absent.spice]
} -match glob -result {1 0 {keeper_ratio.tcl: cannot read the netlist: *}}

test keeper-ratio-fail-2 {device line without its bulk} -body {
    refusal garbled_nodes [file join $cases garbled_nodes.spice]
} -result {1 0 {keeper_ratio.tcl: line 8: sg13_lv_nmos device XMN2 has 3 nodes, expected 4}}

test keeper-ratio-fail-3 {width that is not a length} -body {
    refusal garbled_width [file join $cases garbled_width.spice]
} -result {1 0 {keeper_ratio.tcl: line 8: w of XMN2: 1.26uu is not a length}}

test keeper-ratio-fail-4 {stray word after the parameters} -body {
    refusal garbled_word [file join $cases garbled_word.spice]
} -match glob -result {1 0 {keeper_ratio.tcl: line 8: '1' after the parameters *}}

test keeper-ratio-fail-5 {another cell named on the command line} -body {
    set env(SIGNOFF_NETLIST) [file join $cases base.spice]
    set env(SIGNOFF_HEADER) [file join $rundir header.spice]
    set env(SIGNOFF_DIR) [file join $rundir other_cell]
    set status [catch {exec tclsh $bench nokit_1 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    unset env(SIGNOFF_NETLIST) env(SIGNOFF_HEADER) env(SIGNOFF_DIR)
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {keeper_ratio.tcl: no subcircuit nokit_1 in *}}

# ============================================================================
# Runs that must fail
# ============================================================================

test keeper-ratio-run-1 {model library missing from the header} -body {
    refusal nokit [file join $cases base.spice] nokit.spice
} -match glob -result {1 0 {*keeper_ratio.tcl: ngspice failed on *}}

test keeper-ratio-run-2 {simulator that prints every current and exits 1} -body {
    refusal stub_exit [file join $cases base.spice] header.spice \
        [file join $cases stub_exit]
} -match glob -result {1 0 {keeper_ratio.tcl: ngspice failed on *}}

test keeper-ratio-run-3 {simulator that prints a garbled current} -body {
    refusal stub_garbled [file join $cases base.spice] header.spice \
        [file join $cases stub_garbled]
} -match glob -result {1 0 {keeper_ratio.tcl: ngspice error on *cannot read "path_3 = 1.77e-04x"}}

# ============================================================================
# Against a second deck
# ============================================================================

# second.sp holds the stacks of base.spice as a deck of its own, each measured by
# a 0 V source at its foot rather than at its top.
test keeper-ratio-sim-1 {currents agree with the second deck within 0.5%} -body {
    set figures [figures_of base]
    set folder [file join $rundir second]
    spice::prepare $folder
    file copy -force [file join $cases second.sp] [file join $rundir header.spice] $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b second.sp 2>@1} output]
    cd $here
    set values [dict get [spice::parse $output] values]
    set result $status
    foreach name {stage2_ua gi1_ua stage3_ua gi2_ua} {
        set second [dict get $values second_$name]
        lappend result [expr {abs([dict get $figures $name] - $second) <= 0.005 * $second}]
    }
    set result
} -result {0 1 1 1 1}

cleanupTests
