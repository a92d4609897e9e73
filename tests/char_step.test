# ----------------------------------------------------------------------------
# char_step.test    tspcdff_1 tables against other data histories and steps
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/char_support.tcl
foreach part {corners cells spice measure} {
    source char/$part.tcl
}

set work build/tests/char_step

# ============================================================================
# Runs of the characteriser's own decks
# ============================================================================

# tspcdff_1 is extracted as signoff extracts every cell, into a folder of
# its own, and each case gets the characteriser's context at one corner.
proc cell_context {corner_name folder} {
    global work env netlist
    if {![info exists netlist]} {
        file delete -force $work
        exec signoff extract signoff/clockcells.toml tspcdff_1 \
            --out $work/extract --to $work/netlists 2>@1
        set netlist [file normalize $work/netlists/tspcdff_1.spice]
    }
    set corner [corners::find [corners::read signoff/clockcells.limits.toml] $corner_name]
    set found [cells::read_netlist $netlist tspcdff_1]
    set folder [file normalize $work/$folder]
    spice::prepare $folder
    return [dict create key $corner_name/tspcdff_1 cell tspcdff_1 corner $corner \
        row [dict get [cells::read_table char/cells.table] tspcdff_1] \
        ports [dict get $found ports] nodes [dict get $found nodes] \
        vdd [dict get $corner vdd] temp [dict get $corner temp] \
        section mos_[dict get $corner process] \
        models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] \
        netlist $netlist folder $folder \
        slews {10e-12 30e-12 80e-12 200e-12 500e-12} loads {1e-15 3e-15 10e-15 30e-15 100e-15} \
        constraint_slews {10e-12 80e-12 500e-12} data_slew 10e-12]
}

proc run_tasks {args} {
    set spice::jobs 2
    set spice::stopping 0
    set task::errors {}
    foreach command $args {
        task::spawn {*}$command
    }
    set errors [task::wait_all]
    if {[llength $errors] > 0} {
        error [join $errors \n]
    }
}

# The table may lie below a figure by 5% of it or 2 ps, the re-simulation
# tolerance of the statement of work.
proc tolerance {figure} {
    return [expr {max(0.05 * abs($figure), 2e-12)}]
}

# ============================================================================
# Data history
# ============================================================================

# A history named middle takes the characteriser's hold deck with D's
# earlier change in the clock-low phase, and moves that change to the middle
# of the clock-high phase before the tested edge.
rename measure::constraint_run measure::constraint_run_as_built
proc measure::constraint_run {context kind history value data_slew clock_slew offset relaxed} {
    if {$history ne "middle"} {
        return [constraint_run_as_built $context $kind $history $value $data_slew $clock_slew $offset $relaxed]
    }
    set result [constraint_run_as_built $context $kind low $value $data_slew $clock_slew $offset $relaxed]
    lassign $result text required t2 tstop
    set timing [constraint_timing $data_slew $clock_slew]
    set middle [expr {[dict get $timing t1] + [dict get $timing high] / 2.0}]
    set ramp [dict get $timing data_ramp]
    set edges [list [list $middle $ramp] [list [expr {$t2 + $offset}] $ramp]]
    set source "v_d d 0 pwl([spice::pwl [dict get $context vdd] [expr {1 - $value}] $edges])"
    if {[regsub -line {^v_d d 0 pwl\(.*\)$} $text $source text] != 1} {
        error "no D source in the hold deck"
    }
    return [list $text $required $t2 $tstop]
}

proc hold_with_early_change {context value direction} {
    set library lib/clockcells_[dict get $context corner name].lib
    set table [expr {1e-9 * [timing_value $library tspcdff_1 D CLK hold_rising ${direction}_constraint]}]
    set ::history_figure {}
    proc search_task {context value table} {
        set ::history_figure [measure::search "hold with an early change" $table 0 -1.0 \
            [list measure::constraint_passes $context hold middle $value 0 0]]
    }
    run_tasks [list measure::relaxed_point $context 0 $value] [list search_task $context $value $table]
    return [table_covers $::history_figure $table "hold of D $direction with D's earlier change in the clock-high phase"]
}

proc table_covers {figure table label} {
    if {![string is double -strict $figure] || ![string is double -strict $table]} {
        error "$label: no number in \"$figure\" or \"$table\""
    }
    if {$figure - $table > [tolerance $figure]} {
        return "$label: [measure::ps $figure] ps against [measure::ps $table] ps in the table"
    }
    return ok
}

