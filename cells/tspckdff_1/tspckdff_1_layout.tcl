# ----------------------------------------------------------------------------
# tspckdff_1_layout.tcl    layout of the TSPC flip-flop with keepers
# ----------------------------------------------------------------------------
#
# Run in Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/tspckdff_1/tspckdff_1_layout.tcl
# The environment variables TEMPLATE and BUILD override template/sg13g2_row.tcl and build.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout rowcell.tcl]

set build [rowcell::setup $root]
upvar 0 rowcell::row row
upvar 0 rowcell::rule rule

# 23 sites: the columns below with their contacts and two diffusion breaks
# take exactly 11.04 um, 79% of sg13g2_dfrbp_1's area.
set width [rowcell::begin tspckdff_1 23]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Widths from the schematic. MP5 is given per finger.
array set device {
    MP1    0.84
    MP2    0.84
    MP3    0.84
    MP4    0.84
    MP5    0.56
    MP7    0.15
    MN1    0.42
    MN2A   0.84
    MN2B   0.84
    MN3A   0.84
    MN3B   0.84
    MN4A   0.84
    MN4B   0.84
    MN5A   0.84
    MN5B   0.84
    MN6    0.74
    MN7    0.15
    MG1P0  0.15
    MG1P1  0.15
    MG1N0  0.15
    MG1N1  0.15
    MG2P0  0.15
    MG2P1  0.15
    MG2N0  0.15
    MG2N1  0.15
    MG3P0  0.15
    MG3P1  0.15
    MG3N0  0.15
    MG3N1  0.15
}

# Gate columns, left to right. A dash is an empty place.
#
#   column  PMOS    NMOS    gate        column  PMOS    NMOS    gate
#   0       MP1     -       D           10      MP7     MN7     C
#   1       MP2     MG1N1   CLK         11      MG3P1   MG3N1   CLK, B
#   2       MG1P0   MG1N0   B           12      MG3P0   MG3N0   C_N
#   3       MG1P1   MN1     D           13      -       MN4A    CLK
#   4       -       MN2A    A           14      MP4     MN5A    B
#   5       -       MN3A    CLK         15      -       MN5B    B
#   6       MP3     MN3B    CLK         16      -       MN4B    CLK
#   7       MG2P1   MN2B    A           17      MP5     MN6     C
#   8       -       MG2N1   CLK         18      MP5     -       C
#   9       MG2P0   MG2N0   C
#
# The NMOS row is broken after columns 9 and 12, the PMOS row after columns
# 3, 9, 12 and 14. Where a column holds two gates, the poly is cut in the
# channel and each part has a pad of its own.
set columns {
    {MP1   -}
    {MP2   MG1N1}
    {MG1P0 MG1N0}
    {MG1P1 MN1}
    {-     MN2A}
    {-     MN3A}
    {MP3   MN3B}
    {MG2P1 MN2B}
    {-     MG2N1}
    {MG2P0 MG2N0}
    {MP7   MN7}
    {MG3P1 MG3N1}
    {MG3P0 MG3N0}
    {-     MN4A}
    {MP4   MN5A}
    {-     MN5B}
    {-     MN4B}
    {MP5   MN6}
    {MP5   -}
}

proc pwidth {k} {
    set ::device([lindex $::columns $k 0])
}
proc nwidth {k} {
    set ::device([lindex $::columns $k 1])
}

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# Activ stays 0.18 um inside each side, so two cells abut with Act.b to spare.
set edge    0.18
set enclose $rule(active_on_cont)
set open    $rule(poly_space)

# gap across a diffusion break, with a contact on each side of it
proc break_gap {left right} {
    upvar 0 ::rule rule
    rowcell::on_grid [expr {[rowcell::contact_clearance $left] + 2 * ($rule(cont) + $rule(active_on_cont)) \
                            + $rule(active_space) + [rowcell::contact_clearance $right]}]
}

# contacted gap, the widest that any row needs
proc contacted {args} {
    rowcell::on_grid [tcl::mathfunc::max {*}[lmap pair $args {rowcell::contact_gap {*}$pair}]]
}

