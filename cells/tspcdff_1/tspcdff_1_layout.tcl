# ----------------------------------------------------------------------------
# tspcdff_1_layout.tcl    layout of the conventional TSPC flip-flop
# ----------------------------------------------------------------------------
#
# Run in Magic with the kit's magicrc:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         cells/tspcdff_1/tspcdff_1_layout.tcl
# The environment variables TEMPLATE and BUILD override template/sg13g2_row.tcl and build.

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root layout rowcell.tcl]

set build [rowcell::setup $root]
upvar 0 rowcell::row row
upvar 0 rowcell::rule rule

set width [rowcell::begin tspcdff_1 12]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Widths from the schematic. MP5 is given per finger.
array set device {
    MP1   0.84
    MP2   0.84
    MP3   0.84
    MP4   0.84
    MP5   0.56
    MN1   0.42
    MN2A  0.84
    MN3A  0.84
    MN2B  0.84
    MN3B  0.84
    MN4   0.84
    MN5   0.84
    MN6   0.74
}

# Gate columns, left to right:
#
#   column   0    1     2     3     4     5    6    7     8
#   PMOS     MP1  MP2   -     -     MP3   MP4  -    MP5   MP5
#   NMOS     MN1  MN3A  MN2A  MN2B  MN3B  MN5  MN4  -     MN6
#   gate     D    CLK   A     A     CLK   B    CLK  C     C
#
# D sits at the left and Q at the right, so the pins of D, CLK and Q each
# have Metal2 columns that no other pin covers. CLK is joined on poly from
# column 1 to column 4 and on Metal1 from column 4 to column 6, so that the
# Metal1 of A, B and C never crosses or follows CLK's Metal1.

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# Activ stays 0.18 um inside each side, so two cells abut with Act.b to spare.
set edge  0.18
set pitch [rowcell::pitch]
set first [expr {$edge + $rule(active_on_cont) + $rule(cont) + $rule(cont_to_gate)}]

# MN4's drain is drawn long, so that C's strap keeps twice the Metal1 space
# from the CLK pad on MN4's gate. The pad reaches one end cap past a centred
# cut, and columns 7 and 8 move right by the same amount.
set clk_gap     [expr {2 * $rule(m1_space)}]
set pad_reach   [expr {($rule(cont) - $rule(gate_length)) / 2.0 + $rule(m1_endcap)}]
set c_clearance [rowcell::on_grid [expr {$clk_gap + $pad_reach - $rule(cont_to_gate)}]]

set contacted [rowcell::contact_gap $device(MN2A) $device(MN2A)]
set gaps [lrepeat 8 $contacted]
lset gaps 6 [expr {$contacted + $c_clearance}]
set edges [rowcell::gate_edges $first $gaps]

# left edge of gate column k, and of the contact slot to its right
proc gx {k} {
    lindex $::edges $k
}
proc cx {k} {
    expr {[gx $k] + $::rule(gate_length) + $::rule(cont_to_gate)}
}
proc gate_right {k} {
    expr {[gx $k] + $::rule(gate_length)}
}

# cut centred on a gate column
proc centred_cut {k} {
    expr {[gx $k] + ($::rule(gate_length) - $::rule(cont)) / 2.0}
}

set left_cont  [expr {[gx 0] - $rule(cont_to_gate) - $rule(cont)}]
set c_cont     [expr {[cx 6] + $c_clearance}]
set mp5_cont   [expr {[gx 7] - $rule(cont_to_gate) - $rule(cont)}]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# NMOS bottom: the NMOS gates keep clear of the tap's pSD band (pSD.j), and
# the gate end cap then clears the VSS tap with room to spare (Gat.d).
# PMOS top: pSD must enclose the PMOS gates (pSD.i).
set n_bottom [expr {$row(psd_tap_top) + $rule(psd_to_gate)}]
set p_top    [expr {$row(psd_pmos_top) - $rule(psd_to_gate)}]
set n_top    [expr {$n_bottom + $device(MN2A)}]
set p_bottom [expr {$p_top - $device(MP1)}]

