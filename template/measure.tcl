#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# measure.tcl    row template measured from the kit
# ----------------------------------------------------------------------------

# Tolerances (um)
# Both are one manufacturing grid of the kit.
set agree_tolerance    0.005
set boundary_tolerance 0.005

# Side probes sit half a grid inside each cell side, so they never meet a
# vertex drawn on the grid.
set probe_inset        0.0025

# Comparisons allow for decimal values that are not exact in binary.
set epsilon            1e-9

# Sources
set site_name    CoreSite
set cells        {sg13g2_inv_1 sg13g2_fill_1 sg13g2_decap_4 sg13g2_dfrbp_1}
set supply_pins  {VDD VSS}
set kit_folder   libs.ref/sg13g2_stdcell
set gds_layers   {NWell {31 0} pSD {14 0} Activ {1 0} Cont {6 0} Metal1 {8 0}}

proc fail {message} {
    return -code error -errorcode MEASURE $message
}

proc count {items noun} {
    set number [llength $items]
    return [expr {$number == 1 ? "1 $noun" : "$number ${noun}s"}]
}

proc number {text} {
    return [string is double -strict $text]
}

# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------

namespace eval lef {
    variable tokens {}
    variable lines  {}
    variable pos    0
    variable file   ""
}

proc lef::load {path} {
    variable tokens
    variable lines
    variable pos
    variable file
    if {![file isfile $path]} {
        fail "no LEF file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set tokens {}
    set lines {}
    set pos 0
    set file [file tail $path]
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach token [regexp -all -inline {"[^"]*"|[^\s"]+} $line] {
            if {[string index $token 0] eq "#"} {
                break
            }
            lappend tokens $token
            lappend lines $number
        }
    }
}

proc lef::where {} {
    variable lines
    variable pos
    variable file
    set index [expr {min($pos, [llength $lines]) - 1}]
    return "$file line [lindex $lines [expr {max($index, 0)}]]"
}

proc lef::more {} {
    variable tokens
    variable pos
    return [expr {$pos < [llength $tokens]}]
}

proc lef::token {context} {
    variable tokens
    variable pos
    if {![more]} {
        fail "[where]: file ends inside $context"
    }
    set token [lindex $tokens $pos]
    incr pos
    return $token
}

proc lef::peek {} {
    variable tokens
    variable pos
    return [string toupper [lindex $tokens $pos]]
}

# Rest of a statement up to its ';'. A statement that runs into END or the
# end of the file is garbled.
proc lef::statement {first context} {
    set words [list $first]
    while 1 {
        if {![more]} {
            fail "[where]: '$words' in $context has no ';'"
        }
        set word [token $context]
        if {$word eq ";"} {
            return $words
        }
        if {[string toupper $word] eq "END"} {
            fail "[where]: '$words' in $context has no ';'"
        }
        lappend words $word
    }
}

proc lef::skip_block {name context} {
    variable tokens
    variable pos
    while {[more]} {
        set word [string toupper [lindex $tokens $pos]]
        incr pos
        if {$word eq "END" && [lindex $tokens $pos] eq $name} {
            incr pos
            return
        }
    }
    fail "[where]: $context has no END $name"
}

proc lef::close_block {name context} {
    set closing [token $context]
    if {$closing ne $name} {
        fail "[where]: $context is closed by END $closing"
    }
}

proc lef::read {path wanted} {
    load $path
    set result [dict create]
    while {[more]} {
        set word [token "the library"]
        switch -- [string toupper $word] {
            MACRO - SITE - LAYER {
                set kind [string toupper $word]
                set name [token $kind]
                if {"$kind $name" in $wanted} {
                    dict set result $kind $name [read_[string tolower $kind] $name]
                } else {
                    skip_block $name "$kind $name"
                }
            }
            VIA - VIARULE - NONDEFAULTRULE {
                set name [token $word]
                skip_block $name "$word $name"
            }
            UNITS - PROPERTYDEFINITIONS - SPACING {
                skip_block $word $word
            }
            END {
                token "END"
                break
            }
            default {
                statement $word "the library"
            }
        }
    }

    foreach item $wanted {
        lassign $item kind name
        if {![dict exists $result $kind $name]} {
            fail "$lef::file has no $kind $name"
        }
    }
    return $result
}

proc lef::size {words context} {
    if {[llength $words] != 4 || [string toupper [lindex $words 2]] ne "BY"
            || ![number [lindex $words 1]] || ![number [lindex $words 3]]} {
        fail "[where]: SIZE of $context is not two numbers: '$words'"
    }
    return [list [lindex $words 1] [lindex $words 3]]
}

