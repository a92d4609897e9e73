# ----------------------------------------------------------------------------
# measure.tcl    delay, constraint, capacitance, energy and leakage runs
# ----------------------------------------------------------------------------

namespace eval measure {
    variable figures
    variable widened {}
    variable counter 0

    # Search and acceptance rules
    variable resolution     0.2e-12
    variable first_half     400e-12
    variable later_half     100e-12
    variable reach          0.9e-9
    variable push_out       1.10
    variable rail_share     0.10
    variable settled_share  0.02

    # Thresholds as shares of the swing
    variable delay_level    0.5
    variable slew_low       0.2
    variable slew_high      0.8

    # Largest time step of every deck, chosen so that a step four times
    # finer moves no figure of tspcdff_1 by more than 1% or 0.5 ps
    variable max_step       2e-12

    # Guard after a clock edge before D may change in the high phase
    variable guard          0.4e-9
}

# ============================================================================
# Rules
# ============================================================================

# CLK to Q may exceed its value with relaxed data by no more than 10%.
proc measure::within_push_out {delay relaxed} {
    variable push_out
    return [expr {$delay <= $push_out * $relaxed}]
}

# A settled output lies within 10% of the rail that it must reach.
proc measure::at_rail {value level vdd} {
    variable rail_share
    if {$level} {
        return [expr {$value >= (1.0 - $rail_share) * $vdd}]
    }
    return [expr {$value <= $rail_share * $vdd}]
}

proc measure::larger {a b} {
    return [expr {$a >= $b ? $a : $b}]
}

