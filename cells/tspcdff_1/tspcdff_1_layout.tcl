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

set template [expr {[info exists ::env(TEMPLATE)] ? $::env(TEMPLATE) : [file join $root template sg13g2_row.tcl]}]
set build    [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $root build]}]
rowcell::load_template $template
upvar 0 rowcell::row row
upvar 0 rowcell::rule rule

set width [rowcell::begin tspcdff_1 12]

# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

# Activ stays 0.18 um inside each side, so two cells abut with Act.b to spare.
set edge  0.18
set pitch [rowcell::pitch]
set first [expr {$edge + $rule(active_on_cont) + $rule(cont) + $rule(cont_to_gate)}]

# left edge of gate column k, and of the contact slot to its right
proc gx {k} {
    expr {$::first + $k * $::pitch}
}
proc cx {k} {
    expr {[gx $k] + $::rule(gate_length) + $::rule(cont_to_gate)}
}
set left_cont [expr {[gx 0] - $rule(cont_to_gate) - $rule(cont)}]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# NMOS bottom: the NMOS gates keep clear of the tap's pSD band (pSD.j), and
# the gate end cap then clears the VSS tap with room to spare (Gat.d).
# PMOS top: pSD must enclose the PMOS gates (pSD.i).
set n_bottom [expr {$row(psd_tap_top) + $rule(psd_to_gate)}]
set p_top    [expr {$row(psd_pmos_top) - $rule(psd_to_gate)}]
set n_top    [expr {$n_bottom + 0.84}]
set p_bottom [expr {$p_top - 0.84}]

set cut_step [expr {$rule(cont) + $rule(cont_space)}]
set n_cut1   [expr {$n_bottom + $rule(active_on_cont)}]
set n_cut2   [expr {$n_cut1 + $cut_step}]
set p_cut2   [expr {$p_top - $rule(active_on_cont) - $rule(cont)}]
set p_cut1   [expr {$p_cut2 - $cut_step}]

# Channel tracks, bottom edges. Poly contacts sit on r1 to r3 only, which
# keep Cnt.e from both rows; t0 and t4 run over the diffusion.
set r1 [expr {$n_top + $rule(pcont_to_active)}]
set r2 [expr {$r1 + $cut_step}]
set r3 [expr {$r2 + $cut_step}]
set t0 [expr {$r1 - $rule(m1_space) - $rule(m1_width)}]
set t4 [expr {$r3 + $rule(m1_width) + $rule(m1_space)}]
set top_end [expr {$p_top + $rule(gate_endcap)}]
set bottom_end [expr {$n_bottom - $rule(gate_endcap)}]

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

set overhang [expr {$rule(active_on_cont) + $rule(cont)}]

# MN1 (0.42 um), then MN3, MN2, MN2, MN3, MN5, MN4 (0.84 um)
rowcell::rect ndiff [expr {[cx 0] - $rule(active_on_cont)}] $n_bottom \
    [expr {[cx 1] + $rule(cont)}] [expr {$n_bottom + 0.42}]
# the wide part starts Gat.d clear of the MN1 gate
rowcell::rect ndiff [expr {[gx 1] + $rule(gate_length) + $rule(poly_to_active)}] $n_bottom \
    [expr {[cx 7] + $overhang}] $n_top
# MN6 (0.74 um)
rowcell::rect ndiff [expr {[cx 8] - $rule(active_on_cont)}] $n_bottom \
    [expr {[cx 9] + $overhang}] [expr {$n_bottom + 0.74}]

# MP2, MP1, MP3
rowcell::rect pdiff $edge $p_bottom [expr {[cx 2] + $overhang}] $p_top
# MP4
rowcell::rect pdiff [expr {[cx 5] - $rule(active_on_cont)}] $p_bottom \
    [expr {[cx 6] + $overhang}] $p_top
# MP5, two fingers of 0.56 um
rowcell::rect pdiff [expr {[cx 7] - $rule(active_on_cont)}] [expr {$p_top - 0.56}] \
    [expr {[cx 9] + $overhang}] $p_top

# ----------------------------------------------------------------------------
# Diffusion contacts
# ----------------------------------------------------------------------------