proc lef::read_site {name} {
    set context "SITE $name"
    set size {}
    while {[peek] ne "END"} {
        set words [statement [token $context] $context]
        if {[string toupper [lindex $words 0]] eq "SIZE"} {
            set size [size $words $context]
        }
    }
    token $context
    close_block $name $context
    if {$size eq ""} {
        fail "$lef::file: $context has no SIZE"
    }
    return [dict create size $size]
}

proc lef::read_macro {name} {
    set context "MACRO $name"
    set macro [dict create size {} pins {} obs {}]
    while {[peek] ne "END"} {
        set word [token $context]
        switch -- [string toupper $word] {
            PIN {
                set pin [token $context]
                dict set macro pins $pin [read_pin $pin "PIN $pin of $name"]
            }
            OBS {
                dict set macro obs [read_port "OBS of $name"]
            }
            default {
                set words [statement $word $context]
                switch -- [string toupper $word] {
                    SIZE {
                        dict set macro size [size $words $context]
                    }
                    ORIGIN {
                        if {[llength $words] != 3 || ![number [lindex $words 1]]
                                || ![number [lindex $words 2]]} {
                            fail "[where]: ORIGIN of $context is not two numbers: '$words'"
                        }
                        if {[lindex $words 1] != 0 || [lindex $words 2] != 0} {
                            fail "[where]: $context has ORIGIN [lrange $words 1 2], and only 0 0 is read"
                        }
                    }
                }
            }
        }
    }
    token $context
    close_block $name $context
    if {[dict get $macro size] eq ""} {
        fail "$lef::file: $context has no SIZE"
    }
    return $macro
}

proc lef::read_pin {pin context} {
    set rects {}
    set use ""
    while {[peek] ne "END"} {
        set word [token $context]
        if {[string toupper $word] eq "PORT"} {
            lappend rects {*}[read_port $context]
            continue
        }
        set words [statement $word $context]
        if {[string toupper $word] eq "USE"} {
            set use [lindex $words 1]
        }
    }
    token $context
    close_block $pin $context
    return [dict create use $use rects $rects]
}

# Port or obstruction geometry as {layer x1 y1 x2 y2}
proc lef::read_port {context} {
    set rects {}
    set layer ""
    while {[peek] ne "END"} {
        set words [statement [token $context] $context]
        switch -- [string toupper [lindex $words 0]] {
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                set values [lrange $words 1 end]
                if {[string toupper [lindex $values 0]] eq "MASK"} {
                    set values [lrange $values 2 end]
                }
                if {[llength $values] != 4} {
                    fail "[where]: RECT in $context is not four numbers: '$words'"
                }
                foreach value $values {
                    if {![number $value]} {
                        fail "[where]: RECT in $context is not four numbers: '$words'"
                    }
                }
                lassign $values x1 y1 x2 y2
                if {$x2 < $x1 || $y2 < $y1} {
                    fail "[where]: RECT in $context has its corners out of order: '$words'"
                }
                lappend rects [list $layer $x1 $y1 $x2 $y2]
            }
            POLYGON - PATH {
                fail "[where]: [lindex $words 0] in $context is not read, only RECT"
            }
        }
    }
    token $context
    return $rects
}

proc lef::read_layer {name} {
    set context "LAYER $name"
    set layer [dict create]
    while {[peek] ne "END"} {
        set words [statement [token $context] $context]
        set key [string toupper [lindex $words 0]]
        switch -- $key {
            PITCH - OFFSET - WIDTH {
                if {[llength $words] != 2 || ![number [lindex $words 1]]} {
                    fail "[where]: $key of $context is not one number: '$words'"
                }
                dict set layer $key [lindex $words 1]
            }
            DIRECTION {
                set direction [string toupper [lindex $words 1]]
                if {[llength $words] != 2 || $direction ni {HORIZONTAL VERTICAL}} {
                    fail "[where]: DIRECTION of $context is not HORIZONTAL or VERTICAL: '$words'"
                }
                dict set layer $key $direction
            }
        }
    }
    token $context
    close_block $name $context
    foreach key {PITCH OFFSET DIRECTION WIDTH} {
        if {![dict exists $layer $key]} {
            fail "$lef::file: $context has no $key"
        }
    }
    return $layer
}

# ----------------------------------------------------------------------------
# GDSII reader
# ----------------------------------------------------------------------------

