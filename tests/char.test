# ----------------------------------------------------------------------------
# char.test    characteriser figures against hand calculations
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source tests/char_support.tcl

# Every ideal cell is characterised once, at one table point. The threshold
# cells get a 500 ps slew, so that their plateaus last long enough to read.
set script char/characterise.tcl
set grid {-slews 0.01 -loads 0.01 -constraint_slews 0.01}
set ideal_cells {rcbuf capbuf swbuf leakbuf leakinv idealff push108 push112 dcaphigh dcaplow}
set threshold_cells {delay51 delay49 slew21 slew19 slew81 slew79}

proc ideal {} {
    global script grid ideal_cells
    return [ideal_library ideal $script {*}$grid -cells $ideal_cells]
}

proc thresholds {} {
    global script threshold_cells
    return [ideal_library thresholds $script -slews 0.5 -loads 0.001 -constraint_slews 0.5 \
        -cells $threshold_cells]
}

# ============================================================================
# Delay and slew
# ============================================================================

test char-rc-1 {RC stage: delay ln 2 RC and slew ln 4 RC, both edges} -body {
    rc_comparison [ideal]
} -result {ok ok ok ok}

# swbuf charges 30 fF (20 fF inside, 10 fF load) through 2 kohm and discharges
# it through 1 kohm, switching where A crosses 50%.
test char-rc-2 {switched stage: rise and fall each get their own resistance} -body {
    set path [ideal]
    list [near rise [timing_value $path swbuf Y A combinational cell_rise] [expr {log(2) * 0.060}] 0.001] \
        [near fall [timing_value $path swbuf Y A combinational cell_fall] [expr {log(2) * 0.030}] 0.001] \
        [near rise_slew [timing_value $path swbuf Y A combinational rise_transition] [expr {log(4) * 0.060}] 0.0015] \
        [near fall_slew [timing_value $path swbuf Y A combinational fall_transition] [expr {log(4) * 0.030}] 0.0015]
} -result {ok ok ok ok}

test char-rc-3 {inverting cell: arcs are negative unate and rise follows the falling input} -body {
    set path [ideal]
    set group [liberty::group [library_cell $path leakinv] pin Y]
    list [liberty::attr [liberty::timing $group A combinational] timing_sense] \
        [liberty::attr $group function]
} -result {negative_unate !A}

# ============================================================================
# Thresholds
# ============================================================================

# The threshold cells copy A through a curve with a plateau. A 500 ps slew
# ramps A over 833.3 ps. A plateau at 51% between 30% and 70% of A puts the
# output's 50% crossing at 0.2941 of the ramp (171.6 ps before A's), and one
# at 49% puts it at 0.7059 (171.6 ps after).
test char-threshold-1 {delay is read at 50%: plateaus at 51% and 49%} -body {
    set path [thresholds]
    list [near 51_rise [timing_value $path delay51 Y A combinational cell_rise] -0.1716 0.002] \
        [near 51_fall [timing_value $path delay51 Y A combinational cell_fall] 0.1716 0.002] \
        [near 49_rise [timing_value $path delay49 Y A combinational cell_rise] 0.1716 0.002] \
        [near 49_fall [timing_value $path delay49 Y A combinational cell_fall] -0.1716 0.002]
} -result {ok ok ok ok}

# A plateau at 21% (or 19%) from 10% to 40% of A moves the 20% crossing to
# 0.0952 (or 0.4074) of the ramp; one at 81% (or 79%) from 60% to 90% moves
# the 80% crossing to 0.5926 (or 0.9048). The slews are then 627.4 ps and
# 370.4 ps.
test char-threshold-2 {slew starts at 20%: plateaus at 21% and 19%} -body {
    set path [thresholds]
    list [near 21_rise [timing_value $path slew21 Y A combinational rise_transition] 0.6274 0.002] \
        [near 21_fall [timing_value $path slew21 Y A combinational fall_transition] 0.6274 0.002] \
        [near 19_rise [timing_value $path slew19 Y A combinational rise_transition] 0.3704 0.002] \
        [near 19_fall [timing_value $path slew19 Y A combinational fall_transition] 0.3704 0.002]
} -result {ok ok ok ok}

test char-threshold-3 {slew ends at 80%: plateaus at 81% and 79%} -body {
    set path [thresholds]
    list [near 81_rise [timing_value $path slew81 Y A combinational rise_transition] 0.3704 0.002] \
        [near 81_fall [timing_value $path slew81 Y A combinational fall_transition] 0.3704 0.002] \
        [near 79_rise [timing_value $path slew79 Y A combinational rise_transition] 0.6274 0.002] \
        [near 79_fall [timing_value $path slew79 Y A combinational fall_transition] 0.6274 0.002]
} -result {ok ok ok ok}

