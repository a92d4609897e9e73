# ----------------------------------------------------------------------------
# longest_low.test    clock-low interval search on stub and real runs
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source char/spice.tcl

set bench   benches/longest_low.tcl
set cases   [file normalize tests/cases/longest_low]
set rundir  [file normalize build/tests/longest_low]
file delete -force $rundir
file mkdir $rundir

# One step of the search: 1 ns to 1 ms on a log scale in 10 steps
set resolution [expr {10 ** (6.0 / 1024)}]

# ============================================================================
# Running the bench
# ============================================================================

# Runs the bench as signoff does, in a folder of its own. Settings are
# environment variables for the run, the stub's among them; a stub run puts
# the stub first on the PATH.
proc run_bench {name settings args} {
    global bench rundir cases env
    set folder [file join $rundir $name]
    file mkdir $folder
    set saved {}
    set defaults [list SIGNOFF_NETLIST [file join $cases cells.spice] \
        SIGNOFF_HEADER [file join $cases header.spice] SIGNOFF_DIR $folder \
        PATH "[file join $cases stub]:$env(PATH)"]
    foreach {key value} [dict merge $defaults $settings] {
        if {[info exists env($key)]} {
            lappend saved $key $env($key)
        } else {
            lappend saved $key ""
        }
        set env($key) $value
    }
    set status [catch {exec tclsh $bench {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    foreach {key value} $saved {
        if {$value eq ""} {
            unset env($key)
        } else {
            set env($key) $value
        }
    }

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures $output]
}

# Exit status, number of figures and the last line of the message
proc refusal {name settings} {
    lassign [run_bench $name $settings] status figures output
    list [expr {$status != 0}] [dict size $figures] [lindex [split $output \n] end]
}

# The figure lies at most one step of the search below the threshold.
proc within_step {name settings threshold} {
    global resolution
    lassign [run_bench $name [concat [list STUB_THRESHOLD $threshold] $settings]] \
        status figures output
    if {$status} {
        return "exit $status: $output"
    }
    set low [expr {[dict get $figures longest_low_ns] * 1e-9}]
    list [expr {$low <= $threshold * (1 + 1e-6)}] \
        [expr {$low > $threshold / $resolution}] [dict get $figures longest_low_runs]
}

# ============================================================================
# Search on the stub simulator
# ============================================================================

test longest-low-search-1 {threshold near the low end} -body {
    within_step near_floor {} 1.5e-9
} -result {1 1 12}

test longest-low-search-2 {threshold near the high end} -body {
    within_step near_ceiling {} 8e-4
} -result {1 1 12}

test longest-low-search-3 {threshold at 14 us, the inverter copy the worse} -body {
    within_step inverter_worse {STUB_WORST inv} 14e-6
} -result {1 1 12}

test longest-low-search-4 {threshold at 14 us, the 1 fF copy the worse} -body {
    within_step capacitor_worse {STUB_WORST cap} 14e-6
} -result {1 1 12}

test longest-low-search-5 {every interval passes: the ceiling after two runs} -body {
    lassign [run_bench every_pass {STUB_THRESHOLD 2e-3}] status figures output
    list $status [dict get $figures longest_low_ns] [dict get $figures longest_low_runs] \
        [string match "*every interval up to the ceiling passes*" $output]
} -result {0 1e+06 2 1}

# ============================================================================
# Limit at the floor
# ============================================================================

# The stub's glitch at 1 ns is 10.02% of VDD with the first threshold and
# 9.98% with the second.
test longest-low-floor-1 {glitch just past 10% at 1 ns fails with the glitch} -body {
    refusal floor_over [list STUB_THRESHOLD [expr {1e-9 / 10 ** 0.01}]]
} -result {1 0 {longest_low.tcl: glitch of 10.0200% of VDD after 1 ns with CLK low, past 10%}}

# The last step of the search, at 1.01358 ns, still passes.
test longest-low-floor-2 {glitch just under 10% at 1 ns gives a figure within one step} -body {
    lassign [run_bench floor_under [list STUB_THRESHOLD [expr {1e-9 * 10 ** 0.01}]]] \
        status figures
    list $status [dict get $figures longest_low_ns] [dict get $figures longest_low_glitch_pct]
} -result {0 1.01358 9.9917}

# ============================================================================
# Inputs and runs that must fail
# ============================================================================

test longest-low-fail-1 {missing netlist} -body {
    refusal absent [list STUB_THRESHOLD 1e-6 SIGNOFF_NETLIST [file join $cases absent.spice]]
} -match glob -result {1 0 {longest_low.tcl: cannot read the netlist: *}}

test longest-low-fail-2 {netlist without the load cell} -body {
    refusal no_load [list STUB_THRESHOLD 1e-6 SIGNOFF_NETLIST [file join $cases no_load.spice]]
} -match glob -result {1 0 {longest_low.tcl: no subcircuit sg13g2_inv_1 in *}}

test longest-low-fail-3 {missing header} -body {
    refusal no_header [list STUB_THRESHOLD 1e-6 SIGNOFF_HEADER [file join $cases absent.spice]]
} -match glob -result {1 0 {longest_low.tcl: cannot read the header: *}}

test longest-low-fail-4 {run that prints its figures and exits 1} -body {
    refusal exit_first {STUB_THRESHOLD 1e-6 STUB_MODE exit}
} -result {1 0 {longest_low.tcl: ngspice failed on trial_01.sp (1 ns), see trial_01.log}}

test longest-low-fail-5 {the ceiling run fails after the floor passed} -body {
    refusal exit_ceiling {STUB_THRESHOLD 1e-6 STUB_MODE exit STUB_FAIL_ABOVE 1e-4}
} -result {1 0 {longest_low.tcl: ngspice failed on trial_02.sp (1e+06 ns), see trial_02.log}}

test longest-low-fail-6 {garbled figure in a run during the search} -body {
    refusal garbled {STUB_THRESHOLD 1e-6 STUB_MODE garbled STUB_FAIL_ABOVE 1e-8 STUB_FAIL_BELOW 1e-3}
} -match glob -result {1 0 {longest_low.tcl: ngspice error on trial_03.sp (1000 ns): cannot read "q_glitch_inv_pct    =  7.0x"}}

test longest-low-fail-7 {failed measure leaves the trial undecided} -body {
    refusal missing {STUB_THRESHOLD 1e-6 STUB_MODE missing}
} -result {1 0 {longest_low.tcl: trial_01.sp (1 ns): no value for q_glitch_inv_pct, see trial_01.log}}

test longest-low-fail-8 {interval for a single trial that is not a number} -body {
    lassign [run_bench bad_at {STUB_THRESHOLD 1e-6} -at 100ns] status figures output
    list $status [dict size $figures] $output
} -result {1 0 {longest_low.tcl: -at needs an interval in seconds}}

# ============================================================================
# Against the glitch bench
# ============================================================================

# The extracted flip-flop and inverter come from signoff extract, with its
# logs in a folder of their own, and the run is at the fast corner, where
# the interval is shortest.
proc real_inputs {} {
    global rundir env
    set work [file join $rundir real]
    file mkdir $work
    exec signoff extract signoff/clockcells.toml tspcdff_1 sg13g2_inv_1 \
        --out $work/extract --to $work/netlists 2>@1
    set netlist [file join $work cells.spice]
    set channel [open $netlist w]
    foreach cell {tspcdff_1 sg13g2_inv_1} {
        set source [open [file join $work netlists $cell.spice]]
        puts $channel [read $source]
        close $source
    }
    close $channel

    set header [file join $work header.spice]
    set channel [open $header w]
    puts $channel "* fast_1p32V_m40C"
    puts $channel ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models \
        cornerMOSlv.lib] mos_ff"
    puts $channel ".temp -40"
    puts $channel ".param vdd=1.32"
    close $channel
    return [list $netlist $header]
}

# benches/glitch.sp with one capture after the long interval at a period of
# the interval plus the 0.5 ns high time. Its 1 ps step over microseconds is
# far too slow, so the maximum step is relaxed and a breakpoint source gives
# 1 ps steps around the measured edge, as the search bench does.
proc glitch_bench_at {low netlist header} {
    global rundir
    set channel [open benches/glitch.sp]
    set lines [split [read $channel] \n]
    close $channel

    set period [expr {$low + 0.5e-9}]
    set third  [expr {0.5e-9 + 2 * $period}]
    set ticks [spice::ticks [list \
        [list 0.4e-9 1.6e-9 2e-12] \
        [list [expr {0.4e-9 + $period}] [expr {1.6e-9 + $period}] 2e-12] \
        [list [expr {$third - 0.25e-9}] [expr {$third + 1e-9}] 1e-12]]]
    set found [lsearch -all -regexp $lines {^\.tran\s}]
    if {[llength $found] != 1} {
        error "glitch.sp: [llength $found] .tran lines, expected 1"
    }
    lset lines [lindex $found 0] "$ticks.tran 1p {window_to + 0.25n} 0 5n"
    set end [lsearch -regexp $lines {^\.end\s*$}]
    set lines [linsert $lines $end ".param period = [spice::num $period]" ".param captures = 1"]
    set lines [linsert $lines 1 ".include $header" ".include $netlist"]

    set folder [file join $rundir glitch_bench]
    spice::prepare $folder
    set channel [open [file join $folder glitch.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b glitch.sp 2>@1} output]
    cd $here
    if {$status} {
        error "glitch bench failed: [string range $output end-400 end]"
    }
    return [dict get [spice::parse $output] values q_glitch_pct]
}

test longest-low-sim-1 {glitch at the found interval agrees with the glitch bench within 0.2% of VDD} -body {
    lassign [real_inputs] netlist header
    lassign [run_bench real [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header \
        PATH $env(PATH)]] status figures output
    if {$status} {
        error $output
    }
    set low [expr {[dict get $figures longest_low_ns] * 1e-9}]
    set ours [dict get $figures longest_low_glitch_pct]
    set theirs [glitch_bench_at $low $netlist $header]
    list [expr {abs($ours - $theirs) <= 0.2}] [expr {$theirs <= 10}] \
        [expr {$low > 1e-6 && $low < 1e-4}]
} -result {1 1 1}

cleanupTests
