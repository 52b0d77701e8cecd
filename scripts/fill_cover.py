import argparse
import os
import sys

import klayout.db as db

NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
DEVICE_LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44)}


class Refused(Exception):
    pass


def lef_size(path):
    if not os.path.isfile(path):
        raise Refused(f"{path}: missing")
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if words[:1] == ["SIZE"]:
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise Refused(f"{path}:{number}: cannot read '{line.strip()}'")
                try:
                    return float(words[1]), float(words[3])
                except ValueError:
                    raise Refused(f"{path}:{number}: cannot read '{line.strip()}'")
    raise Refused(f"{path}: no SIZE")


class Cell:
    def __init__(self, gds, lef):
        if not os.path.isfile(gds):
            raise Refused(f"{gds}: missing")
        self.name = os.path.basename(gds)
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except RuntimeError as error:
            raise Refused(f"{gds}: unreadable ({str(error).splitlines()[0]})")
        tops = list(self.layout.top_cells())
        if len(tops) != 1:
            raise Refused(f"{gds}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.width, self.height = lef_size(lef)

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def box(self):
        return db.Region(db.DBox(0, 0, self.width, self.height).to_itype(self.layout.dbu))

    def profile(self, layer, x):
        """The heights in um where a layer crosses the vertical line at x."""
        dbu = self.layout.dbu
        line = db.Region(db.DBox(x - dbu, -self.height, x + dbu, 2 * self.height).to_itype(dbu))
        boxes = [polygon.bbox() for polygon in (self.region(layer) & line).merged().each()]
        return sorted((round(box.bottom * dbu, 3), round(box.top * dbu, 3)) for box in boxes)


def check(fill, beside):
    faults = []
    for name, layer in DEVICE_LAYERS.items():
        if not fill.region(layer).is_empty():
            faults.append(f"{fill.name}: holds {name} ({layer[0]}/{layer[1]}), so it has a device or a tie")

    nsdm, psdm = fill.region(NSDM), fill.region(PSDM)
    area = fill.layout.dbu ** 2
    uncovered = (fill.box() - (nsdm + psdm)).area() * area
    if uncovered > 0:
        faults.append(f"{fill.name}: {uncovered:.6g} um2 of the cell has neither nsdm nor psdm")
    overlap = (nsdm & psdm).area() * area
    if overlap > 0:
        faults.append(f"{fill.name}: nsdm and psdm overlap by {overlap:.6g} um2")

    # each side of the fill meets the logic cell's either side with the same wells and implants
    for layer, name in ((NWELL, "nwell"), (NSDM, "nsdm"), (PSDM, "psdm")):
        for side, x, other_x in (("left", 0, beside.width), ("right", fill.width, 0)):
            own = fill.profile(layer, x)
            other = beside.profile(layer, other_x)
            if own != other:
                faults.append(f"{fill.name}: {name} crosses its {side} edge at {own} um, {beside.name} at {other} um")
    return faults


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--lef", required=True)
    parser.add_argument("--beside-gds", required=True)
    parser.add_argument("--beside-lef", required=True)
    args = parser.parse_args()
    try:
        fill = Cell(args.gds, args.lef)
        faults = check(fill, Cell(args.beside_gds, args.beside_lef))
    except Refused as error:
        print(f"fill_cover: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"fill_cover: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"{fill.name}: no device layer, nsdm and psdm cover the cell without overlap, and nwell, nsdm and psdm "
          f"cross both edges as {os.path.basename(args.beside_gds)}'s do")
    return 0


if __name__ == "__main__":
    sys.exit(main())