namespace eval gds {
    array set record {
        HEADER 0x00 BGNLIB 0x01 UNITS 0x03 ENDLIB 0x04 BGNSTR 0x05 STRNAME 0x06
        ENDSTR 0x07 BOUNDARY 0x08 PATH 0x09 SREF 0x0a AREF 0x0b TEXT 0x0c
        LAYER 0x0d DATATYPE 0x0e WIDTH 0x0f XY 0x10 ENDEL 0x11 NODE 0x15
        PATHTYPE 0x21 BOX 0x2d BOXTYPE 0x2e BGNEXTN 0x30 ENDEXTN 0x31
    }
    foreach name [array names record] {
        set record($name) [expr {$record($name)}]
    }
}

# GDSII 8-byte real: sign, excess-64 exponent of 16, 56-bit fraction
proc gds::real {bytes} {
    binary scan $bytes cuH14 head fraction
    set value [expr {wide("0x$fraction") / pow(2, 56) * pow(16, ($head & 0x7f) - 64)}]
    if {$head & 0x80} {
        set value [expr {-$value}]
    }
    return $value
}

# Polygons of the wanted structures, as a dict
# structure -> "layer/datatype" -> list of flat x y lists in um.
proc gds::read {path wanted} {
    variable record
    if {![file isfile $path]} {
        fail "no GDS file $path"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set name [file tail $path]
    set size [string length $data]

    binary scan $data @0Sucu length type
    if {$size < 4 || $type != $record(HEADER)} {
        fail "$name is not a GDSII stream"
    }

    set result [dict create]
    set per_um ""
    set structure ""
    set keep 0
    set element ""
    set ended 0
    set pos 0
    while {$pos < $size} {
        if {$pos + 4 > $size} {
            fail "$name is truncated at byte $pos"
        }
        binary scan $data @${pos}Sucu length type
        if {$length < 4 || $length % 2} {
            fail "$name has a record of length $length at byte $pos"
        }
        if {$pos + $length > $size} {
            fail "$name is truncated at byte $pos"
        }
        set start [expr {$pos + 4}]
        set body [string range $data $start [expr {$pos + $length - 1}]]
        incr pos $length

        if {$type == $record(ENDLIB)} {
            set ended 1
            break
        }
        if {$type == $record(UNITS)} {
            if {$length != 20} {
                fail "$name has a UNITS record of length $length"
            }
            set metres [real [string range $body 8 15]]
            if {$metres <= 0} {
                fail "$name has a database unit of $metres m"
            }
            set per_um [expr {1e-6 / $metres}]
            if {abs($per_um - round($per_um)) < 1e-6} {
                set per_um [expr {double(round($per_um))}]
            }
            continue
        }
        if {$type == $record(BGNSTR)} {
            set structure ""
            set keep 0
            continue
        }
        if {$type == $record(STRNAME)} {
            set structure [string trimright $body \0]
            set keep [expr {$structure in $wanted}]
            if {$keep} {
                if {[dict exists $result $structure]} {
                    fail "$name holds structure $structure twice"
                }
                if {$per_um eq ""} {
                    fail "$name has no UNITS before structure $structure"
                }
                dict set result $structure {}
            }
            continue
        }
        if {!$keep} {
            continue
        }

        switch -- $type \
            $record(BOUNDARY) - $record(BOX) - $record(PATH) - $record(TEXT) - $record(NODE) {
                set element $type
                set layer ""
                set datatype ""
                set xy {}
                set width 0
                set pathtype 0
                set extension {0 0}
            } \
            $record(SREF) - $record(AREF) {
                fail "$name: $structure holds a reference, and only flat cells are read"
            } \
            $record(LAYER) {
                binary scan $body S layer
            } \
            $record(DATATYPE) - $record(BOXTYPE) {
                binary scan $body S datatype
            } \
            $record(WIDTH) {
                binary scan $body I width
                set width [expr {abs($width) / $per_um}]
            } \
            $record(PATHTYPE) {
                binary scan $body S pathtype
            } \
            $record(BGNEXTN) {
                binary scan $body I value
                lset extension 0 [expr {$value / $per_um}]
            } \
            $record(ENDEXTN) {
                binary scan $body I value
                lset extension 1 [expr {$value / $per_um}]
            } \
            $record(XY) {
                binary scan $body I* values
                set xy [lmap value $values {expr {$value / $per_um}}]
            } \
            $record(ENDEL) {
                if {$element in [list $record(BOUNDARY) $record(BOX) $record(PATH)]} {
                    if {$layer eq "" || $datatype eq "" || [llength $xy] < 4 || [llength $xy] % 2} {
                        fail "$name: $structure holds an element without layer, datatype or points"
                    }
                    set key $layer/$datatype
                    if {$element == $record(PATH)} {
                        set shapes [path_rects $xy $width $pathtype $extension "$structure $key"]
                    } else {
                        set shapes [list [open_ring $xy]]
                    }
                    set polygons {}
                    if {[dict exists $result $structure $key]} {
                        set polygons [dict get $result $structure $key]
                    }
                    dict set result $structure $key [concat $polygons $shapes]
                }
                set element ""
            }
    }

    if {!$ended} {
        fail "$name is truncated: no ENDLIB"
    }
    foreach cell $wanted {
        if {![dict exists $result $cell]} {
            fail "$name has no structure $cell"
        }
    }
    return $result
}

proc gds::open_ring {xy} {
    if {[lrange $xy 0 1] eq [lrange $xy end-1 end]} {
        set xy [lrange $xy 0 end-2]
    }
    return $xy
}

# Manhattan path segments as rectangles
proc gds::path_rects {xy width pathtype extension context} {
    set half [expr {$width / 2.0}]
    switch -- $pathtype {
        0 {set ends {0 0}}
        2 {set ends [list $half $half]}
        4 {set ends $extension}
        default {fail "path of type $pathtype in $context is not read"}
    }
    set count [expr {[llength $xy] / 2}]
    set rects {}
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $xy [expr {2 * $index}] [expr {2 * $index + 3}]] x1 y1 x2 y2
        set before [expr {$index == 0 ? [lindex $ends 0] : $half}]
        set after [expr {$index == $count - 2 ? [lindex $ends 1] : $half}]
        if {$y1 == $y2} {
            set sign [expr {$x2 >= $x1 ? 1 : -1}]
            set xa [expr {$x1 - $sign * $before}]
            set xb [expr {$x2 + $sign * $after}]
            set ya [expr {$y1 - $half}]
            set yb [expr {$y1 + $half}]
        } elseif {$x1 == $x2} {
            set sign [expr {$y2 >= $y1 ? 1 : -1}]
            set ya [expr {$y1 - $sign * $before}]
            set yb [expr {$y2 + $sign * $after}]
            set xa [expr {$x1 - $half}]
            set xb [expr {$x1 + $half}]
        } else {
            fail "path in $context has a segment that is not Manhattan"
        }
        set left [expr {min($xa, $xb)}]
        set right [expr {max($xa, $xb)}]
        set bottom [expr {min($ya, $yb)}]
        set top [expr {max($ya, $yb)}]
        lappend rects [list $left $bottom $right $bottom $right $top $left $top]
    }
    return $rects
}

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

