=============
Design review
=============

1 First review of the architecture
==================================

The first review of the architecture reported the findings below, each as a schematic-level case worked with the kit's models. Each is given with its failing case, its severity, the fix and the test or run that checks it. "Pending" names the step of the order of work that adds a test not yet written, and the matching row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - cml2cmos_2 as first planned (NMOS pair, PMOS mirror, fixed inverter) at ss, 1.08 V, 125 C with the input common mode at VDD - 0.2 V. The tail runs in triode, duty is 42 to 44% at 2 GHz, rise and fall delays differ by 29 to 39 ps and a 0.15 V input never toggles Y.
     - high
     - Topology left open and chosen by a schematic study at all three corners with the VBN reference, with its own review before layout. Row rx_headroom added.
     - Pending (steps 4 and 5): spec rows rx_headroom, rx_duty, rx_edge_mismatch, rx_min_swing and rx_ripple on bench cml_rx and cml_ripple.
   * - 2
     - MN2 to MN5 all 0.84 um, D held low, 20 ps clock edges, 1 fF on Q. C falls before B discharges and Q glitches by 0.22 V at tt (tspcdff_1) and 0.37 V (tspckdff_1).
     - high
     - MN2 and MN3 at 1.68 um, twice stage 3. They are drawn as two stacks of 0.84 um in parallel (MN2A with MN3A, MN2B with MN3B), as the schematic shows.
     - Spec row glitch_conventional (bench glitch) on the extracted tspcdff_1 at every corner, passed in step 1, and glitch_keeper (bench glitch_k) on the extracted tspckdff_1, passed in step 3.
   * - 3
     - Capture of 0 after 1 in tspckdff_1 at ff. GI1 pulls A down with an on-current only 3.6 to 3.8 times below the main path, so a divide-by-2 sticks with Q high at ff, 1.2 V and 1.32 V.
     - high
     - Contention rule stated in on-current (six times at every corner), MN2 and MN3 at 1.68 um, and the fast corner fast_1p32V_m40C added to the library.
     - Spec rows capture and capture_mismatch and the project rows keeper_ratio_stage2, capture_2ghz, capture_mismatch_fast and divider_2ghz on the extracted tspckdff_1, passed in step 3.
   * - 4
     - Characterisation with 14 bisection steps and full tables takes about 640 transients per flip-flop and corner, which puts CI at 64 to 78 minutes against 60.
     - high
     - 10 bisection steps for each later point, which searches 100 ps around its neighbour's result, the block built beside characterisation, and the minutes of every stage printed by ``.ci/run``.
     - Stage minutes printed by ``.ci/run``. In step 2 a clean-clone run on two cores took 3.98 minutes to characterise tspcdff_1 at three corners and 8.35 minutes in all. In step 3, with tspckdff_1's benches and faults added, the run of commit f331baa took 3.73 and 13.47 minutes (README, section 6). The budget is checked again when tspckdffr_1 lands.
   * - 5
     - The 10 nA hold sink is 0.83 times the real worst off-state current onto A and C (MP2 and MP4 at 0.84 um conduct 12 nA at ff, 125 C).
     - medium
     - Each sink is 60 nA, and the hold bench runs at -40 C and 125 C at every corner.
     - Spec rows keeper_hold_high and keeper_hold_low on the extracted tspckdff_1 at -40 C and 125 C at every corner, and the faults gi1_open, gi2_open and gi3_open, caught in step 3.
   * - 6
     - cmos2cml_1 with a fixed tail current swings from 0.36 V at tt to 0.76 V at ss, 125 C, because its swing tracks only with a PMOS-referenced bias.
     - medium
     - The same reference circuit stands in a bench fixture wherever VBN is needed. Swing window 0.20 V to 0.55 V at every corner.
     - Pending (steps 4 and 5): spec rows tx_swing_min and tx_swing_max on bench cml_tx.
   * - 7
     - cmlbias_1 in 2.88 um holds about 5 fF of gate capacitance at VBN, where 20 fF was planned.
     - medium
     - Capacitance sized from the tail gates' coupling for at most 5 mV peak to peak at 2 GHz. Cell estimated at 7.68 um.
     - Pending (release 2): VBN ripple bench on the extracted cmlbias_1 with one receiver and one transmitter.
   * - 8
     - Verilog and the d_clk_swap fault planned before any Liberty exists, so the logic check cannot pass on a clean copy.
     - medium
     - Verilog and the function check come with each cell's Liberty. Until then the logic, liberty and arcs items of tspcdff_1 stand in the pending list. d_clk_swap and rx_inputs_swap come with their cell's Liberty.
     - Step 2 added Liberty and Verilog of tspcdff_1, and ``signoff run`` in CI passes its logic, liberty and arcs checks. The same items of every later cell stand in the pending list until its Liberty exists.
   * - 9
     - cml2cmosd_2 with two inverter paths of equal depth from one node gives Y and Y_N the same polarity, and the cross-coupled pair fights both drivers.
     - medium
     - Outputs taken from the two complementary sides of a differential stage, with a cross-coupled pair that agrees with both drivers.
     - Pending (release 2): logic check, DC operating point and skew bench of cml2cmosd_2.

