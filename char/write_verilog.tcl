#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# write_verilog.tcl    behavioural Verilog from the typical Liberty file
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]

set options [dict create -lib build/lib/clockcells_typ_1p20V_25C.lib -out build/verilog -cells {}]
if {[llength $argv] % 2 != 0} {
    puts stderr "usage: tclsh char/write_verilog.tcl ?-lib FILE? ?-out DIR? ?-cells NAMES?"
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "write_verilog.tcl: unknown option $key"
        exit 2
    }
    dict set options $key $value
}
dict with options {}

proc fail {message} {
    puts stderr "write_verilog.tcl: $message"
    exit 1
}

# ============================================================================
# Table points
# ============================================================================

# Delays are taken at the first point of each table (least slew and load),
# constraints at the least data and clock slew, widths at the least slew.
# Values are copied as Liberty prints them, so that each lies in its table.
proc first_value {group name} {
    lassign [liberty::read_table [liberty::group_named $group $name] $::library] index_1 index_2 rows
    return [list [lindex $rows 0 0] [lindex $index_1 0] [lindex $index_2 0]]
}

proc liberty::group_named {group type} {
    set found [groups $group $type]
    if {[llength $found] != 1} {
        error "[llength $found] $type tables, expected 1"
    }
    return [lindex $found 0]
}

# ============================================================================
# Modules
# ============================================================================

proc flop_module {cell group} {
    set ff [liberty::group_named $group ff]
    set clock [string trim [liberty::attr $ff clocked_on] \"]
    set data  [string trim [liberty::attr $ff next_state] \"]
    if {![regexp {^\w+$} $clock] || ![regexp {^\w+$} $data]} {
        error "$cell: only a plain clock and data pin are written"
    }
    set output ""
    foreach pin [liberty::groups $group pin] {
        if {[liberty::attr $pin direction] eq "output"} {
            set output [lindex $pin 2 0]
            if {[liberty::attr $pin function] ne "IQ"} {
                error "$cell: output $output is not IQ"
            }
            set arc [liberty::timing $pin $clock rising_edge]
        }
    }
    if {$output eq ""} {
        error "$cell: no output pin"
    }
    lassign [first_value $arc cell_rise] rise slew load
    lassign [first_value $arc cell_fall] fall
    set data_pin [liberty::group $group pin $data]
    set setup [liberty::timing $data_pin $clock setup_rising]
    set hold  [liberty::timing $data_pin $clock hold_rising]
    lassign [first_value $setup rise_constraint] setup_rise data_slew clock_slew
    lassign [first_value $setup fall_constraint] setup_fall
    lassign [first_value $hold rise_constraint] hold_rise
    lassign [first_value $hold fall_constraint] hold_fall
    set clock_pin [liberty::group $group pin $clock]
    set width [liberty::timing $clock_pin $clock min_pulse_width]
    lassign [first_value $width rise_constraint] width_high width_slew
    lassign [first_value $width fall_constraint] width_low

    set text "// $clock to $output at input slew $slew ns and load $load pF; setup and hold at\n"
    append text "// data slew $data_slew ns and clock slew $clock_slew ns; pulse widths at clock slew\n"
    append text "// $width_slew ns.\n\n"
    append text "`timescale 1ns/1ps\n"
    append text "`celldefine\n"
    append text "module $cell ($clock, $data, $output);\n"
    append text "    input  $clock;\n"
    append text "    input  $data;\n"
    append text "    output $output;\n\n"
    append text "    reg stored;\n\n"
    append text "    always @(posedge $clock)\n"
    append text "        stored <= $data;\n\n"
    append text "    buf (${output}, stored);\n\n"
    append text "    specify\n"
    append text "        (posedge $clock => ($output : $data)) = ($rise, $fall);\n"
    append text "        \$setuphold (posedge $clock, posedge $data, $setup_rise, $hold_rise);\n"
    append text "        \$setuphold (posedge $clock, negedge $data, $setup_fall, $hold_fall);\n"
    append text "        \$width (posedge $clock, $width_high);\n"
    append text "        \$width (negedge $clock, $width_low);\n"
    append text "    endspecify\n"
    append text "endmodule\n"
    append text "`endcelldefine\n"
    return $text
}

proc gate_module {cell group} {
    set inputs {}
    set output ""
    foreach pin [liberty::groups $group pin] {
        set name [lindex $pin 2 0]
        if {[liberty::attr $pin direction] eq "output"} {
            set output $name
            set function [string trim [liberty::attr $pin function] \"]
            set output_pin $pin
        } else {
            lappend inputs $name
        }
    }
    if {[llength $inputs] != 1 || $output eq ""} {
        error "$cell: only cells of one input and one output are written"
    }
    set input [lindex $inputs 0]
    if {$function eq $input || $function eq "($input)"} {
        set gate buf
    } elseif {$function eq "!$input" || $function eq "!($input)"} {
        set gate not
    } else {
        error "$cell: function $function is not written"
    }
    set arc [liberty::timing $output_pin $input combinational]
    lassign [first_value $arc cell_rise] rise slew load
    lassign [first_value $arc cell_fall] fall

    set text "// $input to $output at input slew $slew ns and load $load pF.\n\n"
    append text "`timescale 1ns/1ps\n"
    append text "`celldefine\n"
    append text "module $cell ($input, $output);\n"
    append text "    input  $input;\n"
    append text "    output $output;\n\n"
    append text "    $gate ($output, $input);\n\n"
    append text "    specify\n"
    append text "        ($input => $output) = ($rise, $fall);\n"
    append text "    endspecify\n"
    append text "endmodule\n"
    append text "`endcelldefine\n"
    return $text
}

# ============================================================================
# Files
# ============================================================================

if {[catch {liberty::read_file ${-lib}} library]} {
    fail $library
}
set lib_name [lindex $library 2 0]
set cells ${-cells}
if {$cells eq ""} {
    foreach group [liberty::groups $library cell] {
        lappend cells [lindex $group 2 0]
    }
}
file mkdir ${-out}
foreach cell $cells {
    if {[catch {liberty::group $library cell $cell} group]} {
        fail "${-lib} has no cell $cell"
    }
    set failed [catch {
        if {[llength [liberty::groups $group ff]] > 0} {
            set body [flop_module $cell $group]
        } else {
            set body [gate_module $cell $group]
        }
    } message]
    if {$failed} {
        fail "$cell: $message"
    }
    set rule "// [string repeat - 76]"
    set text "$rule\n// $cell.v    behavioural model of $cell\n$rule\n"
    append text "// Generated by char/write_verilog.tcl from the Liberty library $lib_name.\n"
    append text $body
    set path [file join ${-out} $cell.v]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $path"
}
