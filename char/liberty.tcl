# ----------------------------------------------------------------------------
# liberty.tcl    Liberty writer and a small Liberty reader
# ----------------------------------------------------------------------------

namespace eval liberty {}

# ============================================================================
# Writer
# ============================================================================

proc liberty::num {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::row {values scale} {
    set items {}
    foreach value $values {
        lappend items [num [expr {$value * $scale}]]
    }
    return "\"[join $items {, }]\""
}

# A table as Liberty text, indented by the given string. Values are a list of
# rows, already in Liberty units.
proc liberty::table {indent name template index_1 index_2 rows} {
    set text "$indent$name ($template) {\n"
    append text "$indent  index_1 ([row $index_1 1]);\n"
    if {$index_2 ne ""} {
        append text "$indent  index_2 ([row $index_2 1]);\n"
    }
    set lines {}
    foreach values $rows {
        lappend lines "$indent    [row $values 1]"
    }
    append text "$indent  values ( \\\n[join $lines ", \\\n"] \\\n$indent  );\n"
    append text "$indent}\n"
    return $text
}

proc liberty::header {name corner grids generator source} {
    lassign $grids slews loads constraint_slews
    set ns [llength $slews]
    set nl [llength $loads]
    set nc [llength $constraint_slews]
    set vdd  [num [dict get $corner vdd]]
    set temp [num [dict get $corner temp]]
    set text ""
    append text "/* $name.lib, written by $generator from $source.\n"
    append text "   Generated file: change the characteriser or its inputs, not this file.\n"
    append text "   Leakage is the DC operating point of each state with the inputs held, so a\n"
    append text "   dynamic cell's floating nodes have settled as they would with a stopped clock. */\n\n"
    append text "library ($name) \{\n"
    append text "  comment : \"singlephase-clockcells at [dict get $corner name], process [dict get $corner process]\";\n"
    append text "  delay_model : table_lookup;\n"
    append text "  capacitive_load_unit (1,pf);\n"
    append text "  current_unit : \"1uA\";\n"
    append text "  leakage_power_unit : \"1pW\";\n"
    append text "  pulling_resistance_unit : \"1kohm\";\n"
    append text "  time_unit : \"1ns\";\n"
    append text "  voltage_unit : \"1V\";\n"
    append text "  default_cell_leakage_power : 0;\n"
    append text "  default_fanout_load : 1;\n"
    append text "  default_inout_pin_cap : 0;\n"
    append text "  default_input_pin_cap : 0;\n"
    append text "  default_output_pin_cap : 0;\n"
    append text "  default_max_transition : [num [lindex $slews end]];\n"
    append text "  input_threshold_pct_fall : 50;\n"
    append text "  input_threshold_pct_rise : 50;\n"
    append text "  output_threshold_pct_fall : 50;\n"
    append text "  output_threshold_pct_rise : 50;\n"
    append text "  slew_derate_from_library : 1;\n"
    append text "  slew_lower_threshold_pct_fall : 20;\n"
    append text "  slew_lower_threshold_pct_rise : 20;\n"
    append text "  slew_upper_threshold_pct_fall : 80;\n"
    append text "  slew_upper_threshold_pct_rise : 80;\n"
    append text "  nom_process : 1;\n"
    append text "  nom_temperature : $temp;\n"
    append text "  nom_voltage : $vdd;\n"
    append text "  operating_conditions ($name) {\n"
    append text "    process : 1;\n"
    append text "    temperature : $temp;\n"
    append text "    voltage : $vdd;\n"
    append text "  }\n"
    append text "  default_operating_conditions : $name;\n"
    append text "  lu_table_template (delay_${ns}x$nl) {\n"
    append text "    variable_1 : input_net_transition;\n"
    append text "    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([row $slews 1]);\n"
    append text "    index_2 ([row $loads 1]);\n"
    append text "  }\n"
    append text "  power_lut_template (energy_${ns}x$nl) {\n"
    append text "    variable_1 : input_transition_time;\n"
    append text "    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([row $slews 1]);\n"
    append text "    index_2 ([row $loads 1]);\n"
    append text "  }\n"
    append text "  power_lut_template (passive_$ns) {\n"
    append text "    variable_1 : input_transition_time;\n"
    append text "    index_1 ([row $slews 1]);\n"
    append text "  }\n"
    append text "  lu_table_template (constraint_${nc}x$nc) {\n"
    append text "    variable_1 : constrained_pin_transition;\n"
    append text "    variable_2 : related_pin_transition;\n"
    append text "    index_1 ([row $constraint_slews 1]);\n"
    append text "    index_2 ([row $constraint_slews 1]);\n"
    append text "  }\n"
    append text "  lu_table_template (width_$nc) {\n"
    append text "    variable_1 : constrained_pin_transition;\n"
    append text "    index_1 ([row $constraint_slews 1]);\n"
    append text "  }\n"
    return $text
}

# Rows of a figure over two indices, scaled to Liberty units.
proc liberty::grid {figures prefix count_1 count_2 scale} {
    set rows {}
    for {set i 0} {$i < $count_1} {incr i} {
        set values {}
        for {set j 0} {$j < $count_2} {incr j} {
            lappend values [expr {[dict get $figures $prefix,$i,$j] * $scale}]
        }
        lappend rows $values
    }
    return $rows
}

# figures holds one cell's results at one corner, keyed as measure.tcl
# stores them without the cell key.
proc liberty::cell {cell row area figures grids} {
    lassign $grids slews loads constraint_slews
    set ns [llength $slews]
    set nl [llength $loads]
    set nc [llength $constraint_slews]
    set kind   [dict get $row kind]
    set output [cells::output $row]

    set text "  cell ($cell) {\n"
    append text "    area : [format %.4f $area];\n"
    if {[dict get $row dont_use] ne ""} {
        append text "    /* [dict get $row dont_use] */\n"
        append text "    dont_use : true;\n"
    }

    # Leakage
    set powers {}
    foreach state [dict get $figures leakage] {
        lappend powers [lindex $state 1]
    }
    append text "    cell_leakage_power : [num [expr {[measure::mean $powers] * 1e12}]];\n"
    foreach state [dict get $figures leakage] {
        lassign $state when power
        append text "    leakage_power () {\n"
        append text "      value : [num [expr {$power * 1e12}]];\n"
        append text "      when : \"$when\";\n"
        append text "    }\n"
    }

    # Output pin
    if {$kind eq "flop"} {
        set related [dict get $row clock]
        set function IQ
    } else {
        set related [dict get $row input]
        set function [expr {$kind eq "buffer" ? $related : "!$related"}]
    }
    append text "    pin ($output) {\n"
    append text "      direction : output;\n"
    append text "      function : \"$function\";\n"
    append text "      max_capacitance : [num [lindex $loads end]];\n"
    append text "      timing () {\n"
    append text "        related_pin : \"$related\";\n"
    switch -- $kind {
        flop     { append text "        timing_sense : non_unate;\n        timing_type : rising_edge;\n" }
        buffer   { append text "        timing_sense : positive_unate;\n        timing_type : combinational;\n" }
        inverter { append text "        timing_sense : negative_unate;\n        timing_type : combinational;\n" }
    }
    foreach {name prefix} {cell_rise delay,rise rise_transition slew,rise
                           cell_fall delay,fall fall_transition slew,fall} {
        append text [table "        " $name delay_${ns}x$nl $slews $loads \
            [grid $figures $prefix $ns $nl 1e9]]
    }
    append text "      }\n"
    append text "      internal_power () {\n"
    append text "        related_pin : \"$related\";\n"
    foreach {name prefix} {rise_power energy,rise fall_power energy,fall} {
        append text [table "        " $name energy_${ns}x$nl $slews $loads \
            [grid $figures $prefix $ns $nl 1e12]]
    }
    append text "      }\n"
    append text "    }\n"

    # Input pins
    foreach pin [cells::inputs $row] {
        append text "    pin ($pin) {\n"
        append text "      direction : input;\n"
        if {$kind eq "flop" && $pin eq [dict get $row clock]} {
            append text "      clock : true;\n"
        }
        if {$kind eq "flop" && $pin eq [dict get $row data]} {
            append text "      nextstate_type : data;\n"
        }
        set rise [pin_capacitance $figures $pin rise]
        set fall [pin_capacitance $figures $pin fall]
        append text "      capacitance : [num [expr {[measure::larger $rise $fall] * 1e12}]];\n"
        append text "      rise_capacitance : [num [expr {$rise * 1e12}]];\n"
        append text "      fall_capacitance : [num [expr {$fall * 1e12}]];\n"
        append text "      max_transition : [num [lindex $slews end]];\n"
        if {$kind eq "flop" && $pin eq [dict get $row clock]} {
            append text "      timing () {\n"
            append text "        related_pin : \"$pin\";\n"
            append text "        timing_type : min_pulse_width;\n"
            foreach {name width} {rise_constraint high fall_constraint low} {
                set values {}
                for {set j 0} {$j < $nc} {incr j} {
                    lappend values [expr {[dict get $figures width,$width,$j] * 1e9}]
                }
                append text [table "        " $name width_$nc $constraint_slews {} [list $values]]
            }
            append text "      }\n"
        }
        if {$kind eq "flop" && $pin eq [dict get $row data]} {
            foreach {kind_name type} {setup setup_rising hold hold_rising} {
                append text "      timing () {\n"
                append text "        related_pin : \"[dict get $row clock]\";\n"
                append text "        timing_type : $type;\n"
                foreach {name direction} {rise_constraint rise fall_constraint fall} {
                    append text [table "        " $name constraint_${nc}x$nc $constraint_slews \
                        $constraint_slews [grid $figures $kind_name,$direction $nc $nc 1e9]]
                }
                append text "      }\n"
            }
        }
        if {$kind eq "flop"} {
            append text "      internal_power () {\n"
            foreach {name direction} {rise_power rise fall_power fall} {
                set values {}
                for {set i 0} {$i < $ns} {incr i} {
                    lappend values [expr {[passive_energy $figures $pin $direction $i] * 1e12}]
                }
                append text [table "        " $name passive_$ns $slews {} [list $values]]
            }
            append text "      }\n"
        }
        append text "    }\n"
    }

    if {$kind eq "flop"} {
        append text "    ff (IQ,IQN) {\n"
        append text "      clocked_on : \"[dict get $row clock]\";\n"
        append text "      next_state : \"[dict get $row data]\";\n"
        append text "    }\n"
    }
    append text "  }\n"
    return $text
}

# The greatest capacitance over every slew and state of one direction.
proc liberty::pin_capacitance {figures pin direction} {
    set values {}
    dict for {key value} $figures {
        if {[string match "pin,$pin,$direction,*" $key]} {
            lappend values $value
        }
    }
    return [measure::greatest $values]
}

# The greatest input energy over the states at one slew.
proc liberty::passive_energy {figures pin direction i} {
    set values {}
    dict for {key value} $figures {
        if {[string match "passive,$pin,$direction,$i,*" $key]} {
            lappend values $value
        }
    }
    return [measure::greatest $values]
}

# ============================================================================
# Reader
# ============================================================================

# Groups are {group TYPE ARGS BODY}, simple attributes {attr NAME VALUE} and
# complex attributes {complex NAME ARGS}, with quotes removed.
proc liberty::read_file {path} {
    if {[catch {open $path} channel]} {
        error "cannot open Liberty file $path"
    }
    set text [read $channel]
    close $channel
    set tokens [tokens $text]
    set position 0
    set statements [statements $tokens position $path]
    if {$position != [llength $tokens]} {
        error "$path: text after the last group"
    }
    if {[llength $statements] != 1 || [lindex $statements 0 0] ne "group"
            || [lindex $statements 0 1] ne "library"} {
        error "$path: not one library group"
    }
    return [lindex $statements 0]
}

proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set pattern {\s*(?:("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))}
    set start 0
    set length [string length $text]
    while {$start < $length} {
        if {![regexp -start $start -indices $pattern $text whole quoted mark word]} {
            break
        }
        if {[lindex $whole 1] < [lindex $whole 0]} {
            break
        }
        foreach {range kind} [list $quoted string $mark mark $word word] {
            if {[lindex $range 0] >= 0} {
                set value [string range $text {*}$range]
                if {$kind eq "string"} {
                    set value [string range $value 1 end-1]
                }
                lappend tokens [list $kind $value]
            }
        }
        set start [expr {[lindex $whole 1] + 1}]
    }
    if {[string trim [string range $text $start end]] ne ""} {
        error "cannot read Liberty text near \"[string range $text $start [expr {$start + 20}]]\""
    }
    return $tokens
}

proc liberty::is_mark {token mark} {
    return [expr {[lindex $token 0] eq "mark" && [lindex $token 1] eq $mark}]
}

proc liberty::statements {tokens positionName path} {
    upvar $positionName position
    set result {}
    set count [llength $tokens]
    while {$position < $count} {
        lassign [lindex $tokens $position] kind value
        if {$kind eq "mark" && $value eq "\}"} {
            return $result
        }
        if {$kind ne "word"} {
            error "$path: expected a name, found \"$value\""
        }
        set name $value
        incr position
        lassign [lindex $tokens $position] kind value
        if {$kind eq "mark" && $value eq ":"} {
            incr position
            set parts {}
            while {$position < $count && ![is_mark [lindex $tokens $position] ";"]} {
                lappend parts [lindex $tokens $position 1]
                incr position
            }
            if {$position >= $count} {
                error "$path: attribute $name has no ;"
            }
            incr position
            lappend result [list attr $name [join $parts " "]]
            continue
        }
        if {$kind ne "mark" || $value ne "("} {
            error "$path: expected : or ( after $name"
        }
        incr position
        set arguments {}
        while {$position < $count && ![is_mark [lindex $tokens $position] ")"]} {
            lassign [lindex $tokens $position] kind value
            if {!($kind eq "mark" && $value eq ",")} {
                lappend arguments $value
            }
            incr position
        }
        if {$position >= $count} {
            error "$path: ( after $name is not closed"
        }
        incr position
        lassign [lindex $tokens $position] kind value
        if {$kind eq "mark" && $value eq "\{"} {
            incr position
            set body [statements $tokens position $path]
            if {![is_mark [lindex $tokens $position] "\}"]} {
                error "$path: group $name is not closed"
            }
            incr position
            lappend result [list group $name $arguments $body]
        } elseif {$kind eq "mark" && $value eq ";"} {
            incr position
            lappend result [list complex $name $arguments]
        } else {
            lappend result [list complex $name $arguments]
        }
    }
    return $result
}

proc liberty::groups {group type} {
    set result {}
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "group" && [lindex $item 1] eq $type} {
            lappend result $item
        }
    }
    return $result
}

proc liberty::group {group type name} {
    foreach item [groups $group $type] {
        if {[lindex $item 2 0] eq $name} {
            return $item
        }
    }
    error "no $type $name"
}

proc liberty::attr {group name} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "attr" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "no attribute $name"
}