2 Review of the first drawn cell
================================

A review of the landed tspcdff_1 ran short ngspice decks on its extracted netlist, with the planned gated inverters added at schematic level as a stand-in for tspckdff_1, and placed four tspcdff_1 in a routed block of kit cells. Its findings are given below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 10
     - D low, Q = 0 and CLK stopped low. The stage-2 middle nodes charge through MN2A and MN2B, so the first capture of 0 after the stop glitches Q by 11.7% of VDD in tspcdff_1 after 1 us and by 12.5% in the keeper stand-in after a settled stop (ff, -40 C). A bench with 1 ns periods reads 7.4% and passes.
     - high
     - tspcdff_1 is specified for clock-low intervals of at most 100 ns, and the project row glitch_slow_clock holds the first capture of 0 after 0 that follows such an interval. tspckdff_1's glitch_k bench is to start that capture from a settled clock-low state.
     - Spec row glitch_slow_clock (bench glitch, 100.5 ns period, so CLK is low for 100 ns) at every corner. glitch_keeper (bench glitch_k) starts tspckdff_1's first capture from the operating point with CLK low, D low and Q = 0, and passed in step 3. The datasheet figure is pending (step 7).
   * - 11
     - Three Metal1 runs of B lie at the 0.18 um minimum from CLK. Magic extracts 0.819 fF from CLK to B, 53% of B's wiring capacitance, and the glitch at ff, -40 C doubles (6.28% against 3.58% with that capacitance moved to VSS).
     - medium
     - tspcdff_1 was rerouted with CLK joined on poly between its gates and a single Metal1 bar clear of A, B and C. The extracted coupling from CLK fell to 0.117 fF (A), 0.187 fF (B) and 0.058 fF (C), and the glitch at ff, -40 C fell from 6.28% to 3.36% of VDD (1 ns period) and from 8.61% to 4.20% (100 ns). What remains on B comes mostly from B's gate lying between the CLK gates of MN3B and MN4.
     - Project row clk_coupling (bench coupling, at most 0.2 fF from CLK to each of A, B and C), tests/coupling.test, and the glitch rows rerun on the rerouted cell. tspckdff_1 has the project row clk_coupling_tspckdff_1, which its first layout does not meet (finding 37).
   * - 12
     - The 5 mV peak-to-peak limit on VBN at 2 GHz had no row and no pending entry.
     - low
     - The pending row project:spec:vbn_ripple holds it until cmlbias_1 and its bench exist.
     - Pending (release 2): VBN ripple bench on the extracted cmlbias_1 with one receiver and one transmitter.
   * - 13
     - CLK's pin Metal1 covers D's only Metal2 column (x = 0.96 um), and D and Q have one on-grid column each.
     - medium
     - Each pin of tspcdff_1 now has two Metal2 columns that no other pin's Metal1 crosses (D at x = 0.48 and 0.96 um, CLK at 2.88 and 3.36 um, Q at 4.80 and 5.28 um), with a Via1 landing centred on each track crossing.
     - signoff's lef check holds the pin shapes to the layout. Routing into a denser placement is pending (step 6).
   * - 14
     - The flow scripts' ihp-sg13g2 platform ignores ADDITIONAL_LIBS, leaves the project cells' supplies open when dont_touch is set before the power grid, and fails to build its grid below a core of about 54 um (PDN-0185).
     - medium
     - The block sets ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, applies dont_touch after the supplies are joined, and is at least 54 um wide or brings its own grid script.
     - Pending (step 6): the clockpath block in signoff's routed check.

3 Second review of the architecture
===================================

