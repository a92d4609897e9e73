# singlephase-clockcells

True single-phase clocked (TSPC) flip-flops, TSPC dividers and CML/CMOS converters for the IHP SG13G2 process. Every cell is a row cell of the kit's CoreSite (0.48 um by 3.78 um) with VDD and VSS rails on Metal1, so it abuts the cells of sg13g2_stdcell in either flip. Supply is 1.2 V, and the devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um.

## 1 Cells

The cells built so far are listed below. The rest of the library (the converters, the dividers and the bias cell) is listed as not built in `signoff/pending`.

The cells are specified from 1.08 V to 1.32 V and from -40 C to 125 C with typical, slow and fast transistors, and characterised at the three corners of section 5.

| Cell | Function | Pins | Width (um) | Area (um2) |
|---|---|---|---|---|
| tspcdff_1 | conventional TSPC D flip-flop with a clock buffer, rising edge | CLK D Q | 8.16 | 30.84 |
| tspckdff_1 | TSPC D flip-flop with gated-inverter keepers, rising edge | CLK D Q | 12.00 | 45.36 |

tspcdff_1 buffers its clock with two inverters (inner nets CLKN and CLKI), and every clocked device of its three stages switches on CLKI. The stages therefore see a sharp edge at any slew at the CLK pin up to the 0.5 ns max_transition of its Liberty, and two tspcdff_1 in a shift register on one clock net capture correctly with 400 ps and 500 ps clock slews at every corner at -40 C and 125 C (project row shift_slow_clock). The buffer's delay from CLK to CLKI grows with the slew at CLK, from 34 ps at 20 ps to 97 ps at 500 ps at the fast corner, so a flip-flop whose clock edge is slower than its neighbour's takes its clock later. Such a pair relies on the hold constraint of the Liberty files, which grows with the clock slew. At ss, 1.08 V, -40 C, which no Liberty file covers, a pair with 20 ps and 500 ps clock slews needs about 40 ps more hold than the slow Liberty gives. These two figures are from transients of the extracted cell of commit 63d3ea4 outside the signoff run. The extracted coupling from CLK, CLKN and CLKI together is 0.192 fF to A, 0.183 fF to B and 0.056 fF to C against 0.2 fF. The coupling figures, the shift row and the longest_low figures below are from the signoff run in the `.ci/run` of commit 63d3ea4.

tspcdff_1 is dynamic. Its nodes float while the clock is low or high, so it must not be used with a stopped clock. It is specified for clock-low intervals of at most 100 ns, the interval at which the project row glitch_slow_clock holds its glitch, and its clock-high intervals must also stay within 100 ns until the longest that it survives is measured, and its Liberty marks it `dont_use` because synthesis cannot see that limit.

The longest clock-low interval after which tspcdff_1's first capture of 0 after 0 keeps Q within 10% of VDD is found by the longest_low bench, a bisection of the interval between 1 ns and 1 ms. It was 23.8 us at the typical corner, 15.1 us at the slow corner and 7.9 us at the fast corner, so the specified 100 ns keeps a wide margin.

tspckdff_1 keeps every floating node with a gated inverter (GI1 on A, GI2 on B, GI3 on C through an inner inverter C_N), so it holds its state through clock stops of 1 ms in either phase. Its stage-2 stacks have the CLK-gated devices at B and its stage-3 stacks the B-gated devices at C, which keeps the keepers' races and the glitch of a capture of 0 after 0 small (design review, findings 25 and 26). Its clock reaches every CLK gate on one poly line along the channel, so no Metal1 of CLK runs beside A, B or C, and the extracted coupling from CLK is 0.192 fF to A, 0.190 fF to B and 0.135 fF to C against 0.2 fF (signoff's coupling_k run in the `.ci/run` of commit 3787f1b). It occupies 86% of the area of sg13g2_dfrbp_1, above the goal of 80%, because the coupling rule takes two more sites than the first layout (design review, finding 43). Its CLK pin sits at the start of the clock line on the Metal2 columns at 0.48 and 0.96 um, and D's Metal1 covers 1.44 and 1.92 um, of which only 1.92 is free of the cell's Metal2 (design review, findings 50 and 51). It has no Liberty or Verilog yet, so it cannot be used in synthesis or timing.

## 2 Views

Each cell has the views below. Committed views are rebuilt by `make` and held equal to the committed copy by `signoff run`.

| View | Source | Committed |
|---|---|---|
| schematic | `cells/CELL/CELL.sch`, `CELL.sym` (xschem, kit symbols) | yes |
| CDL | exported by xschem to `build/cdl/` | `cdl/CELL.cdl` |
| layout | `cells/CELL/CELL_layout.tcl` on `layout/rowcell.tcl` (Magic), to `build/mag/` and `build/gds/` | generator only |
| LEF | written by Magic to `build/lef/` | `lef/CELL.lef` |
| extracted netlist | `signoff extract` to `build/extracted/` | no |
| Liberty | `char/characterise.tcl` on the extracted netlist, one library a corner, to `build/lib/` | `lib/clockcells_CORNER.lib` |
| Verilog | `char/write_verilog.tcl` from the typical Liberty, to `build/verilog/` | `verilog/CELL.v` |
| row template | `template/measure.tcl` reads the kit's LEF and GDS | `template/sg13g2_row.tcl` |

## 3 Tools

The project needs the tools below on PATH, with the IHP SG13G2 kit under `$PDK_ROOT` and a Python with the klayout module in `$PYTHON_EXE`.