proc measure::greatest {values} {
    if {[llength $values] == 0} {
        error "no values to pick from"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Slew from the 20% and 80% crossings of one output edge.
proc measure::slew_of {direction t20 t80} {
    if {$direction eq "rise"} {
        return [expr {$t80 - $t20}]
    }
    return [expr {$t20 - $t80}]
}

# Internal energy: supply charge times VDD, less leakage over the window and
# less the load's CV^2 when the supply charged it (output rising).
proc measure::energy {vdd supply_charge leak_current seconds load direction} {
    set value [expr {$vdd * ($supply_charge - $leak_current * $seconds)}]
    if {$direction eq "rise"} {
        set value [expr {$value - $load * $vdd * $vdd}]
    }
    return $value
}

# Charge into the pin over its ramp, divided by the swing.
proc measure::capacitance {charge vdd direction} {
    if {$direction eq "rise"} {
        return [expr {$charge / $vdd}]
    }
    return [expr {-$charge / $vdd}]
}

# ============================================================================
# Decks
# ============================================================================

proc measure::net {pin suffix} {
    return [string tolower $pin]$suffix
}

# One instance of the cell, with its ties and open pins.
proc measure::instance {context name suffix} {
    set row [dict get $context row]
    set nets {}
    foreach port [dict get $context ports] {
        if {$port eq [dict get $row power]} {
            lappend nets vdd$suffix
        } elseif {$port eq [dict get $row ground]} {
            lappend nets 0
        } elseif {[set tie [lsearch -inline -glob [dict get $row tie] $port=*]] ne ""} {
            lappend nets [expr {[string index $tie end] ? "vdd$suffix" : "0"}]
        } elseif {$port in [dict get $row open]} {
            lappend nets open_[net $port $suffix]
        } else {
            lappend nets [net $port $suffix]
        }
    }
    return "$name [join $nets] [dict get $context cell]\n"
}

# The step is bounded by .tran alone. Breakpoints would not serve, because
# ngspice takes the first step after each breakpoint by backward Euler.
proc measure::transient {context title waves load tstop measures} {
    variable max_step

    # Where the steps meet a breakpoint or the stop time within rounding
    # error, ngspice tries a step of under 1e-21 s, which does not converge.
    # A breakpoint within minbreak (5e-5 of the step, the default of ngspice
    # without XSPICE) of the last time point is dropped. The stop is never
    # dropped, so the stop time is set 0.37 of a step past a whole
    # picosecond, off the grid of steps that follow a breakpoint at a round
    # time.
    set stop [expr {ceil($tstop / 1e-12 - 1e-6) * 1e-12 + 0.37 * $max_step}]
    set vdd [dict get $context vdd]
    set text [spice::header $context $title]
    append text "vvdd vdd 0 [spice::num $vdd]\n"
    foreach pin [cells::inputs [dict get $context row]] {
        lassign [dict get $waves $pin] level edges
        append text "v_[net $pin {}] [net $pin {}] 0 pwl([spice::pwl $vdd $level $edges])\n"
    }
    append text [instance $context xdut ""]
    append text "cload [net [cells::output [dict get $context row]] {}] 0 [spice::num $load]\n"
    append text ".options minbreak=[spice::num [expr {5e-5 * $max_step}]]\n"
    append text ".tran [spice::num $max_step] [spice::num $stop] 0 [spice::num $max_step]\n"
    append text [join $measures \n]\n
    append text ".end\n"
    return $text
}

# Measure lines
proc measure::cross {name net share direction after vdd} {
    return ".meas tran $name when v($net)=[spice::num [expr {$share * $vdd}]] $direction=1 td=[spice::num $after]"
}

proc measure::find {name net time} {
    return ".meas tran $name find v($net) at=[spice::num $time]"
}

proc measure::extreme {name kind net from to} {
    return ".meas tran $name $kind v($net) from=[spice::num $from] to=[spice::num $to]"
}

proc measure::integral {name source from to} {
    return ".meas tran $name integ i($source) from=[spice::num $from] to=[spice::num $to]"
}

proc measure::average {name source from to} {
    return ".meas tran $name avg i($source) from=[spice::num $from] to=[spice::num $to]"
}

# ============================================================================
# Sequences
# ============================================================================

# A sequence toggles one input a step, a gap apart, with every edge at the
# given slew. It returns the waveforms, the edge times and the level of every
# input after each step.
proc measure::sequence {context steps slew gap} {
    set row [dict get $context row]
    set ramp [spice::ramp $slew]
    set levels [dict create]
    set edges [dict create]
    foreach pin [cells::inputs $row] {
        dict set levels $pin 0
        dict set edges $pin {}
    }
    set start $levels
    set times {}
    set after {}
    set time [expr {0.1e-9 + $ramp / 2.0}]
    foreach pin $steps {
        dict lappend edges $pin [list $time $ramp]
        dict set levels $pin [expr {1 - [dict get $levels $pin]}]
        lappend times $time
        lappend after $levels
        set time [expr {$time + $gap}]
    }
    set waves [dict create]
    foreach pin [cells::inputs $row] {
        dict set waves $pin [list [dict get $start $pin] [dict get $edges $pin]]
    }
    return [list $waves $times $after $time]
}

# Expected output after each step of a sequence: a flip-flop takes D on a
# rising clock edge, a buffer or inverter follows its input.
proc measure::expected_outputs {context steps levels_after} {
    set row [dict get $context row]
    set kind [dict get $row kind]
    set state 0
    set result {}
    foreach pin $steps levels $levels_after {
        switch -- $kind {
            flop {
                set clock [dict get $levels [dict get $row clock]]
                if {$pin eq [dict get $row clock] && $clock == 1} {
                    set state [dict get $levels [dict get $row data]]
                }
            }
            buffer   { set state [dict get $levels [dict get $row input]] }
            inverter { set state [expr {1 - [dict get $levels [dict get $row input]]}] }
        }
        lappend result $state
    }
    return $result
}

# ============================================================================
# Delay and slew tables
# ============================================================================

# One run per table point: the output rises once and falls once, each after
# relaxed data, and both edges are measured with their energy.
proc measure::delay_point {context i j} {
    variable delay_level
    variable slew_low
    variable slew_high
    variable settled_share
    variable figures

    set row    [dict get $context row]
    set vdd    [dict get $context vdd]
    set slew   [lindex [dict get $context slews] $i]
    set load   [lindex [dict get $context loads] $j]
    set ramp   [spice::ramp $slew]
    set output [net [cells::output $row] {}]

    # Output settling grows with the load.
    set settle [expr {1.0e-9 + $load * 4e4}]

    if {[dict get $row kind] eq "flop"} {
        set clock [dict get $row clock]
        set data  [dict get $row data]
        set data_ramp [spice::ramp [dict get $context data_slew]]
        set high  [expr {$ramp + $settle}]
        set low   [expr {$ramp + $data_ramp + 1.0e-9}]
        set t0    [expr {0.1e-9 + $ramp / 2.0}]
        set t1    [expr {$t0 + $high + $low}]
        set t2    [expr {$t1 + $high + $low}]
        set waves [dict create \
            $clock [list 0 [list [list $t0 $ramp] [list [expr {$t0 + $high}] $ramp] \
                [list $t1 $ramp] [list [expr {$t1 + $high}] $ramp] [list $t2 $ramp]]] \
            $data [list 0 [list [list [expr {$t0 + $high + $low / 2.0}] $data_ramp] \
                [list [expr {$t1 + $high + $low / 2.0}] $data_ramp]]]]
        set tstop [expr {$t2 + $high - $ramp / 2.0}]
        set events [list [list rise $t1 [expr {$t1 + $high - $ramp / 2.0}]] \
                         [list fall $t2 $tstop]]
    } else {
        set input [dict get $row input]
        set t1    [expr {0.2e-9 + $ramp / 2.0}]
        set t2    [expr {$t1 + $ramp + $settle}]
        set tstop [expr {$t2 + $ramp / 2.0 + $settle}]
        set waves [dict create $input [list 0 [list [list $t1 $ramp] [list $t2 $ramp]]]]
        if {[dict get $row kind] eq "buffer"} {
            set events [list [list rise $t1 [expr {$t2 - $ramp / 2.0}]] [list fall $t2 $tstop]]
        } else {
            set events [list [list fall $t1 [expr {$t2 - $ramp / 2.0}]] [list rise $t2 $tstop]]
        }
    }

    set measures {}
    foreach event $events {
        lassign $event direction time end
        set start [expr {$time - $ramp / 2.0}]
        set end   [expr {$end - 1e-12}]
        lappend measures \
            [cross ${direction}_t50 $output $delay_level $direction $start $vdd] \
            [cross ${direction}_t20 $output $slew_low $direction $start $vdd] \
            [cross ${direction}_t80 $output $slew_high $direction $start $vdd] \
            [find ${direction}_end $output $end] \
            [integral ${direction}_supply vvdd $start $end] \
            [average ${direction}_leak vvdd [expr {$end - 0.2e-9}] $end]
    }
    set name delay_${i}_$j
    set required {}
    foreach direction {rise fall} {
        foreach key {t50 t20 t80 end supply leak} {
            lappend required ${direction}_$key
        }
    }
    set text [transient $context "delay and slew at slew [spice::num $slew], load [spice::num $load]" \
        $waves $load $tstop $measures]
    set values [spice::run [dict get $context folder] $name $text $required]

    foreach event $events {
        lassign $event direction time end
        set start [expr {$time - $ramp / 2.0}]
        set end   [expr {$end - 1e-12}]
        set level [expr {$direction eq "rise"}]
        set final [dict get $values ${direction}_end]
        if {abs($final - $level * $vdd) > $settled_share * $vdd} {
            error "$name: output at [spice::num $final] V has not settled after its $direction"
        }
        set delay [expr {[dict get $values ${direction}_t50] - $time}]
        set slew_out [slew_of $direction [dict get $values ${direction}_t20] [dict get $values ${direction}_t80]]
        set supply [expr {-[dict get $values ${direction}_supply]}]
        set leak   [expr {-[dict get $values ${direction}_leak]}]
        set figures([dict get $context key],delay,$direction,$i,$j) $delay
        set figures([dict get $context key],slew,$direction,$i,$j) $slew_out
        set figures([dict get $context key],energy,$direction,$i,$j) [energy $vdd $supply $leak [expr {$end - $start}] $load $direction]
    }
}

# ============================================================================
# Pin capacitance and input energy
# ============================================================================

# Flip-flop inputs are toggled in every clock phase and stored state; CLK is
# toggled only with D equal to Q, so that no output edge is counted here.
namespace eval measure {
    variable flop_steps {
        {clock -}              {clock -}
        {clock clock_rise_q0}  {clock clock_fall_q0}
        {data data_rise_c0_q0} {data data_fall_c0_q0}
        {clock -}
        {data data_rise_c1_q0} {data data_fall_c1_q0}
        {clock -}              {data -}
        {clock -}              {clock -}
        {clock clock_rise_q1}  {clock clock_fall_q1}
        {data data_fall_c0_q1} {data data_rise_c0_q1}
        {clock -}
        {data data_fall_c1_q1} {data data_rise_c1_q1}
        {clock -}
    }
}

proc measure::passive_point {context i} {
    variable flop_steps
    variable figures

    set row    [dict get $context row]
    set vdd    [dict get $context vdd]
    set slew   [lindex [dict get $context slews] $i]
    set load   [lindex [dict get $context loads] 0]
    set ramp   [spice::ramp $slew]
    set output [net [cells::output $row] {}]

    if {[dict get $row kind] eq "flop"} {
        set steps {}
        set names {}
        foreach entry $flop_steps {
            lassign $entry role name
            lappend steps [dict get $row $role]
            lappend names $name
        }
    } else {
        set input [dict get $row input]
        set steps [list $input $input]
        set names [list input_rise input_fall]
    }
    set gap [expr {$ramp + 1.2e-9}]
    lassign [sequence $context $steps $slew $gap] waves times levels tstop
    set outputs [expected_outputs $context $steps $levels]

    set measures {}
    set required {}
    set count [llength $steps]
    for {set k 0} {$k < $count} {incr k} {
        set time  [lindex $times $k]
        set start [expr {$time - $ramp / 2.0}]
        set end   [expr {$start + $gap - 1e-12}]
        lappend measures [find out_$k $output $end]
        lappend required out_$k
        set name [lindex $names $k]
        if {$name eq "-"} {
            continue
        }
        set pin [lindex $steps $k]
        lappend measures \
            [integral ${name}_pin v_[net $pin {}] $start $end] \
            [integral ${name}_supply vvdd $start $end] \
            [average ${name}_leak vvdd [expr {$end - 0.2e-9}] $end]
        lappend required ${name}_pin ${name}_supply ${name}_leak
    }
    set text [transient $context "pin capacitance and input energy at slew [spice::num $slew]" \
        $waves $load $tstop $measures]
    set values [spice::run [dict get $context folder] passive_$i $text $required]

    for {set k 0} {$k < $count} {incr k} {
        if {![at_rail [dict get $values out_$k] [lindex $outputs $k] $vdd]} {
            error "passive_$i: output is not at [lindex $outputs $k] after step [expr {$k + 1}]"
        }
        set name [lindex $names $k]
        if {$name eq "-"} {
            continue
        }
        set pin [lindex $steps $k]
        set direction [expr {[dict get [lindex $levels $k] $pin] ? "rise" : "fall"}]
        set seconds [expr {$gap - 1e-12}]
        set charge [expr {-[dict get $values ${name}_pin]}]
        set figures([dict get $context key],pin,$pin,$direction,$i,$name) [capacitance $charge $vdd $direction]
        set supply [expr {-[dict get $values ${name}_supply]}]
        set leak [expr {-[dict get $values ${name}_leak]}]
        set figures([dict get $context key],passive,$pin,$direction,$i,$name) [energy $vdd $supply $leak $seconds 0 $direction]
    }
}

# ============================================================================
# Leakage
# ============================================================================

# Each state is reached in a transient. Its node voltages then start a DC
# operating point with the inputs held, and the power of every source there
# is the state's leakage.
proc measure::leakage {context} {
    variable figures

    set row    [dict get $context row]
    set vdd    [dict get $context vdd]
    set output [net [cells::output $row] {}]
    set slew   [dict get $context data_slew]
    set ramp   [spice::ramp $slew]
    set gap    [expr {$ramp + 2.0e-9}]

    if {[dict get $row kind] eq "flop"} {
        set clock [dict get $row clock]
        set data  [dict get $row data]
        set steps   [list $clock $clock $data $clock $data $clock $data $data $clock $data]
        set samples [list 0 1 1 1 1 1 1 0 1 1]
    } else {
        set input [dict get $row input]
        set steps   [list $input $input]
        set samples [list 1 1]
    }
    lassign [sequence $context $steps $slew $gap] waves times levels tstop
    set outputs [expected_outputs $context $steps $levels]

    set states {}
    set measures {}
    set required {}
    set index 0
    foreach time $times sample $samples levels_now $levels out $outputs {
        if {!$sample} {
            continue
        }
        set at [expr {$time - $ramp / 2.0 + $gap - 2e-12}]
        lappend states [list $levels_now $out]
        lappend measures [find s${index}_out $output $at]
        lappend required s${index}_out
        set node_index 0
        foreach node [dict get $context nodes] {
            lappend measures [find s${index}_n$node_index xdut.$node $at]
            lappend required s${index}_n$node_index
            incr node_index
        }
        incr index
    }
    set text [transient $context "states for leakage" $waves [lindex [dict get $context loads] 0] \
        $tstop $measures]
    set values [spice::run [dict get $context folder] leakage_states $text $required]

    # Operating points
    set text [spice::header $context "leakage in each state"]
    set lines {}
    set index 0
    foreach state $states {
        lassign $state levels_now out
        if {![at_rail [dict get $values s${index}_out] $out $vdd]} {
            error "leakage_states: output is not at $out in state [expr {$index + 1}]"
        }
        append text "vvdd$index vdd$index 0 [spice::num $vdd]\n"
        set power "-[spice::num $vdd]*i(vvdd$index)"
        foreach pin [cells::inputs $row] {
            set level [expr {[dict get $levels_now $pin] * $vdd}]
            append text "v_[net $pin $index] [net $pin $index] 0 [spice::num $level]\n"
            append power " - [spice::num $level]*i(v_[net $pin $index])"
        }
        append text [instance $context xdut$index $index]
        append text ".nodeset v([net [cells::output $row] $index])=[spice::num [dict get $values s${index}_out]]\n"
        set node_index 0
        foreach node [dict get $context nodes] {
            append text ".nodeset v(xdut$index.$node)=[spice::num [dict get $values s${index}_n$node_index]]\n"
            incr node_index
        }
        lappend lines "let power$index = $power" "print power$index"
        incr index
    }
    append text ".control\nop\n[join $lines \n]\n.endc\n.end\n"
    set required {}
    for {set k 0} {$k < [llength $states]} {incr k} {
        lappend required power$k
    }
    set values [spice::run [dict get $context folder] leakage $text $required]

    set result {}
    set index 0
    foreach state $states {
        lassign $state levels_now out
        set terms {}
        foreach pin [cells::inputs $row] {
            lappend terms [expr {[dict get $levels_now $pin] ? $pin : "!$pin"}]
        }
        if {[dict get $row kind] eq "flop"} {
            lappend terms [expr {$out ? "IQ" : "!IQ"}]
        }
        set power [dict get $values power$index]
        if {$power < -1e-12} {
            error "leakage: state [join $terms &] draws [spice::num $power] W, less than nothing"
        }
        lappend result [list [join $terms &] $power]
        incr index
    }
    set figures([dict get $context key],leakage) $result
}

# ============================================================================
# Constraints
# ============================================================================

# The clock edge under test is t2. An earlier edge t1 stores the opposite
# value, and D moves to the value under test long before t2 (relaxed) or at
# the tested time: before t2 by the setup time, or back after t2 by the hold
# time. The high phase after t1 leaves room for two data ramps after its
# guard.
proc measure::constraint_timing {data_slew clock_slew} {
    variable reach
    variable guard
    set clock_ramp [spice::ramp $clock_slew]
    set data_ramp  [spice::ramp $data_slew]
    set lead  [expr {$reach + $data_ramp + 0.1e-9}]
    set high  [expr {$clock_ramp + max(1.2e-9, $reach + $data_ramp / 2.0 + 0.4e-9, $guard + 2.0 * $data_ramp)}]
    set low   [expr {$lead + $data_ramp / 2.0 + $clock_ramp / 2.0 + 0.2e-9}]
    set t1    [expr {0.1e-9 + $clock_ramp / 2.0}]
    set t2    [expr {$t1 + $high + $low}]
    return [dict create clock_ramp $clock_ramp data_ramp $data_ramp lead $lead \
        high $high t1 $t1 t2 $t2 tstop [expr {$t2 + $high - $clock_ramp / 2.0}]]
}

# Data histories of a setup or hold run. D's change before the tested one
# comes in the clock-low phase before t2 (hold) or before t1 (setup), or it
# ends as CLK starts to fall after t1. For setup D then first takes the
# tested value once the guard after t1 has passed.
proc measure::data_edges {timing kind history offset} {
    variable guard
    dict with timing {}
    set tested [expr {$kind eq "setup" ? $t2 - $offset : $t2 + $offset}]
    set early [expr {$t1 + $high - $clock_ramp / 2.0 - $data_ramp / 2.0}]
    switch -- $kind/$history {
        relaxed/low { set times [list [expr {$t2 - $lead}]] }
        setup/low   { set times [list $tested] }
        setup/high  { set times [list [expr {$t1 + $clock_ramp / 2.0 + $guard + $data_ramp / 2.0}] $early $tested] }
        hold/low    { set times [list [expr {$t2 - $lead}] $tested] }
        hold/high   { set times [list $early $tested] }
        default     { error "no data history $history for a $kind run" }
    }
    set edges {}
    foreach time $times {
        lappend edges [list $time $data_ramp]
    }
    return $edges
}

# kind is relaxed, setup or hold, history low or high; value is the level
# stored at t2.
proc measure::constraint_run {context kind history value data_slew clock_slew offset relaxed} {
    variable reach
    variable delay_level
    variable slew_low
    variable slew_high
    variable push_out

    set row   [dict get $context row]
    set vdd   [dict get $context vdd]
    set clock [dict get $row clock]
    set data  [dict get $row data]
    set output [net [cells::output $row] {}]
    set timing [constraint_timing $data_slew $clock_slew]
    dict with timing {}

    if {abs($offset) > $reach} {
        error "constraint search reached [spice::num $offset] s, beyond its [spice::num $reach] s"
    }
    set clock_edges [list [list $t1 $clock_ramp] [list [expr {$t1 + $high}] $clock_ramp] [list $t2 $clock_ramp]]
    set data_edges [data_edges $timing $kind $history $offset]
    set waves [dict create $clock [list 0 $clock_edges] $data [list [expr {1 - $value}] $data_edges]]

    set direction [expr {$value ? "rise" : "fall"}]
    set start [expr {$t2 - $clock_ramp / 2.0}]
    set measures [list [cross t50 $output $delay_level $direction $start $vdd]]
    set required {}
    if {$kind eq "relaxed"} {
        lappend measures \
            [cross t20 $output $slew_low $direction $start $vdd] \
            [cross t80 $output $slew_high $direction $start $vdd] \
            [find final $output [expr {$tstop - 2e-12}]]
        set required {t50 t20 t80 final}
    } else {
        lassign $relaxed relaxed_delay relaxed_slew
        set check [expr {$t2 + $push_out * $relaxed_delay + 2.0 * $relaxed_slew}]
        if {$check >= $tstop} {
            error "constraint run ends before its output can be checked"
        }
        lappend measures [extreme worst [expr {$value ? "min" : "max"}] $output $check [expr {$tstop - 2e-12}]]
        set required worst
    }
    set title "$kind of $data to $clock, stored $value, data history $history,\
        data slew [spice::num $data_slew], clock slew [spice::num $clock_slew]"
    set text [transient $context $title $waves [lindex [dict get $context loads] 0] $tstop $measures]
    return [list $text $required $t2 $tstop]
}

# Relaxed CLK to Q delay and slew for each clock slew and stored level.
proc measure::relaxed_point {context j value} {
    set clock_slew [lindex [dict get $context constraint_slews] $j]
    set data_slew  [dict get $context data_slew]
    lassign [constraint_run $context relaxed low $value $data_slew $clock_slew 0 {}] text required t2
    set values [spice::run [dict get $context folder] relaxed_${j}_$value $text $required]
    if {![at_rail [dict get $values final] $value [dict get $context vdd]]} {
        error "relaxed_${j}_$value: the flip-flop does not store $value"
    }
    set direction [expr {$value ? "rise" : "fall"}]
    set delay [expr {[dict get $values t50] - $t2}]
    set slew [slew_of $direction [dict get $values t20] [dict get $values t80]]
    task::put [dict get $context key]/relaxed/$j/$value [list $delay $slew]
}

# A search step passes when Q reaches its level, its CLK to Q delay is within
# the push-out limit and it stays at its rail afterwards.
proc measure::constraint_passes {context kind history value i j offset} {
    set data_slew  [lindex [dict get $context constraint_slews] $i]
    set clock_slew [lindex [dict get $context constraint_slews] $j]
    set relaxed [task::get [dict get $context key]/relaxed/$j/$value]
    lassign [constraint_run $context $kind $history $value $data_slew $clock_slew $offset $relaxed] text required t2
    set name ${kind}_${history}_${value}_${i}_${j}_[incr ::measure::counter]
    set values [spice::run [dict get $context folder] $name $text $required]
    if {![dict exists $values t50]} {
        return 0
    }
    set delay [expr {[dict get $values t50] - $t2}]
    return [expr {[within_push_out $delay [lindex $relaxed 0]]
                  && [at_rail [dict get $values worst] $value [dict get $context vdd]]}]
}

# Bisection down to the resolution, so with a count of steps fixed by the
# window. The passing side is the upper end; the result is the last passing
# value, with flags for whether any step passed and any failed.
proc measure::bisect {low high test} {
    variable resolution
    set steps [expr {int(ceil(log(($high - $low) / $resolution) / log(2.0)))}]
    set passed 0
    set failed 0
    for {set k 0} {$k < $steps} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$test $middle]} {
            set high $middle
            set passed 1
        } else {
            set low $middle
            set failed 1
        }
    }
    return [list $high $passed $failed]
}