A second reading of the architecture and specification gave the cases below. No simulation was run for them when they were found, because each concerned a cell or bench not built yet. Cases 15 to 17 were built into tspckdff_1 and its benches in step 3. The rule of case 18 is carried in ``signoff/pending`` until cmos2cml_1 is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 15
     - tspckdff_1 holds Q = 1 with 100 fF on Q at 2 GHz and captures 0. GI3 reads the slow pin Q, so after CLK falls it pulls the floating node C low again and the captured 0 is lost.
     - high
     - GI3 is driven from a small inverter on C (MP7 and MN7, output C_N), not from pin Q.
     - Project row capture_2ghz (100 fF on Q at 2 GHz) at every corner, passed in step 3.
   * - 16
     - The GI2 race on node B has a current ratio near 3.7, because MN4 and MN5 stayed at 0.84 um, and near 2.5 in tspckdffr_1. Mismatch is sampled at tt only, while ff is the worst corner.
     - high
     - The six-times rule applies to MN4 and MN5 and to the reset device. MN4 and MN5 are two stacks of 0.84 um. MN2 and MN3 stay at two stacks of 0.84 um, because the stack order of finding 26 removed the glitch that a stage 2 of twice stage 3 was to cure.
     - Project rows keeper_ratio_stage2 and keeper_ratio_stage3 (at least 6 at every corner) and capture_mismatch_fast, passed in step 3. The reset device is pending with tspckdffr_1 (release 2).
   * - 17
     - The hold bench never stops the clock high with a 0 stored. A GI2 with a weak or miswired NMOS pair lets B rise by leakage within about 0.1 us at ff, 125 C, and every row still passes.
     - high
     - The hold bench stops the clock high twice after a captured 0, once with D low and once with D raised, with sinks that oppose the floating levels.
     - Spec row keeper_hold_high, whose clock-high stops include a captured 0 with D kept low and with D raised, and the project row keeper_hold_nodes, passed in step 3.
   * - 18
     - cmos2cml_1 has no row for rise/fall delay mismatch or for delay shift under supply ripple, so a transmitter that moves by 40 ps under 25 mV ripple meets every row.
     - medium
     - Rows for rise/fall delay mismatch and for peak-to-peak delay shift under 25 mV, 10 MHz ripple are to be added, with the bias fixture on the rippled supply.
     - Pending (steps 4 and 5): project rows tx_edge_mismatch and tx_ripple.

4 Findings of step 1
====================

The cases below were found while building the row template and tspcdff_1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 19
     - The glitch of tspcdff_1 grows with the time CLK is low, because the stacks' middle nodes charge further through MN2A and MN2B. In the step 1 signoff run at ff it was 6.3% of VDD with the bench's 1 ns clock period and 8.6% with a 100 ns period, against the 10% limit. The glitch keeps growing with longer clock-low times.
     - medium
     - Part of the growth had its cause in the layout. Before the reroute of finding 11 the glitch at ff grew from 6.28% to 8.61% of VDD between the 1 ns period and the 100 ns clock-low interval, and after it from 3.36% to 4.20%. The rest needs no change in the circuit, because tspcdff_1 is dynamic and is not specified for slow clocks. tspcdff_1 is specified for clock-low intervals of at most 100 ns, a project row holds the glitch there, the datasheet must state that interval, and its Liberty marks it dont_use.
     - Spec rows glitch_conventional and glitch_slow_clock (bench glitch, 100.5 ns period and two captures), and the project row longest_clock_low (bench longest_low, at least 100 ns). That bench bisects the clock-low interval and found 14.1 us at tt, 9.9 us at ss and 4.2 us at ff in the signoff run of step 3. The datasheet figure is pending (step 7).
   * - 20
     - The architecture gives a signal pin margin of 0.125 um from the cell sides, but the kit cells that were measured keep at least 0.255 um.
     - low
     - The template carries the measured 0.255 um, and the pins of tspcdff_1 keep it.
     - ``tests/template.test`` and signoff's lef check.
   * - 21
     - The architecture gives the NWell bottom as 1.74 um, which is the bounding box of sg13g2_dfrbp_1. At the cell sides every measured cell has 1.75 um.
     - low
     - The template carries 1.75 um, measured at the sides, so abutted wells meet.
     - ``tests/template.test`` and signoff's abutment check.

5 Findings of step 2
====================

The cases below were found while writing the characteriser and the Liberty files of tspcdff_1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 22
     - Leakage of tspcdff_1 by operating point with the inputs held. A floating node (C while CLK is low, B while CLK and D are high) settles near mid-rail, so the output stages conduct. The states range from 250 pW to 13 uW at the typical corner, and the mean of 3.49 uW is about 6000 times that of sg13g2_dfrbp_1.
     - medium
     - None in the circuit, because the figure is the power that the cell really draws once its clock has stopped. The Liberty files give it as the stopped-clock static power, and the README states it. The datasheet must state it too.
     - signoff's arcs check, three leakage states at each corner. The datasheet is pending (step 7).
   * - 23
     - The characteriser on the kit's sg13g2_dfrbp_1 gives a setup of 169 ps (D rising) and 149 ps (D falling) at 18.6 ps slews, where the kit's typical Liberty has 112 ps and 115 ps. Its CLK to Q agrees within 16%.
     - low
     - None. The characteriser's 10% push-out rule is stricter than the kit's, whose rule is not published, so its setup figures err on the safe side.
     - ``tests/char_kit.test`` kit-dfrbp-2, a listed miss in ``tests/misses``.
   * - 24
     - At 500 ps data or clock slew the setup, hold or pulse-width boundary of tspcdff_1 lies more than 100 ps from its neighbour's (six points at the slow corner and one each at the typical and fast corners in the clean-clone run of step 2), so a search over 100 ps each side finds no boundary.
     - medium
     - Such a point is searched again over 400 ps each side, and ``make lib`` prints a note for each one.
     - ``tests/char_rules.test`` rules-search-1, and signoff's arcs check at one grid point of each table.