set gaps [list \
    $open \
    [contacted [list [pwidth 1] [pwidth 2]]] \
    [contacted [list [nwidth 2] [nwidth 3]]] \
    [contacted [list [nwidth 3] [nwidth 4]]] \
    [contacted [list [nwidth 4] [nwidth 5]]] \
    [contacted [list [nwidth 5] [nwidth 6]]] \
    [contacted [list [pwidth 6] [pwidth 7]] [list [nwidth 6] [nwidth 7]]] \
    [contacted [list [nwidth 7] [nwidth 8]]] \
    $open \
    [break_gap [nwidth 9] [nwidth 10]] \
    [contacted [list [pwidth 10] [pwidth 11]] [list [nwidth 10] [nwidth 11]]] \
    $open \
    [break_gap [nwidth 12] [nwidth 13]] \
    [contacted [list [nwidth 13] [nwidth 14]]] \
    [contacted [list [nwidth 14] [nwidth 15]]] \
    [contacted [list [nwidth 15] [nwidth 16]]] \
    [contacted [list [nwidth 16] [nwidth 17]]] \
    [contacted [list [pwidth 17] [pwidth 18]]]]

set first [expr {$edge + $enclose + $rule(cont) + [rowcell::contact_clearance [pwidth 0]]}]
set edges [rowcell::gate_edges $first $gaps]

proc gx {k} {
    lindex $::edges $k
}
proc gate_right {k} {
    expr {[gx $k] + $::rule(gate_length)}
}

# cut just right of gate k, and just left of gate k, for a device of the given width
proc after {k width} {
    expr {[gate_right $k] + [rowcell::contact_clearance $width]}
}
proc before {k width} {
    expr {[gx $k] - [rowcell::contact_clearance $width] - $::rule(cont)}
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# NMOS bottom: the NMOS gates keep clear of the tap's pSD band (pSD.j).
# PMOS top: pSD must enclose the PMOS gates (pSD.i).
set n_bottom [expr {$row(psd_tap_top) + $rule(psd_to_gate)}]
set p_top    [expr {$row(psd_pmos_top) - $rule(psd_to_gate)}]
set landing_height [expr {$rule(cont) + 2 * $rule(active_on_cont)}]
set n_cut    [expr {$n_bottom + $rule(active_on_cont)}]
set p_cut    [expr {$p_top - $rule(active_on_cont) - $rule(cont)}]
set top_end    [expr {$p_top + $rule(gate_endcap)}]
set bottom_end [expr {$n_bottom - $rule(gate_endcap)}]

# ----------------------------------------------------------------------------
# Channel levels
# ----------------------------------------------------------------------------

# Wires and pads run on the Metal1 tracks where they can, so every Via1 and
# pin lands on its own net's level. Poly crosses every level, so a gate
# reaches its pad on any level, and Metal2 jumpers take a net past others.
proc level {track} {
    expr {[lindex [rowcell::crossing 0 $track] 1] - $::rule(m1_width) / 2.0}
}
set clk_low  [level 4]
set clk_high [level 6]
set a_level  [level 6]
set b_level  [level 3]
set b_right  [level 4]
set c_level  [level 3]
set d_level  [level 5]
set q_track  5

# C_N runs at M1.b above B, as far below CLK as that allows.
set cn_level [expr {$b_right + $rule(m1_width) + $rule(m1_space)}]

# B crosses stage 2 below CLK, just clear of the single NMOS cuts.
set n_patch_top [expr {$n_cut + $rule(cont) + $rule(m1_endcap)}]
set b_low       [expr {$n_patch_top + $rule(m1_space)}]

proc top {y} {
    expr {$y + $::rule(m1_width)}
}

# ----------------------------------------------------------------------------
# Row furniture
# ----------------------------------------------------------------------------

rowcell::wells
rowcell::taps
rowcell::rails

# ----------------------------------------------------------------------------
# Diffusion
# ----------------------------------------------------------------------------

# One diffusion strip from a list of cuts, gates and open joins. A device
# that covers a contact with its enclosure reaches over it, a narrow one
# meets the contact's landing.
proc strip {type items} {
    upvar 0 ::rule rule
    if {$type eq "ndiff"} {
        set edge $::n_bottom
        set sign 1
    } else {
        set edge $::p_top
        set sign -1
    }
    set land [expr {$edge + $sign * $::landing_height}]
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] kind value width
        set k $value
        if {$kind eq "cut"} {
            rowcell::rect $type [expr {$value - $rule(active_on_cont)}] [expr {min($edge, $land)}] \
                [expr {$value + $rule(cont) + $rule(active_on_cont)}] [expr {max($edge, $land)}]
            continue
        }
        if {$kind ne "gate"} {
            continue
        }
        set bounds {}
        foreach step {-1 1} {
            lassign [lindex $items [expr {$i + $step}]] next x
            if {$next eq "cut"} {
                if {$width >= $::landing_height - 1e-9} {
                    set bound [expr {$step < 0 ? $x - $rule(active_on_cont) : $x + $rule(cont) + $rule(active_on_cont)}]
                    # a narrower gate beyond the contact keeps Gat.d from this width
                    lassign [lindex $items [expr {$i + 2 * $step}]] beyond other narrow
                    if {$beyond eq "gate" && $narrow < $width} {
                        set bound [expr {$step < 0 ? max($bound, [gate_right $other] + $rule(poly_to_active)) \
                                                   : min($bound, [gx $other] - $rule(poly_to_active))}]
                    }
                } else {
                    set bound [expr {$x + $rule(cont) / 2.0}]
                }
            } else {
                lassign [lindex $items [expr {$i + 2 * $step}]] - k
                set bound [expr {$step < 0 ? [gate_right $k] : [gx $k]}]
            }
            lappend bounds $bound
        }
        set far [expr {$edge + $sign * $width}]
        rowcell::rect $type [lindex $bounds 0] [expr {min($edge, $far)}] [lindex $bounds 1] [expr {max($edge, $far)}]
    }
}