foreach {x rows} [list \
    [cx 0] [list $n_cut1] \
    [cx 1] [list $n_cut1] \
    [cx 3] [list $n_cut1 $n_cut2] \
    [cx 5] [list $n_cut1 $n_cut2] \
    [cx 7] [list $n_cut1 $n_cut2] \
    [cx 8] [list $n_cut1 $n_cut2] \
    [cx 9] [list $n_cut1 $n_cut2]] {
    foreach y $rows {
        rowcell::cut ndc $x $y
    }
}
foreach {x rows} [list \
    $left_cont [list $p_cut1 $p_cut2] \
    [cx 1] [list $p_cut1 $p_cut2] \
    [cx 2] [list $p_cut1 $p_cut2] \
    [cx 5] [list $p_cut2] \
    [cx 6] [list $p_cut1 $p_cut2] \
    [cx 7] [list $p_cut2] \
    [cx 8] [list $p_cut2] \
    [cx 9] [list $p_cut2]] {
    foreach y $rows {
        rowcell::cut pdc $x $y
    }
}

# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

set pad_down [expr {$rule(poly_on_cont)}]
set pad_up   [expr {$rule(cont) + $rule(poly_on_cont)}]

# D, CLK (MP3 and MN3), B, C: both rows
foreach k {1 2 6 9} {
    rowcell::gate [gx $k] $bottom_end $top_end
}
# CLK of MP2, C of MP5: PMOS only
rowcell::gate [gx 0] [expr {$r3 - $pad_down}] $top_end
rowcell::gate [gx 8] [expr {$r2 - $pad_down}] $top_end
# A of MN2, CLK of MN3 and MN4: NMOS only
rowcell::gate [gx 3] $bottom_end [expr {$r1 + $pad_up}]
rowcell::gate [gx 4] $bottom_end [expr {$r1 - $pad_down + $rule(gate_length)}]
rowcell::gate [gx 5] $bottom_end [expr {$r3 + $pad_up}]
rowcell::gate [gx 7] $bottom_end [expr {$r1 + $pad_up}]

# Pads that sit beside their gate reach towards the free side, which keeps
# their Metal1 clear of the diffusion contacts next to the gate.
set clear [expr {$rule(gate_length) + $rule(poly_to_active) + 0.11}]
set toward [expr {$pitch - $rule(gate_length) - 0.18}]

rowcell::polycut [expr {[gx 0] + 0.10}] $r3 [gx 0] [expr {[gx 1] - 0.18}]
rowcell::polycut [expr {[gx 1] - 0.015}] $r1 [gx 1] [expr {[gx 1] + $rule(gate_length)}]
rowcell::polycut [expr {[gx 2] - 0.015}] $r3 [gx 2] [expr {[gx 2] + $rule(gate_length)}]
rowcell::polycut [expr {[gx 3] - 0.13}] $r1 [expr {[gx 2] + $rule(gate_length) + 0.18}] \
    [expr {[gx 3] + $rule(gate_length)}]
rowcell::rect poly [expr {[gx 3] + $rule(gate_length)}] [expr {$r1 - $pad_down}] \
    [expr {[gx 4] + $rule(gate_length)}] [expr {$r1 - $pad_down + $rule(gate_length)}]
foreach y [list $r1 $r3] {
    rowcell::polycut [expr {[gx 5] - 0.13}] $y [expr {[gx 4] + $rule(gate_length) + 0.18}] \
        [expr {[gx 5] + $rule(gate_length)}]
}
rowcell::polycut [expr {[gx 6] - 0.13}] $r3 [expr {[gx 5] + $rule(gate_length) + 0.18}] \
    [expr {[gx 6] + $rule(gate_length)}]
rowcell::polycut [expr {[gx 7] - 0.13}] $r1 [expr {[gx 6] + $rule(gate_length) + 0.18}] \
    [expr {[gx 7] + $rule(gate_length)}]
rowcell::polycut [expr {[gx 8] - 0.13}] $r2 [expr {[gx 7] + $rule(gate_length) + 0.18}] \
    [expr {[gx 8] + $rule(gate_length)}]
rowcell::rect poly [expr {[gx 8] + $rule(gate_length)}] [expr {$r2}] \
    [expr {[gx 9]}] [expr {$r2 + $rule(gate_length)}]

# ----------------------------------------------------------------------------
# Supply straps
# ----------------------------------------------------------------------------