# ============================================================================
# Setup and hold
# ============================================================================

# The bisection ends on the passing side, and the output needs the sampled
# level a little past 50%, so each figure lies up to 4 ps above the delay.
test char-setup-1 {setup of the ideal flip-flop: 100 ps for D rising, 80 ps falling} -body {
    set path [ideal]
    list [within rise [timing_value $path idealff D CLK setup_rising rise_constraint] 0.100 0.104] \
        [within fall [timing_value $path idealff D CLK setup_rising fall_constraint] 0.080 0.084]
} -result {ok ok}

test char-hold-1 {hold of the ideal flip-flop: -100 ps for D rising, -80 ps falling} -body {
    set path [ideal]
    list [within rise [timing_value $path idealff D CLK hold_rising rise_constraint] -0.100 -0.096] \
        [within fall [timing_value $path idealff D CLK hold_rising fall_constraint] -0.080 -0.076]
} -result {ok ok}

# Between 100 ps and 120 ps of setup the push cells' CLK to Q is 1.08 (or
# 1.12) times its relaxed value, just inside (or outside) the 10% rule.
test char-push-out-1 {an 8% push-out is accepted, so setup stays near 100 ps} -body {
    set path [ideal]
    within setup [timing_value $path push108 D CLK setup_rising rise_constraint] 0.100 0.108
} -result ok

test char-push-out-2 {a 12% push-out is refused, so setup moves to 120 ps} -body {
    set path [ideal]
    within setup [timing_value $path push112 D CLK setup_rising rise_constraint] 0.118 0.124
} -result ok

# ============================================================================
# Pin capacitance
# ============================================================================

# capbuf has 20 fF on A, and A also charges the 10 fF load through 1 kohm.
test char-capacitance-1 {pin capacitance of a known capacitor} -body {
    set path [ideal]
    list [near capacitance [pin_value $path capbuf A capacitance] 0.030 0.0003] \
        [near rise [pin_value $path capbuf A rise_capacitance] 0.030 0.0003] \
        [near fall [pin_value $path capbuf A fall_capacitance] 0.030 0.0003]
} -result {ok ok ok}

# dcaphigh has 7 fF on D while CLK is high and 2 fF while it is low; dcaplow
# the other way round. Either way the greater value is written.
test char-capacitance-2 {the greatest state capacitance is written, in both orders} -body {
    set path [ideal]
    list [near high [pin_value $path dcaphigh D capacitance] 0.007 0.0002] \
        [near low [pin_value $path dcaplow D capacitance] 0.007 0.0002] \
        [near clock [pin_value $path dcaplow CLK capacitance] 0.003 0.0002]
} -result {ok ok ok}

# ============================================================================
# Energy and leakage
# ============================================================================

# swbuf's supply charges its 20 fF and the 10 fF load on a rising edge and
# nothing on a falling one. Less the load's CV^2, the rise is 20 fF times
# 1.2 V squared, 28.8 fJ.
test char-energy-1 {internal energy of a known capacitor} -body {
    set path [ideal]
    list [near rise [power_value $path swbuf Y rise_power] 0.0288 0.0003] \
        [near fall [power_value $path swbuf Y fall_power] 0 0.0003]
} -result {ok ok}

# 1.2 V across 1.2 Mohm is 1.2 uW, 1.2e6 pW, in every state.
test char-leakage-1 {leakage of a known resistor} -body {
    set path [ideal]
    set states [leakage_states $path rcbuf]
    list [near A [dict get $states A] 1.2e6 1e3] [near !A [dict get $states !A] 1.2e6 1e3] \
        [near cell [cell_value $path rcbuf cell_leakage_power] 1.2e6 1e3]
} -result {ok ok ok}

# leakbuf adds 1.2 Mohm while A is high (1.8 uW against 0.6 uW), leakinv
# while A is low; the cell's figure is the mean of its states.
test char-leakage-2 {leakage follows the input state, in both orders} -body {
    set path [ideal]
    set buffer [leakage_states $path leakbuf]
    set inverter [leakage_states $path leakinv]
    list [near buffer_A [dict get $buffer A] 1.8e6 1e3] [near buffer_!A [dict get $buffer !A] 0.6e6 1e3] \
        [near inverter_A [dict get $inverter A] 0.6e6 1e3] [near inverter_!A [dict get $inverter !A] 1.8e6 1e3] \
        [near mean [cell_value $path leakinv cell_leakage_power] 1.2e6 1e3]
} -result {ok ok ok ok ok}

cleanupTests