# The first point of a table searches 400 ps each side of its start, every
# later point 100 ps each side of its neighbour's result. A later point whose
# boundary lies outside that window is searched again 400 ps each side.
proc measure::search {label centre first floor test} {
    variable first_half
    variable later_half
    set halves [expr {$first ? [list $first_half] : [list $later_half $first_half]}]
    set tried {}
    foreach half $halves {
        set low [expr {max($centre - $half, $floor)}]
        lassign [bisect $low [expr {$centre + $half}] $test] value passed failed
        if {$passed && $failed} {
            return $value
        }
        lappend tried "[ps $low] to [ps [expr {$centre + $half}]] ps\
            ([expr {$passed ? "every step passed" : "no step passed"}])"
        if {!$first} {
            lappend ::measure::widened $label
        }
    }
    error "$label: no boundary found from [join $tried { or }]"
}

proc measure::ps {seconds} {
    return [format %.4g [expr {$seconds * 1e12}]]
}

proc measure::neighbour {i j} {
    if {$i == 0 && $j == 0} {
        return {}
    }
    if {$i == 0} {
        return [list 0 [expr {$j - 1}]]
    }
    return [list [expr {$i - 1}] $j]
}

# Setup and hold tables: rise and fall are the directions of D. Hold of a
# rising D keeps a stored 0, hold of a falling D a stored 1.
proc measure::constraint_point {context kind direction i j} {
    variable figures
    if {$kind eq "setup"} {
        set value [expr {$direction eq "rise"}]
    } else {
        set value [expr {$direction eq "fall"}]
    }
    set near [neighbour $i $j]
    if {$near eq ""} {
        set centre 0.0
    } else {
        set centre [task::get [dict get $context key]/$kind/$direction/[join $near /]]
    }
    set label "[dict get $context key]: $kind $direction at [ps [lindex [dict get $context constraint_slews] $i]] ps data\
        and [ps [lindex [dict get $context constraint_slews] $j]] ps clock slew"
    set result [search $label $centre [expr {$near eq ""}] -1.0 \
        [list measure::constraint_passes $context $kind high $value $i $j]]

    # The worse history gives the figure. Each history fails below its own
    # boundary, so if the clock-low history passes at this one, it stands.
    if {![constraint_passes $context $kind low $value $i $j $result]} {
        set result [search "$label, D's earlier change in the clock-low phase" $result 0 -1.0 \
            [list measure::constraint_passes $context $kind low $value $i $j]]
    }
    set figures([dict get $context key],$kind,$direction,$i,$j) $result
    task::put [dict get $context key]/$kind/$direction/$i/$j $result
}

