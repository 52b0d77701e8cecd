#!/usr/bin/env python3
"""Streams a routed DEF to GDS with the cells' own GDS merged in, through KLayout's LEF/DEF reader.

The layer map is that of the OpenROAD-flow-scripts sky130hd platform's KLayout technology. Every cell that the DEF
places must come from the given GDS files, so a LEF-only cell is an error and never an empty box.
"""
import argparse
import os
import sys

import klayout.db as db


def fail(message):
    print(f"def2gds: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lefs", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--tech", default=os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms/sky130hd/sky130hd.lyt"))
    args = parser.parse_args()
    for path in [args.def_file, args.tech, *args.lefs, *args.gds]:
        if not os.path.isfile(path):
            fail(f"{path} is missing")

    technology = db.Technology()
    technology.load(args.tech)
    options = technology.load_layout_options
    options.lefdef_config.lef_files = [os.path.abspath(lef) for lef in args.lefs]
    options.lefdef_config.read_lef_with_def = False

    layout = db.Layout()
    layout.read(args.def_file, options)
    top = layout.cell(args.top)
    if top is None:
        fail(f"{args.def_file} has no design {args.top}")

    # the LEF abstracts give way to the cells' layout
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and not cell.name.startswith("VIA_"):
            cell.clear()
    for gds in args.gds:
        layout.read(gds)

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(args.top).copy_tree(top)

    # the DEF reader puts a pin's shape on the pin purpose (datatype 16) alone, where Magic does not join its label to
    # the wire that ends in it, so the pin is drawn as metal (datatype 20) too
    block = result.cell(args.top)
    for index in list(result.layer_indexes()):
        info = result.get_info(index)
        if info.datatype == 16:
            block.shapes(result.layer(info.layer, 20)).insert(block.shapes(index))
    empty = [cell.name for cell in result.each_cell() if cell.is_empty()]
    if empty:
        fail(f"no layout for {', '.join(sorted(empty))}")
    orphans = [cell.name for cell in result.each_cell() if cell.name != args.top and cell.parent_cells() == 0]
    if orphans:
        fail(f"cells outside {args.top}: {', '.join(sorted(orphans))}")
    temporary = args.out + ".partial.gds"
    result.write(temporary)
    os.replace(temporary, args.out)
    print(f"def2gds: wrote {args.out} with {sum(1 for _ in result.each_cell())} cells")


if __name__ == "__main__":
    main()
