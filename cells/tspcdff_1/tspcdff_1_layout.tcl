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

set width [rowcell::begin tspcdff_1 17]

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Widths from the schematic. MP5 and MP7 are given per finger.
array set device {
    MP6   0.84
    MN7   0.84
    MP7   0.84
    MN8   0.84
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

# Gate columns, left to right. The clock buffer (columns K0 to K2) comes
# first and the flip-flop (columns 0 to 8) follows it.
#
#   column   K0    K1    K2    0    1     2     3     4     5    6    7     8
#   PMOS     MP6   MP7   MP7   MP1  MP2   -     -     MP3   MP4  -    MP5   MP5
#   NMOS     MN7   MN8   -     MN1  MN3A  MN2A  MN2B  MN3B  MN5  MN4  -     MN6
#   gate     CLK   CLKN  CLKN  D    CLKI  A     A     CLKI  B    CLKI C     C
#
# The pins of CLK, D and Q lie from left to right, so each has Metal2
# columns that no other pin covers. CLKI leaves the buffer on Metal1 below
# D's pad and above A's wire, meets column 1 on a pad, and is joined on poly
# from column 1 to column 4 and on Metal1 from column 4 to column 6, so
# that the Metal1 of A, B and C never crosses or follows CLKI's Metal1.

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# Activ stays 0.18 um inside each side, so two cells abut with Act.b to spare.
set edge  0.18
set pitch [rowcell::pitch]

# Pin columns and tracks
set clk_columns {2 3}
set d_columns   {5 6}
set q_columns   {15 16}
set pin_track   4
set d_track     6

# Clock buffer. CLKN's contacts lie at the left edge and the pin of CLK
# between them and CLKI's contacts, which sit Metal1 space past the pin.
# K0 and K1 each have their own source contact.
set clkn_cont [expr {$edge + $rule(active_on_cont)}]
set k0        [rowcell::on_grid [expr {$clkn_cont + $rule(cont) + [rowcell::contact_clearance $device(MP6)]}]]
set k0_source [expr {$k0 + $rule(gate_length) + $rule(cont_to_gate)}]
lassign [rowcell::landing [lindex $clk_columns end] $pin_track] - - clk_pin_right
set clki_cont [rowcell::on_grid [expr {$clk_pin_right + $rule(m1_space)}]]
set k1        [expr {$clki_cont - $rule(cont_to_gate) - $rule(gate_length)}]
set k1_source [expr {$k1 - $rule(cont_to_gate) - $rule(cont)}]
set k2        [expr {$clki_cont + $rule(cont) + $rule(cont_to_gate)}]
# MN1's drain lies far enough from CLKI's for a VSS strap between them.
set shield_room [rowcell::on_grid [expr {2 * $rule(m1_space) + $rule(m1_width) \
                                         - 2 * $rule(cont_to_gate) - $rule(gate_length)}]]
set left_cont [expr {$k2 + $rule(gate_length) + $rule(cont_to_gate) + $shield_room}]
set first     [expr {$left_cont + $rule(cont) + $rule(cont_to_gate)}]

# MN4's drain is drawn long, so that C's strap keeps twice the Metal1 space
# from the CLKI pad on MN4's gate. The pad reaches one end cap past a centred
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
#   clk    poly cuts of CLK and CLKI, centred on the Metal1 track of the CLK
#          and Q pins
#   mid    poly cut of C
#   link   CLKI's poly from column 1 to column 4, Gat.b above A's pads
#   high   poly cut of B and of D, just clear of the PMOS (Cnt.e)
#   upper  Metal1 of A, B and C along the top of the channel
# and in the buffer and stage 1:
#   clki     CLKI's Metal1 under D's pad and its pad on column 1, M1.b below
#            D's pad
#   clki_up  CLKI's Metal1 left of D's pad, M1.b below D's pin, away from A
#   clkn     CLKN's Metal1 and its pad on column K1, M1.b above CLK's pin
set pin_y [lindex [rowcell::crossing 0 $pin_track] 1]

set low   [expr {$n_top + $rule(pcont_to_active)}]
set clk   [expr {$pin_y - $rule(cont) / 2.0}]
set mid   [expr {$low + $cut_step}]
set link  [expr {$low + $rule(cont) + $rule(poly_on_cont) + $rule(poly_space)}]
set high  [expr {$p_bottom - $rule(pcont_to_active) - $rule(cont)}]
set upper [expr {$high + $rule(m1_width) + $rule(m1_space)}]
set clki  [expr {$high - $rule(m1_space) - $rule(m1_width)}]
set clkn  [expr {$pin_y + $rule(via1) / 2.0 + $rule(m1_on_via1) + $rule(m1_space)}]
set clki_up [expr {[lindex [rowcell::crossing 0 $d_track] 1] - $rule(via1) / 2.0 - $rule(m1_on_via1) \
                   - $rule(m1_space) - $rule(m1_width)}]

if {$clki < $low + $rule(m1_width) + $rule(m1_space) - 1e-9} {
    error "tspcdff_1: CLKI's wire at $clki reaches A's pad"
}
if {$k1_source < $k0_source + $rule(cont) + $rule(cont_space) - 1e-9} {
    error "tspcdff_1: K1's source contact is closer than Cnt.b to K0's"
}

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

# MN7 and MN8, ending at CLKI's contact, well clear of MN1's drain
rowcell::rect ndiff $edge $n_bottom [expr {$clki_cont + $overhang}] [expr {$n_bottom + $device(MN7)}]

# MN1, then MN3A, MN2A, MN2B, MN3B, MN5 and MN4 on one strip
rowcell::rect ndiff [expr {$left_cont - $enclose}] $n_bottom [expr {[cx 0] + $overhang}] \
    [expr {$n_bottom + $device(MN1)}]
# the wide part starts Gat.d clear of the MN1 gate
rowcell::rect ndiff [expr {[gate_right 0] + $rule(poly_to_active)}] $n_bottom \
    [expr {$c_cont + $overhang}] $n_top
# MN6
rowcell::rect ndiff [expr {[cx 7] - $enclose}] $n_bottom \
    [expr {[cx 8] + $overhang}] [expr {$n_bottom + $device(MN6)}]

# MP6, MP7, MP1 and MP2 on one strip
rowcell::rect pdiff $edge $p_bottom [expr {[cx 1] + $overhang}] $p_top
# MP3 and MP4
rowcell::rect pdiff [expr {[cx 3] - $enclose}] $p_bottom [expr {[cx 5] + $overhang}] $p_top
# MP5, two fingers
rowcell::rect pdiff [expr {$mp5_cont - $enclose}] [expr {$p_top - $device(MP5)}] \
    [expr {[cx 8] + $overhang}] $p_top

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

# D, CLKI, CLKI, B, C: both rows
foreach k {0 1 4 5 8} {
    rowcell::gate [gx $k] $bottom_end $top_end
}

# Buffer: CLK on K0, CLKN on K1 and on K2, which is bridged to K1 under
# CLKN's pad because K2 has no NMOS. CLK's pad reaches right, M1.b from
# CLKN's contacts, and CLKN's pad reaches left, M1.b from CLKI's.
rowcell::gate $k0 $bottom_end $top_end
rowcell::gate $k1 $bottom_end $top_end
rowcell::gate $k2 $clkn $top_end
rowcell::rect poly $k1 $clkn [expr {$k2 + $rule(gate_length)}] [expr {$clkn + $rule(gate_length)}]
set clk_cut  [expr {$clkn_cont + $rule(cont) + $rule(m1_space) + $rule(m1_endcap)}]
set clkn_cut [expr {$clki_cont - $rule(m1_space) - $rule(m1_endcap) - $rule(cont)}]
rowcell::polycut $clk_cut $clk $k0 [expr {$k0 + $rule(gate_length)}]
rowcell::polycut $clkn_cut $clkn $k1 [expr {$k1 + $rule(gate_length)}]

# CLKI: pad on column 1, reaching left to Gat.b from column 0
set clki_cut [expr {[gate_right 0] + $rule(poly_space) + $rule(poly_on_cont)}]
rowcell::polycut $clki_cut $clki [gx 1] [gate_right 1]

# A: MN2A and MN2B, bridged across the B contact, with the pad beside MN2A.
# The pad keeps M1.b from B's strap.
set a_cut [expr {[cx 2] - $rule(m1_space) - $rule(cont)}]
set bridge_bottom [expr {$low - $rule(poly_on_cont)}]
rowcell::gate [gx 2] $bottom_end [expr {[cut_top $low] + $rule(poly_on_cont)}]
rowcell::gate [gx 3] $bottom_end [expr {$bridge_bottom + $rule(gate_length)}]
rowcell::rect poly [gx 2] $bridge_bottom [gate_right 3] [expr {$bridge_bottom + $rule(gate_length)}]
rowcell::polycut $a_cut $low [gx 2] [gate_right 2]

# CLKI: the link from column 1 to column 4 runs above A's pad, and the pad on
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

# D: the pad reaches left, so that it keeps Gat.b from CLKI's pad
set d_cut [expr {[gate_right 0] - $rule(poly_on_cont) - $rule(cont)}]
rowcell::polycut $d_cut $high [gx 0] [gate_right 0]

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
    $clkn_cont $n_both \
    $k0_source $n_both \
    $k1_source $n_both \
    $clki_cont $n_both \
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
    $clkn_cont $p_both \
    $k0_source $p_both \
    $k1_source $p_both \
    $clki_cont $p_both \
    $left_cont [list $p_cut2] \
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
foreach x [list $k0_source $k1_source [cx 4] [cx 8]] {
    rowcell::strap $x $row(vss_rail_y) [expr {[cut_top $n_cut2] + $rule(m1_endcap)}]
}
foreach x [list $k0_source $k1_source] {
    rowcell::strap $x [expr {$p_cut1 - $rule(m1_endcap)}] $row(vdd_rail_y)
}
foreach x [list $left_cont [cx 4] $mp5_cont [cx 8]] {
    rowcell::strap $x [expr {$p_cut2 - $rule(m1_endcap)}] $row(vdd_rail_y)
}

# ----------------------------------------------------------------------------
# Signal wiring
# ----------------------------------------------------------------------------

# CLKN: the drains of MP6 and MN7 and the pad of K1 and K2
rowcell::strap $clkn_cont $n_strip $p_strip
rowcell::wire $clkn_cont $clkn [expr {$clkn_cut + $rule(cont) + $rule(m1_endcap)}] [cut_top $clkn]

# CLKI: the drains of MP7 and MN8 and the pad on column 1. The wire keeps
# high until D's pad and passes under it.
rowcell::strap $clki_cont $n_strip $p_strip
set clki_drop [expr {$d_cut - $rule(m1_endcap) - $rule(m1_space) - $rule(m1_width)}]
rowcell::wire $clki_cont $clki_up $clki_drop [top $clki_up]
rowcell::wire $clki_drop $clki [expr {$clki_drop + $rule(m1_width)}] [top $clki_up]
rowcell::wire $clki_drop $clki [expr {$clki_cut + $rule(cont) + $rule(m1_endcap)}] [top $clki]

# VSS strap between CLKI's drain and MN1's, which is A
set shield [expr {$clki_cont + $rule(cont) + $rule(m1_space)}]
rowcell::wire $shield $row(vss_rail_y) [expr {$shield + $rule(m1_width)}] [expr {$clki - $rule(m1_space)}]

# A: MN1's drain, MP2's drain and the pad of MN2A and MN2B. The wire from
# MN1's drain runs M1.b above n2a's patch rather than on the pad's level, so
# that it lies further from CLKI's wire. n2a's patch is wide and low for the
# same reason.
set n2a_left   [expr {[cx 1] - $rule(m1_endcap)}]
set n2a_right  [expr {[cx 1] + $rule(cont) + $rule(m1_endcap)}]
set n2a_bottom [expr {$n_cut1 - $rule(m1_endcap)}]
set n2a_top    [expr {$n2a_bottom + ceil($rule(m1_area) / ($n2a_right - $n2a_left) / $rule(grid)) * $rule(grid)}]
rowcell::cut ndc [cx 1] $n_cut1
rowcell::wire $n2a_left $n2a_bottom $n2a_right $n2a_top
set a_low [expr {$n2a_top + $rule(m1_space)}]
rowcell::strap $left_cont $n_strip [top $a_low]
rowcell::wire $left_cont $a_low [expr {$a_cut + $rule(cont)}] [top $a_low]
rowcell::wire $a_cut $a_low [expr {$a_cut + $rule(cont)}] [top $upper]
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

proc pin_pad {columns track} {
    rowcell::span [rowcell::landing [lindex $columns 0] $track] [rowcell::landing [lindex $columns end] $track]
}

# CLK's pin starts over its pad's cut.
set clk_pad [pin_pad $clk_columns $pin_track]
lset clk_pad 0 [expr {$clk_cut - $rule(m1_endcap)}]

# D's pin lies above its pad, between CLKI's strap and A's strap.
set d_pad [pin_pad $d_columns $d_track]
set d_left [expr {$d_cut - $rule(m1_endcap)}]
set d_right [expr {$d_cut + $rule(cont) + $rule(m1_endcap)}]
if {[lindex $d_pad 0] > $d_left + 1e-9 || [lindex $d_pad 2] < $d_right - 1e-9} {
    error "tspcdff_1: D's pin does not cover its pad"
}
if {[lindex $d_pad 0] < $clki_cont + $rule(cont) + $rule(m1_space) - 1e-9 \
        || [lindex $d_pad 2] > [cx 1] - $rule(m1_space) + 1e-9} {
    error "tspcdff_1: D's pin is closer than M1.b to CLKI or A"
}
rowcell::wire $d_left $high $d_right [lindex $d_pad 1]

# CLKI's bar between column 4 and column 6 is drawn at Metal1 width.
set bar_bottom [expr {$pin_y - $rule(m1_width) / 2.0}]
rowcell::wire [expr {$clk_cut4 - $rule(m1_endcap)}] $bar_bottom \
    [expr {$clk_cut6 + $rule(cont) + $rule(m1_endcap)}] [top $bar_bottom]

set q_pad [pin_pad $q_columns $pin_track]
lset q_pad 0 [expr {min([lindex $q_pad 0], [cx 7])}]

foreach pad [list $clk_pad $d_pad $q_pad] {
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
rowcell::netlabel A [expr {$left_cont + $half}] [expr {$a_low + $rule(m1_width) / 2.0}]
rowcell::netlabel B [expr {[cx 2] + $half}] [expr {$upper + $rule(m1_width) / 2.0}]
rowcell::netlabel C [expr {[cx 5] + $half}] [expr {$upper + $rule(m1_width) / 2.0}]
rowcell::netlabel CLKN [expr {$clkn_cont + $half}] [expr {$clkn + $rule(cont) / 2.0}]
rowcell::netlabel CLKI [expr {$clki_cont + $half}] [expr {$clki + $rule(cont) / 2.0}]

# n3 gets no patch. Its Metal1 would add 0.15 fF to n3, which C shares its
# charge with at each rising edge, and raise the glitch at ff by about 0.2%
# of VDD. n1 gets none, because D's pin passes above it. The extraction
# names n1 and n3 from the schematic without a label.
rowcell::netlabel n2a [expr {[cx 1] + $half}] [expr {($n2a_bottom + $n2a_top) / 2.0}]
rowcell::node_label n2b ndc [cx 3] $n_both

rowcell::finish $build
quit -noprompt