# ============================================================================
# Minimum pulse widths
# ============================================================================

# Two pulses of the width under test, one storing 1 and one storing 0, must
# both work. For a high pulse each rising edge is followed by the short high
# time; for a low pulse the short low time precedes it, with D set while
# the clock was high.
proc measure::width_run {context kind j width} {
    variable push_out
    set row   [dict get $context row]
    set vdd   [dict get $context vdd]
    set clock [dict get $row clock]
    set data  [dict get $row data]
    set output [net [cells::output $row] {}]
    set clock_slew [lindex [dict get $context constraint_slews] $j]
    set clock_ramp [spice::ramp $clock_slew]
    set data_ramp  [spice::ramp [dict get $context data_slew]]
    set rise_relaxed [task::get [dict get $context key]/relaxed/$j/1]
    set fall_relaxed [task::get [dict get $context key]/relaxed/$j/0]

    set t0 [expr {0.1e-9 + $clock_ramp / 2.0}]
    if {$kind eq "high"} {
        set high [expr {$clock_ramp + 1.2e-9}]
        set low  [expr {$clock_ramp + $data_ramp + 1.2e-9}]
        set tx [expr {$t0 + $high + $low}]
        set ty [expr {$tx + $width + $low}]
        set clock_edges [list [list $t0 $clock_ramp] [list [expr {$t0 + $high}] $clock_ramp] \
            [list $tx $clock_ramp] [list [expr {$tx + $width}] $clock_ramp] \
            [list $ty $clock_ramp] [list [expr {$ty + $width}] $clock_ramp]]
        set data_edges [list [list [expr {$t0 + $high + $low / 2.0}] $data_ramp] \
            [list [expr {$tx + $width + $low / 2.0}] $data_ramp]]
        set tstop [expr {$ty + $width + $clock_ramp / 2.0 + 1.0e-9}]
    } else {
        set high [expr {$clock_ramp + $data_ramp + 1.0e-9}]
        set tx [expr {$t0 + $high + $width}]
        set ty [expr {$tx + $high + $width}]
        set clock_edges [list [list $t0 $clock_ramp] [list [expr {$t0 + $high}] $clock_ramp] \
            [list $tx $clock_ramp] [list [expr {$tx + $high}] $clock_ramp] [list $ty $clock_ramp]]
        set data_edges [list [list [expr {$t0 + $clock_ramp / 2.0 + 0.3e-9 + $data_ramp / 2.0}] $data_ramp] \
            [list [expr {$tx + $clock_ramp / 2.0 + 0.3e-9 + $data_ramp / 2.0}] $data_ramp]]
        set tstop [expr {$ty + $high - $clock_ramp / 2.0}]
    }
    set waves [dict create $clock [list 0 $clock_edges] $data [list 0 $data_edges]]

    set measures {}
    set checks {}
    foreach edge [list [list x $tx rise $rise_relaxed [expr {$ty - $clock_ramp / 2.0}]] \
                       [list y $ty fall $fall_relaxed [expr {$tstop - 2e-12}]]] {
        lassign $edge name time direction relaxed end
        lassign $relaxed relaxed_delay relaxed_slew
        set start [expr {$time - $clock_ramp / 2.0}]
        set check [expr {$time + $push_out * $relaxed_delay + 2.0 * $relaxed_slew}]
        if {$check >= $end} {
            error "width run ends before its output can be checked"
        }
        lappend measures [cross ${name}_t50 $output 0.5 $direction $start $vdd] \
            [extreme ${name}_worst [expr {$direction eq "rise" ? "min" : "max"}] $output $check $end]
        lappend checks [list $name $time $direction $relaxed_delay]
    }
    set title "minimum $kind pulse of $clock at slew [spice::num $clock_slew], width [spice::num $width]"
    set text [transient $context $title $waves [lindex [dict get $context loads] 0] $tstop $measures]
    set values [spice::run [dict get $context folder] width_${kind}_${j}_[incr ::measure::counter] \
        $text {x_worst y_worst}]
    return [width_passes $values $checks $vdd]
}