6 Findings of step 3
====================

The cases below were found while sizing and building tspckdff_1 and its benches. The sizing runs were schematic-level ngspice decks with the kit's models at the three corners and at ff, 125 C and ss, -40 C.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 25
     - tspckdff_1 with stage 2 ordered as in tspcdff_1 (the A-gated devices at B, the CLK-gated devices at VSS), starting from the operating point with CLK low, D low and Q = 0. n2a and n2b sit near VDD - Vt, so B falls late at the rising edge while GI1 pulls A down, and Q captures 1 where D is 0, at every corner. A dips to about 0.6 V in the same order even where the capture is still correct.
     - high
     - Stage 2 is ordered the other way, with MN3A and MN3B (CLK) at B and MN2A and MN2B (A) at VSS, so n2a and n2b are held at VSS while CLK is low and B falls as soon as CLK rises. A then does not dip at all.
     - Spec rows capture, capture_mismatch and glitch_keeper, and the project rows capture_2ghz, capture_mismatch_fast and divider_2ghz.
   * - 26
     - Stage 3 widened to two stacks of 0.84 um for the six-times rule, with the CLK-gated devices at C. C falls at every capture of 0 after 0 until B has discharged, and Q glitches by 26% of VDD at tt and 33.5% at ff with two stacks in stage 2, and still 10.6% at ff with four.
     - high
     - Stage 3 is ordered with MN5A and MN5B (B) at C and MN4A and MN4B (CLK) at VSS. n3a and n3b are precharged through MN5 while CLK is low, so C starts to fall only after they have discharged, and the glitch falls to about 1% of VDD at every corner.
     - Spec row glitch_keeper, whose window also holds the first capture of 0 after 0 from the settled clock-low state.
   * - 27
     - At 2 GHz with 100 fF on Q, Q of a _1 output stage cannot settle within a 500 ps period at the slow corner, so a capture bench that samples Q before each edge fails where the captured state is correct.
     - low
     - The 2 GHz capture row judges each capture on C before the next edge and Q only after four equal captures.
     - Project row capture_2ghz and ``tests/capture.test``.
   * - 28
     - The capture sequence at 2 GHz with 100 fF on Q and a clock slew of 150 ps (20% to 80%), the largest that signoff allows at a register's clock pin. On the schematic at the slow corner the cell never captures the 0 that follows the run of 1s, and C stays low, while it works with slews up to 135 ps. The extracted cell fails the case at tt and ss and passes it at ff. Every corner passes with the 20 ps edges that the receiver gives.
     - medium
     - The capture bench did not draw the triangle (finding 38), and with the triangle restored the extracted cell failed at ss only, where B was precharged too little in the short time that CLK spends low. MP3 is 1.12 um (it was 0.84 um), so B is precharged near the bottom of the triangle. The case is kept as a row of its own. MP3 is drawn as one finger, although the architecture draws a width above 0.84 um as fingers of equal width. Two fingers of 0.56 um would put a second CLK gate in the PMOS row beside the gates of A and C in stage 2, where finding 39 gives 70 to 160 aF for each such pair of columns. That layout was not drawn.
     - Project row capture_2ghz_slow_edge on the extracted cell at every corner, passed after the second layout of tspckdff_1 (section 9).
   * - 29
     - GI1 without its pull-up half (MG1P0 and MG1P1). A collapses during the clock-high stop after a captured 0 with D low, but GI2 still keeps B low, so Q is kept and both locked hold figures stay 1.
     - medium
     - The hold bench also judges each floating node at the end of its stop (figure nodes_kept), so both halves of every gated inverter are seen.
     - Project row keeper_hold_nodes at -40 C and 125 C at every corner, and ``tests/keeper_hold.test``.
   * - 30
     - A current sink on a node that the cell does not have (a misspelt or unlabelled name) makes a node of its own, which floats near 0 V, and the hold figures pass.
     - medium
     - Every sunk node must swing from rail to rail during the run, and the hold figures include that check.
     - ``tests/keeper_hold.test`` hold-fail-2.
   * - 31
     - The architecture counts tspckdff_1 as 23 devices, while its netlist has 29, because stage 2 and stage 3 are each two stacks and GI3 reads an inner inverter on C.
     - low
     - None in the circuit. The schematic and the CDL are the reference.
     - signoff's lvs check.

