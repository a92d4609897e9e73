# ----------------------------------------------------------------------------
# rowcell.tcl    Magic procedures for SG13G2 row cells
# ----------------------------------------------------------------------------

namespace eval rowcell {
    variable row
    variable cell
    variable width

    # ------------------------------------------------------------------------
    # Kit layout rules used by the generators (SG13G2 Layout Rules, 5.5 to 5.19)
    # ------------------------------------------------------------------------

    # The third column names the rule.
    variable rule
    foreach {key value name} {
        gate_length      0.13   Gat.a
        gate_endcap      0.18   Gat.c
        poly_space       0.18   Gat.b
        poly_to_active   0.07   Gat.d
        active_space     0.21   Act.b
        active_overhang  0.23   Act.c
        cont             0.16   Cnt.a
        cont_space       0.18   Cnt.b
        active_on_cont   0.07   Cnt.c
        poly_on_cont     0.07   Cnt.d
        pcont_to_active  0.14   Cnt.e
        cont_to_gate     0.11   Cnt.f
        psd_to_gate      0.30   pSD.i,pSD.j
        m1_width         0.16   M1.a
        m1_space         0.18   M1.b
        m1_endcap        0.05   M1.c1
        m1_area          0.09   M1.d
        via1             0.19   V1.a
        m1_on_via1       0.01   V1.c
        m1_endcap_via1   0.05   V1.c1
        m2_on_via1       0.005  M2.c
        m2_endcap_via1   0.05   M2.c1
        grid             0.005  -
    } {
        set rule($key) $value
    }

    # contacted gate pitch: gate, two contact clearances and one contact
    proc pitch {} {
        variable rule
        return [expr {$rule(gate_length) + 2 * $rule(cont_to_gate) + $rule(cont)}]
    }
}

# ----------------------------------------------------------------------------
# Gate columns
# ----------------------------------------------------------------------------

# Space from a gate to a diffusion contact beside it. A device narrower than
# the contact with its enclosure gets its diffusion widened at the contact,
# and the widened part keeps Gat.d from the gate's end cap, so the contact
# moves out by the difference.
proc rowcell::contact_clearance {width} {
    variable rule
    if {![string is double -strict $width] || $width <= 0} {
        error "rowcell: device width $width is not a positive number"
    }
    set landing [expr {$rule(cont) + 2 * $rule(active_on_cont)}]
    if {$width >= $landing - 1e-9} {
        return $rule(cont_to_gate)
    }
    return [on_grid [expr {max($rule(cont_to_gate), $rule(poly_to_active) + $rule(active_on_cont))}]]
}

# Space between two gates with a contact between them. Each side lists the
# widths of the devices beside the contact, one for each row that holds a
# cut; the narrowest one sets that side's clearance.
proc rowcell::contact_gap {left right} {
    variable rule
    set gap $rule(cont)
    foreach side [list $left $right] {
        if {[llength $side] == 0} {
            error "rowcell: a contacted slot needs a device width on each side"
        }
        set clearance 0
        foreach width $side {
            set clearance [expr {max($clearance, [contact_clearance $width])}]
        }
        set gap [expr {$gap + $clearance}]
    }
    return [on_grid $gap]
}

# Left edges of gate columns, from the first edge and the gaps between
# neighbouring gates.
proc rowcell::gate_edges {first gaps} {
    variable rule
    set edges [list [on_grid $first]]
    set x $first
    foreach gap $gaps {
        if {$gap < $rule(poly_space) - 1e-9} {
            error "rowcell: gate gap $gap is below Gat.b ($rule(poly_space))"
        }
        set x [expr {$x + $rule(gate_length) + $gap}]
        lappend edges [on_grid $x]
    }
    return $edges
}

# ----------------------------------------------------------------------------
# Template and cell set-up
# ----------------------------------------------------------------------------

# The template and the build folder default to the project's, and the
# environment variables TEMPLATE and BUILD override them. Returns the build
# folder.
proc rowcell::setup {root} {
    set template [expr {[info exists ::env(TEMPLATE)] ? $::env(TEMPLATE) : [file join $root template sg13g2_row.tcl]}]
    load_template $template
    return [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $root build]}]
}