proc liberty::complex {group name} {
    foreach item [lindex $group 3] {
        if {[lindex $item 0] eq "complex" && [lindex $item 1] eq $name} {
            return [lindex $item 2]
        }
    }
    error "no attribute $name"
}

# A table group as {index_1 index_2 rows}, numbers as lists. An index that
# the table leaves out is taken from its template in the library, if given.
proc liberty::read_table {group {library {}}} {
    set template {}
    if {$library ne ""} {
        foreach type {lu_table_template power_lut_template} {
            foreach item [groups $library $type] {
                if {[lindex $item 2 0] eq [lindex $group 2 0]} {
                    set template $item
                }
            }
        }
    }
    set indices {}
    foreach name {index_1 index_2} {
        if {![catch {complex $group $name} index]} {
            lappend indices [split_numbers [lindex $index 0]]
        } elseif {$template ne "" && ![catch {complex $template $name} index]} {
            lappend indices [split_numbers [lindex $index 0]]
        } elseif {$name eq "index_1"} {
            error "table [lindex $group 1] has no index_1"
        } else {
            lappend indices {}
        }
    }
    lassign $indices index_1 index_2
    set rows {}
    foreach text [complex $group values] {
        lappend rows [split_numbers $text]
    }
    return [list $index_1 $index_2 $rows]
}

proc liberty::split_numbers {text} {
    set result {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "cannot read number \"$item\""
        }
        lappend result $item
    }
    return $result
}

# The timing group of a pin for a related pin and timing type.
proc liberty::timing {pin related type} {
    foreach item [groups $pin timing] {
        if {[attr $item related_pin] eq $related && [attr $item timing_type] eq $type} {
            return $item
        }
    }
    error "no $type timing from $related"
}
