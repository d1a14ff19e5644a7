# talshift

talshift generates level shifters and isolation cells for IHP SG13G2 as slices one sg13g2_io pad pitch wide, placed between the 1.2 V core and the 3.3 V pad ring. The slice frame, its bands, tracks, pins and the output block of the lsup cells are described in the Slice template reference. Twelve cells (`lsup_x1`, `lsup_x4`, `lsup_en_x1`, `lsdn_x1`, `lsdn_x4`, `iso_lo_x1`, `iso_hi_x1`, `pitch_filler`, `tap_slice`, `spacer`, `iovdd_feed` and `poc_feed`) are drawn, characterised and pass every check of sign-off, alone and abutted in the abutment arrays. The ring's two feed slices, `iovdd_feed` and `poc_feed`, join an analog pad's pins to the IOVDD and POC tracks and are described in the Slice template reference.

Every cell is drawn by one renderer, `talshift.draw`, from its stick description and the floorplan in its record. A floorplan names rows and nets and never a coordinate, and every deck runs through one ngspice runner, `talshift.spice`.

## Set-up and use

A fresh machine with the kit under `PDK_ROOT` and the machine's `signoff` command needs two commands:

| command | what it does |
|---|---|
| `make` | builds every view under `build/`: the schematics (Hdl21 in `.venv-hdl21`), the stick descriptions, GDS and LEF of each drawn cell, the extracted netlists (`signoff extract`), the Liberty files of the three corners, the Verilog models, the datasheets and the template's derivation tables |
| `make test` | runs the unit tests, `signoff run signoff/talshift.toml`, then the pad ring's early run on its synthesised netlist and its whole run (`signoff run signoff/padring.toml`), prints `signoff/pending`, and fails when any of them fails |

`make views` copies the built schematics, LEF, Liberty, Verilog, stick descriptions, datasheets and derivation tables to their committed paths (`cells/`, `lef/`, `lib/`, `verilog/`, `doc/`), and sign-off's rebuilt check compares the two. `.ci/run` creates both virtual environments (`.venv` with klayout, networkx, pytest, liberty-parser, dask[distributed] and matplotlib, `.venv-hdl21` with hdl21 7.0.0 and ihp-hdl21 7.0.0), runs `make` and then `make test`.

`make sweep JOBS=N` runs the corner study of the lsup cells on their extracted netlists with N local workers (2 unless given): every pairing of lv and hv process sections at three temperatures and two supply settings, the points beyond the rating, the lowest VDD that flips, the stress testbench at the extreme points and a mismatch score. It writes `doc/reports/sweep_CELL.txt` and `doc/datasheets/CELL_flip_map.png` for each cell and is described in the Characterisation reference, section Corner study. It then runs the ring side's two power-up orders at each corner with the kit's pad netlist on every pad node beside the capacitor that sign-off's benches take, into `doc/reports/ring_side_full_pads.txt`. CI does not run it.

Each cell's ports in port order, family, function, timing arcs, kit cell with its pin map, and floorplan are recorded once in `talshift/cells.py`, and the Makefile's cell lists, the characteriser, the benches and the datasheets read them there. make reads its lists with `python3 -m talshift.cells FAMILY...`, which needs no package beyond the standard library, so make can read them before `.venv` exists. The abutment arrays, each with its slices left to right, are recorded in `talshift/abutment.py`, standard library alone too, and make reads their names with `python3 -m talshift.abutment` and the cells that an array holds with `python3 -m talshift.abutment --cells ARRAY`. The positions of the pad ring's analog side, each pad or filler gap with the slices under it, are recorded in `padring/ring.py`, and `python3 -m padring.ring` checks them against the kit's sg13g2_io LEF and prints them as a table (Pad ring reference, section Analog side).

## Pad ring

`padring` is a small chip of sg13g2_io pads whose analog side carries every slice of the library under its pads, described in the Pad ring reference (`doc/padring.rst`). Its core and top are in `padring/rtl/`, the top written by `python3 -m padring.top` from the position list, its Verilator testbench in `padring/tb/`, and its constraints in `padring/design.json` and `padring/padring.sdc`. `make` runs OpenROAD-flow-scripts on `padring/config.mk` in `build/padring`, from synthesis to the merged GDS with every slice fixed at its pad (`make padring` for the flow alone), and draws `doc/padring.png` and `doc/padring_analog_side.png` from that GDS; `make test` runs its sign-off.

## Sign-off

The project needs the machine's `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. `signoff/talshift.limits.toml` and `signoff/padring.limits.toml` are the locked specification, and `signoff/talshift.toml` lists the built cells, the project's benches and the rebuilt views, and `signoff/padring.toml` the pad ring's design, macros, corners and fault.

