# ----------------------------------------------------------------------------
# template.test    tests of the row template measurement
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root    [file normalize [file join [file dirname [info script]] ..]]
cd $root
set script  template/measure.tcl
set cases   tests/cases/template
set work    build/tests/template
file mkdir $work

# ----------------------------------------------------------------------------
# Running the script
# ----------------------------------------------------------------------------

# Exit status and stderr of one run, with -o pointing at $work/NAME.tcl
proc run {name args} {
    set output $::work/$name.tcl
    set errors $::work/$name.err
    file delete $output
    set status [catch {exec [info nameofexecutable] $::script {*}$args -o $output 2> $errors}]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [list $status $message]
}

proc row_of {name} {
    set child [interp create]
    $child eval [list source $::work/$name.tcl]
    set values [$child eval {array get row}]
    interp delete $child
    return $values
}

proc pick {name args} {
    set values [row_of $name]
    return [lmap key $args {dict get $values $key}]
}

proc produced {name} {
    return [list [file exists $::work/$name.tcl] [file exists $::work/$name.tcl.tmp]]
}

# ----------------------------------------------------------------------------
# GDSII writer
# ----------------------------------------------------------------------------

proc gds_real {value} {
    if {$value == 0} {
        return [binary format x8]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {wide(round($value * pow(2, 56)))}]
    set bytes [binary format c $exponent]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        append bytes [binary format c [expr {($fraction >> $shift) & 0xff}]]
    }
    return $bytes
}

proc gds_record {type body} {
    if {[string length $body] % 2} {
        append body \0
    }
    return [binary format SSa* [expr {4 + [string length $body]}] $type $body]
}