# contact places, named by net
set cut(vdd_left)  [before 0 [pwidth 0]]
set cut(vss_left)  [before 1 [nwidth 1]]
set cut(a_p)       [after 1 [pwidth 1]]
set cut(a_n)       [after 2 [nwidth 2]]
set cut(vdd_gi1)   [after 3 [pwidth 3]]
set cut(vss_st2)   [after 3 [nwidth 3]]
set cut(n2a)       [after 4 [nwidth 4]]
set cut(b_st2)     [after 5 [nwidth 5]]
set cut(n2b)       [after 6 [nwidth 6]]
set cut(vdd_mp3)   [after 6 [pwidth 6]]
set cut(vss_gi2)   [after 7 [nwidth 7]]
set cut(b_gi2)     [after 9 [nwidth 9]]
set cut(cn)        [before 10 [nwidth 10]]
set cut(vdd_mp7)   [after 10 [pwidth 10]]
set cut(c_gi3)     [after 12 [nwidth 12]]
set cut(vss_st3)   [before 13 [nwidth 13]]
set cut(n3a)       [after 13 [nwidth 13]]
set cut(vdd_mp4)   [before 14 [pwidth 14]]
set cut(c_st3)     [after 14 [nwidth 14]]
set cut(n3b)       [after 15 [nwidth 15]]
set cut(vss_mn6)   [after 16 [nwidth 16]]
set cut(vdd_mp5)   [before 17 [pwidth 17]]
set cut(q)         [after 17 [nwidth 17]]
set cut(vdd_right) [after 18 [pwidth 18]]

proc g {k row} {
    list gate $k [expr {$row eq "p" ? [pwidth $k] : [nwidth $k]}]
}
proc c {name} {
    list cut $::cut($name)
}
set joined {open}

strip ndiff [list [c vss_left] [g 1 n] $joined [g 2 n] [c a_n] [g 3 n] [c vss_st2] [g 4 n] [c n2a] \
                 [g 5 n] [c b_st2] [g 6 n] [c n2b] [g 7 n] [c vss_gi2] [g 8 n] $joined [g 9 n] [c b_gi2]]
strip ndiff [list [c cn] [g 10 n] [c vdd_mp7] [g 11 n] $joined [g 12 n] [c c_gi3]]
strip ndiff [list [c vss_st3] [g 13 n] [c n3a] [g 14 n] [c c_st3] [g 15 n] [c n3b] [g 16 n] \
                 [c vss_mn6] [g 17 n] [c q]]

strip pdiff [list [c vdd_left] [g 0 p] $joined [g 1 p] [c a_p] [g 2 p] $joined [g 3 p] [c vdd_gi1]]
strip pdiff [list [c b_st2] [g 6 p] [c vdd_mp3] [g 7 p] $joined [g 9 p] [c b_gi2]]
strip pdiff [list [c cn] [g 10 p] [c vdd_mp7] [g 11 p] $joined [g 12 p] [c c_gi3]]
strip pdiff [list [c vdd_mp4] [g 14 p] [c c_st3]]
strip pdiff [list [c vdd_mp5] [g 17 p] [c q] [g 18 p] [c vdd_right]]