set cut_step [expr {$rule(cont) + $rule(cont_space)}]
set n_cut1   [expr {$n_bottom + $rule(active_on_cont)}]
set n_cut2   [expr {$n_cut1 + $cut_step}]
set p_cut2   [expr {$p_top - $rule(active_on_cont) - $rule(cont)}]
set p_cut1   [expr {$p_cut2 - $cut_step}]

set top_end    [expr {$p_top + $rule(gate_endcap)}]
set bottom_end [expr {$n_bottom - $rule(gate_endcap)}]
set n_strip    [expr {$n_cut1 - $rule(m1_endcap)}]
set p_strip    [expr {$p_cut2 + $rule(cont) + $rule(m1_endcap)}]

# Channel, bottom edges of poly cuts and wires:
#   low    poly cuts of A, just clear of the NMOS (Cnt.e)
#   clk    poly cuts of CLK, centred on the Metal1 track of the CLK and Q pins
#   mid    poly cut of C
#   link   CLK's poly from column 1 to column 4, Gat.b above A's pads
#   high   poly cut of B, just clear of the PMOS (Cnt.e)
#   upper  Metal1 of A, B and C along the top of the channel
set pin_track 4
set d_track   5
set pin_y [lindex [rowcell::crossing 0 $pin_track] 1]

set low   [expr {$n_top + $rule(pcont_to_active)}]
set clk   [expr {$pin_y - $rule(cont) / 2.0}]
set mid   [expr {$low + $cut_step}]
set link  [expr {$low + $rule(cont) + $rule(poly_on_cont) + $rule(poly_space)}]
set high  [expr {$p_bottom - $rule(pcont_to_active) - $rule(cont)}]
set upper [expr {$high + $rule(m1_width) + $rule(m1_space)}]