proc rowcell::load_template {path} {
    variable row
    if {![file readable $path]} {
        error "rowcell: template $path not readable"
    }
    namespace eval ::rowcell [list source $path]
    foreach key {site_name site_width site_height rail_width vss_rail_y vdd_rail_y
                 m1_pitch m1_offset m2_pitch m2_offset nwell_bottom nwell_top
                 nwell_overhang psd_pmos_bottom psd_pmos_top psd_tap_bottom
                 psd_tap_top psd_overhang ptap_bottom ptap_top ntap_bottom ntap_top
                 tap_cont_size tap_cont_pitch tap_cont_first pin_edge_margin} {
        if {![info exists row($key)]} {
            error "rowcell: template $path has no row($key)"
        }
    }
}

# centre of the crossing of Metal2 track column and Metal1 track row
proc rowcell::crossing {column track} {
    variable row
    return [list [expr {$row(m2_offset) + $column * $row(m2_pitch)}] \
                 [expr {$row(m1_offset) + $track * $row(m1_pitch)}]]
}

# Metal1 that a Via1 at a crossing needs, with its end caps along the track
proc rowcell::landing {column track} {
    variable rule
    lassign [crossing $column $track] x y
    set half   [expr {$rule(via1) / 2.0}]
    set along  [expr {$half + $rule(m1_endcap_via1)}]
    set across [expr {$half + $rule(m1_on_via1)}]
    return [list [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]]
}

# rectangle from the lower left of one landing to the upper right of another
proc rowcell::span {first_landing last_landing} {
    lassign $first_landing x1 y1
    lassign $last_landing - - x2 y2
    list $x1 $y1 $x2 $y2
}

proc rowcell::on_grid {value} {
    variable rule
    set steps [expr {round($value / $rule(grid))}]
    return [format %.3f [expr {$steps * $rule(grid)}]]
}