# ----------------------------------------------------------------------------
# Gates and pads
# ----------------------------------------------------------------------------

# pad on gate k with its cut on the given level; a pad drawn to one side
# keeps Gat.b from the neighbouring gate on the other
proc pad {k y {side centre} {endcap along}} {
    upvar 0 ::rule rule
    set size [expr {$rule(cont) + 2 * $rule(poly_on_cont)}]
    switch -- $side {
        left    { set x1 [expr {[gate_right $k] - $size}] }
        right   { set x1 [gx $k] }
        default { set x1 [expr {[gx $k] + ($rule(gate_length) - $size) / 2.0}] }
    }
    set cutx [expr {$x1 + $rule(poly_on_cont)}]
    rowcell::polycut $cutx $y [gx $k] [gate_right $k]
    if {$endcap eq "along"} {
        rowcell::wire [expr {$cutx - $rule(m1_endcap)}] $y [expr {$cutx + $rule(cont) + $rule(m1_endcap)}] [top $y]
    } else {
        rowcell::wire $cutx [expr {$y - $rule(m1_endcap)}] [expr {$cutx + $rule(cont)}] [expr {[top $y] + $rule(m1_endcap)}]
    }
    return $cutx
}
proc pad_top {y} {
    expr {$y + $::rule(cont) + $::rule(poly_on_cont)}
}
proc pad_bottom {y} {
    expr {$y - $::rule(poly_on_cont)}
}

foreach k {1 2 3 6 7 9 10 12 14 17} {
    rowcell::gate [gx $k] $bottom_end $top_end
}
foreach {k y} [list 4 $a_level 5 $clk_low 8 $clk_high 13 [level 5] 15 $b_right 16 $clk_high] {
    rowcell::gate [gx $k] $bottom_end [pad_top $y]
}
foreach {k y} [list 0 $d_level 11 $clk_high] {
    rowcell::gate [gx $k] [pad_bottom $y] $top_end
}
rowcell::gate [gx 11] $bottom_end [pad_top $b_right]

set pad(d0)   [pad 0 $d_level left]
set pad(clk1) [pad 1 $clk_low right]
set pad(b2)   [pad 2 $b_level]
set pad(d3)   [pad 3 $d_level]
set pad(a4)   [pad 4 $a_level]
set pad(clk5) [pad 5 $clk_low]
set pad(a7)   [pad 7 [level 5]]
set pad(clk8) [pad 8 $clk_low left]
set pad(clk8h) [pad 8 $clk_high left]
set pad(c10)  [pad 10 $c_level]
set pad(b11)  [pad 11 $b_right left]
set pad(clk11) [pad 11 $clk_high left]
set pad(cn12) [pad 12 $cn_level right]
set pad(clk13) [pad 13 [level 5]]
set pad(b14)  [pad 14 $b_right]
set pad(b15)  [pad 15 $b_right]
set pad(clk16) [pad 16 $clk_high]
# its Metal1 keeps M1.b from Q's strap
set pad(c17)  [pad 17 $b_right left across]

# Poly joins: MN3A to MN3B and MP5's fingers at the bottom of the CLK pads,
# and the two C gates across the diffusion break on track 5.
set join_low [pad_bottom $clk_low]
rowcell::rect poly [gate_right 5] $join_low [gx 6] [expr {$join_low + $rule(gate_length)}]
rowcell::rect poly [gate_right 17] $join_low [gx 18] [expr {$join_low + $rule(gate_length)}]
rowcell::gate [gx 18] $join_low $top_end
set join_c [expr {[lindex [rowcell::crossing 0 5] 1] - $rule(gate_length) / 2.0}]
rowcell::rect poly [gate_right 9] $join_c [gx 10] [expr {$join_c + $rule(gate_length)}]

# ----------------------------------------------------------------------------
# Diffusion contacts and supply straps
# ----------------------------------------------------------------------------

foreach name [array names cut] {
    set x $cut($name)
    if {[string match vdd* $name]} {
        rowcell::cut pdc $x $p_cut
        rowcell::strap $x [expr {$p_cut - $rule(m1_endcap)}] $row(vdd_rail_y)
    } elseif {[string match vss* $name]} {
        rowcell::cut ndc $x $n_cut
        rowcell::strap $x $row(vss_rail_y) [expr {$n_cut + $rule(cont) + $rule(m1_endcap)}]
    }
}
# MP7's VDD and MN7's VSS share a place
rowcell::cut ndc $cut(vdd_mp7) $n_cut
rowcell::strap $cut(vdd_mp7) $row(vss_rail_y) $n_patch_top

