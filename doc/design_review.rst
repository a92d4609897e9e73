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
     - Spec row glitch_conventional (bench glitch) on the extracted tspcdff_1 at every corner, passed in step 1. glitch_keeper is pending (step 3).
   * - 3
     - Capture of 0 after 1 in tspckdff_1 at ff. GI1 pulls A down with an on-current only 3.6 to 3.8 times below the main path, so a divide-by-2 sticks with Q high at ff, 1.2 V and 1.32 V.
     - high
     - Contention rule stated in on-current (six times at every corner), MN2 and MN3 at 1.68 um, and the fast corner fast_1p32V_m40C added to the library.
     - Pending (step 3): spec rows capture and capture_mismatch.
   * - 4
     - Characterisation with 14 bisection steps and full tables takes about 640 transients per flip-flop and corner, which puts CI at 64 to 78 minutes against 60.
     - high
     - 10 bisection steps, each later point searching 100 ps around its neighbour, time steps bounded only near measured edges, the block built beside characterisation, and the minutes of every stage printed by ``.ci/run``.
     - Stage minutes printed by ``.ci/run``. In step 2 a clean-clone run on two cores took 3.98 minutes to characterise tspcdff_1 at three corners and 8.35 minutes in all (README, section 6). The budget is checked again when tspckdffr_1 lands.
   * - 5
     - The 10 nA hold sink is 0.83 times the real worst off-state current onto A and C (MP2 and MP4 at 0.84 um conduct 12 nA at ff, 125 C).
     - medium
     - Each sink is 60 nA, and the hold bench runs at -40 C and 125 C at every corner.
     - Pending (step 3): spec rows keeper_hold_high and keeper_hold_low, faults gi1_open, gi2_open and gi3_open.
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
     - Spec row glitch_slow_clock (bench glitch, 100.5 ns period, so CLK is low for 100 ns) at every corner. glitch_keeper with the settled state is pending (step 3), and the datasheet figure is pending (step 7).
   * - 11
     - Three Metal1 runs of B lie at the 0.18 um minimum from CLK. Magic extracts 0.819 fF from CLK to B, 53% of B's wiring capacitance, and the glitch at ff, -40 C doubles (6.28% against 3.58% with that capacitance moved to VSS).
     - medium
     - tspcdff_1 was rerouted with CLK joined on poly between its gates and a single Metal1 bar clear of A, B and C. The extracted coupling from CLK fell to 0.117 fF (A), 0.187 fF (B) and 0.058 fF (C), and the glitch at ff, -40 C fell from 6.28% to 3.36% of VDD (1 ns period) and from 8.61% to 4.20% (100 ns). What remains on B comes mostly from B's gate lying between the CLK gates of MN3B and MN4.
     - Project row clk_coupling (bench coupling, at most 0.2 fF from CLK to each of A, B and C), tests/coupling.test, and the glitch rows rerun on the rerouted cell. tspckdff_1's row is pending (step 3).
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

A second reading of the architecture and specification gave the cases below. No simulation was run for them, because each concerns a cell or bench that is not built yet. The rule that each case sets is carried in the matching row of ``signoff/pending`` until its part is built.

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
     - GI3 is to be driven from a small inverter on C, not from pin Q.
     - Pending (step 3): capture bench also at 2 GHz with the largest Liberty load on Q at every corner.
   * - 16
     - The GI2 race on node B has a current ratio near 3.7, because MN4 and MN5 stayed at 0.84 um, and near 2.5 in tspckdffr_1. Mismatch is sampled at tt only, while ff is the worst corner.
     - high
     - The six-times rule is to be applied to MN4 and MN5 and to the reset device, with MN2 and MN3 then at twice stage 3.
     - Pending (step 3): capture_mismatch also at the fast corner.
   * - 17
     - The hold bench never stops the clock high with a 0 stored. A GI2 with a weak or miswired NMOS pair lets B rise by leakage within about 0.1 us at ff, 125 C, and every row still passes.
     - high
     - Two clock-high stops after a captured 0 are to be added, one with D low and one with D raised, with opposing sinks.
     - Pending (step 3): keeper_hold with q_kept_high = 1 required in every run.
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
     - None in the circuit, because tspcdff_1 is dynamic and is not specified for slow clocks. tspcdff_1 is specified for clock-low intervals of at most 100 ns, a project row holds the glitch there, the datasheet must state that interval, and its Liberty marks it dont_use. After the reroute of finding 11 the ff figures are 3.36% (1 ns period) and 4.20% (100 ns low).
     - Spec rows glitch_conventional and glitch_slow_clock (bench glitch, 100.5 ns period and two captures). The datasheet figure is pending (step 7).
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
     - Leakage of tspcdff_1 by operating point with the inputs held. A floating node (C while CLK is low, B while CLK and D are high) settles near mid-rail, so the output stages conduct. The states range from 250 pW to 13 uA at the typical corner, and the mean of 3.49 uW is about 6000 times that of sg13g2_dfrbp_1.
     - medium
     - None in the circuit, because the figure is the current that the cell really draws once its clock has stopped. The Liberty files give it as the stopped-clock static power, and the README states it. The datasheet must state it too.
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