test char-history-1 {hold of D falling at 10 ps slews, typical corner: D's earlier change in the clock-high phase} -body {
    hold_with_early_change [cell_context typ_1p20V_25C history] 1 fall
} -result ok

# ============================================================================
# Time step
# ============================================================================

# A step four times finer may move a figure by 1% or 0.5 ps, whichever is
# larger, and an energy by 1%.
proc delay_figures {corner i j folder} {
    run_tasks [list measure::delay_point [cell_context $corner $folder] $i $j]
    set result {}
    foreach kind {delay slew energy} {
        foreach direction {rise fall} {
            dict set result $kind,$direction $measure::figures($corner/tspcdff_1,$kind,$direction,$i,$j)
        }
    }
    return $result
}

# Every step bound of a deck, both numbers of its .tran line, is divided by
# four.
rename spice::run spice::run_as_built
proc spice::run {folder name text required} {
    if {$::finer} {
        if {![regexp -line {^\.tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)$} $text line step stop bound]} {
            error "$name: no .tran line with a step bound"
        }
        set quarter [num [expr {$step / 4.0}]]
        set text [string map [list $line ".tran $quarter $stop 0 [num [expr {$bound / 4.0}]]"] $text]
    }
    return [run_as_built $folder $name $text $required]
}
set finer 0

proc finer {script} {
    set ::finer 1
    try {
        return [uplevel 1 $script]
    } finally {
        set ::finer 0
    }
}

proc step_comparison {corner i j} {
    set coarse [delay_figures $corner $i $j coarse]
    set fine [finer {delay_figures $corner $i $j fine}]
    return [moved_figures $coarse $fine]
}

proc moved_figures {coarse fine} {
    if {[lsort [dict keys $coarse]] ne [lsort [dict keys $fine]] || [dict size $fine] == 0} {
        error "the two runs give different figures: [dict keys $coarse] and [dict keys $fine]"
    }
    set result {}
    dict for {key value} $fine {
        set allowed [expr {0.01 * abs($value)}]
        if {![string match energy,* $key]} {
            set allowed [expr {max($allowed, 0.5e-12)}]
        }
        set moved [expr {abs([dict get $coarse $key] - $value)}]
        if {$moved > $allowed} {
            lappend result "$key: [format %.5g [dict get $coarse $key]] against [format %.5g $value] at a step four times finer"
        }
    }
    return [expr {$result eq "" ? "ok" : $result}]
}

# ============================================================================
# Comparisons
# ============================================================================

test char-compare-1 {a table 2 ps or 5% below the figure is accepted, and just past that refused} -body {
    list [table_covers 0.0 -1.9e-12 x] [table_covers 0.0 -2.1e-12 x] \
        [table_covers 100e-12 95.1e-12 x] [table_covers 100e-12 94.9e-12 x] \
        [table_covers -100e-12 -104.9e-12 x] [table_covers 1e-12 5e-12 x]
} -result {ok {x: 0 ps against -2.1 ps in the table} ok {x: 100 ps against 94.9 ps in the table} ok ok}

test char-compare-2 {a missing figure or table is an error} -body {
    list [catch {table_covers {} 1e-12 x} message] $message
} -result {1 {x: no number in "" or "1e-12"}}

test char-compare-3 {1% or 0.5 ps for times and 1% for energies, in both orders} -body {
    set fine [dict create delay,rise 100e-12 slew,rise 20e-12 energy,rise 1e-14]
    set within [dict create delay,rise 100.9e-12 slew,rise 19.55e-12 energy,rise 1.009e-14]
    set past [dict create delay,rise 101.1e-12 slew,rise 19.45e-12 energy,rise 1.011e-14]
    list [moved_figures $within $fine] [llength [moved_figures $past $fine]] \
        [llength [moved_figures $fine $past]]
} -result {ok 3 3}

test char-compare-4 {runs that give different figures are an error} -body {
    list [catch {moved_figures [dict create delay,rise 1e-12] [dict create slew,rise 1e-12]}] \
        [catch {moved_figures {} {}}]
} -result {1 1}

test char-step-1 {CLK to Q at 500 ps clock slew and 10 fF, fast corner: a step four times finer} -body {
    step_comparison fast_1p32V_m40C 4 2
} -result ok

cleanupTests