proc measure::width_passes {values checks vdd} {
    foreach check $checks {
        lassign $check name time direction relaxed_delay
        if {![dict exists $values ${name}_t50]} {
            return 0
        }
        set delay [expr {[dict get $values ${name}_t50] - $time}]
        if {![within_push_out $delay $relaxed_delay]} {
            return 0
        }
        if {![at_rail [dict get $values ${name}_worst] [expr {$direction eq "rise"}] $vdd]} {
            return 0
        }
    }
    return 1
}

proc measure::width_point {context kind j} {
    variable figures
    variable first_half
    if {$j == 0} {
        set centre $first_half
    } else {
        set centre [task::get [dict get $context key]/width/$kind/[expr {$j - 1}]]
    }
    set label "[dict get $context key]: $kind pulse at [ps [lindex [dict get $context constraint_slews] $j]] ps clock slew"
    set result [search $label $centre [expr {$j == 0}] 0.0 [list measure::width_run $context $kind $j]]
    set figures([dict get $context key],width,$kind,$j) $result
    task::put [dict get $context key]/width/$kind/$j $result
}

# ============================================================================
# All runs of one cell at one corner
# ============================================================================

proc measure::spawn_cell {context} {
    set slews [dict get $context slews]
    set loads [dict get $context loads]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            task::spawn measure::delay_point $context $i $j
        }
        task::spawn measure::passive_point $context $i
    }
    task::spawn measure::leakage $context
    if {[dict get $context row kind] ne "flop"} {
        return
    }
    set count [llength [dict get $context constraint_slews]]
    for {set j 0} {$j < $count} {incr j} {
        foreach value {0 1} {
            task::spawn measure::relaxed_point $context $j $value
        }
        foreach kind {high low} {
            task::spawn measure::width_point $context $kind $j
        }
    }
    foreach kind {setup hold} {
        foreach direction {rise fall} {
            for {set i 0} {$i < $count} {incr i} {
                for {set j 0} {$j < $count} {incr j} {
                    task::spawn measure::constraint_point $context $kind $direction $i $j
                }
            }
        }
    }
}
