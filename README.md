# singlephase-clockcells

True single-phase clocked (TSPC) flip-flops, TSPC dividers and CML/CMOS converters for the IHP SG13G2 process. Every cell is a row cell of the kit's CoreSite (0.48 um by 3.78 um) with VDD and VSS rails on Metal1, so it abuts the cells of sg13g2_stdcell in either flip. Supply is 1.2 V, and the devices are sg13_lv_nmos and sg13_lv_pmos at L = 0.13 um.

## 1 Cells

The cells built so far are listed below. The rest of the library (tspckdff_1, the converters, the dividers and the bias cell) is listed as not built in `signoff/pending`.

| Cell | Function | Pins | Width (um) | Area (um2) |
|---|---|---|---|---|
| tspcdff_1 | conventional TSPC D flip-flop, rising edge | CLK D Q | 5.76 | 21.77 |

tspcdff_1 is dynamic. Its nodes float while the clock is low or high, so it must not be used with a stopped clock, and it has no Liberty view yet.

## 2 Views

Each cell has the views below. Committed views are rebuilt by `make` and held equal to the committed copy by `signoff run`.

| View | Source | Committed |
|---|---|---|
| schematic | `cells/CELL/CELL.sch`, `CELL.sym` (xschem, kit symbols) | yes |
| CDL | exported by xschem to `build/cdl/` | `cdl/CELL.cdl` |
| layout | `cells/CELL/CELL_layout.tcl` on `layout/rowcell.tcl` (Magic), to `build/mag/` and `build/gds/` | generator only |
| LEF | written by Magic to `build/lef/` | `lef/CELL.lef` |
| row template | `template/measure.tcl` reads the kit's LEF and GDS | `template/sg13g2_row.tcl` |

## 3 Tools

The project needs the tools below on PATH, with the IHP SG13G2 kit under `$PDK_ROOT` and a Python with the klayout module in `$PYTHON_EXE`.

| Tool | Used for |
|---|---|
| xschem | schematics and CDL export |
| Magic 8.3 | layout generators, GDS and LEF |
| ngspice | benches |
| KLayout | the kit's DRC and LVS decks |
| tclsh 8.6 with tcltest | template measurement, scripts and tests |
| GNU make | the build |
| signoff | the library's sign-off |

`signoff` is the sign-off command installed on the machine. It is configured in `signoff/clockcells.toml`, which includes the specification's locked limits in `signoff/clockcells.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, the list of what is not met or not built yet.

## 4 Use

Two commands are used. `make` builds every view of every cell and runs `signoff run signoff/clockcells.toml`.

```
make
```

`make test` also runs the kit's KLayout LVS deck on every cell (summary in `build/klvs/summary.txt`), the project's own tests, and prints the pending list. CI runs it through `.ci/run`.

```
make test
```

Everything is written under `build/`.