proc bbox {polygon} {
    set xs {}
    set ys {}
    foreach {x y} $polygon {
        lappend xs $x
        lappend ys $y
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc is_rectangle {polygon} {
    lassign [bbox $polygon] x1 y1 x2 y2
    if {[llength $polygon] != 8 || $x1 == $x2 || $y1 == $y2} {
        return 0
    }
    foreach {x y} $polygon {
        if {($x != $x1 && $x != $x2) || ($y != $y1 && $y != $y2)} {
            return 0
        }
    }
    return 1
}

# Y intervals where a polygon crosses the vertical line at x
proc crossings {polygon x} {
    set ys {}
    set count [expr {[llength $polygon] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {($index + 1) % $count}]
        lassign [lrange $polygon [expr {2 * $index}] [expr {2 * $index + 1}]] x1 y1
        lassign [lrange $polygon [expr {2 * $next}] [expr {2 * $next + 1}]] x2 y2
        if {($x1 < $x && $x < $x2) || ($x2 < $x && $x < $x1)} {
            lappend ys [expr {$y1 + ($x - $x1) * ($y2 - $y1) / double($x2 - $x1)}]
        }
    }
    set intervals {}
    foreach {bottom top} [lsort -real $ys] {
        lappend intervals [list $bottom $top]
    }
    return $intervals
}

# Union of intervals; touching intervals join
proc merge {intervals} {
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval bottom top
        if {[llength $merged] && $bottom <= [lindex $merged end 1] + $::epsilon} {
            lset merged end 1 [expr {max($top, [lindex $merged end 1])}]
        } else {
            lappend merged $interval
        }
    }
    return $merged
}

proc inside {polygon px py} {
    set inside 0
    set count [expr {[llength $polygon] / 2}]
    for {set index 0} {$index < $count} {incr index} {
        set next [expr {($index + 1) % $count}]
        lassign [lrange $polygon [expr {2 * $index}] [expr {2 * $index + 1}]] x1 y1
        lassign [lrange $polygon [expr {2 * $next}] [expr {2 * $next + 1}]] x2 y2
        if {($y1 > $py) != ($y2 > $py)
                && $px < $x1 + ($py - $y1) * ($x2 - $x1) / double($y2 - $y1)} {
            set inside [expr {!$inside}]
        }
    }
    return $inside
}

# ----------------------------------------------------------------------------
# Measurement helpers
# ----------------------------------------------------------------------------

proc shapes {geometry cell layer} {
    set key [join [dict get $::gds_layers $layer] /]
    if {![dict exists $geometry $cell $key] || ![llength [dict get $geometry $cell $key]]} {
        fail "$cell has no $layer ($key) in the GDS"
    }
    return [dict get $geometry $cell $key]
}

# Bands and the shapes behind them where a layer meets one side of a cell
proc side_cut {polygons width side} {
    set x [expr {$side eq "left" ? $::probe_inset : $width - $::probe_inset}]
    set intervals {}
    set crossing {}
    foreach polygon $polygons {
        set found [crossings $polygon $x]
        if {[llength $found]} {
            lappend intervals {*}$found
            lappend crossing $polygon
        }
    }
    return [list [merge $intervals] $crossing]
}

proc overhang {polygons width side} {
    set reach {}
    foreach polygon $polygons {
        lassign [bbox $polygon] x1 y1 x2 y2
        lappend reach [expr {$side eq "left" ? -$x1 : $x2 - $width}]
    }
    return $reach
}

proc band_at {bands y} {
    foreach band $bands {
        if {[lindex $band 0] - $::epsilon <= $y && $y <= [lindex $band 1] + $::epsilon} {
            return $band
        }
    }
    return ""
}

proc format_length {value} {
    set text [format %.4f $value]
    regsub {0+$} $text "" text
    if {[string index $text end] eq "."} {
        append text 0
    }
    if {$text eq "-0.0"} {
        set text 0.0
    }
    return $text
}

# Entries are {who value}. Every value must lie within the tolerance of every
# other, and the first is returned.
proc agree {quantity entries tolerance} {
    set values [lmap entry $entries {lindex $entry 1}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high - $low > $tolerance + $::epsilon} {
        foreach entry $entries {
            lassign $entry who value
            if {![info exists lowest] && $value <= $low + $::epsilon} {
                set lowest $entry
            }
            if {![info exists highest] && $value >= $high - $::epsilon} {
                set highest $entry
            }
        }
        fail "cells disagree on $quantity by [format_length [expr {$high - $low}]] um,\
                more than $tolerance um: [lindex $lowest 0] [format_length $low]\
                and [lindex $highest 0] [format_length $high]"
    }
    return [lindex $entries 0 1]
}

proc least {entries} {
    set best [lindex $entries 0]
    foreach entry $entries {
        if {[lindex $entry 1] < [lindex $best 1]} {
            set best $entry
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

proc measure {library tech geometry} {
    global cells site_name agree_tolerance boundary_tolerance supply_pins

    # site
    lassign [dict get $library SITE $site_name size] site_width site_height
    set row(site_name)   $site_name
    set row(site_width)  $site_width
    set row(site_height) $site_height

    # tracks
    foreach layer {Metal1 Metal2} prefix {m1 m2} {
        set values [dict get $tech LAYER $layer]
        set row(${prefix}_pitch)     [dict get $values PITCH]
        set row(${prefix}_offset)    [dict get $values OFFSET]
        set row(${prefix}_direction) [dict get $values DIRECTION]
        set row(${prefix}_width)     [dict get $values WIDTH]
    }

    set heights {}
    set rail_widths {}
    set vss_centres {}
    set vdd_centres {}
    foreach key {nwell_bottom nwell_top nwell_overhang psd_pmos_bottom psd_pmos_top
            psd_tap_bottom psd_tap_top psd_overhang ptap_bottom ptap_top ntap_bottom
            ntap_top cont_size cont_pitch cont_first pin_margin} {
        set found($key) {}
    }
    set boundary_layers {}

    foreach cell $cells {
        set macro [dict get $library MACRO $cell]
        lassign [dict get $macro size] width height
        lappend heights [list $cell $height]

        # rails
        foreach pin $supply_pins {
            if {![dict exists $macro pins $pin]} {
                fail "LEF MACRO $cell has no PIN $pin"
            }
            set spanning {}
            foreach rect [dict get $macro pins $pin rects] {
                lassign $rect layer x1 y1 x2 y2
                if {$layer eq "Metal1" && $x1 <= $agree_tolerance + $::epsilon
                        && $x2 >= $width - $agree_tolerance - $::epsilon} {
                    lappend spanning $rect
                }
            }
            if {[llength $spanning] != 1} {
                fail "LEF PIN $pin of $cell has [count $spanning {Metal1 rectangle}]\
                        spanning the cell, not one"
            }
            lassign [lindex $spanning 0] layer x1 y1 x2 y2
            lappend rail_widths [list "$cell $pin" [expr {$y2 - $y1}]]
            set centre [expr {($y1 + $y2) / 2.0}]
            if {$pin eq "VSS"} {
                lappend vss_centres [list $cell $centre]
                set vss_y $centre
            } else {
                lappend vdd_centres [list $cell $centre]
                set vdd_y $centre
            }
        }

        # wells and implants at each side
        foreach side {left right} {
            set who "$cell $side"

            lassign [side_cut [shapes $geometry $cell NWell] $width $side] bands crossing
            if {[llength $bands] != 1} {
                fail "NWell meets the $side side of $cell in [count $bands band], not one"
            }
            lassign [lindex $bands 0] bottom top
            lappend found(nwell_bottom) [list $who $bottom]
            lappend found(nwell_top) [list $who $top]
            foreach reach [overhang $crossing $width $side] {
                lappend found(nwell_overhang) [list $who $reach]
            }

            lassign [side_cut [shapes $geometry $cell pSD] $width $side] bands crossing
            set tap [band_at $bands $vss_y]
            if {[llength $bands] != 2 || $tap eq ""} {
                fail "pSD meets the $side side of $cell in [count $bands band],\
                        not one for the PMOS region and one round the VSS rail"
            }
            set pmos [lindex [lsearch -inline -all -exact -not $bands $tap] 0]
            lappend found(psd_tap_bottom) [list $who [lindex $tap 0]]
            lappend found(psd_tap_top) [list $who [lindex $tap 1]]
            lappend found(psd_pmos_bottom) [list $who [lindex $pmos 0]]
            lappend found(psd_pmos_top) [list $who [lindex $pmos 1]]
            foreach reach [overhang $crossing $width $side] {
                lappend found(psd_overhang) [list $who $reach]
            }

            lassign [side_cut [shapes $geometry $cell Activ] $width $side] bands crossing
            foreach rail {VSS VDD} y [list $vss_y $vdd_y] prefix {ptap ntap} {
                set strip [band_at $bands $y]
                if {$strip eq ""} {
                    fail "no Activ under $rail at the $side side of $cell"
                }
                lappend found(${prefix}_bottom) [list $who [lindex $strip 0]]
                lappend found(${prefix}_top) [list $who [lindex $strip 1]]
                set strips($rail) $strip
            }
        }

        # tap contacts under each rail
        foreach rail {VSS VDD} {
            set strip $strips($rail)
            array unset squares
            foreach polygon [shapes $geometry $cell Cont] {
                lassign [bbox $polygon] x1 y1 x2 y2
                set middle [expr {($y1 + $y2) / 2.0}]
                if {$middle < [lindex $strip 0] || $middle > [lindex $strip 1]} {
                    continue
                }
                if {![is_rectangle $polygon]} {
                    fail "$cell has a Cont shape under $rail that is not a rectangle"
                }
                set squares([lmap value [list $x1 $y1] {format_length $value}]) \
                        [list $x1 $y1 $x2 $y2]
            }
            if {![array size squares]} {
                fail "$cell has no Cont under $rail"
            }
            set lefts [lsort -real [lmap key [array names squares] {lindex $squares($key) 0}]]
            set who "$cell $rail"
            lappend found(cont_first) [list $who [lindex $lefts 0]]
            foreach key [lsort -real -index 0 [array names squares]] {
                lassign $squares($key) x1 y1 x2 y2
                lappend found(cont_size) [list "$who x=[format_length $x1]" [expr {$x2 - $x1}]]
                lappend found(cont_size) [list "$who x=[format_length $x1]" [expr {$y2 - $y1}]]
            }
            foreach previous [lrange $lefts 0 end-1] next [lrange $lefts 1 end] {
                lappend found(cont_pitch) [list "$who x=[format_length $next]" \
                        [expr {$next - $previous}]]
            }
        }

        # boundary: every layer drawn as one rectangle, matched with the SIZE
        set nearest {}
        set matches {}
        dict for {key polygons} [dict get $geometry $cell] {
            if {[llength $polygons] != 1 || ![is_rectangle [lindex $polygons 0]]} {
                continue
            }
            lassign [bbox [lindex $polygons 0]] x1 y1 x2 y2
            set error [tcl::mathfunc::max [expr {abs($x1)}] [expr {abs($y1)}] \
                    [expr {abs($x2 - $width)}] [expr {abs($y2 - $height)}]]
            if {$error <= $boundary_tolerance + $::epsilon} {
                lappend matches $key
            }
            if {![llength $nearest] || $error < [lindex $nearest 1]} {
                set nearest [list $key $error [list $x1 $y1 $x2 $y2]]
            }
        }
        if {![llength $matches]} {
            set text "$cell has no layer drawn as one box equal to its LEF SIZE\
                    $width by $height within $boundary_tolerance um"
            if {[llength $nearest]} {
                lassign $nearest key error box
                append text ", nearest is $key at [lmap value $box {format_length $value}]"
            }
            fail $text
        }
        lappend boundary_layers [list $cell $matches]

        # signal pins
        foreach {pin data} [dict get $macro pins] {
            if {$pin in $supply_pins} {
                continue
            }
            foreach rect [dict get $data rects] {
                lassign $rect layer x1 y1 x2 y2
                if {$layer ne "Metal1"} {
                    continue
                }
                set px [expr {($x1 + $x2) / 2.0}]
                set py [expr {($y1 + $y2) / 2.0}]
                set under {}
                foreach polygon [shapes $geometry $cell Metal1] {
                    if {[inside $polygon $px $py]} {
                        lappend under $polygon
                    }
                }
                if {![llength $under]} {
                    fail "$cell has no Metal1 (8/0) under PIN $pin at\
                            [format_length $px] [format_length $py]"
                }
                foreach polygon $under {
                    lassign [bbox $polygon] left bottom right top
                    lappend found(pin_margin) [list "$cell $pin left" $left]
                    lappend found(pin_margin) [list "$cell $pin right" [expr {$width - $right}]]
                }
            }
        }
    }

    # agreement between cells
    agree "cell height" [linsert $heights 0 [list $site_name $site_height]] $agree_tolerance
    set row(rail_width) [agree "rail width" $rail_widths $agree_tolerance]
    set row(vss_rail_y) [agree "VSS rail centre" $vss_centres $agree_tolerance]
    set row(vdd_rail_y) [agree "VDD rail centre" $vdd_centres $agree_tolerance]

    foreach {key quantity} {
        nwell_bottom    "NWell bottom at the sides"
        nwell_top       "NWell top at the sides"
        nwell_overhang  "NWell overhang"
        psd_pmos_bottom "PMOS pSD bottom at the sides"
        psd_pmos_top    "PMOS pSD top at the sides"
        psd_tap_bottom  "tap pSD bottom at the sides"
        psd_tap_top     "tap pSD top at the sides"
        ptap_bottom     "VSS tap Activ bottom"
        ptap_top        "VSS tap Activ top"
        ntap_bottom     "VDD tap Activ bottom"
        ntap_top        "VDD tap Activ top"
    } {
        set row($key) [agree $quantity $found($key) $agree_tolerance]
    }
    set row(tap_cont_size) [agree "tap contact size" $found(cont_size) $agree_tolerance]
    if {![llength $found(cont_pitch)]} {
        fail "no measured cell has two tap contacts under one rail, so there is no pitch"
    }
    set row(tap_cont_pitch) [agree "tap contact pitch" $found(cont_pitch) $agree_tolerance]
    set row(tap_cont_first) [agree "first tap contact" $found(cont_first) $agree_tolerance]

    # The pSD overhang is the least over both sides of every cell, so that a
    # cell drawn with it never reaches further than a kit cell does.
    lassign [least $found(psd_overhang)] who reach
    if {$reach < -$::epsilon} {
        fail "pSD of $who stops [format_length [expr {-$reach}]] um inside the side"
    }
    set row(psd_overhang) $reach

    # The pin edge margin is the least over every signal pin of every cell.
    if {![llength $found(pin_margin)]} {
        fail "the measured cells have no signal pin"
    }
    set row(pin_edge_margin) [lindex [least $found(pin_margin)] 1]

    # boundary layer common to every cell
    set common [lindex $boundary_layers 0 1]
    foreach entry $boundary_layers {
        set common [lmap key $common {expr {$key in [lindex $entry 1] ? $key : [continue]}}]
    }
    if {[llength $common] != 1} {
        set listing [lmap entry $boundary_layers {join $entry " "}]
        fail "no single boundary layer is common to every cell: [join $listing {, }]"
    }
    lassign [split [lindex $common 0] /] row(boundary_layer) row(boundary_datatype)

    return [array get row]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

proc source_name {path} {
    set path [file normalize $path]
    if {[info exists ::env(PDK_ROOT)]} {
        set root [file normalize $::env(PDK_ROOT)]
        if {[string first $root/ $path] == 0} {
            return "\$PDK_ROOT/[string range $path [string length $root/] end]"
        }
    }
    set here [file normalize [pwd]]
    if {[string first $here/ $path] == 0} {
        return [string range $path [string length $here/] end]
    }
    return [file tail $path]
}

proc render {values sources} {
    set rule "# [string repeat - 76]"
    set lines [list $rule \
            "# sg13g2_row.tcl    row template, generated by template/measure.tcl" \
            "#" \
            "# Read from"]
    foreach source $sources {
        lappend lines "#   $source"
    }
    lappend lines "# cells $::cells" $rule

    set sections {
        "Site"                {site_name site_width site_height}
        "Rails"               {rail_width vss_rail_y vdd_rail_y}
        "Routing tracks"      {m1_pitch m1_offset m1_direction m1_width
                               m2_pitch m2_offset m2_direction m2_width}
        "Wells and implants"  {nwell_bottom nwell_top nwell_overhang psd_pmos_bottom
                               psd_pmos_top psd_tap_bottom psd_tap_top psd_overhang}
        "Taps"                {ptap_bottom ptap_top ntap_bottom ntap_top
                               tap_cont_size tap_cont_pitch tap_cont_first}
        "Pins"                {pin_edge_margin}
        "Boundary"            {boundary_layer boundary_datatype}
    }
    set notes {
        psd_overhang    "least over both sides of every cell"
        pin_edge_margin "least over every signal pin of every cell"
    }
    set words {site_name m1_direction m2_direction boundary_layer boundary_datatype}
    foreach {title keys} $sections {
        lappend lines "" $rule "# $title" $rule
        foreach key $keys {
            set value [dict get $values $key]
            if {$key ni $words} {
                set value [format_length $value]
            }
            if {[dict exists $notes $key]} {
                lappend lines "# [dict get $notes $key]"
            }
            lappend lines [format "set %-24s %s" "row($key)" $value]
        }
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc main {arguments} {
    global kit_folder site_name cells

    set usage "usage: tclsh template/measure.tcl ?-kit NAME? ?-lef FILE? ?-techlef FILE? ?-gds FILE? -o OUTFILE"
    array set option {-kit "" -lef "" -techlef "" -gds "" -o ""}
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {name value} $arguments {
        if {![info exists option($name)]} {
            fail "unknown option $name; $usage"
        }
        set option($name) $value
    }
    if {$option(-o) eq ""} {
        fail "no output file; $usage"
    }

    # kit files
    set kit [expr {$option(-kit) eq "" ? "ihp-sg13g2" : $option(-kit)}]
    set defaults [dict create \
            -lef     $kit_folder/lef/sg13g2_stdcell.lef \
            -techlef $kit_folder/lef/sg13g2_tech.lef \
            -gds     $kit_folder/gds/sg13g2_stdcell.gds]
    set from_kit [expr {$option(-kit) ne ""}]
    foreach name {-lef -techlef -gds} {
        if {$option($name) eq ""} {
            set from_kit 1
        }
    }
    if {$from_kit} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set"
        }
        if {![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
            fail "no kit named $kit under \$PDK_ROOT ($::env(PDK_ROOT))"
        }
        foreach name {-lef -techlef -gds} {
            if {$option($name) eq ""} {
                set option($name) [file join $::env(PDK_ROOT) $kit [dict get $defaults $name]]
            }
        }
    }

    set wanted [list [list SITE $site_name]]
    foreach cell $cells {
        lappend wanted [list MACRO $cell]
    }
    set library [lef::read $option(-lef) $wanted]
    set tech [lef::read $option(-techlef) {{LAYER Metal1} {LAYER Metal2}}]
    set geometry [gds::read $option(-gds) $cells]

    set values [measure $library $tech $geometry]
    set sources [lmap name {-lef -techlef -gds} {source_name $option($name)}]
    set text [render $values $sources]

    set temporary $option(-o).tmp
    if {[catch {
        set channel [open $temporary w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $option(-o)
    } message]} {
        file delete $temporary
        fail "cannot write $option(-o): $message"
    }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {main $argv} message]} {
        puts stderr "measure.tcl: error: $message"
        exit 1
    }
}