| Tool | Used for |
|---|---|
| xschem | schematics and CDL export |
| Magic 8.3 | layout generators, GDS and LEF |
| ngspice | benches and characterisation |
| KLayout | the kit's DRC and LVS decks |
| tclsh 8.6 with tcltest | template measurement, scripts and tests |
| GNU make 4.3 or later | the build |
| Icarus Verilog (iverilog, vvp) | tests of the Verilog writer |
| signoff | the library's sign-off |

`signoff` is the sign-off command installed on the machine. It is configured in `signoff/clockcells.toml`, which includes the specification's locked limits in `signoff/clockcells.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or not built yet.

## 4 Use

Two commands are used. `make` builds every view of every cell and runs `signoff run signoff/clockcells.toml`.

```
make
```

`make test` also runs the kit's KLayout LVS deck on every cell (summary in `build/klvs/summary.txt`), checks the pin rule of the row template on the committed LEF files (`scripts/pin_rule.tcl`, which prints the Metal2 columns that each pin covers and those that no Metal2 of the cell crosses), runs the project's own tests, and prints the pending list. CI runs it through `.ci/run`.

```
make test
```

Everything is written under `build/`. One stage can be made alone with `make cells`, `make extract`, `make lib` or `make verilog`. `make lib` characterises the corners one after another with two ngspice runs at a time, and `make -j3 lib` runs the three corners side by side (`JOBS=N` sets the runs a corner). After a change to a cell, the committed Liberty and Verilog files are refreshed from `build/lib/` and `build/verilog/`, because `signoff run` holds them equal to the rebuilt ones.

## 5 Characterisation

The characteriser runs ngspice on the netlist that `signoff extract` writes, with the kit's corner models, at the three corners of the specification. Its conventions are those of the kit's Liberty files, so that both libraries can be mixed in one timing run. They are given below.

| Convention | Value |
|---|---|
| units | 1 ns, 1 pF, 1 V, 1 uA, 1 pW |
| delay threshold | 50% of the swing |
| slew thresholds | 20% and 80% |
| input driver | straight ramp, full swing in slew / 0.6 |
| delay, slew and energy tables | 5 input slews (10 ps to 500 ps) by 5 loads (1 fF to 100 fF) |
| setup, hold | 3 data slews by 3 clock slews, bisection to 0.2 ps |
| pulse widths | 3 clock slews, bisection to 0.2 ps |
| time step | at most 2 ps in every transient |

A setup, hold or pulse-width boundary is the last time at which Q is correct and CLK to Q is no more than 10% above its value with relaxed data. Each setup and hold point is searched with two data histories, and the worse boundary is written. In one, D's change before the tested one comes in the clock-low phase. In the other, it comes in the clock-high phase after the previous rising edge and ends as CLK starts to fall, and for setup D first takes the tested value 0.4 ns after that edge. The first point of a table is searched over 400 ps on each side and every later point over 100 ps around its neighbour's result. Where a boundary lies outside that window, the point is searched again over 400 ps. Pin capacitance is the charge drawn through the pin over a ramp divided by the swing, the largest over states and slews. Internal energy is the supply charge over a transition, less leakage and less the load's CV^2.

Every transient bounds its time step in its `.tran` line and forces no time points, because ngspice integrates the first step after each breakpoint by backward Euler. With every step bounded at 0.5 ps instead of 2 ps, no figure of the three Liberty files of commit 811f7ee moved by more than 1% or 0.5 ps. The largest moves were 0.6% in an internal energy and 0.2 ps, one bisection step, in a constraint.

Leakage is the static power of each input and stored state, found by an operating point with the inputs held. In tspcdff_1 a floating node settles near mid-rail in such a state, so the figure is the power that the cell draws once its clock has stopped for long enough, up to about 13 uW at the typical corner. A running clock keeps every node near a rail, so the clocked static power is lower. It is not given in the Liberty files.

The figures of tspcdff_1 are given below, read from the committed Liberty files that `make lib` wrote for commit 811f7ee. Delays are at 10 ps input slew and 1 fF load, and constraints at 10 ps data and clock slews.

| Figure | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|
| CLK to Q, rise (ps) | 100.7 | 159.9 | 67.8 |
| CLK to Q, fall (ps) | 138.0 | 219.8 | 91.1 |
| setup, D rising / falling (ps) | -15.4 / 24.2 | -18.0 / 39.5 | -25.2 / 12.7 |
| hold, D rising / falling (ps) | 69.7 / 1.0 | 112.9 / -1.0 | 45.7 / 3.7 |
| least CLK high / low pulse (ps) | 43.2 / 98.0 | 69.1 / 157.2 | 29.3 / 60.7 |
| CLK / D capacitance (fF) | 3.41 / 2.28 | 3.30 / 2.21 | 3.53 / 2.37 |
| mean leakage, stopped clock (uW) | 3.49 | 0.77 | 10.6 |

The kit's sg13g2_dfrbp_1 has a CLK to Q of 190 ps (rise) and 172 ps (fall) at 18.6 ps and 1 fF in its typical Liberty file, and occupies 52.62 um2 against 30.84 um2.

## 6 Build times

The stage minutes of the `.ci/run` of commit e7d711d on a clean clone, limited to two cores (`taskset -c 0,1`), are given below. The library then held tspcdff_1 and tspckdff_1, and only tspcdff_1 was characterised.

| Stage | Minutes |
|---|---|
| package check | 0.00 |
| cells (CDL, layout, LEF) | 0.02 |
| extract | 0.03 |
| lib (three corners, 586 to 680 ngspice runs each) | 15.84 |
| signoff run, three faults included | 10.31 |
| pin rule | 0.00 |
| KLayout LVS | 0.11 |
| own tests | 3.48 |
| total | 29.80 |