set rail_half [expr {$row(rail_width) / 2.0}]
rowcell::wire [cx 1] $row(vss_rail_y) [expr {[cx 1] + $rule(cont)}] [expr {[top $n_cut1] + $rule(m1_endcap)}]
foreach k {5 9} {
    rowcell::wire [cx $k] $row(vss_rail_y) [expr {[cx $k] + $rule(cont)}] [expr {[top $n_cut2] + $rule(m1_endcap)}]
}
rowcell::wire [cx 1] [expr {$p_cut1 - $rule(m1_endcap)}] [expr {[cx 1] + $rule(cont)}] $row(vdd_rail_y)
foreach k {5 7 9} {
    rowcell::wire [cx $k] [expr {$p_cut2 - $rule(m1_endcap)}] [expr {[cx $k] + $rule(cont)}] $row(vdd_rail_y)
}

# ----------------------------------------------------------------------------
# Signal wiring
# ----------------------------------------------------------------------------

set n_strip [expr {$n_cut1 - $rule(m1_endcap)}]
set p_strip [expr {[top $p_cut2] + $rule(m1_endcap)}]

# A
rowcell::wire $left_cont $t0 [expr {$left_cont + $rule(cont)}] $p_strip
rowcell::wire [cx 0] $n_strip [expr {[cx 0] + $rule(cont)}] [top $t0]
rowcell::wire $left_cont $t0 [expr {[gx 3] + 0.03}] [top $t0]
rowcell::wire [expr {[gx 3] - 0.13}] $t0 [expr {[gx 3] + 0.03}] [expr {[top $r1] + $rule(m1_endcap)}]

# B
rowcell::wire [cx 3] $n_strip [expr {[cx 3] + $rule(cont)}] [top $r2]
rowcell::wire [cx 3] $r2 [expr {[gx 6] + 0.03}] [top $r2]
rowcell::wire [expr {[gx 6] - 0.13}] $r2 [expr {[gx 6] + 0.03}] [top $t4]
rowcell::wire [cx 2] $t4 [expr {[gx 6] + 0.03}] [top $t4]
rowcell::wire [cx 2] $t4 [expr {[cx 2] + $rule(cont)}] $p_strip

# CLK
set clk_cut [expr {[gx 0] + 0.10}]
rowcell::wire $clk_cut [expr {$r3 - $rule(m1_endcap)}] [expr {$clk_cut + $rule(cont)}] [expr {[top $r3] + $rule(m1_endcap)}]
rowcell::wire $clk_cut $r3 [expr {[gx 5] + 0.03 + $rule(m1_endcap)}] [top $r3]
rowcell::wire [expr {[gx 5] - 0.13 - $rule(m1_endcap)}] $r1 [expr {[gx 7] + 0.03}] [top $r1]
rowcell::wire [expr {[gx 7] - 0.13}] [expr {$r1 - $rule(m1_endcap)}] [expr {[gx 7] + 0.03}] [expr {[top $r1] + $rule(m1_endcap)}]

# C
rowcell::wire [cx 6] $t4 [expr {[cx 6] + $rule(cont)}] $p_strip
rowcell::wire [cx 6] $t4 [expr {[gx 8] + 0.03}] [top $t4]
rowcell::wire [cx 7] $n_strip [expr {[gx 8] + 0.03}] [top $t4]

# Q
rowcell::wire [cx 8] $n_strip [expr {[cx 8] + $rule(cont)}] $p_strip

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# Each pin covers a Metal1 and Metal2 track crossing with room for a Via1,
# and reaches from there to its own wiring.
lassign [rowcell::crossing 2 4] x y
set d_pad [list [expr {$x - 0.145}] $r1 [expr {$x + 0.265}] [expr {$y + 0.11}]]
lassign [rowcell::crossing 3 5] x y
set clk_pad [list [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.15}]]
lassign [rowcell::crossing 11 4] x y
set q_pad [list [cx 8] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]]

foreach pad [list $d_pad $clk_pad $q_pad] {
    rowcell::wire {*}$pad
}
rowcell::pin CLK 1 input  signal {*}$clk_pad
rowcell::pin D   2 input  signal {*}$d_pad
rowcell::pin Q   3 output signal {*}$q_pad
rowcell::supply_ports 4

rowcell::netlabel A [expr {$left_cont + 0.08}] [expr {$t0 + 0.08}]
rowcell::netlabel B [expr {[cx 3] + 0.08}] [expr {$r2 + 0.08}]
rowcell::netlabel C [expr {[cx 7] + 0.08}] [expr {$r2 + 0.08}]

rowcell::finish $build
quit -noprompt
