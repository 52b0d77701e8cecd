# artworksynth

artworksynth is a layout synthesiser for NULL Convention Logic threshold gates. It reads the hand-written
transistor netlist of a cell and writes a SKY130 standard cell on a 3.33 um row: a Magic layout, a LEF abstract and
two short reports. The `ncl` cell library is built with it.

A THmn gate is not a static complementary gate, so the P and N diffusion rows are ordered separately, the cell is
routed by a grid maze router, and every rule is drawn with a stated margin over the kit's minimum
(`template/rules.toml`). Two cuts are placed wherever the template gives room, and every place where a relaxed rule
or a second cut could not be had is listed in the cell's yield report.

## Use

`make` needs the SKY130 PDK in `$PDK_ROOT` (sky130A with its Magic set-up, combined models and sky130_fd_sc_hd), a
Rust toolchain (cargo), Magic and KLayout's Python module in `$PYTHON_EXE`. `make check` needs as well ngspice, Icarus
Verilog (iverilog and vvp), Yosys, OpenROAD, the OpenROAD-flow-scripts flow folder in `$FLOW_HOME` (its sky130hd
platform's `setRC.tcl` and `sky130hd.lyt`), python3, git, patch and `signoff` on the path, and `signoff` runs Magic,
Netgen and KLayout itself. `.ci/run` takes `/opt/pdk`, `/opt/orfs/flow` and `/opt/eda/bin/python3` where the three
variables are not set, installs make, rsync, patch and git from Debian where they are missing, and stops before
building anything when any other tool or kit file is missing, naming each one.

| command | does |
|---|---|
| `make` | builds the synthesiser, synthesises every cell into `build/mag` and `build/lef`, and has Magic stream `build/gds` |
| `make check` | the test command: unit, bad-input, router, study, characteriser and generator tests, the tap implant and tie checks, the relaxed-rule deck, the pin-access test, the contact and ordering studies, the sample of generated networks through signoff's layout checks, characterisation, the Liberty entries simulated again at a fine step, the hand estimate, the kit comparison, the block and its Icarus bench, `signoff run signoff/ncl.toml`, and the second checks of the state-holding bench and the block |
| `make lef` | renews the committed `lef/*.lef` from a fresh build (the sign-off compares them with the rebuilt copies) |
| `make relaxed` | the relaxed-rule deck over every cell's GDS, after its own tests (`doc/relaxed_deck.rst`) |
| `make pins` | OpenROAD's pin access on every cell in four orientations, written to `doc/studies/pins.rst` |
| `make contacts` | the contact study over the cells' yield reports, written to `doc/studies/contacts.rst` |
| `make ordering` | the ordering study over the generated networks and the cells, written to `doc/studies/ordering.rst` |
| `make routing` | the routing study: the three families of `tests/cases/networks/families.toml` (the 200 generated networks, 117 NCL threshold gates and 48 folded stacks), each against its own bound, and every network that routes through signoff's drc, lvs and lef, written to `doc/studies/routing.rst` (not part of `make check`, since a failing network can take minutes) |
| `make networks` | the 20 networks of `signoff/networks.toml` synthesised apart and run through `signoff run signoff/networks.toml --only drc,abutment,lvs,lef` |
| `make characterise` | Liberty of both corners into `build/lib` at the index grids of the committed `lib/*.lib`, one ngspice process for each cell and corner and a second for the arcs whose output edge is short against the largest step (`WORKERS=N`, `doc/characterisation.rst`) |
| `make fine-step` | the Liberty entries of `tests/cases/fine_step/library.toml` simulated again at a fixed 0.25 ps largest step with the characteriser's stimulus, each within 5% or 2 ps of that figure (`doc/characterisation.rst`) |
| `make liberty` | searches each cell's index grid afresh and renews the committed `lib/*.lib` and the specify blocks of `cells/*.v` |
| `make tie-fill` | the tests of the tie bench's judge and of the fill check, and the fill's wells and implants beside ncl_inv_1's |
| `make udp` | every model of `cells/` against its logic in `cells/library.toml` over every input vector and held value, in Icarus |
| `make models` | fails when a model's specify block is not the one that the committed typical Liberty gives |
| `make hand` | the TH22 A to Q delay of the typical Liberty beside a two-stage hand estimate |
| `make kit` | ncl_th22_1, ncl_th12_1, ncl_th22_2 and ncl_buf_2 beside the kit's maj3_1 fed back, or2_1, maj3_2 fed back and buf_2, written to `doc/studies/kit.rst`, with the delays of or2_1 and buf_2 beside the kit's own tt Liberty |
| `make datasheets RUN="..."` | the pages of `doc/datasheets/` from the Liberty files, the reports and the kit study |
| `make block` | the block's top `adder_block` (adder4, the bit-serial adder and the spare gates) through Yosys and OpenROAD into `build/block`, its GDS and its timing (`doc/block.rst`) |
| `make cell-count` | every library cell counted in the block's synthesised netlist and final DEF, after its own tests |
| `make slice` | adder4's 1-bit slice (`block/slice.v`, written by the same generator) through the same flow into `build/slice`, with its GDS and abstract (`doc/block.rst`) |
| `make slice-bench` | the tests of the slice bench's judge and of its hand sum |
| `make slice-hand` | the Liberty arcs along the slice's DATA path beside the DATA cycle that the last `signoff run` gave at tt_025C_1v80 |
| `make block-second` | adder4's DATA and NULL paths beside a sum of the Liberty arcs at OpenSTA's slews and loads, and its area, taps and utilisation beside the sums from its DEF and the cells' LEF, after its own tests |
| `make block-devices` | the device count of adder4's routed lvs in the last `signoff run` beside the count from the cells' schematics |
| `make hold` | the state-holding bench's figures of the last `signoff run` beside each hold state's static trip, and its drift on ncl_th22_1 without the hold network beside a leakage-over-capacitance figure (`doc/benches.rst`), after its own tests |
| `make icarus` | the Icarus benches of the routed block, adder4's and the bit-serial adder's, after their own tests |
| `make narrow CELL=name` | remakes one cell only, the build of a planted fault |
| `make bench` | times the synthesis of the cells over repeated runs (`BENCH_RUNS`, 20 by default), then each generated network once |

`artworksynth --template template --out build cells/NAME.spice` synthesises one or more cells. A netlist holds one
`.subckt` of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 devices, in SPICE as ngspice and xschem write it:
scale suffixes, `.option scale`, names in any case, comments, continuation lines, `.end` and `nf` fingers are read
(`doc/netlist.rst`). A netlist that cannot be read or drawn gets an error naming the file, the line and the problem,
and nothing is written for that cell. The reports and the LEF name the netlist as given on the command line.
`artworksynth site` writes the site LEF, and `artworksynth study contacts|ordering|routing` runs a study.

| output | contents |
|---|---|
| `build/mag/NAME.mag` | the layout, with FIXED_BBOX and full-width implant hints |
| `build/lef/NAME.lef` | the abstract, written through the lef21 crate |
| `build/reports/NAME.yield.toml` | every connection by licons or mcons with its kind, room and cuts, and rules held at less than the relaxed value |
| `build/reports/NAME.order.toml` | the P and N row orders, the width in sites, the empty columns added, lost room and breaks, beside the Euler heuristic's best and the exhaustive optimum |

The synthesiser reads the schematic (`netlist.rs`), folds devices wider than one finger (`fold.rs`), orders the P and
N rows separately by Euler trails (`order.rs`, with the exhaustive search of `optimum.rs` for rows of up to eight
devices), and draws each placement (`layout.rs`). The placement sweep (`place.rs`) tries placements narrowest first
and stops at the first of the least width that routes with every cut doubled where there is room, or else keeps the
one with fewest single cuts. Where none routes, an empty gate column is added at every place of the four narrowest
placements, and then of the four widened ones whose routing came nearest, up to four columns. Each placement is routed
on li1 and met1 by a negotiated-congestion maze router (`route/`: the grid and its items, the Lee or A* search on one
grid and cost, the negotiation with its bounded passes, and the cuts and notches added afterwards). A shared item is
priced by the nets on it and by its past overlaps, and after the first pass only the nets that overlap are ripped up,
or every net in the routing variants that ask for it. The numbers of the cell template are given in
`doc/template.rst`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine. `signoff run signoff/ncl.toml` judges the library
against `signoff/ncl.limits.toml`, the locked specification. Its last line is the verdict, and only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also holds
every cell, study figure, bench and fault of the design that is not built or met yet, and every test case that fails
and is kept as a listed miss (`miss:` rows). CI prints that list.

## Cells

| cell | function | sites | area (um2) |
|---|---|---|---|
| ncl_inv_1 | Y = !A | 5 | 7.99 |
| ncl_th12_1 | Q = A + B | 6 | 9.59 |
| ncl_th22_1 | Q = AB + Q(A + B) | 9 | 14.39 |
| ncl_th22_2 | TH22 with twice the output drive | 11 | 17.58 |
| ncl_th22n_1 | TH22 that RST forces to 0 | 9 | 14.39 |
| ncl_th22d_1 | TH22 that RST forces to 1 | 12 | 19.18 |
| ncl_th23_1 | Q = AB + AC + BC + Q(A + B + C) | 18 | 28.77 |
| ncl_th33_1 | Q = ABC + Q(A + B + C) | 11 | 17.58 |
| ncl_th44_1 | Q = ABCD + Q(A + B + C + D) | 13 | 20.78 |
| ncl_buf_2 | X = A, twice the output drive | 9 | 14.39 |
| ncl_tie_1 | HI = 1, LO = 0 | 4 | 6.39 |
| ncl_tap_1 | ties the nwell to VPWR and the substrate to VGND | 1 | 1.60 |
| ncl_fill_1 | rails, wells and implants of one site, the block's filler | 1 | 1.60 |

The areas are those of `signoff run signoff/ncl.toml` (figures CELL.area_um2). Every cell passes drc, abutment, lvs,
pex, lef, original and rebuilt there. The eleven logic cells pass logic, liberty and arcs at both corners against
their Verilog models (`cells/NAME.v`, written by hand; the threshold gates with a hold network are UDPs with state,
and each specify block is generated from the typical Liberty) and the Liberty files `lib/ncl_tt_025C_1v80.lib` and
`lib/ncl_ss_100C_1v60.lib` that the characteriser writes (`doc/characterisation.rst`). ncl_tie_1 has a function and
leakage but no arc. The seven stateful cells pass the state-holding bench (`doc/benches.rst`), the tie passes its
level and start-up bench, the tap and the fill have stated benches, and each cell has a datasheet in
`doc/datasheets/`. `doc/cells.rst` gives the networks of the schematics. The lower bound of a cell (its longer folded
row in gate columns plus the two end sites) is 13 sites for ncl_th23_1 and ncl_th44_1 and 11 for ncl_th33_1.
ncl_th44_1 and ncl_th33_1 meet it, and ncl_th23_1 is 5 sites over, with a diffusion break in each row and three empty
gate columns added so that it routes. The routed block uses every row cell: adder4, a bit-serial adder whose carry
ring holds ncl_th22d_1 and ncl_th23_1, and one spare of each gate tied by ncl_tie_1 (`doc/block.rst`).

## Figures

A figure whose run is "the CI run of commit e109500" comes from `.ci/run` on a clean clone of commit e109500 with only PATH set and an empty
HOME, pinned to two cores (`taskset -c 6,7`) of the development machine while other jobs shared it. It passed, with
`make check` taking 1544 s. "The CI run of commit da75b94" is the same on commit da75b94, whose characteriser runs
short output edges again at a finer step, with `make check` taking 1887 s. Its signoff verdict is that of e109500,
and the figures below that name e109500 were not all read again from it. adder4's paths in the block are 3.162 and
5.093 ns there, against 3.166 and 5.092 ns, and the slice's Liberty sum is 1.691 ns against 1.693 ns.

| figure | value | run |
|---|---|---|
| `.ci/run` with only PATH and an empty HOME | passes; with FLOW_HOME and PYTHON_EXE pointed at missing folders it stops before building and names `platforms/sky130hd/setRC.tcl`, `platforms/sky130hd/sky130hd.lyt` and the missing Python | the CI run of commit e109500, and the set-up lines of `.ci/run` alone with the two variables wrong |
| diffusion licons and pin mcons doubled where the template gives room | 67 of 85 over thirteen cells, 78.8% (bound 90%), a row of `signoff/pending`: every diffusion contact with room is doubled, and 18 pin mcons of ncl_th23_1, ncl_th44_1, ncl_th33_1 and ncl_th22d_1 got one cut | `make contacts` in the CI run of commit e109500 |
| diffusion contact groups doubled, library cell beside kit cell | ncl_inv_1 5 of 5 beside inv_1 4 of 4; ncl_th12_1 3 of 8 beside or2_1 3 of 7; ncl_th22_1 3 of 13 beside maj3_1 3 of 10; ncl_th22_2 6 of 16 beside maj3_2 7 of 12; ncl_buf_2 11 of 11 beside buf_2 5 of 8. The three shortfalls are rows of `signoff/pending` | as above |
| generated networks and cells reaching the exhaustive optimum by width | 200 of 207, 96.6% (bound 90%); ncl_th22_2, ncl_th23_1, ncl_th33_1 and ncl_th44_1 have rows beyond the exhaustive bound and are listed with the heuristic's width | `make ordering` in the CI run of commit e109500 |
| the same by lost room and by diffusion breaks | 206 of 207 (99.5%) and 207 of 207 (100.0%) | as above |
| drawn spots under a relaxed value, thirteen cells | 38, each in the cell's yield report | `make relaxed` in the CI run of commit e109500 |
| signal pins with two access points apart, every cell and orientation | 36 of 36 pins of thirteen cells in all four orientations | `make pins` in the CI run of commit e109500 |
| routing study, the 200 generated networks | 198 of 200, 99.0% (bound 98%); median 0.52 s, longest 17.6 s (net_117) | `make routing WORKERS=7` at commit 4dadd53, seven networks at once |
| routing study, 117 NCL threshold gates of 16 to 32 devices | 45 of 117, 38.4% (bound 95%), a row of `signoff/pending`; none of 26 devices or more routes but two of 28; median 29.6 s, longest 62.8 s (ncl_107), a row of `signoff/pending` | as above |
| routing study, 48 folded stacks | 38 of 48, 79.1% (bound 95%), a row of `signoff/pending`; median 3.2 s, longest 34.3 s (stack_002) | as above |
| routing study, networks written that pass drc, lvs and lef | 281 of 281 (bound 99%) | as above |
| the same study on the router of commit 759338a, before the estimate, the outline check and the retry of commits 6146c94 and 2427b87 | NCL 30 of 117, stacks 35 of 48, the 200 networks 198; 256 of 263 written passed drc, lvs and lef, with m1.1 in four networks and ct.2 in three | `make routing` with the study of commit 4512aaa, three at once |
| the 20 networks of `signoff/networks.toml` | drc, abutment, lvs and lef pass | `make networks` in the CI run of commit e109500 |
| the folded AND and the folded NOR4 of `tests/cases/router` | both written and clean in drc, lvs and lef with the outline check of commit 6146c94; the AND left a met1 sliver (m1.1) before it | `cargo test --release --locked --test router` |
| planted faults caught | 15 of 15 written: `th22n_swap_a_rst`, `drop_second_contact`, `diff_end_at_kit_minimum`, `merge_across_break`, `narrow_break`, `remove_hold_network` and `remove_hold_network_th33` each against the disturbance and the retention rows, `slice_sum_swapped`, `slice_th22n_hold_removed`, `adder4_cin_t_open`, `adder4_xnor`, `adder4_self_gated`, `serial_carry_null` | `signoff run signoff/ncl.toml` in the CI run of commit e109500 |
| drawn checks of the thirteen cells and the slice, logic, liberty and arcs of the eleven logic cells at both corners | pass (drc 14, lvs 28, lef 42, logic 60 of 61 with the tap's bench open as a `tool:` row, liberty 140, arcs 359 items) | as above |
| characterisation of the thirteen cells at both corners in CI, at the committed index grids | 744 s on two cores, 42 ngspice processes, 5,436 of the 6,506 sweep points run again at a finer step; 426 s before, with 22 processes and no second run | the CI run of commit da75b94, and of e109500 before |
| Liberty entries simulated again at a fixed 0.25 ps largest step, 17 entries over every logic cell and both corners (bound the greater of 5% and 2 ps) | 17 of 17 within, the largest errors 0.04% of a delay and 0.28% of a transition; 3 of 17 outside on the Liberty files of commit de0e5a9, the ncl_th12_1 rise transitions at 0.5 fF up to 3.09 ps off | `make fine-step` in the CI run of commit da75b94, and at commit d5791bc before |
| TH22 A to Q delay at 0.027 ns and 5.3 fF, tt | rise 151 ps beside a hand estimate of 163 ps, fall 330 ps beside 376 ps (`doc/characterisation.rst`) | `make hand` in the CI run of commit da75b94 |
| least input disturbance that upsets a hold state (bound at least 0.75 V), least over both corners | ncl_th22_1 0.797 V, ncl_th22n_1 0.800 V, ncl_th22d_1 0.788 V, ncl_th22_2 0.772 V, ncl_th23_1 0.791 V, ncl_th33_1 0.803 V, ncl_th44_1 0.806 V, all at ss (`doc/benches.rst`) | `signoff run signoff/ncl.toml` in the CI run of commit e109500 |
| drift of the inner node over 20 us in a hold state (bound at most 10 mV) | at most 0.011 mV (ncl_th23_1), all seven cells at both corners | as above |
| the disturbance beside each state's static trip (a slow ramp of the pulsed input) | every state of the three TH22 cells agrees within 2 mV below and 20 mV above the trip; ncl_th22_1 at tt 0.8262 V against 0.8240 V | `make hold` in the CI run of commit e109500 |
| retention drift beside leakage over capacitance, ncl_th22_1 at ss without its hold network | bench 39.5 to 470.5 mV against 39.2 to 469.9 mV, ratios 0.876 to 1.055 (bound a factor of 4/3) | as above |
| ncl_th22_1 against maj3_1 fed back, worst ratio over loads and corners | delay 0.885 (bound 0.8), energy per cycle 1.032 (bound 0.75), rows of `signoff/pending` | `make kit` in the CI run of commit e109500 |
| ncl_th12_1 against or2_1 | delay 1.013 and energy per cycle 1.275 (bound 1.0 each), rows of `signoff/pending` | as above |
| ncl_th22_2 against maj3_2 fed back | delay 0.877 (bound 1.0), energy per cycle 1.042 (bound 1.0), a row of `signoff/pending`; area 17.58 against 11.26 um2, 1.56 times | as above |
| ncl_buf_2 against buf_2 | delay 0.888 (bound 1.0), energy per cycle 1.504 (bound 1.0), a row of `signoff/pending`; area 14.39 against 5.00 um2, 2.87 times | as above |
| the kit side's delays beside the kit's own tt Liberty (or2_1 and buf_2) | 32 of 32 within 20% on the combined models and 10% on the kit's ngspice models; doubled delays and swapped edges fail | as above |
| routed block, drc and lvs | pass, Magic and KLayout drc clean, lvs 1,668 devices matched | `signoff run signoff/ncl.toml` in the CI run of commit e109500 |
| ncl_tie_1's levels with 1 uA drawn from each output (bound 20 mV) | HI 5.75 mV below VPWR at tt and 7.51 mV at ss, LO 1.41 and 2.31 mV above VGND | `signoff run signoff/ncl.toml` in the CI run of commit e109500 |
| ncl_tie_1's start-up from HI low and LO high after a 10 us supply ramp (bound 100 us) | 6.42 us at tt and 0.71 us at ss; 137.4 us at tt and -40 C, which no corner of the specification holds (`doc/benches.rst`) | as above, and `signoff sim signoff/ncl.toml tie --at temp=-40` for the cold figure |
| routed block, every row cell used | pass: adder4, the bit-serial adder and eleven spare and tie cells use all thirteen row cells; drc clean in Magic and KLayout, lvs 1,668 devices matched | as above |
| block area and cells | 172 logic cells of 2156.3 um2, 44 ncl_tap_1 and 1,407 ncl_fill_1 on a core of 4475.5 um2, 48.2% used by logic, beside adder4 alone with 123 cells of 1497.7 um2 and 1,069 taps as filler on 3206.4 um2 | `make block` and `make cell-count` in the CI run of commit e109500 |
| Icarus bench of the bit-serial adder | 256 of 256 words of every pair of 4-bit operands right, 1,024 bits, serial_ki stalled 23 times in DATA and 31 times in NULL, no 11, no early completion | `make icarus` in the CI run of commit e109500 |
| the carry stage reset to NULL (`serial_carry_null`) | caught: bit 0 of the first word (a 11, b 15) gives a sum of 1 against 0 | the `serial_carry_null` fault of `signoff run` in the CI run of commit e109500 |
| Icarus bench of the routed adder4 | 512 of 512 combinations right, ki stalled 17 times in DATA and 13 times in NULL, no 11, no early completion, no operand lost | `make icarus` in the CI run of commit e109500 |
| adder4's DATA and NULL paths to the request at tt in the block, OpenSTA | 3.166 ns and 5.092 ns, 8.258 ns together, against 3.171 and 5.347 ns of the first adder4 (commit 0ac8566) | as above |
| the paths beside a sum of the Liberty arcs at OpenSTA's slews and loads | 3.1665 ns and 5.0928 ns (bound 0.5%); with rise and fall exchanged 5.1854 and 3.1206 ns, which fail | `make block-second` in the CI run of commit e109500 |
| logic cells, taps, fills, area and lvs devices beside the sums from the DEF, the cells' LEF and schematics | 172, 44, 1,407, 2156.24 um2 and 1,668, as OpenSTA and lvs give them | `make block-second` and `make block-devices` in the CI run of commit e109500 |
| slew at the far register of the request nets, tt | input_request 0.246 ns from ncl_th22_2 against 0.448 ns from ncl_inv_1; ki 0.138 ns through ncl_buf_2 against 0.327 ns driven by ncl_inv_1 | `make block` in the CI run of commit e109500, and commit 54e281a for the figures before |
| extracted 1-bit slice through DATA, NULL, DATA and NULL in ngspice, the handshake closed by the bench | 4 of 4 wavefronts at tt_025C_1v80 and at ss_100C_1v60, with no 11, no early completion and ko after the input register (`doc/block.rst`) | `signoff run signoff/ncl.toml` in the CI run of commit e109500 |
| the slice's DATA and NULL cycles (bound at most 4 ns each) | 1.672 and 2.135 ns at tt, 2.589 and 3.168 ns at ss | as above |
| the slice's least rail margin while held (bound at least 600 mV) and its output register's drift over a 20 us hold (bound at most 10 mV) | 832.3 mV at tt and 742.4 mV at ss; at most 0.0046 mV | as above |
| the slice's DATA cycle at tt beside a sum of the Liberty arcs along its path | 1.671 ns against 1.693 ns, ratio 0.99 (bound 0.71 to 1.4) | `make slice-hand` in the CI run of commit e109500 |
| the slice's planted patches | both caught: the sum's rails exchanged fails the wavefront row, ncl_th22n_1 without its hold network fails the drift row (159.9 mV at tt and 796.3 mV at ss on the schematic) | faults `slice_sum_swapped` and `slice_th22n_hold_removed` in the CI run of commit e109500; `signoff sim --schematic` for the drift |
| the reader's forms, `tests/cases/reader`: each read, or refused with file, line and reason | 55 of 55: 17 read, 14 of them drawn byte for byte as the library cell that they copy, and 38 refused with file, line and reason. The three `repeat_` netlists are read alone and refused when given together | `cargo test --release --locked --test reader` in the CI run of commit e109500 |
| the four answers of the review (`doc/netlist.rst`) | a Latin-1 byte in a comment is read and one in a net name refused with its line; `m=2` with an open drain refused as `m=1` is; one `.subckt` name in two files refused naming both, nothing written for it; an instance of another cell refused naming the subcircuit | as above |
| mixed-case and upper-case twins (`case_mixed.spice`, `case_upper.spice`) | byte-identical layout, LEF and both reports | as above |

Cell widths in sites moved three times. The pin keep-out (the block router's via pad held clear at every access point) took
ncl_th22n_1 from 9 to 10 sites, since no 9-site placement then routed. The template with two licons in both rows
took ncl_inv_1 from 4 to 5 sites, because a two-licon contact on every contact column of both rows leaves no pin
strip clear (design review T1), and brought ncl_th22n_1 back to 9. The routing estimate and the wider choice of row
orders of commit 6146c94 took ncl_th22d_1 from 13 to 12 sites. The other cells kept their widths.

## CI time

`.ci/run` on a clean clone of commit da75b94 with only PATH set and an empty HOME, pinned to two cores
(`taskset -c 6,7`) of the development machine while other jobs shared it, passed with `make check` taking 1887 s,
against a limit of 60 min. The steps took the following.

| step | time (s) |
|---|---|
| cells: fetch the crates, build the synthesiser and the characteriser, synthesise and stream the thirteen cells | 131 |
| test: unit, reader, bad-input, rebuild, room, widening, fill, router, study, characteriser, fine-step and specify tests, and the datasheet tests | 101 |
| udp: every model against its logic in Icarus | 1 |
| taps: the tap implant and tie checks and their tests | 10 |
| tie-fill: the tie judge's and fill check's tests and the fill's wells and implants | 4 |
| relaxed: the relaxed-rule deck and its tests | 6 |
| pins: the pin-access test and its tests | 49 |
| contacts: the contact study beside the kit's cells | 4 |
| ordering: the ordering study over 213 netlists | 27 |
| networks: 20 generated networks synthesised and through drc, abutment, lvs and lef | 46 |
| characterise: `signoff extract` and 42 ngspice processes on two workers, 6,506 sweep points at the committed grids and 5,436 of them again at a finer step | 744 |
| fine-step: 17 Liberty entries simulated again at a fixed 0.25 ps largest step | 48 |
| models: the specify blocks against the committed Liberty | 0 |
| hand: the TH22 hand estimate and its tests | 6 |
| kit: the kit comparison of four pairs, the kit side against its Liberty, and their tests | 60 |
| adder4-netlist: the committed Verilog of adder4, the slice and the block against their generator | 0 |
| block: Yosys, OpenROAD, the GDS and timing of `adder_block` | 79 |
| cell-count: every library cell in the synthesised netlist and the DEF, and the tests | 1 |
| block-second: the block's paths and area beside their sums, and the tests | 5 |
| slice: the slice's flow | 13 |
| slice-bench: the tests of the slice bench's judge and hand sum | 2 |
| icarus: the Icarus benches of adder4 and the bit-serial adder, and their tests | 14 |
| signoff: `signoff run signoff/ncl.toml` with 15 planted faults | 519 |
| slice-hand: the slice's DATA cycle beside its Liberty sum | 0 |
| hold: the hold benches' second checks and their tests | 17 |
| block-devices: the routed lvs device count beside the cells' schematics | 0 |

## Documents

`doc/template.rst` gives every number of the cell template with the rule that sets it, and `doc/cells.rst` the
networks and device order of the threshold gates' schematics and the tests of their models. `doc/netlist.rst` gives the
forms of SPICE that the reader takes and how it converts widths and names. `doc/relaxed_deck.rst` says how the
relaxed-rule deck writes each rule. `doc/characterisation.rst` describes the characteriser and the specify blocks,
`doc/benches.rst` the state-holding, tie, tap and fill benches, and `doc/block.rst` the block (adder4, the bit-serial
adder and the spares), adder4's 1-bit slice and their benches.
`doc/design_review.rst` lists the findings of the design reviews with the test or run that covers each.
`doc/studies/` holds the contact, ordering, pin-access, routing and kit studies, and `doc/datasheets/` a page for
each cell.