proc rowcell::begin {name sites} {
    variable row
    variable cell
    variable width
    set cell $name
    set width [on_grid [expr {$sites * $row(site_width)}]]
    drc off
    snap internal
    units microns
    cellname rename (UNNAMED) $name
    return $width
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc rowcell::rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# one contact cut of the given Magic contact type, lower left corner at x y
proc rowcell::cut {type x y} {
    variable rule
    rect $type $x $y [expr {$x + $rule(cont)}] [expr {$y + $rule(cont)}]
}

# vertical gate line of the given length
proc rowcell::gate {x y1 y2} {
    variable rule
    rect poly $x $y1 [expr {$x + $rule(gate_length)}] $y2
}

# poly pad with one contact; the pad reaches from padx1 to padx2 and the cut sits at cutx
proc rowcell::polycut {cutx y padx1 padx2} {
    variable rule
    set cx2 [expr {$cutx + $rule(cont)}]
    set y2 [expr {$y + $rule(cont)}]
    set px1 [expr {min($padx1, $cutx - $rule(poly_on_cont))}]
    set px2 [expr {max($padx2, $cx2 + $rule(poly_on_cont))}]
    rect poly $px1 [expr {$y - $rule(poly_on_cont)}] $px2 [expr {$y2 + $rule(poly_on_cont)}]
    rect pc $cutx $y $cx2 $y2
}

proc rowcell::wire {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
}

# contact column at x, one cut at each y
proc rowcell::cuts {type x ys} {
    foreach y $ys {
        cut $type $x $y
    }
}

# Metal1 of contact width over a contact column, from y1 to y2
proc rowcell::strap {x y1 y2} {
    variable rule
    wire $x $y1 [expr {$x + $rule(cont)}] $y2
}

# ----------------------------------------------------------------------------
# Row furniture: rails, taps, wells and implant bands
# ----------------------------------------------------------------------------

proc rowcell::rails {} {
    variable row
    variable width
    set half [expr {$row(rail_width) / 2.0}]
    wire 0 [expr {$row(vss_rail_y) - $half}] $width [expr {$row(vss_rail_y) + $half}]
    wire 0 [expr {$row(vdd_rail_y) - $half}] $width [expr {$row(vdd_rail_y) + $half}]
}

proc rowcell::taps {} {
    variable row
    variable width
    rect psd 0 $row(ptap_bottom) $width $row(ptap_top)
    rect nsd 0 $row(ntap_bottom) $width $row(ntap_top)

    set size $row(tap_cont_size)
    set half [expr {$size / 2.0}]
    set x $row(tap_cont_first)
    while {$x + $size <= $width + 1e-6} {
        rect psc $x [expr {$row(vss_rail_y) - $half}] [expr {$x + $size}] [expr {$row(vss_rail_y) + $half}]
        rect nsc $x [expr {$row(vdd_rail_y) - $half}] [expr {$x + $size}] [expr {$row(vdd_rail_y) + $half}]
        set x [expr {$x + $row(tap_cont_pitch)}]
    }
}

# The PMOS pSD band is given as a mask hint, so that it reaches past the cell
# sides as in the kit cells and abuts without a gap. Magic 8.3 keeps only the
# first rectangle of a hint, so the tap's pSD is left to Magic's own bloat of
# the tap diffusion, which ends at the tap band of the template.
proc rowcell::wells {} {
    variable row
    variable width
    set over $row(nwell_overhang)
    rect nwell -$over $row(nwell_bottom) [expr {$width + $over}] $row(nwell_top)

    set hint {}
    foreach value [list [expr {-$row(psd_overhang)}] $row(psd_pmos_bottom) \
                       [expr {$width + $row(psd_overhang)}] $row(psd_pmos_top)] {
        lappend hint [on_grid $value]um
    }
    property MASKHINTS_PSD [join $hint " "]
}

# ----------------------------------------------------------------------------
# Labels, ports and views
# ----------------------------------------------------------------------------

proc rowcell::netlabel {name x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c m1
}

# A diffusion node with no wiring gets a contact column and a Metal1 patch,
# because Magic writes no label on diffusion to the GDS. The patch has end
# caps over the cuts and grows upwards to the least Metal1 area.
proc rowcell::node_label {name type x ys} {
    variable rule
    cuts $type $x $ys
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - $rule(m1_endcap)}]
    set top    [expr {[tcl::mathfunc::max {*}$ys] + $rule(cont) + $rule(m1_endcap)}]
    set least  [expr {ceil($rule(m1_area) / $rule(cont) / $rule(grid)) * $rule(grid)}]
    set top    [expr {max($top, $bottom + $least)}]
    strap $x $bottom $top
    netlabel $name [expr {$x + $rule(cont) / 2.0}] [expr {($bottom + $top) / 2.0}]
}

# port on the Metal1 rectangle x1 y1 x2 y2, which must already be drawn
proc rowcell::pin {name index class use x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c m1
    port make $index
    port class $class
    port use $use
    if {$use in {power ground}} {
        port shape abutment
    }
}

proc rowcell::supply_ports {first} {
    variable row
    variable width
    set half [expr {$row(rail_width) / 2.0}]
    pin VDD $first inout power 0 [expr {$row(vdd_rail_y) - $half}] $width [expr {$row(vdd_rail_y) + $half}]
    pin VSS [expr {$first + 1}] inout ground 0 [expr {$row(vss_rail_y) - $half}] $width [expr {$row(vss_rail_y) + $half}]
}

proc rowcell::finish {build} {
    variable row
    variable cell
    variable width
    select top cell
    box 0 0 ${width}um $row(site_height)um
    units internal
    property FIXED_BBOX [box values]
    units microns
    property LEFclass CORE
    property LEFsite $row(site_name)
    property LEFsymmetry "X Y"

    # Magic names the cell after the path it is saved to, so each view is
    # written from inside its own folder.
    set here [pwd]
    foreach {stage command} {mag {save $cell} gds {gds write $cell} lef {lef write $cell -nomaster}} {
        set folder [file join $build $stage]
        file mkdir $folder
        cd $folder
        eval $command
        cd $here
    }
}