7 Review of the tspckdff_1 circuit
==================================

The circuit of tspckdff_1, whose stack orders depart from the architecture's device table, was examined in ngspice runs on its schematic netlist at the three corners and at ff, 125 C and ss, -40 C, with 30 mismatch samples where stated. The runs covered capture of 0110010 and 1001101 from settled clock-low states at 1 GHz and 2 GHz, slow clock edges, a 2 GHz divide-by-2 with an sg13g2_inv_1 from Q to D, the 1 ms hold stops, start-up with CLK and D held either way, and D moved across the capture edge. No extracted netlist was used. The findings are given below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 32
     - B shares its charge with n2a and n2b while a 1 is captured and dips to 62% to 71% of VDD (0.707 V at ss, 125 C). C then stays high long enough for GI2's NMOS half to pull B further down. With 1 fF added on each of n2a and n2b the 2 GHz divide-by-2 stops toggling at tt, ff and ss, -40 C, and with 1.5 fF at every corner tried. With 0.5 fF it toggles everywhere, also over 30 mismatch samples.
     - high
     - None in the circuit. In the drawn cell the middle nodes carry 0.17 fF (n2a) and 0.22 fF (n2b) of extracted wiring capacitance, the contact and Metal1 patch that carry their labels included. The extracted cell is held to the divider at its drawn size and with 0.5 fF more on each middle node, and passed both at every corner in step 3.
     - Project rows divider_2ghz and divider_2ghz_margin (bench divider) at every corner, and ``tests/divider.test``.
   * - 33
     - D falling 90 ps before the edge at ss with Q = 0. Q rises to 0.694 V and returns to 0, and the characteriser's setup rule (Q correct and CLK to Q within 10%) sees no Q edge to time. D rising 10 ps before the edge with Q = 1 leaves B at 0.664 V for the whole high phase, with 11 uA through stage 3.
     - low
     - The setup search of tspckdff_1 is also to run with the old Q equal to D, counting any excursion of Q above 10% of VDD as a violation.
     - Pending with tspckdff_1's Liberty (next step).
   * - 34
     - Each rising CLK edge lifts B above VDD through the gate-drain overlap of MN3A and MN3B, to 1.386 V at tt and 1.488 V at ff. The coupling row reads extracted wiring only, so it cannot see device overlap.
     - low
     - None in the circuit. The glitch rows include its effect on Q (at most 1.2% of VDD). The overshoot is to be stated in the datasheet.
     - Pending with the datasheets (step 7).
   * - 35
     - The trapezoidal rule with steps of 1 ns to 5 us gives false mid-rail states and microamps of supply current in 1 ms runs.
     - low
     - The hold bench integrates with the gear method.
     - Spec rows keeper_hold_high and keeper_hold_low.
   * - 36
     - At ff, 125 C a 500 ps clock slew gives a glitch of 7.3% of VDD on the capture of 0 after 0, against at most 1.2% elsewhere.
     - low
     - None. The figure is within the 10% limit.
     - No row. It was run once in this review.

8 Findings of the tspckdff_1 layout
===================================

The case below was found in the extracted netlist of the first layout of tspckdff_1 (23 sites, 11.04 um).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 37
     - The extracted capacitance from CLK is 0.354 fF to A, 0.871 fF to B and 0.473 fF to C, against the 0.2 fF of the coupling rule, although no wire of A, B or C runs beside CLK at the 0.18 um minimum (the closest is 0.26 um). About half of it comes from the sidewalls of poly gates that lie beside CLK's gates in the same series stacks (about 0.15 fF to A, 0.15 fF to B and 0.26 fF to C), the rest from CLK's Metal1 bars. Rerouting the Metal1 and widening to 24 and 25 sites reached 0.275, 0.794 and 0.350 fF at best. Every bench row of tspckdff_1 passes on the extracted netlist with the coupling as drawn.
     - medium
     - A second layout at 25 sites carries CLK on one poly line along the channel, which every CLK gate meets and no other gate crosses, so CLK has Metal1 only at its pin (section 9). The extracted coupling was 0.159 fF to A, 0.189 fF to B and 0.135 fF to C, and is 0.192, 0.190 and 0.135 fF after the first stage was redrawn for the pin rule (finding 51).
     - Project row clk_coupling_tspckdff_1 (bench coupling_k), passed.