# Elements: {boundary LAYER DATATYPE POINTS}, {box LAYER DATATYPE POINTS},
# {path LAYER DATATYPE WIDTH PATHTYPE POINTS}, points in nm.
proc gds_write {path structures} {
    set data [gds_record 0x0002 [binary format S 600]]
    append data [gds_record 0x0102 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [gds_record 0x0206 cases]
    append data [gds_record 0x0305 "[gds_real 0.001][gds_real 1e-9]"]
    foreach {name elements} $structures {
        append data [gds_record 0x0502 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
        append data [gds_record 0x0606 $name]
        foreach element $elements {
            switch -- [lindex $element 0] {
                boundary {
                    lassign $element kind layer datatype points
                    append data [gds_record 0x0800 ""]
                    append data [gds_record 0x0d02 [binary format S $layer]]
                    append data [gds_record 0x0e02 [binary format S $datatype]]
                    lappend points {*}[lrange $points 0 1]
                }
                box {
                    lassign $element kind layer datatype points
                    append data [gds_record 0x2d00 ""]
                    append data [gds_record 0x0d02 [binary format S $layer]]
                    append data [gds_record 0x2e02 [binary format S $datatype]]
                    lappend points {*}[lrange $points 0 1]
                }
                path {
                    lassign $element kind layer datatype width pathtype points
                    append data [gds_record 0x0900 ""]
                    append data [gds_record 0x0d02 [binary format S $layer]]
                    append data [gds_record 0x0e02 [binary format S $datatype]]
                    append data [gds_record 0x2102 [binary format S $pathtype]]
                    append data [gds_record 0x0f03 [binary format I $width]]
                }
            }
            append data [gds_record 0x1003 [binary format I* $points]]
            append data [gds_record 0x1100 ""]
        }
        append data [gds_record 0x0700 ""]
    }
    append data [gds_record 0x0400 ""]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc rect {x1 y1 x2 y2} {
    return [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
}

# ----------------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------------

set widths {sg13g2_inv_1 1440 sg13g2_fill_1 480 sg13g2_decap_4 1920 sg13g2_dfrbp_1 13920}

# Signal pin Metal1, the LEF rectangles of tests/cases/template/cells.lef
set pins {
    sg13g2_inv_1   {{310 1520 625 1850} {855 610 1085 3175}}
    sg13g2_fill_1  {}
    sg13g2_decap_4 {}
    sg13g2_dfrbp_1 {{255 1070 600 1890} {13125 590 13560 3155}}
}

set defaults {
    nwell_left 240 nwell_right 240 nwell_bottom 1750 nwell_top 4170
    pmos_left 70 pmos_right 70 pmos_bottom 1760 pmos_top 3600
    tap_left 70 tap_right 70 tap_bottom -180 tap_top 180
    ptap_bottom -150 ptap_top 150 ntap_bottom 3630 ntap_top 3930
    cont_size 160 cont_first 160 cont_pitch 480
    boundary {189 4} boundary_grow 0
    omit {} nwell_path 0 boundary_box 0
}

# Elements of one cell. The settings change the defaults above, and pins
# replaces the signal pin shapes.
proc cell_elements {cell settings} {
    set width [dict get $::widths $cell]
    set s [dict merge $::defaults $settings]
    dict with s {}
    set pin_shapes [dict get $::pins $cell]
    if {[dict exists $settings pins]} {
        set pin_shapes [dict get $settings pins]
    }
    set elements {}

    # NWell; sg13g2_dfrbp_1 has a notch inside the cell below the side edge
    set left [expr {-$nwell_left}]
    set right [expr {$width + $nwell_right}]
    if {$nwell_path} {
        set middle [expr {($nwell_bottom + $nwell_top) / 2}]
        lappend elements [list path 31 0 [expr {$nwell_top - $nwell_bottom}] 0 \
                [list $left $middle $right $middle]]
    } elseif {$cell eq "sg13g2_dfrbp_1"} {
        set notch [expr {$nwell_bottom - 10}]
        lappend elements [list boundary 31 0 [list $left $nwell_bottom 5220 $nwell_bottom \
                5220 $notch 7315 $notch 7315 $nwell_bottom $right $nwell_bottom \
                $right $nwell_top $left $nwell_top]]
    } else {
        lappend elements [list boundary 31 0 [rect $left $nwell_bottom $right $nwell_top]]
    }

    # pSD; the PMOS band of sg13g2_dfrbp_1 has a step down inside the cell
    set left [expr {-$pmos_left}]
    set right [expr {$width + $pmos_right}]
    if {$cell eq "sg13g2_dfrbp_1"} {
        set step [expr {$pmos_bottom - 100}]
        lappend elements [list boundary 14 0 [list $left $pmos_bottom 945 $pmos_bottom \
                945 $step 2255 $step 2255 $pmos_bottom $right $pmos_bottom \
                $right $pmos_top $left $pmos_top]]
    } else {
        lappend elements [list boundary 14 0 [rect $left $pmos_bottom $right $pmos_top]]
    }
    lappend elements [list boundary 14 0 \
            [rect [expr {-$tap_left}] $tap_bottom [expr {$width + $tap_right}] $tap_top]]

    # taps and their contacts
    lappend elements [list boundary 1 0 [rect 0 $ptap_bottom $width $ptap_top]]
    lappend elements [list boundary 1 0 [rect 0 $ntap_bottom $width $ntap_top]]
    lappend elements [list boundary 1 0 [rect 310 590 [expr {$width - 160}] 1330]]
    for {set x $cont_first} {$x + $cont_size <= $width} {incr x $cont_pitch} {
        set half [expr {$cont_size / 2}]
        lappend elements [list boundary 6 0 \
                [rect $x [expr {-$half}] [expr {$x + $cont_size}] [expr {$cont_size - $half}]]]
        lappend elements [list boundary 6 0 \
                [rect $x [expr {3780 - $half}] [expr {$x + $cont_size}] \
                [expr {3780 + $cont_size - $half}]]]
    }

    # rails, pins and boundary
    lappend elements [list boundary 8 0 [rect 0 -220 $width 220]]
    lappend elements [list boundary 8 0 [rect 0 3560 $width 4000]]
    foreach shape $pin_shapes {
        lappend elements [list boundary 8 0 [rect {*}$shape]]
    }
    set kind [expr {$boundary_box ? "box" : "boundary"}]
    lappend elements [list $kind {*}$boundary \
            [rect 0 0 [expr {$width + $boundary_grow}] 3780]]

    set kept {}
    foreach element $elements {
        if {"[lindex $element 1]/[lindex $element 2]" ni $omit} {
            lappend kept $element
        }
    }
    return $kept
}

# A GDS case: changes is a dict cell -> settings; cells in skip are left out
proc gds_case {name {changes {}} {skip {}}} {
    set structures {}
    foreach cell {sg13g2_inv_1 sg13g2_fill_1 sg13g2_decap_4 sg13g2_dfrbp_1} {
        if {$cell in $skip} {
            continue
        }
        set settings {}
        if {[dict exists $changes $cell]} {
            set settings [dict get $changes $cell]
        }
        lappend structures $cell [cell_elements $cell $settings]
    }
    set path $::work/$name.gds
    gds_write $path $structures
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A LEF case derived from the hand-written one by exact replacements
proc lef_case {name base replacements} {
    set text [read_text $::cases/$base]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "$old is not in $base"
        }
        set text [string map [list $old $new] $text]
    }
    set path $::work/$name.lef
    write_text $path $text
    return $path
}

proc run_case {name args} {
    set options [dict create -lef $::cases/cells.lef -techlef $::cases/tech.lef]
    foreach {key value} $args {
        dict set options $key $value
    }
    if {![dict exists $options -gds]} {
        dict set options -gds [gds_case $name]
    }
    return [run $name {*}$options]
}

# ----------------------------------------------------------------------------
# The kit
# ----------------------------------------------------------------------------

test kit-1 {the kit run succeeds} -body {
    run kit
} -result {0 {}}

test kit-2 {site, rails and tracks as in the kit's LEF} -body {
    pick kit site_name site_width site_height rail_width vss_rail_y vdd_rail_y \
            m1_pitch m1_offset m1_direction m2_pitch m2_direction m2_width
} -result {CoreSite 0.48 3.78 0.44 0.0 3.78 0.42 0.0 HORIZONTAL 0.48 VERTICAL 0.2}

test kit-3 {wells, implants and taps as in the kit's GDS, NWell at the sides of sg13g2_dfrbp_1} -body {
    pick kit nwell_bottom nwell_top nwell_overhang psd_pmos_bottom psd_pmos_top \
            psd_tap_bottom psd_tap_top psd_overhang ptap_bottom ptap_top ntap_bottom ntap_top
} -result {1.75 4.17 0.24 1.76 3.6 -0.18 0.18 0.07 -0.15 0.15 3.63 3.93}

test kit-4 {tap contacts, pin margin and boundary as in the kit's GDS} -body {
    pick kit tap_cont_size tap_cont_pitch tap_cont_first pin_edge_margin \
            boundary_layer boundary_datatype
} -result {0.16 0.48 0.16 0.255 189 4}

test kit-5 {a second kit run is byte-equal and names no absolute path} -body {
    run kit_again
    set first [read_text $work/kit.tcl]
    list [expr {$first eq [read_text $work/kit_again.tcl]}] \
            [string first $env(PDK_ROOT) $first] [string first $root $first] \
            [regexp {\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds} $first] \
            [regexp {generated by template/measure.tcl} $first]
} -result {1 -1 -1 1 1}

test kit-6 {-kit nokit fails} -body {
    run nokit -kit nokit
} -match glob -result {1 {measure.tcl: error: no kit named nokit under $PDK_ROOT*}}

test kit-7 {-kit nokit writes no output} -body {
    produced nokit
} -result {0 0}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

test case-1 {the base case measures its drawn values} -body {
    run_case base
} -result {0 {}}

test case-2 {base case values, NWell and pSD measured at the sides of the notched cell} -body {
    pick base nwell_bottom nwell_top psd_pmos_bottom psd_overhang tap_cont_pitch \
            pin_edge_margin rail_width boundary_layer boundary_datatype
} -result {1.75 4.17 1.76 0.07 0.48 0.255 0.44 189 4}

test case-3 {a PATH NWell and a BOX boundary measure as polygons do} -body {
    set gds [gds_case elements {sg13g2_inv_1 {nwell_path 1 boundary_box 1}}]
    list [run_case elements -gds $gds] [pick elements nwell_bottom nwell_top nwell_overhang \
            boundary_layer boundary_datatype]
} -result {{0 {}} {1.75 4.17 0.24 189 4}}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

test input-1 {a missing LEF fails} -body {
    run_case no_lef -lef $work/absent.lef
} -result {1 {measure.tcl: error: no LEF file build/tests/template/absent.lef}}

test input-2 {a missing technology LEF fails} -body {
    run_case no_tech -techlef $work/absent_tech.lef
} -result {1 {measure.tcl: error: no LEF file build/tests/template/absent_tech.lef}}

test input-3 {a missing GDS fails} -body {
    run_case no_gds -gds $work/absent.gds
} -result {1 {measure.tcl: error: no GDS file build/tests/template/absent.gds}}

test input-4 {a SITE without SIZE fails} -body {
    set lef [lef_case site_no_size cells.lef {"SIZE        0.48 BY 3.78 ;" ""}]
    run_case site_no_size -lef $lef
} -result {1 {measure.tcl: error: site_no_size.lef: SITE CoreSite has no SIZE}}

test input-5 {a SITE SIZE without BY fails} -body {
    set lef [lef_case size_no_by cells.lef {"SIZE        0.48 BY 3.78 ;" "SIZE 0.48 3.78 ;"}]
    run_case size_no_by -lef $lef
} -match glob -result {1 {measure.tcl: error: size_no_by.lef line 12: SIZE of SITE CoreSite is not two numbers*}}

test input-6 {a SITE SIZE with a word for a number fails} -body {
    set lef [lef_case size_word cells.lef {"SIZE        0.48 BY 3.78 ;" "SIZE 0.48 BY high ;"}]
    run_case size_word -lef $lef
} -match glob -result {1 {measure.tcl: error: size_word.lef line 12: SIZE of SITE CoreSite is not two numbers*}}

test input-7 {a SIZE without its ';' fails} -body {
    set lef [lef_case size_open cells.lef {"SIZE        0.48 BY 3.78 ;" "SIZE 0.48 BY 3.78"}]
    run_case size_open -lef $lef
} -match glob -result {1 {measure.tcl: error: size_open.lef line 13: 'SIZE 0.48 BY 3.78' in SITE CoreSite has no ';'}}

test input-8 {a rail RECT of three numbers fails} -body {
    set lef [lef_case rect_three cells.lef {"RECT 0 3.56 0.48 4 ;" "RECT 0 3.56 0.48 ;"}]
    run_case rect_three -lef $lef
} -match glob -result {1 {measure.tcl: error: rect_three.lef line *: RECT in PIN VDD of sg13g2_fill_1 is not four numbers*}}

test input-9 {a LEF without one of the cells fails} -body {
    set lef [lef_case no_macro cells.lef {"MACRO sg13g2_decap_4" "MACRO sg13g2_decap_8" "END sg13g2_decap_4" "END sg13g2_decap_8"}]
    run_case no_macro -lef $lef
} -result {1 {measure.tcl: error: no_macro.lef has no MACRO sg13g2_decap_4}}

test input-10 {a technology LEF without the Metal2 PITCH fails} -body {
    set lef [lef_case no_pitch tech.lef {"PITCH\t\t0.48 ;" ""}]
    run_case no_pitch -techlef $lef
} -result {1 {measure.tcl: error: no_pitch.lef: LAYER Metal2 has no PITCH}}

test input-11 {a GDS without one of the cells fails} -body {
    set gds [gds_case no_cell {} sg13g2_decap_4]
    run_case no_cell -gds $gds
} -result {1 {measure.tcl: error: no_cell.gds has no structure sg13g2_decap_4}}

test input-12 {a truncated GDS fails} -body {
    set channel [open [gds_case whole] rb]
    set data [read $channel]
    close $channel
    set channel [open $work/truncated.gds wb]
    puts -nonewline $channel [string range $data 0 1000]
    close $channel
    run_case truncated -gds $work/truncated.gds
} -match glob -result {1 {measure.tcl: error: truncated.gds is truncated at byte *}}

test input-13 {a GDS cut at a record boundary, without ENDLIB, fails} -body {
    set channel [open [gds_case whole] rb]
    set data [read $channel]
    close $channel
    set channel [open $work/no_endlib.gds wb]
    puts -nonewline $channel [string range $data 0 end-4]
    close $channel
    run_case no_endlib -gds $work/no_endlib.gds
} -result {1 {measure.tcl: error: no_endlib.gds is truncated: no ENDLIB}}

test input-14 {a text file given as GDS fails} -body {
    run_case not_gds -gds $cases/tech.lef
} -result {1 {measure.tcl: error: tech.lef is not a GDSII stream}}

test input-15 {a cell without Cont fails} -body {
    set gds [gds_case no_cont {sg13g2_fill_1 {omit 6/0}}]
    run_case no_cont -gds $gds
} -result {1 {measure.tcl: error: sg13g2_fill_1 has no Cont (6/0) in the GDS}}

test input-16 {a cell without NWell fails} -body {
    set gds [gds_case no_nwell {sg13g2_decap_4 {omit 31/0}}]
    run_case no_nwell -gds $gds
} -result {1 {measure.tcl: error: sg13g2_decap_4 has no NWell (31/0) in the GDS}}

test input-17 {failed runs write no output} -body {
    lmap name {no_lef site_no_size truncated no_cont} {produced $name}
} -result {{0 0} {0 0} {0 0} {0 0}}

# ----------------------------------------------------------------------------
# Agreement tolerance, 0.005 um
# ----------------------------------------------------------------------------

test agree-1 {rail widths 0.005 apart pass} -body {
    set lef [lef_case rail_inside cells.lef {"RECT 0 3.56 13.92 4 ;" "RECT 0 3.5575 13.92 4.0025 ;"}]
    list [run_case rail_inside -lef $lef] [pick rail_inside rail_width vdd_rail_y]
} -result {{0 {}} {0.44 3.78}}

test agree-2 {rail widths 0.010 apart fail, naming the cell and value} -body {
    set lef [lef_case rail_past cells.lef {"RECT 0 3.56 13.92 4 ;" "RECT 0 3.555 13.92 4.005 ;"}]
    run_case rail_past -lef $lef
} -match glob -result {1 {measure.tcl: error: cells disagree on rail width by 0.01 um, more than 0.005 um: sg13g2_inv_1 VDD 0.44 and sg13g2_dfrbp_1 VDD 0.45}}

test agree-3 {NWell side edges 0.005 apart pass} -body {
    set gds [gds_case nwell_inside {sg13g2_dfrbp_1 {nwell_bottom 1755}}]
    run_case nwell_inside -gds $gds
} -result {0 {}}

test agree-4 {NWell side edges 0.010 apart fail} -body {
    set gds [gds_case nwell_past {sg13g2_dfrbp_1 {nwell_bottom 1760}}]
    run_case nwell_past -gds $gds
} -match glob -result {1 {measure.tcl: error: cells disagree on NWell bottom at the sides by 0.01 um,*sg13g2_dfrbp_1 left 1.76*}}

test agree-5 {NWell overhangs 0.005 apart pass} -body {
    set gds [gds_case overhang_inside {sg13g2_fill_1 {nwell_right 245}}]
    run_case overhang_inside -gds $gds
} -result {0 {}}

test agree-6 {NWell overhangs 0.010 apart fail} -body {
    set gds [gds_case overhang_past {sg13g2_fill_1 {nwell_right 250}}]
    run_case overhang_past -gds $gds
} -match glob -result {1 {measure.tcl: error: cells disagree on NWell overhang*sg13g2_fill_1 right 0.25*}}

test agree-7 {PMOS pSD tops 0.005 apart pass} -body {
    set gds [gds_case psd_inside {sg13g2_inv_1 {pmos_top 3595}}]
    run_case psd_inside -gds $gds
} -result {0 {}}

test agree-8 {PMOS pSD tops 0.010 apart fail} -body {
    set gds [gds_case psd_past {sg13g2_inv_1 {pmos_top 3590}}]
    run_case psd_past -gds $gds
} -match glob -result {1 {measure.tcl: error: cells disagree on PMOS pSD top at the sides*sg13g2_inv_1 left 3.59*}}

test agree-9 {tap pSD bottoms 0.005 apart pass} -body {
    set gds [gds_case tap_psd_inside {sg13g2_decap_4 {tap_bottom -185}}]
    run_case tap_psd_inside -gds $gds
} -result {0 {}}

test agree-10 {tap pSD bottoms 0.010 apart fail} -body {
    set gds [gds_case tap_psd_past {sg13g2_decap_4 {tap_bottom -190}}]
    run_case tap_psd_past -gds $gds
} -match glob -result {1 {measure.tcl: error: cells disagree on tap pSD bottom at the sides*sg13g2_decap_4 left -0.19*}}

test agree-11 {tap Activ tops 0.005 apart pass} -body {
    set gds [gds_case activ_inside {sg13g2_fill_1 {ptap_top 155}}]
    run_case activ_inside -gds $gds
} -result {0 {}}

test agree-12 {tap Activ tops 0.010 apart fail} -body {
    set gds [gds_case activ_past {sg13g2_fill_1 {ptap_top 160}}]
    run_case activ_past -gds $gds
} -match glob -result {1 {measure.tcl: error: cells disagree on VSS tap Activ top*sg13g2_fill_1 left 0.16*}}

test agree-13 {tap contact pitches 0.005 apart pass} -body {
    set gds [gds_case pitch_inside {sg13g2_dfrbp_1 {cont_pitch 485}}]
    run_case pitch_inside -gds $gds
} -result {0 {}}

test agree-14 {tap contact pitches 0.010 apart fail} -body {
    set gds [gds_case pitch_past {sg13g2_dfrbp_1 {cont_pitch 490}}]
    run_case pitch_past -gds $gds
} -match glob -result {1 {measure.tcl: error: cells disagree on tap contact pitch*sg13g2_dfrbp_1 VSS x=0.65 0.49*}}

test agree-15 {tap contact sizes 0.005 apart pass} -body {
    set gds [gds_case size_inside {sg13g2_decap_4 {cont_size 165}}]
    run_case size_inside -gds $gds
} -result {0 {}}

test agree-16 {tap contact sizes 0.010 apart fail} -body {
    set gds [gds_case size_past {sg13g2_decap_4 {cont_size 170}}]
    run_case size_past -gds $gds
} -match glob -result {1 {measure.tcl: error: cells disagree on tap contact size*sg13g2_decap_4 VSS x=0.16 0.17*}}

test agree-17 {first tap contacts 0.005 apart pass} -body {
    set gds [gds_case first_inside {sg13g2_inv_1 {cont_first 165}}]
    run_case first_inside -gds $gds
} -result {0 {}}

test agree-18 {first tap contacts 0.010 apart fail} -body {
    set gds [gds_case first_past {sg13g2_inv_1 {cont_first 170}}]
    run_case first_past -gds $gds
} -match glob -result {1 {measure.tcl: error: cells disagree on first tap contact*sg13g2_inv_1 VSS 0.17*}}

# ----------------------------------------------------------------------------
# Boundary tolerance, 0.005 um
# ----------------------------------------------------------------------------

test boundary-1 {a boundary 0.005 wider than the LEF SIZE passes} -body {
    set gds [gds_case boundary_inside {sg13g2_decap_4 {boundary_grow 5}}]
    list [run_case boundary_inside -gds $gds] \
            [pick boundary_inside boundary_layer boundary_datatype]
} -result {{0 {}} {189 4}}

test boundary-2 {a boundary 0.010 wider than the LEF SIZE fails} -body {
    set gds [gds_case boundary_past {sg13g2_decap_4 {boundary_grow 10}}]
    run_case boundary_past -gds $gds
} -result {1 {measure.tcl: error: sg13g2_decap_4 has no layer drawn as one box equal to its LEF SIZE 1.92 by 3.78 within 0.005 um, nearest is 189/4 at 0.0 0.0 1.93 3.78}}

test boundary-3 {cells with boundaries on different layers fail} -body {
    set gds [gds_case boundary_layers {sg13g2_fill_1 {boundary {235 0}}}]
    run_case boundary_layers -gds $gds
} -match glob -result {1 {measure.tcl: error: no single boundary layer is common to every cell:*sg13g2_fill_1 235/0*}}

# ----------------------------------------------------------------------------
# Least values
# ----------------------------------------------------------------------------

test least-1 {least pSD overhang, the smaller in sg13g2_inv_1} -body {
    set gds [gds_case psd_order_a {
        sg13g2_inv_1   {pmos_left 50 pmos_right 50 tap_left 50 tap_right 50}
        sg13g2_dfrbp_1 {pmos_left 90 pmos_right 90 tap_left 90 tap_right 90}
    }]
    list [run_case psd_order_a -gds $gds] [pick psd_order_a psd_overhang]
} -result {{0 {}} 0.05}

test least-2 {least pSD overhang, the smaller in sg13g2_dfrbp_1} -body {
    set gds [gds_case psd_order_b {
        sg13g2_inv_1   {pmos_left 90 pmos_right 90 tap_left 90 tap_right 90}
        sg13g2_dfrbp_1 {pmos_left 50 pmos_right 50 tap_left 50 tap_right 50}
    }]
    list [run_case psd_order_b -gds $gds] [pick psd_order_b psd_overhang]
} -result {{0 {}} 0.05}

test least-3 {least pSD overhang, the smaller on the right side of one band} -body {
    set gds [gds_case psd_order_c {sg13g2_decap_4 {pmos_left 160 tap_right 30}}]
    list [run_case psd_order_c -gds $gds] [pick psd_order_c psd_overhang]
} -result {{0 {}} 0.03}

test least-4 {pSD ending exactly at a side passes with overhang 0} -body {
    set gds [gds_case psd_flush {sg13g2_fill_1 {tap_left 0}}]
    list [run_case psd_flush -gds $gds] [pick psd_flush psd_overhang]
} -result {{0 {}} 0.0}

test least-5 {pSD stopping 0.005 inside a side fails} -body {
    set gds [gds_case psd_short {sg13g2_fill_1 {tap_left -5}}]
    run_case psd_short -gds $gds
} -result {1 {measure.tcl: error: pSD meets the left side of sg13g2_fill_1 in 1 band, not one for the PMOS region and one round the VSS rail}}

test least-6 {least pin margin, the smaller in sg13g2_inv_1} -body {
    set gds [gds_case pin_order_a {
        sg13g2_inv_1   {pins {{200 1520 625 1850} {855 610 1085 3175}}}
        sg13g2_dfrbp_1 {pins {{300 1070 600 1890} {13125 590 13560 3155}}}
    }]
    list [run_case pin_order_a -gds $gds] [pick pin_order_a pin_edge_margin]
} -result {{0 {}} 0.2}

test least-7 {least pin margin, the smaller in sg13g2_dfrbp_1} -body {
    set gds [gds_case pin_order_b {
        sg13g2_inv_1   {pins {{300 1520 625 1850} {855 610 1085 3175}}}
        sg13g2_dfrbp_1 {pins {{200 1070 600 1890} {13125 590 13560 3155}}}
    }]
    list [run_case pin_order_b -gds $gds] [pick pin_order_b pin_edge_margin]
} -result {{0 {}} 0.2}

test least-8 {least pin margin on a right side} -body {
    set gds [gds_case pin_right {
        sg13g2_dfrbp_1 {pins {{255 1070 600 1890} {13125 590 13800 3155}}}
    }]
    list [run_case pin_right -gds $gds] [pick pin_right pin_edge_margin]
} -result {{0 {}} 0.12}

test least-9 {a signal pin without Metal1 in the GDS fails} -body {
    set gds [gds_case pin_missing {sg13g2_inv_1 {pins {{855 610 1085 3175}}}}]
    run_case pin_missing -gds $gds
} -result {1 {measure.tcl: error: sg13g2_inv_1 has no Metal1 (8/0) under PIN A at 0.4675 1.685}}

cleanupTests