Every item that is not met or not built yet stands in `signoff/pending` with its reason, and `make test` prints the list. Rows keyed `talshift:CHECK:ITEM` are items of sign-off. Rows keyed `plan:...` are the project's own: parts of the plan that are not built yet and stretch rows that are measured and unmet, which sign-off does not judge. The verdicts read as follows while the list holds rows.

| last line | meaning |
|---|---|
| SIGNOFF PASS | every check of the run passed; rows of the project's own may still stand, so the library is signed off as built but not complete |
| SIGNOFF OPEN | every item that failed is listed in `signoff/pending`; not signed off |
| SIGNOFF FAIL | an item failed that the list does not hold; `make test` fails |

The library's run ends in SIGNOFF OPEN. Every row of the built cells passes, the four `ring_side_*` rows of the pad ring's side included, and every fault but one is caught. The open items are the locked rows of the cells not built yet (lsup_x2, lsup_x8, lsdn_x2, lsdn_x8, lsup_x16 and lsup_pn_x1) and the fault `lsup_clamp_on_vdd`, a listed miss, all in `signoff/pending` with their reasons. The pad ring's whole run ends in SIGNOFF OPEN: every check passes except the items of `padring:parasitics`, `padring:electrical:port_buffers` and `padring:drc:rule/NBL.d`, which are rows of the 'tool:' kind with their reasons and stand-in checks, and `padring:record`, which waits for a run that passes. No release is cut while `signoff/pending` holds any row.

| cell | status |
|---|---|
| pitch_filler, tap_slice, spacer | slices with no devices (the spacer one io site wide, the tap slice with substrate ties along both device bands); drc, lvs, pex, lef, liberty and rebuilt pass; supply-current and track benches stand in for logic and arcs; Liberty and Verilog black boxes and short datasheets |
| lsup_x1 | lsup description at drive 1, sized at the contention point and into the pad load, with a VDD-off detector that holds Y low while VDD is at 0 V; layout with its output block, LEF, Liberty at three corners, Verilog with specify delays, cell reference and datasheet; every sign-off check, its flip, stress, iddq, ring and pad benches pass |
| lsup_x4 | lsup description at drive 4 with a taper, sized into the pad load, with the VDD-off detector of lsup_x1; layout, LEF, Liberty at three corners, Verilog with specify delays and cell reference; every sign-off check, its flip, stress, iddq, ring and pad benches pass |
| lsup_en_x1 | enabled lsup description (Y = A & EN, held low while POC is high, also with VDD off), sized at its own contention point; layout, LEF, Liberty at three corners with both arcs, Verilog with specify delays, cell reference and datasheet; every sign-off check, its flip, stress, iddq, clamp, ring and two power-up sequence benches pass, and the clamp fault is caught |
| lsdn_x1, lsdn_x4 | lsdn description at drives 1 and 4, layout, LEF, Liberty at three corners, Verilog with specify delays, cell references and datasheets; every sign-off check and their stress benches pass |
| iso_lo_x1, iso_hi_x1 | description, layout, LEF, isolation-cell Liberty at three corners, Verilog with specify delays, cell references and datasheets beside the kit's sg13g2_nor2b_1 and sg13g2_or2_1; every sign-off check and their clamp benches pass |
| iovdd_feed, poc_feed | slices with no devices under an sg13g2_IOPadAnalog that join its pad pin to the IOVDD track and its padres pin to the POC track; supply-current and track benches, the track bench also proving each join through the drawn metal and vias; Liberty and Verilog black boxes and short datasheets as for the other slices |
| abut_iso_lo_x1, abut_lsup_en_x1, abut_lsup_x1, abut_lsup_x4, abut_lsdn_x1, abut_lsdn_x4, abut_iso_hi_x1, abut_passive | abutment arrays (93, 85, 77, 69, 61, 53, 45 and 101 slices) that together set every ordered pair of drawn cell and orientation (R0, MY) side by side exactly once: the array of each cell with devices holds its pairs with itself and, on either side, with every cell after it in the order of `talshift/abutment.py`, and abut_passive the pairs among the passive slices; their drc and lvs prove that every cell abuts every other, and one track bench over every array passes. (Slice template reference, section Abutment arrays) |
| ring_side | the analog side of the pad ring as one array of 21 slices in ring order, drawn by `python3 -m padring.ring_side` from the position list; drc, lvs and pex pass, and its benches prove the side with VDD off and in both power-up orders with the kit's sg13g2_IOPadAnalog on its pads, with the fault `ring_side_poc_cut` caught (Pad ring reference, section The side with VDD off) |
| padring | position list, RTL, Verilator testbench with its POC phase and the fault `padring_poc_ignored`, the one-way analog pad model and its Liberty view, SDC, synthesis, floorplan with the slices fixed at their pads, grid, routing and merged GDS; every check of its early and whole runs passes except the three 'tool:' rows and record in `signoff/pending` |
| every other cell of the plan | not built, listed in `signoff/pending` |
