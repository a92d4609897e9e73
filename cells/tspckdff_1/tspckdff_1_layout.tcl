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

set sites 25
set width [rowcell::begin tspckdff_1 $sites]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Widths from the schematic. MP5 is given per finger.
array set device {
    MP1    0.84
    MP2    0.84
    MP3    1.12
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

# ----------------------------------------------------------------------------
# Gate columns
# ----------------------------------------------------------------------------

# CLK runs along the channel on one poly line (the clock line) from column 0
# to column 13. Every CLK gate meets it and no other gate crosses it, so CLK
# has no Metal1 in the channel. A CLK gate sits beside a gate of A, B or C only
# where a series stack puts it there.
#
#   column  PMOS    NMOS    gate            column  PMOS    NMOS    gate
#   0       MP2     -       CLK             10      -       MN4A    CLK
#   1       MP1     MG1N1   D, CLK          11      -       MN5A    B
#   2       MG1P1   MG1N0   D, B            12      -       MN5B    B
#   3       MG1P0   MN1     B, D            13      MG3P1   MN4B    CLK
#   4       MP3     MN3A    CLK             14      MG3P0   MG3N0   C_N
#   5       MG2P1   MN2A    A               15      MP4     MG3N1   B
#   6       MG2P0   MN2B    C, A            16      MP7     MN7     C
#   7       -       MN3B    CLK             17      MP5     MN6     C
#   8       -       MG2N0   C               18      MP5     -       C
#   9       -       MG2N1   CLK
set columns {
    {MP2   -}
    {MP1   MG1N1}
    {MG1P1 MG1N0}
    {MG1P0 MN1}
    {MP3   MN3A}
    {MG2P1 MN2A}
    {MG2P0 MN2B}
    {-     MN3B}
    {-     MG2N0}
    {-     MG2N1}
    {-     MN4A}
    {-     MN5A}
    {-     MN5B}
    {MG3P1 MN4B}
    {MG3P0 MG3N0}
    {MP4   MG3N1}
    {MP7   MN7}
    {MP5   MN6}
    {MP5   -}
}

proc pwidth {k} {
    set ::device([lindex $::columns $k 0])
}
proc nwidth {k} {
    set ::device([lindex $::columns $k 1])
}

# Activ stays 0.18 um inside each side, so two cells abut with Act.b to spare.
set edge $rule(poly_space)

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

# A pad beside a contact that a wide device's diffusion covers moves away
# from it by this much (Cnt.e).
set away [expr {$rule(poly_to_active) + ($rule(cont) - $rule(gate_length)) / 2.0}]

# A contacted node between a CLK gate and a gate of A, B or C is as wide as
# a narrow device's contacted node, which also puts the Metal2 jumpers of
# C_N and the output stage on their tracks (checked below).
set stack_gap [rowcell::contact_gap $device(MN3A) $device(MG2N0)]

# MG2N0 lies between two CLK gates, so C leaves it on a jumper between MG2N1
# and MN4A, two tracks from B's. Its node to MG2N1 is widened until that
# landing lies clear of MN4A's gate (checked below).
set jumper_gap 0.68

# Two PMOS pads side by side over an open node, each moved off its gate by
# the Cnt.e step, keep Gat.b between them.
set pad_pair_gap [expr {2 * ($rule(cont) / 2.0 + $rule(poly_on_cont)) + $rule(poly_space) - $rule(gate_length)}]

# The CLK pin pad is drawn to the left of MP2's gate, so MP1 follows at Gat.b.
set pad_half [expr {($rule(cont) + 2 * $rule(poly_on_cont) - $rule(gate_length)) / 2.0}]

# MG1N0's pad sits low, just above MN1's diffusion, so its gate is short
# beside MG1N1. MN1's drain contact moves out until the pad keeps Cnt.e and
# Gat.d from that diffusion.
set low_rise [expr {$rule(active_on_cont) + $rule(cont) + $rule(m1_endcap) + $rule(m1_space) - [nwidth 3]}]
set corner_dx [expr {sqrt($rule(pcont_to_active) ** 2 - $low_rise ** 2)}]
set a_n_extra [expr {ceil((max($corner_dx + ($rule(cont) - $rule(gate_length)) / 2.0, $pad_half + $rule(poly_to_active)) \
                          + $rule(active_on_cont) - [rowcell::contact_clearance [nwidth 2]]) / $rule(grid)) * $rule(grid)}]

set gaps [list \
    $rule(poly_space) \
    [contacted [list [pwidth 1] [pwidth 2]]] \
    [expr {[contacted [list [nwidth 2] [nwidth 3]]] + $a_n_extra}] \
    [expr {max([break_gap [nwidth 3] [nwidth 4]], [break_gap [pwidth 3] [pwidth 4]])}] \
    [expr {max($stack_gap, [contacted [list [pwidth 4] [pwidth 5]] [list [nwidth 4] [nwidth 5]]])}] \
    [expr {max($pad_pair_gap, [contacted [list [nwidth 5] [nwidth 6]]])}] \
    [expr {max($stack_gap, [contacted [list [nwidth 6] [nwidth 7]]])}] \
    [contacted [list [nwidth 7] [nwidth 8]]] \
    $jumper_gap \
    [contacted [list [nwidth 9] [nwidth 10]]] \
    [expr {max($stack_gap, [contacted [list [nwidth 10] [nwidth 11]]])}] \
    [contacted [list [nwidth 11] [nwidth 12]]] \
    [expr {max($stack_gap, [contacted [list [nwidth 12] [nwidth 13]]])}] \
    [contacted [list [nwidth 13] [nwidth 14]]] \
    [expr {max($rule(poly_space) + 2 * $away, [contacted [list [pwidth 14] [pwidth 15]]])}] \
    [expr {max([break_gap [nwidth 15] [nwidth 16]], [break_gap [pwidth 15] [pwidth 16]])}] \
    [contacted [list [pwidth 16] [pwidth 17]] [list [nwidth 16] [nwidth 17]]] \
    [contacted [list [pwidth 17] [pwidth 18]]]]

set first [expr {$edge + $rule(active_on_cont) + $rule(cont) + [rowcell::contact_clearance [pwidth 0]]}]
set edges [rowcell::gate_edges $first $gaps]

proc gx {k} {
    lindex $::edges $k
}
proc gate_right {k} {
    expr {[gx $k] + $::rule(gate_length)}
}
proc gate_centre {k} {
    expr {[gx $k] + $::rule(gate_length) / 2.0}
}

# cut just right of gate k, and just left of gate k, for a device of the given width
proc after {k width} {
    expr {[gate_right $k] + [rowcell::contact_clearance $width]}
}
proc before {k width} {
    expr {[gx $k] - [rowcell::contact_clearance $width] - $::rule(cont)}
}

set last_edge [expr {[after 18 [pwidth 18]] + $rule(cont) + $rule(active_on_cont) + $edge}]
if {$last_edge > $width + 1e-6} {
    error "tspckdff_1: the columns need [format %.3f $last_edge] um, more than $sites sites"
}

# ----------------------------------------------------------------------------
# Rows and channel levels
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
set n_patch_top [expr {$n_cut + $rule(cont) + $rule(m1_endcap)}]
set p_patch_bottom [expr {$p_cut - $rule(m1_endcap)}]

# Pad cuts: the lowest a pad can sit beside a device of the given width, and
# the highest beside a PMOS of the given width (Cnt.e).
proc n_pad_cut {width} {
    expr {$::n_bottom + $width + $::rule(pcont_to_active)}
}
proc p_pad_cut {width} {
    expr {$::p_top - $width - $::rule(pcont_to_active) - $::rule(cont)}
}

# The clock line clears the NMOS pads of the widest devices by Gat.b, and the
# PMOS pads above it clear it by Gat.b in turn.
set n_level     [n_pad_cut $device(MN2A)]
set clock_low   [expr {$n_level + $rule(cont) + $rule(poly_on_cont) + $rule(poly_space)}]
set clock_high  [expr {$clock_low + $rule(gate_length)}]
set p_level_low [expr {$clock_high + $rule(poly_space) + $rule(poly_on_cont)}]
set low_level   [expr {$n_patch_top + $rule(m1_space)}]

# Metal1 of a Via1 landing, half its length and half its height
set landing_half   [expr {$rule(via1) / 2.0 + $rule(m1_endcap_via1)}]
set landing_across [expr {$rule(via1) / 2.0 + $rule(m1_on_via1)}]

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
# meets the contact's landing. Beside a narrowed cut every device ends at
# Act.c from its gate and meets the landing there.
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
            lassign [lindex $items [expr {$i + $step}]] next x shape
            if {$next eq "cut"} {
                if {$shape eq "narrow"} {
                    set bound [expr {$step < 0 ? [gx $k] - $rule(active_overhang) : [gate_right $k] + $rule(active_overhang)}]
                } elseif {$width >= $::landing_height - 1e-9} {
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

# contact places, named by net and row
set cut(a_left)    [before 0 [pwidth 0]]
set cut(vdd_st1)   [after 1 [pwidth 1]]
set cut(a_p)       [after 3 [pwidth 3]]
set cut(vdd_mp3)   [before 4 [pwidth 4]]
set cut(b_p)       [after 4 [pwidth 4]]
set cut(vdd_gi2)   [after 6 [pwidth 6]]
set cut(vdd_gi3)   [before 13 [pwidth 13]]
set cut(c_p)       [after 14 [pwidth 14]]
set cut(vdd_mp4)   [after 15 [pwidth 15]]
set cut(cn_p)      [before 16 [pwidth 16]]
set cut(vdd_mp5)   [after 16 [pwidth 16]]
set cut(q_p)       [after 17 [pwidth 17]]
set cut(vdd_right) [after 18 [pwidth 18]]
set cut(vss_left)  [before 1 [nwidth 1]]
set cut(a_n)       [before 3 [nwidth 3]]
set cut(vss_mn1)   [after 3 [nwidth 3]]
set cut(b_n)       [before 4 [nwidth 4]]
set cut(n2a)       [after 4 [nwidth 4]]
set cut(vss_st2)   [after 5 [nwidth 5]]
set cut(n2b)       [after 6 [nwidth 6]]
set cut(b_gi2)     [after 7 [nwidth 7]]
set cut(vss_gi2)   [after 9 [nwidth 9]]
set cut(n3a)       [after 10 [nwidth 10]]
set cut(c_st3)     [after 11 [nwidth 11]]
set cut(n3b)       [after 12 [nwidth 12]]
set cut(vss_st3)   [after 13 [nwidth 13]]
set cut(c_gi3)     [after 15 [nwidth 15]]
set cut(cn_n)      [before 16 [nwidth 16]]
set cut(vss_out)   [after 16 [nwidth 16]]
set cut(q_n)       [after 17 [nwidth 17]]

proc g {k row} {
    list gate $k [expr {$row eq "p" ? [pwidth $k] : [nwidth $k]}]
}
proc c {name {shape wide}} {
    list cut $::cut($name) $shape
}
set joined {open}

strip ndiff [list [c vss_left] [g 1 n] $joined [g 2 n] [c a_n] [g 3 n] [c vss_mn1]]
strip ndiff [list [c b_n] [g 4 n] [c n2a] [g 5 n] [c vss_st2] [g 6 n] [c n2b] [g 7 n] [c b_gi2] \
                 [g 8 n] $joined [g 9 n] [c vss_gi2] [g 10 n] [c n3a] [g 11 n] [c c_st3] [g 12 n] \
                 [c n3b] [g 13 n] [c vss_st3] [g 14 n] $joined [g 15 n] [c c_gi3]]
strip ndiff [list [c cn_n] [g 16 n] [c vss_out] [g 17 n] [c q_n]]

# MP2's drain at the left side is narrowed, because the junction of A sets
# how far C rises before the next edge at 2 GHz with 150 ps clock slews.
strip pdiff [list [c a_left narrow] [g 0 p] $joined [g 1 p] [c vdd_st1] [g 2 p] $joined [g 3 p] [c a_p]]
strip pdiff [list [c vdd_mp3] [g 4 p] [c b_p] [g 5 p] $joined [g 6 p] [c vdd_gi2]]
strip pdiff [list [c vdd_gi3] [g 13 p] $joined [g 14 p] [c c_p] [g 15 p] [c vdd_mp4]]
strip pdiff [list [c cn_p] [g 16 p] [c vdd_mp5] [g 17 p] [c q_p] [g 18 p] [c vdd_right]]

# ----------------------------------------------------------------------------
# Gates, pads and the clock line
# ----------------------------------------------------------------------------

proc top {y} {
    expr {$y + $::rule(m1_width)}
}

# poly of gate k from y1 to y2
proc piece {k y1 y2} {
    rowcell::gate [gx $k] $y1 $y2
}

# Pad on gate k with its cut at y. The pad is moved by shift (um) from the
# gate's centre, and its Metal1 has its end caps along the track, across it,
# or both.
# Returns the centre of the cut.
proc pad {k y {shift 0} {endcap along}} {
    upvar 0 ::rule rule
    set size [expr {$rule(cont) + 2 * $rule(poly_on_cont)}]
    set x1 [expr {[gate_centre $k] + $shift - $size / 2.0}]
    set cutx [expr {$x1 + $rule(poly_on_cont)}]
    rowcell::polycut $cutx $y [gx $k] [gate_right $k]
    if {$endcap eq "along"} {
        rowcell::wire [expr {$cutx - $rule(m1_endcap)}] $y [expr {$cutx + $rule(cont) + $rule(m1_endcap)}] [top $y]
    } elseif {$endcap eq "both"} {
        rowcell::wire [expr {$cutx - $rule(m1_endcap)}] [expr {$y - $rule(m1_endcap)}] \
            [expr {$cutx + $rule(cont) + $rule(m1_endcap)}] [expr {[top $y] + $rule(m1_endcap)}]
    } else {
        rowcell::wire $cutx [expr {$y - $rule(m1_endcap)}] [expr {$cutx + $rule(cont)}] [expr {[top $y] + $rule(m1_endcap)}]
    }
    return [expr {$cutx + $rule(cont) / 2.0}]
}
proc pad_top {y} {
    expr {$y + $::rule(cont) + $::rule(poly_on_cont)}
}
proc pad_bottom {y} {
    expr {$y - $::rule(poly_on_cont)}
}

# Metal2 tracks
proc column {k} {
    lindex [rowcell::crossing $k 0] 0
}

# Two NMOS gates of one net joined just above their diffusion, with a single
# pad at x. A pad faces the clock line at Gat.b, so the join itself stays low.
proc bridge_pad {left right x} {
    upvar 0 ::rule rule
    set low [pad_bottom $::n_level]
    foreach k [list $left $right] {
        piece $k $::bottom_end [expr {$low + $rule(gate_length)}]
    }
    rowcell::rect poly [gx $left] $low [gate_right $right] [expr {$low + $rule(gate_length)}]
    set cutx [expr {$x - $rule(cont) / 2.0}]
    rowcell::polycut $cutx $::n_level $cutx [expr {$cutx + $rule(cont)}]
    rowcell::wire [expr {$cutx - $rule(m1_endcap)}] $::n_level [expr {$cutx + $rule(cont) + $rule(m1_endcap)}] [top $::n_level]
    return $x
}

# Clock line. From MN4A on, no PMOS pad lies above it, so it rises away from
# the pad of MN5A and MN5B by two gate lengths.
set clock_rise [expr {2 * $rule(gate_length)}]
rowcell::rect poly [gx 0] $clock_low [gate_right 10] $clock_high
rowcell::rect poly [gx 10] [expr {$clock_low + $clock_rise}] [gate_right 13] [expr {$clock_high + $clock_rise}]

# CLK gates
foreach k {4 13} {
    piece $k $bottom_end $top_end
}
foreach k {1 7 9} {
    piece $k $bottom_end $clock_high
}
piece 10 $bottom_end [expr {$clock_high + $clock_rise}]

# CLK pin pad at the start of the clock line. It lies below the line, on D's
# track, to keep CLK away from A's upper wire.
set clk_track 4
set clk_cut [expr {[lindex [rowcell::crossing 0 $clk_track] 1] - $rule(cont) / 2.0}]
set pad(clk) [pad 0 $clk_cut -$pad_half]
piece 0 [pad_bottom $clk_cut] $top_end

# D: MP1 and MG1P1 bridged above the clock line with one pad, MN1 below it
set pad(d3) [pad 3 $n_level]
piece 3 $bottom_end [pad_top $n_level]
set pad(d2) [pad 2 $p_level_low $away]
piece 2 [pad_bottom $p_level_low] $top_end
piece 1 [pad_bottom $p_level_low] $top_end
rowcell::rect poly [gx 1] [pad_bottom $p_level_low] [gate_right 2] [expr {[pad_bottom $p_level_low] + $rule(gate_length)}]

# B in the first stage: MG1N0 below MN1's diffusion, MG1P0 above the clock line
set pad(b2) [pad 2 $low_level]
piece 2 $bottom_end [pad_top $low_level]
set pad(b3) [pad 3 $p_level_low $away]
piece 3 [pad_bottom $p_level_low] $top_end

# A: MN2A and MN2B share one poly pad, MG2P1 has its own above the line.
set a_column [column 8]
# MG2P1's pad keeps M1.b from B's rise at MP3's drain and Gat.b from MG2P0,
# and its Metal1 is square for the least area with A's landing.
set a5_shift [expr {[gx 6] - $rule(poly_space) - $rule(cont) / 2.0 - $rule(poly_on_cont) - [gate_centre 5]}]
set pad(a5p) [pad 5 $p_level_low $a5_shift both]
# The pad shares part of its Metal1 with A's landing on column 8, so it grows
# up until the two together reach the least Metal1 area.
set a5_left   [expr {$pad(a5p) - $rule(cont) / 2.0 - $rule(m1_endcap)}]
set a5_right  [expr {$pad(a5p) + $rule(cont) / 2.0 + $rule(m1_endcap)}]
set a5_shared [expr {(min($a5_right, $a_column + $landing_half) - max($a5_left, $a_column - $landing_half)) * 2 * $landing_across}]
set a5_height [expr {($rule(m1_area) - 4 * $landing_half * $landing_across + $a5_shared) / ($a5_right - $a5_left)}]
set a5_top    [expr {[top $p_level_low] + $rule(m1_endcap)}]
set a5_bottom [expr {$p_level_low - $rule(m1_endcap)}]
if {$a5_bottom + $a5_height > $a5_top} {
    rowcell::wire $a5_left $a5_bottom $a5_right [expr {$a5_bottom + ceil($a5_height / $rule(grid)) * $rule(grid)}]
}
piece 5 [pad_bottom $p_level_low] $top_end
set pad(a5n) [bridge_pad 5 6 $a_column]

# C: MG2P0 above the line, MG2N0 below it
set pad(c6) [pad 6 $p_level_low [expr {2 * $away + $rule(m1_space) - $rule(cont)}]]
piece 6 [pad_bottom $p_level_low] $top_end
set pad(c8) [pad 8 $low_level $away]
piece 8 $bottom_end [pad_top $low_level]

# B in the third stage: MN5A and MN5B share one poly pad.
set pad(b11) [bridge_pad 11 12 [column 15]]

# right of the clock line: C_N, B and C on full columns
piece 14 $bottom_end $top_end
piece 15 $bottom_end $top_end
piece 16 $bottom_end $top_end
piece 17 $bottom_end $top_end
set mp5_join [expr {$p_top - [pwidth 17] - $rule(poly_to_active) - $rule(gate_length)}]
piece 18 $mp5_join $top_end
rowcell::rect poly [gate_right 16] $mp5_join [gx 18] [expr {$mp5_join + $rule(gate_length)}]

# pads right of the clock line
set pad(b15) [pad 15 [p_pad_cut [pwidth 15]]]
set cn_cut [expr {$n_level + $rule(cont) + $rule(m1_space)}]
set pad(cn14) [pad 14 $cn_cut]
set pad(c16) [pad 16 $low_level -$away]

# ----------------------------------------------------------------------------
# Diffusion contacts and supply straps
# ----------------------------------------------------------------------------

foreach name [array names cut] {
    set x $cut($name)
    if {[string match vdd* $name]} {
        rowcell::cut pdc $x $p_cut
        rowcell::strap $x $p_patch_bottom $row(vdd_rail_y)
    } elseif {[string match vss* $name]} {
        rowcell::cut ndc $x $n_cut
        rowcell::strap $x $row(vss_rail_y) $n_patch_top
    }
}

# signal contacts with their patches
foreach {name kind} {a_left pdc a_p pdc b_p pdc c_p pdc q_p pdc cn_p pdc a_n ndc b_n ndc b_gi2 ndc c_st3 ndc c_gi3 ndc q_n ndc cn_n ndc} {
    set x $cut($name)
    if {$kind eq "ndc"} {
        rowcell::cut ndc $x $n_cut
        rowcell::strap $x [expr {$n_cut - $rule(m1_endcap)}] $n_patch_top
    } else {
        rowcell::cut pdc $x $p_cut
        rowcell::strap $x $p_patch_bottom [expr {$p_cut + $rule(cont) + $rule(m1_endcap)}]
    }
}

# ----------------------------------------------------------------------------
# Signal wiring
# ----------------------------------------------------------------------------

# Levels: n_level for NMOS pads, p_level_low for PMOS pads, and one more
# wire above the clock line that clears a pad's end caps on the level below.
set wire_high [expr {$p_level_low + $rule(cont) + $rule(m1_endcap) + $rule(m1_space)}]
proc mid {y} {
    expr {$y + $::rule(m1_width) / 2.0}
}
set y_low   [mid $low_level]
# a Via1 on the low level keeps its landing M1.b above the contact patches
set y_lowvia [expr {$low_level + $rule(via1) / 2.0 + $rule(m1_on_via1)}]
set y_n     [mid $n_level]
set y_pl    [mid $p_level_low]
set y_ph    [mid $wire_high]
set y_ncut  [expr {$n_cut + $rule(cont) / 2.0}]
set y_pcut  [expr {$p_cut + $rule(cont) / 2.0}]

proc hwire {x1 x2 y} {
    rowcell::wire $x1 [expr {$y - $::rule(m1_width) / 2.0}] $x2 [expr {$y + $::rule(m1_width) / 2.0}]
}
proc vwire {x y1 y2} {
    rowcell::wire [expr {$x - $::rule(m1_width) / 2.0}] $y1 [expr {$x + $::rule(m1_width) / 2.0}] $y2
}

# Via1 with its landing at each y on the Metal2 track through x, Metal2
# between them
proc jumper {x ys} {
    upvar 0 ::rule rule
    set half [expr {$rule(via1) / 2.0}]
    set along  [expr {$half + $rule(m1_endcap_via1)}]
    set across [expr {$half + $rule(m1_on_via1)}]
    set m2 [expr {$half + $rule(m2_on_via1)}]
    foreach y $ys {
        rowcell::wire [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
        rowcell::rect via1 [expr {$x - $m2}] [expr {$y - $m2}] [expr {$x + $m2}] [expr {$y + $m2}]
    }
    set reach [expr {$half + $rule(m2_endcap_via1)}]
    rowcell::rect m2 [expr {$x - $::row(m2_width) / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $reach}] \
        [expr {$x + $::row(m2_width) / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $reach}]
}

# C's jumper beside MN4A and C_N's beside MP7 must stay clear of those gates.
foreach {k track} {10 13 16 21} {
    if {[gx $k] < [column $track] + $landing_half - 1e-6} {
        error "tspckdff_1: the landing on track $track reaches gate $k"
    }
}

proc cx {name} {
    expr {$::cut($name) + $::rule(cont) / 2.0}
}
proc cright {name} {
    expr {$::cut($name) + $::rule(cont)}
}

# D: down from the shared pad across the clock line, and along the pin's
# track over MN1's pad. The pin keeps clear of the CLK pin's columns.
set d_track 4
set d_pad [rowcell::landing 4 $d_track]
lassign $d_pad - d_pin_bottom d_pin_right d_pin_top
set d_right [expr {max($d_pin_right, $pad(d3) + $rule(cont) / 2.0 + $rule(m1_endcap))}]
vwire $pad(d2) $d_pin_bottom [top $p_level_low]
rowcell::wire [expr {$pad(d2) - $rule(m1_width) / 2.0}] $d_pin_bottom $d_right $d_pin_top

# A: the three contacts of the first stage, over the upper level to column 6,
# down and under MN3A to the shared pad of MN2A and MN2B, and up to MG2P1
set a_up   [column 3]
set a_down [column 6]
set a_gate [column 8]
rowcell::wire [expr {$a_up - $landing_half}] [expr {$n_cut - $rule(m1_endcap)}] [cright a_n] $n_patch_top
jumper $a_up [list $y_ncut $y_ph]
foreach name {a_left a_p} {
    vwire [cx $name] [expr {$y_ph - $rule(m1_width) / 2.0}] [expr {$p_cut + $rule(cont) + $rule(m1_endcap)}]
}
hwire $cut(a_left) [expr {$a_down + $landing_half}] $y_ph
jumper $a_down [list $y_ph $y_n]
hwire [expr {$a_down - $landing_half}] [expr {$pad(a5n) + $rule(cont) / 2.0 + $rule(m1_endcap)}] $y_n
jumper $a_gate [list $y_n $y_pl]

# B: MG1N0 to the left stage 2 contact under the clock line, MG1P0 over it,
# and MP3's drain
set b_up [column 5]
hwire [expr {$pad(b2) - $rule(cont) / 2.0 - $rule(m1_endcap)}] [cright b_n] $y_low
vwire [cx b_n] $n_cut [expr {$y_low + $rule(m1_width) / 2.0}]
jumper $b_up [list $y_lowvia $y_pl]
hwire [expr {$pad(b3) - $rule(cont) / 2.0 - $rule(m1_endcap)}] [cright b_p] $y_pl
vwire [cx b_p] [expr {$y_pl - $rule(m1_width) / 2.0}] $p_cut

# From MP3's drain B runs at the contacts' level over GI2's PMOS and the
# empty PMOS places, away from C's wire and from the clock line. It passes
# GI2's VDD strap on a short Metal2 step, meets the jumper of MN5A's and
# MN5B's pad, and comes down before GI3's VDD contact.
set b_pad [column 15]
set b_hop_left  [expr {$cut(vdd_gi2) - $rule(m1_space) - $landing_half}]
set b_hop_right [expr {[cright vdd_gi2] + $rule(m1_space) + $landing_half}]
set b_fall [expr {$cut(vdd_gi3) - $rule(m1_space) - $rule(m1_width) / 2.0}]
hwire $cut(b_p) $b_hop_left $y_pcut
foreach x [list $b_hop_left $b_hop_right] {
    jumper $x [list $y_pcut]
}
set m2_half [expr {$row(m2_width) / 2.0}]
rowcell::rect m2 $b_hop_left [expr {$y_pcut - $m2_half}] $b_hop_right [expr {$y_pcut + $m2_half}]
# as tall as the landings on it, so no notch is left between them
rowcell::wire $b_hop_right [expr {$y_pcut - $landing_across}] [expr {$b_fall + $rule(m1_width) / 2.0}] [expr {$y_pcut + $landing_across}]
vwire $b_fall [expr {$y_ph - $rule(m1_width) / 2.0}] [expr {$y_pcut + $landing_across}]
hwire [expr {$b_fall - $rule(m1_width) / 2.0}] [gate_centre 15] $y_ph
jumper $b_pad [list $y_n $y_pcut]

# The pad's Metal1 grows up towards the clock line to the least area.
set pad_reach [expr {ceil($rule(m1_area) / (2 * $landing_half) / $rule(grid)) * $rule(grid)}]
rowcell::wire [expr {$b_pad - $landing_half}] [expr {$y_n - $landing_across}] [expr {$b_pad + $landing_half}] \
    [expr {$y_n - $landing_across + $pad_reach}]

# Over stage 3 a VDD wire on the lower level lies between B's wire and the
# clock line. It hangs from GI3's VDD contact on a jumper beside MG3P1.
set shield_link [column 17]
set shield_left [expr {$b_pad + $landing_half}]
set shield_right [expr {$pad(b15) - $rule(cont) / 2.0 - $rule(m1_endcap) - $rule(m1_space)}]
rowcell::wire $cut(vdd_gi3) $p_patch_bottom [expr {$shield_link + $landing_half}] [expr {$p_cut + $rule(cont) + $rule(m1_endcap)}]
jumper $shield_link [list $y_pl $y_pcut]
hwire $shield_left $shield_right $y_pl

# B between MN3B and MG2N0
set b_mid [column 11]
rowcell::wire $cut(b_gi2) [expr {$n_cut - $rule(m1_endcap)}] [expr {$b_mid + $landing_half}] $n_patch_top
jumper $b_mid [list $y_ncut $y_pcut]

# C: MG2P0's pad along the lower level. MG2N0 comes up on a jumper two
# tracks from B's, and the low wire from it runs on under MN4A to the stage 3
# contact.
set c_gate [column 13]
rowcell::wire [expr {$c_gate - $landing_half}] [expr {$y_lowvia - $landing_across}] \
    [expr {$c_gate + $landing_half}] [expr {$y_lowvia + $landing_across}]
jumper $c_gate [list $y_lowvia $y_pl]
hwire [expr {$pad(c6) - $rule(cont) / 2.0 - $rule(m1_endcap)}] [expr {$c_gate + $landing_half}] $y_pl
vwire [cx c_st3] $n_cut $y_low

# C on to MG3P0's and MG3N1's contacts and the output stage along the low
# level, under B's pad and C_N's wire and jumper
set c_end [column 18]
jumper $c_end [list $y_lowvia $y_pcut]
rowcell::wire $c_end $p_patch_bottom [cright c_p] [expr {$p_cut + $rule(cont) + $rule(m1_endcap)}]
rowcell::wire [expr {$pad(c8) - $rule(cont) / 2.0 - $rule(m1_endcap)}] $low_level [expr {$c_gate - $landing_half}] [top $low_level]
rowcell::wire [expr {$c_gate + $landing_half}] $low_level $c_end [top $low_level]
rowcell::wire $c_end [expr {$y_lowvia - $landing_across}] [expr {$c_end + $landing_half}] [expr {$y_lowvia + $landing_across}]
hwire $c_end [expr {$pad(c16) + $rule(cont) / 2.0 + $rule(m1_endcap)}] $y_low
vwire [cx c_gi3] [expr {$n_cut - $rule(m1_endcap)}] [expr {$y_low + $rule(m1_width) / 2.0}]

# B down to MP4's pad
vwire $pad(b15) [p_pad_cut [pwidth 15]] [expr {$y_ph + $rule(m1_width) / 2.0}]

# C_N from MG3P0 and MG3N0 to MP7 and MN7
set y_cn [mid $cn_cut]
set cn_link [column 21]
hwire [expr {$pad(cn14) - $rule(cont) / 2.0 - $rule(m1_endcap)}] [expr {$cn_link + $landing_half}] $y_cn
jumper $cn_link [list $y_ncut $y_cn $y_pcut]

# MN7's drain patch is widened to the least Metal1 area, and MP7's reaches
# down to it.
set cn_wide [expr {ceil($rule(m1_area) / ($n_patch_top - $n_cut + $rule(m1_endcap)) / $rule(grid) / 2.0) * $rule(grid)}]
rowcell::wire [expr {$cn_link - $cn_wide}] [expr {$n_cut - $rule(m1_endcap)}] [expr {$cn_link + $cn_wide}] $n_patch_top
set cn_least [expr {$p_patch_bottom - ceil($rule(m1_area) / $rule(cont) / $rule(grid)) * $rule(grid) + $landing_height}]
rowcell::strap $cut(cn_p) $cn_least $p_patch_bottom

# Q
rowcell::strap $cut(q_p) [expr {$n_cut - $rule(m1_endcap)}] [expr {$p_cut + $rule(cont) + $rule(m1_endcap)}]

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

set clk_pad [rowcell::span [rowcell::landing 1 $clk_track] [rowcell::landing 2 $clk_track]]
set q_track 5
set q_pad   [rowcell::span [rowcell::landing 23 $q_track] [rowcell::landing 24 $q_track]]
foreach shape [list $clk_pad $d_pad $q_pad] {
    rowcell::wire {*}$shape
}
rowcell::pin CLK 1 input  signal {*}$clk_pad
rowcell::pin D   2 input  signal {*}$d_pad
rowcell::pin Q   3 output signal {*}$q_pad
rowcell::supply_ports 4

# ----------------------------------------------------------------------------
# Inner nodes
# ----------------------------------------------------------------------------

rowcell::netlabel A   [expr {($a_up + $a_down) / 2.0}] $y_ph
rowcell::netlabel B   $b_mid $y_pcut
rowcell::netlabel C   [expr {($pad(c6) + $c_gate) / 2.0}] $y_pl
rowcell::netlabel C_N [expr {($pad(cn14) + $cn_link) / 2.0}] $y_cn

# The stage middle nodes get a patch that is widened rather than lengthened
# to the least Metal1 area, because wires pass above them.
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