proc top {y} {
    expr {$y + $::rule(m1_width)}
}
proc cut_top {y} {
    expr {$y + $::rule(cont)}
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

set enclose  $rule(active_on_cont)
set overhang [expr {$rule(cont) + $rule(active_on_cont)}]

# MN1, then MN3A, MN2A, MN2B, MN3B, MN5 and MN4 on one strip
rowcell::rect ndiff $edge $n_bottom [expr {[cx 0] + $overhang}] [expr {$n_bottom + $device(MN1)}]
# the wide part starts Gat.d clear of the MN1 gate
rowcell::rect ndiff [expr {[gate_right 0] + $rule(poly_to_active)}] $n_bottom \
    [expr {$c_cont + $overhang}] $n_top
# MN6
rowcell::rect ndiff [expr {[cx 7] - $enclose}] $n_bottom \
    [expr {[cx 8] + $overhang}] [expr {$n_bottom + $device(MN6)}]

# MP1 and MP2
rowcell::rect pdiff $edge $p_bottom [expr {[cx 1] + $overhang}] $p_top
# MP3 and MP4
rowcell::rect pdiff [expr {[cx 3] - $enclose}] $p_bottom [expr {[cx 5] + $overhang}] $p_top
# MP5, two fingers
rowcell::rect pdiff [expr {$mp5_cont - $enclose}] [expr {$p_top - $device(MP5)}] \
    [expr {[cx 8] + $overhang}] $p_top

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# D, CLK, CLK, B, C: both rows
foreach k {0 1 4 5 8} {
    rowcell::gate [gx $k] $bottom_end $top_end
}

# A: MN2A and MN2B, bridged across the B contact, with the pad beside MN2A.
# The pad keeps M1.b from B's strap.
set a_cut [expr {[cx 2] - $rule(m1_space) - $rule(cont)}]
set bridge_bottom [expr {$low - $rule(poly_on_cont)}]
rowcell::gate [gx 2] $bottom_end [expr {[cut_top $low] + $rule(poly_on_cont)}]
rowcell::gate [gx 3] $bottom_end [expr {$bridge_bottom + $rule(gate_length)}]
rowcell::rect poly [gx 2] $bridge_bottom [gate_right 3] [expr {$bridge_bottom + $rule(gate_length)}]
rowcell::polycut $a_cut $low [gx 2] [gate_right 2]

# CLK: the link from column 1 to column 4 runs above A's pad, and the pad on
# column 4 is filled up to it on the left to leave no notch. That pad reaches
# left, away from B's gate.
set clk_cut4 [expr {[gate_right 4] - $rule(poly_on_cont) - $rule(cont)}]
set clk_cut6 [centred_cut 6]
rowcell::gate [gx 6] $bottom_end [expr {[cut_top $clk] + $rule(poly_on_cont)}]
rowcell::polycut $clk_cut4 $clk [gx 4] [gate_right 4]
rowcell::polycut $clk_cut6 $clk [gx 6] [gate_right 6]
rowcell::rect poly [gate_right 1] $link [gx 4] [expr {$link + $rule(gate_length)}]
rowcell::rect poly [expr {$clk_cut4 - $rule(poly_on_cont)}] [expr {$clk - $rule(poly_on_cont)}] \
    [gx 4] [expr {$link + $rule(gate_length)}]

# B: the pad reaches left from MP4's gate and keeps M1.b from C's strap
set b_cut [expr {[cx 5] - $rule(m1_space) - $rule(cont)}]
rowcell::polycut $b_cut $high [gx 5] [gate_right 5]

# D
set d_cut_y [expr {[lindex [rowcell::crossing 0 $d_track] 1] - $rule(cont) / 2.0}]
rowcell::polycut [centred_cut 0] $d_cut_y [gx 0] [gate_right 0]

# C: MP5's first finger on the PMOS only, bridged to column 8 below Q's
# strap. The cut keeps M1.b from Q's strap.
set c_cut [expr {[cx 7] - $rule(m1_space) - $rule(cont)}]
set c_bridge [expr {$mid - $rule(poly_on_cont)}]
rowcell::gate [gx 7] $c_bridge $top_end
rowcell::polycut $c_cut $mid [gx 7] [gate_right 7]
rowcell::rect poly [gx 7] $c_bridge [gate_right 8] [expr {$c_bridge + $rule(gate_length)}]

# ----------------------------------------------------------------------------
# Diffusion contacts
# ----------------------------------------------------------------------------

# MN1's side of the strip holds one row of cuts, and so do MP4's VDD and
# MP5, which leaves the upper track free below them.
set n_both [list $n_cut1 $n_cut2]
set p_both [list $p_cut1 $p_cut2]
foreach {x rows} [list \
    $left_cont [list $n_cut1] \
    [cx 0]     [list $n_cut1] \
    [cx 2]     $n_both \
    [cx 4]     $n_both \
    $c_cont    $n_both \
    [cx 7]     $n_both \
    [cx 8]     $n_both] {
    rowcell::cuts ndc $x $rows
}
foreach {x rows} [list \
    $left_cont $p_both \
    [cx 1]     $p_both \
    [cx 3]     $p_both \
    [cx 4]     [list $p_cut2] \
    [cx 5]     $p_both \
    $mp5_cont  [list $p_cut2] \
    [cx 7]     [list $p_cut2] \
    [cx 8]     [list $p_cut2]] {
    rowcell::cuts pdc $x $rows
}

# ----------------------------------------------------------------------------
# Supply straps
# ----------------------------------------------------------------------------

rowcell::strap [cx 0] $row(vss_rail_y) [expr {[cut_top $n_cut1] + $rule(m1_endcap)}]
foreach x [list [cx 4] [cx 8]] {
    rowcell::strap $x $row(vss_rail_y) [expr {[cut_top $n_cut2] + $rule(m1_endcap)}]
}
rowcell::strap $left_cont [expr {$p_cut1 - $rule(m1_endcap)}] $row(vdd_rail_y)
foreach x [list [cx 4] $mp5_cont [cx 8]] {
    rowcell::strap $x [expr {$p_cut2 - $rule(m1_endcap)}] $row(vdd_rail_y)
}

# ----------------------------------------------------------------------------
# Signal wiring
# ----------------------------------------------------------------------------

# A: MN1's drain, MP2's drain and the pad of MN2A and MN2B
rowcell::strap $left_cont $n_strip [top $low]
rowcell::wire $left_cont $low [expr {$a_cut + $rule(cont)}] [top $low]
rowcell::wire $a_cut [expr {$low - $rule(m1_endcap)}] [expr {$a_cut + $rule(cont)}] [top $upper]
rowcell::wire [cx 1] $upper [expr {$a_cut + $rule(cont)}] [top $upper]
rowcell::strap [cx 1] $upper $p_strip

# B: the NMOS stacks' drain, MP3's drain and the pad of MP4 and MN5
rowcell::strap [cx 2] $n_strip [top $upper]
rowcell::wire [cx 2] $upper [expr {$b_cut + $rule(cont)}] [top $upper]
rowcell::strap [cx 3] $upper $p_strip
rowcell::strap $b_cut [expr {$high - $rule(m1_endcap)}] [top $upper]

# C: MN4's drain, MP4's drain and the pad of MP5 and MN6
rowcell::strap $c_cont $n_strip [top $upper]
rowcell::wire [cx 5] $upper [expr {$c_cont + $rule(cont)}] [top $upper]
rowcell::strap [cx 5] $upper $p_strip
rowcell::wire $c_cont [expr {$mid - $rule(m1_endcap)}] [expr {$c_cut + $rule(cont)}] \
    [expr {[cut_top $mid] + $rule(m1_endcap)}]

# Q
rowcell::strap [cx 7] $n_strip $p_strip

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Each pin holds two Via1 landings on its own Metal2 columns, and no pin's
# Metal1 reaches another pin's column.

set d_pad [rowcell::span [rowcell::landing 1 $d_track] [rowcell::landing 2 $d_track]]

# Between its landings CLK's bar is drawn at Metal1 width.
set clk_pad [rowcell::landing 6 $pin_track]
set bar_bottom [expr {$pin_y - $rule(m1_width) / 2.0}]
rowcell::wire [expr {$clk_cut4 - $rule(m1_endcap)}] $bar_bottom \
    [expr {$clk_cut6 + $rule(cont) + $rule(m1_endcap)}] [top $bar_bottom]
rowcell::wire {*}[rowcell::landing 6 $pin_track]
rowcell::wire {*}[rowcell::landing 7 $pin_track]

set q_pad [rowcell::span [rowcell::landing 10 $pin_track] [rowcell::landing 11 $pin_track]]
lset q_pad 0 [expr {min([lindex $q_pad 0], [cx 7])}]

foreach pad [list $d_pad $q_pad] {
    rowcell::wire {*}$pad
}
rowcell::pin CLK 1 input  signal {*}$clk_pad
rowcell::pin D   2 input  signal {*}$d_pad
rowcell::pin Q   3 output signal {*}$q_pad
rowcell::supply_ports 4

# ----------------------------------------------------------------------------
# Inner nodes
# ----------------------------------------------------------------------------

set half [expr {$rule(cont) / 2.0}]
rowcell::netlabel A [expr {$left_cont + $half}] [expr {$low + $rule(m1_width) / 2.0}]
rowcell::netlabel B [expr {[cx 2] + $half}] [expr {$upper + $rule(m1_width) / 2.0}]
rowcell::netlabel C [expr {[cx 5] + $half}] [expr {$upper + $rule(m1_width) / 2.0}]

# n3 gets no patch. Its Metal1 would add 0.15 fF to n3, which C shares its
# charge with at each rising edge, and raise the glitch at ff by about 0.2%
# of VDD. The extraction names n3 from the schematic without a label.
rowcell::node_label n1  pdc [cx 0] $p_both
rowcell::node_label n2a ndc [cx 1] $n_both
rowcell::node_label n2b ndc [cx 3] $n_both

rowcell::finish $build
quit -noprompt