# signal contacts: NMOS, PMOS or both
foreach {name rows} {a_p p a_n n b_st2 np b_gi2 np cn np c_gi3 np c_st3 np q np} {
    set x $cut($name)
    if {[string first n $rows] >= 0} {
        rowcell::cut ndc $x $n_cut
        rowcell::strap $x [expr {$n_cut - $rule(m1_endcap)}] $n_patch_top
    }
    if {[string first p $rows] >= 0} {
        rowcell::cut pdc $x $p_cut
        rowcell::strap $x [expr {$p_cut - $rule(m1_endcap)}] [expr {$p_cut + $rule(cont) + $rule(m1_endcap)}]
    }
}

# ----------------------------------------------------------------------------
# Metal2 jumpers
# ----------------------------------------------------------------------------

# Via1 with its Metal1 landing at each track, Metal2 between them
proc jumper {column tracks} {
    upvar 0 ::rule rule
    set half [expr {$rule(via1) / 2.0 + $rule(m2_on_via1)}]
    set ys {}
    foreach track $tracks {
        lassign [rowcell::crossing $column $track] x y
        rowcell::wire {*}[rowcell::landing $column $track]
        rowcell::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        lappend ys $y
    }
    set reach [expr {$half + $rule(m2_endcap_via1)}]
    rowcell::rect m2 [expr {$x - $::row(m2_width) / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $reach}] \
        [expr {$x + $::row(m2_width) / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $reach}]
    return $x
}

# Column numbers are Metal2 tracks. D, CLK and Q keep theirs and the ones
# beside them free.
set track(a)  3
set track(b)  6
set track(b2) 11
set track(cn) 12
set track(c)  15
set track(c2) 18
# D keeps one column, because the next one lies beside A's jumper.
set pin_track(d)   {1}
set pin_track(clk) {8 9}
set pin_track(q)   {21 22}

set via_n 2
set via_p 7
set x_a  [jumper $track(a)  [list $via_n 6]]
set x_b  [jumper $track(b)  [list 3 $via_p]]
set x_b2 [jumper $track(b2) [list $via_n 4 $via_p]]
set x_cn [jumper $track(cn) [list $via_n 5 $via_p]]
set x_c  [jumper $track(c)  [list 3 $via_p]]
set x_c2 [jumper $track(c2) [list 3 $via_p]]

# contact to landing, on the contact's side of the channel
proc to_landing {name column track} {
    upvar 0 ::rule rule
    lassign [rowcell::landing $column $track] x1 y1 x2 y2
    set x $::cut($name)
    if {$track == $::via_p} {
        set y2 [expr {$::p_cut + $rule(cont) + $rule(m1_endcap)}]
    } else {
        set y1 [expr {$::n_cut - $rule(m1_endcap)}]
    }
    rowcell::wire [expr {min($x1, $x)}] $y1 [expr {max($x2, $x + $rule(cont))}] $y2
}
to_landing a_n   $track(a)  $via_n
to_landing b_st2 $track(b)  $via_p
to_landing b_gi2 $track(b2) $via_n
to_landing b_gi2 $track(b2) $via_p
to_landing cn    $track(cn) $via_n
to_landing cn    $track(cn) $via_p
to_landing c_gi3 $track(c)  $via_p
to_landing c_st3 $track(c2) $via_p

# ----------------------------------------------------------------------------
# Signal wiring
# ----------------------------------------------------------------------------

proc right_of {cutx} {
    expr {$cutx + $::rule(cont) + $::rule(m1_endcap)}
}
proc left_of {cutx} {
    expr {$cutx - $::rule(m1_endcap)}
}

# A: MP2's drain down to its level, MN1's drain by Metal2
# MN2B's pad sits one level down, clear of MP3's diffusion (Cnt.e).
rowcell::strap $cut(a_p) $a_level $p_cut
lassign [rowcell::landing $track(a) 6] - y1 x2 y2
rowcell::wire $cut(a_p) $y1 $x2 $y2
rowcell::wire $cut(a_p) $a_level [expr {$pad(a7) + $rule(cont)}] [top $a_level]
rowcell::wire $pad(a7) [level 5] [expr {$pad(a7) + $rule(cont)}] [top $a_level]

