# artworksynth

artworksynth is a layout synthesiser for NULL Convention Logic threshold gates. It reads the hand-written
transistor netlist of a cell and writes a SKY130 standard cell on a 3.33 um row: a Magic layout, a LEF abstract and
two short reports. The `ncl` cell library is built with it.

A THmn gate is not a static complementary gate, so the P and N diffusion rows are ordered separately, the cell is
routed by a grid maze router, and every rule is drawn with a stated margin over the kit's minimum
(`template/rules.toml`). Two cuts are placed wherever the template gives room, and every place where a relaxed rule
or a second cut could not be had is listed in the cell's yield report.

## Use

On a fresh machine with the PDK in `$PDK_ROOT`, Magic, KLayout's Python module in `$PYTHON_EXE`, a Rust toolchain and
`signoff` on the path:

| command | does |
|---|---|
| `make` | builds the synthesiser, synthesises every cell into `build/mag` and `build/lef`, and has Magic stream `build/gds` |
| `make check` | the test command: unit and bad-input tests, the tap implant check, and `signoff run signoff/ncl.toml` |
| `make lef` | renews the committed `lef/*.lef` from a fresh build (the sign-off compares them with the rebuilt copies) |
| `make bench` | times the synthesis of the cells over repeated runs |

`artworksynth --template template --out build cells/NAME.spice` synthesises one or more cells. A netlist that cannot
be drawn gets an error naming the file, the line and the problem, and nothing is written for that cell.

| output | contents |
|---|---|
| `build/mag/NAME.mag` | the layout, with FIXED_BBOX and full-width implant hints |
| `build/lef/NAME.lef` | the abstract, written through the lef21 crate |
| `build/reports/NAME.yield.toml` | connections with room for two cuts, those that got one, and rules held at less than the relaxed value |
| `build/reports/NAME.order.toml` | the P and N row orders, the width in sites and the diffusion breaks |

## Sign-off

The project needs `signoff`, the sign-off command of this machine. `signoff run signoff/ncl.toml` judges the library
against `signoff/ncl.limits.toml`, the locked specification. Its last line is the verdict, and only `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which also holds
every cell, study, bench and fault of the design that is not built yet. CI prints that list.

## Cells

| cell | function | sites |
|---|---|---|
| ncl_inv_1 | Y = !A | 4 |
| ncl_th12_1 | Q = A + B | 6 |
| ncl_tap_1 | ties the nwell to VPWR and the substrate to VGND | 1 |

The other cells of the library are listed in `signoff/pending`.

## Figures

| figure | value | run |
|---|---|---|
| synthesis of the three cells, median of 20 runs | 20.3 ms (17.7 to 23.8 ms) | `make bench` on the 8-core development machine, 2026-12-19 |

## Documents

`doc/template.rst` gives every number of the cell template with the rule that sets it. `doc/design_review.rst` lists
the findings of the design reviews with the test or run that covers each.