9 Findings of the second layout of tspckdff_1
=============================================

The second layout of tspckdff_1 (25 sites, 12.00 um) carries CLK on one poly line of minimum width along the channel, from MP2's column to MG3P1's. Every CLK gate meets the line, no other gate crosses it, NMOS pads sit below it and PMOS pads above it, and wires of A, B and C cross it on Metal2. The cases below were found while drawing it. The coupling figures come from Magic's extraction of the drawn cell, and the runs were ``signoff sim`` on the extracted cell unless a schematic run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 38
     - The capture bench's slow clock at 500 ps and 150 ps. Its pulse width, half the period less one ramp, is exactly 0, and ngspice takes a zero pulse width as the whole run, so the clock rises once and steps down: a sawtooth, not the triangle meant. The divider bench draws its clock the same way.
     - medium
     - Both benches give the pulse a width of at least 1 fs, and the divider's figure reads 0 when the ramps do not fit in half a period, as the capture figure already did.
     - ``tests/capture.test`` capture-triangle-1 to 3 and ``tests/divider.test`` divider-triangle-1 to 3 read the clock's level at the top, halfway down and at the end of the falling ramp. The planted patches ``capture_zero_width`` and ``divider_zero_width`` bring the old width back and are caught.
   * - 39
     - Poly facing poly over the field. Magic couples two gates only where they face each other beyond the diffusion, so a CLK gate beside a gate of A, B or C in a series stack costs a few aF, while a full-height CLK column beside a full-height column costs 70 to 160 aF, and a pad that faces the clock line at Gat.b costs about 20 aF.
     - medium
     - Gates of A and B that share a net are joined by a thin poly bridge just above their diffusion with one pad, the narrow NMOS keepers have their pads low, and over stage 3, where no PMOS pad lies above, the line rises by two gate lengths away from the pad of MN5A and MN5B.
     - Project row clk_coupling_tspckdff_1.
   * - 40
     - B and C routed on the two Metal1 levels above the clock line, one over the other at 0.23 um for about 4.5 um, and their Metal2 jumpers on neighbouring tracks. The extracted B to C capacitance was 1.27 to 1.68 fF (0.65 fF in the first layout), and at ss with the 150 ps triangle the capture row read 0: C reached 0.83 to 0.92 V where 0.97 V is needed. The schematic passed.
     - high
     - B runs at the contacts' level wherever no PMOS lies above it and passes GI2's VDD strap on a short Metal2 step, C leaves stage 3 on the low level below the clock line, the jumpers of B and C are two tracks apart, and a VDD wire lies between B and the clock line over stage 3. B to C is 0.63 fF, and at ss C reaches 1.03 V and falls to 0.05 V against 0.97 V and 0.11 V. After the redraw of finding 51, C reaches 0.99 V.
     - Project row capture_2ghz_slow_edge at every corner, and the capture and divider rows.
   * - 41
     - Three series orders of the keepers block the layout: GI1's PMOS (MG1P0 at A), GI2's PMOS (MG2P0 at B) and GI3's NMOS (MG3N0 at C). Each puts a gate of A, B or C beside a CLK gate or between B's and C's wires.
     - low
     - The orders are turned round: MG1P1 (gate D) at A, MG2P1 (gate A) at B and MG3N1 (gate B) at C. The function is the same, and only the charge that k1p, k2p and k3n share with A, B and C differs. Schematic and CDL were changed with the layout. The redraw of finding 51 puts GI1's PMOS back in the architecture's order (MG1P0, gate B, at A), because its new diffusion order needs it, and with MG1P1 at A, C reached only 0.89 V in capture_2ghz_slow_edge at ss.
     - Spec rows keeper_hold_high, keeper_hold_low, capture, capture_mismatch and glitch_keeper and the project rows of tspckdff_1 at every corner, and the faults gi1_open, gi2_open and gi3_open.
   * - 42
     - The clock line is about 7.4 um of silicided poly 0.13 um wide (7.9 um since the redraw of finding 51), about 57 squares or 400 ohm at the kit's 7 ohm per square (61 squares or 425 ohm). Magic's capacitance-only extraction leaves it out, so no bench sees it. With about 6 fF of CLK gates spread along it, the far end lags the pin by roughly 0.5 x 400 ohm x 6 fF = 1.2 ps.
     - low
     - None in the layout. The lag is small beside the 20 ps clock edges of the rows. The independent review of section 10 put the 7.4 um line into the extracted netlist as a ladder and found at most 1.9 ps of skew with 20 ps edges (finding 48).
     - No row. The ladder runs of finding 48.
   * - 43
     - The second layout is 25 sites (12.00 um, 45.36 um2), 86% of the area of sg13g2_dfrbp_1, against the goal of 80% (11.1 um). The first layout was 23 sites but failed the coupling rule.
     - low
     - None. The nodes shared by a CLK gate and a gate of A, B or C, the jumpers of B and C two tracks apart and the breaks between the stages take the two extra sites. A third column order at 23 sites (11.04 um, 41.73 um2, 79%) was drawn and left out. It pairs the CLK gates across shared contacts and joins the pairs by one poly link, and its extracted coupling from CLK was 0.114 fF to A, 0.146 fF to B and 0.108 fF to C. Its link passes under MP3's diffusion, so MP3 can be at most 0.98 um wide (at 1.00 um and wider Magic's DRC reports Gat.d and Cnt.e). Its extracted cell read 0 on capture_2ghz_slow_edge at slow_1p08V_125C both with MP3 at 0.84 um and at 0.98 um: after the first captured 1, C reached 0.72 V and 0.70 V, where 0.97 V is needed. These runs were ``signoff sim`` of the capture bench on that layout's extracted cell at that one corner.
     - signoff's lvs check gives the area (figure tspckdff_1.area_um2).
   * - 44
     - Magic exits with 0 when a cell script stops on an error, and the layout rule of the Makefile then tested only that a GDS and a LEF exist. With an older GDS and LEF left in build/, a cell script that stopped (MP3 made wider than the third column order's poly link allows) gave a successful ``make``, and the old layout went on to the later stages.
     - medium
     - The layout rule removes the cell's GDS and LEF before Magic runs.
     - Run once: with the older GDS in build/, the stopping script made ``make build/gds/tspckdff_1.gds`` end with status 2 and leave no GDS. No test repeats it; a clean clone in ``.ci/run`` has no old GDS.

10 Independent review of the second layout of tspckdff_1
========================================================

The changed circuit (MP3 at 1.12 um, the keeper orders of finding 41) and the second layout were examined by an independent review, on the commits before and after the rerouting of finding 40. The cell was rebuilt and extracted, and ``signoff sim`` ran the capture, divider and glitch_k benches at the three corners and keeper_hold at the fast corner. Copies of the decks that signoff wrote were then edited for two more corners, ss at -40 C (1.08 V) and ff at 125 C (1.32 V), and for the changed netlists of the cases below, each derived from the extracted one. No full ``signoff run``, no tests, no mismatch samples on the changed netlists, no keeper_ratio run and no DRC or LVS of a changed layout were part of it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 45
     - The extracted capacitance from A to B is 0.88 fF (0.34 fF in the first layout). In the capture deck at ss, 125 C, with 150 ps clock slews and D's change moved from the bench's quarter period to later in the period, the cell passes at 0.45 of the period and fails at 0.50 (C reaches 0.79 V after the first captured 1, where 0.97 V is needed) and at 0.55 (0.30 V). The first layout passes at all three, and the second layout with the A to B capacitance moved to VSS passes at 0.50. About 50 ps of setup time is lost at that corner and slew. Before the rerouting of finding 40 the capture row itself failed there.
     - medium
     - None in this layout yet. No row fails, because the capture rows change D at a quarter of the period. The setup time at every clock slew comes with tspckdff_1's Liberty.
     - No row. The review's runs with D moved; project:view:tspckdff_1/liberty in signoff/pending.
   * - 46
     - MP3 at 1.12 um raises the glitch on Q when the clock edges are slow, and no row sees it. In the glitch_k deck with a 4 ns period and only the clock slew changed, the glitch at ff, 125 C is 5.27, 13.4 and 50.3% of VDD at 150, 250 and 400 ps slews (3.58, 6.52 and 16.8% with MP3 at 0.84 um), and it crosses 10% near 215 ps (near 330 ps in the first layout). At ff, -40 C it is 1.01, 1.33 and 2.79%. On a slow rising edge MN4 and MN5 start to pull C down while the wider MP3 holds B high for longer.
     - medium
     - None in the circuit. MP3 at 0.84 um fails the capture at ss with 150 ps slews (C at 0.42 V where 0.11 V is the most allowed). The glitch rows use 20 ps edges. The datasheet must state the largest clock slew.
     - project:view:tspckdff_1/datasheet in signoff/pending.
   * - 47
     - At 2 GHz with 150 ps clock slews at ss, -40 C, the divider divides by 3 (Q reads 1 1 0 1 1 0) and the capture deck fails, because in the triangle clock's short low time A charges only to 0.80 V through MP1 and MP2 in series. The first layout, the old keeper orders, MP3 at 0.84 um and the clock line's ladder do the same.
     - low
     - None. The three characterised corners pass, as do 20 ps slews everywhere. The datasheet must state the largest clock slew at 2 GHz.
     - project:view:tspckdff_1/datasheet in signoff/pending.
   * - 48
     - The clock line as a ladder of the kit's extraction values (7 ohm per square of gate poly, 15 ohm a contact), 391 ohm along the line with 30 to 70 ohm of pin contact and gate stubs, tapped at the generator's gate positions. With 20 ps edges the gates lag the pin by 0.9 ps (MP3 and MN3A) to 1.9 ps (MN4B and MG3P1), and by up to 2.7 ps with 150 ps edges at ff, -40 C. The Elmore delay from the measured 10.7 fF of CLK pin capacitance is about 2.2 ps.
     - low
     - None. No row's verdict moves at the five corners (capture at 20 and 150 ps, the divider with and without its margin, glitch_k). The kit's Magic extraction has no poly resistance, so even an RC extraction would not show the line.
     - No row. The review's ladder runs.
   * - 49
     - The turned keeper orders of finding 41 share charge with k1p and k2p at each edge (k1p falls from 1.42 V to 0.45 V, k2p from 1.46 V to 0.44 V at ff), but A and B move by 1 mV or less, and C shows no dip after the falling edge.
     - low
     - None needed. Every verdict of the review's runs is the same with the old orders, and B's droop differs by at most 5 mV.
     - Spec rows keeper_hold_high, keeper_hold_low and capture.
   * - 50
     - D's Metal1 runs from MP1's pad at gate column 0 to MN1's at column 3, so D's pin in the LEF covers the Metal2 columns at 0.48, 0.96, 1.44 and 1.92 um, and CLK's pin uses 0.48 and 0.96. The pin rule of the architecture, section 2 (Row template), allows no pin's Metal1 over another pin's column. D has one column of its own, CLK and Q two each. The first layout broke the rule too, with CLK's Metal1 under D's columns. Metal2 is also used inside the cell on 11 of the 25 columns (14 shapes), against none in tspcdff_1 and sg13g2_dfrbp_1.
     - medium
     - The first stage is drawn in another order (finding 51). MP2 stands at gate column 0, and the CLK pin sits on its gate at the start of the clock line, on Metal1 track 4 below the line and on the columns at 0.48 and 0.96 um. MP1 and MG1P1 share one pad above the line, so D's Metal1 runs from 1.39 to 2.195 um, over D's own columns at 1.44 and 1.92 um. A's Metal2 jumper lies on 1.44, so the router can reach D on 1.92 alone. Moving B's jumper from 2.40 to 3.36 um gave D a second free column but raised A to B from 0.89 to 1.11 fF, so D keeps one. Q keeps 11.04 and 11.52 um. The Metal2 inside the cell now lies on 10 columns, with one short step.
     - ``scripts/pin_rule.tcl`` in ``make test`` checks every committed LEF, with its cases in ``tests/pin_rule.test``. project:block:dense_pin_access stays pending.
   * - 51
     - The first stage redrawn for the pin rule (finding 50) puts A's second drain at the cell's left side, and the larger junction of A slows its rise. In capture_2ghz_slow_edge at ss, C reached 0.925 V before the next edge, against the 0.972 V needed.
     - medium
     - MP2's drain is narrowed to its contact's landing from Act.c (0.23 um) beyond the gate. C reaches 0.990 V, 18 mV above the limit, where the second layout reached 1.033 V. The review's ladder of finding 48 lowered that figure by 17 mV in the second layout, so with the clock line's resistance the margin is close to none.
     - Project row capture_2ghz_slow_edge at every corner, passed.

11 Findings of the shift register of tspcdff_1
==============================================

The finding below came from two extracted tspcdff_1 in a shift register on one clock net.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 52
     - At ff, 1.32 V, 125 C with 400 ps clock slews the second flip-flop takes the new value.
     - high
     - Two inverters buffer CLK, and every clocked device switches on CLKI.
     - Project row shift_slow_clock, passed at every corner.

12 Findings of the characteriser
================================

The finding below came from runs of the characteriser's own decks for tspcdff_1 with another data history and a finer time step.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 53
     - Typical hold of D falling is 5.5 ps optimistic when D's earlier change comes in the clock-high phase.
     - high
     - Both data histories searched and the worse written, with every step bounded at 2 ps.
     - tests/char_step.test, passed.

13 Findings on the README
=========================

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 54
     - No operating range was stated. Rows 36, 46 and 47 took ff at 125 C and ss at -40 C as outside it, where tspckdff_1 fails with slow clock edges.
     - medium
     - README section 1 states the range.
     - Pending row tspckdff_1/datasheet.