# B: GI1's gates to stage 2 on track 3, stage 2 to GI2 below CLK, and on
# to stage 3 on track 4
rowcell::wire [left_of $pad(b2)] $b_level [expr {$cut(b_st2) + $rule(cont)}] [top $b_level]
rowcell::strap $cut(b_st2) $n_patch_top [top $b_level]
lassign [rowcell::landing $track(b) 3] x1 y1 - y2
rowcell::wire $x1 $y1 [expr {$cut(b_st2) + $rule(cont)}] $y2
rowcell::wire $cut(b_st2) $b_low [expr {$cut(b_gi2) + $rule(cont)}] [top $b_low]
rowcell::strap $cut(b_gi2) $n_patch_top [top $b_low]
rowcell::wire [lindex [rowcell::landing $track(b2) 4] 0] $b_right [right_of $pad(b15)] [top $b_right]

# C: GI2's gates and GI3's and stage 3's drains on track 3, up to MP5 and MN6
rowcell::wire [left_of $pad(c10)] $c_level [expr {$pad(c17) + $rule(cont)}] [top $c_level]
foreach name {c_gi3 c_st3} {
    rowcell::strap $cut($name) $n_patch_top [top $c_level]
}
rowcell::wire $pad(c17) $c_level [expr {$pad(c17) + $rule(cont)}] [top $b_right]

# C_N
rowcell::wire $x_cn $cn_level [right_of $pad(cn12)] [top $cn_level]

# CLK: track 4 to MN2B's neighbour, up its gate, track 6 to MN4B
rowcell::wire [left_of $pad(clk1)] $clk_low [right_of $pad(clk8)] [top $clk_low]
rowcell::wire [left_of $pad(clk8h)] $clk_high [right_of $pad(clk16)] [top $clk_high]
rowcell::wire $pad(clk13) [level 5] [expr {$pad(clk13) + $rule(cont)}] [top $clk_high]

# D
rowcell::wire [lindex [rowcell::landing 1 5] 0] $d_level [right_of $pad(d3)] [top $d_level]

# Q
rowcell::strap $cut(q) [expr {$n_cut - $rule(m1_endcap)}] [expr {$p_cut + $rule(cont) + $rule(m1_endcap)}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------


set d_pad   [rowcell::landing {*}$pin_track(d) 5]
set clk_pad [rowcell::span [rowcell::landing [lindex $pin_track(clk) 0] 4] [rowcell::landing [lindex $pin_track(clk) 1] 4]]
set q_pad   [rowcell::span [rowcell::landing [lindex $pin_track(q) 0] $q_track] [rowcell::landing [lindex $pin_track(q) 1] $q_track]]
foreach shape [list $d_pad $clk_pad $q_pad] {
    rowcell::wire {*}$shape
}
rowcell::pin CLK 1 input  signal {*}$clk_pad
rowcell::pin D   2 input  signal {*}$d_pad
rowcell::pin Q   3 output signal {*}$q_pad
rowcell::supply_ports 4

# ----------------------------------------------------------------------------
# Inner nodes
# ----------------------------------------------------------------------------

set half [expr {$rule(cont) / 2.0}]
proc mid {y} {
    expr {$y + $::rule(m1_width) / 2.0}
}
rowcell::netlabel A   [expr {$cut(a_p) + $half}] [mid $a_level]
rowcell::netlabel B   [expr {$cut(b_st2) + $half}] [mid $b_level]
rowcell::netlabel C   [expr {$cut(c_gi3) + $half}] [mid $c_level]
rowcell::netlabel C_N [expr {$x_cn}] [mid $cn_level]

# The stage middle nodes get a patch below B's and C's wires, so it is
# widened rather than lengthened to the least Metal1 area.
proc low_patch {name x} {
    upvar 0 ::rule rule
    rowcell::cut ndc $x $::n_cut
    set bottom [expr {$::n_cut - $rule(m1_endcap)}]
    set height [expr {$::n_patch_top - $bottom}]
    set wide [expr {ceil($rule(m1_area) / $height / $rule(grid) / 2.0) * $rule(grid)}]
    set centre [expr {$x + $rule(cont) / 2.0}]
    rowcell::wire [expr {$centre - $wide}] $bottom [expr {$centre + $wide}] $::n_patch_top
    rowcell::netlabel $name $centre [expr {($bottom + $::n_patch_top) / 2.0}]
}
foreach name {n2a n2b n3a n3b} {
    low_patch $name $cut($name)
}

rowcell::finish $build
quit -noprompt
