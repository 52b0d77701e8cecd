import os
import sys

import klayout.db as db

TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def check(path):
    name = os.path.basename(path)
    if not os.path.isfile(path):
        return [f"{name}: no such file ({path})"], 0

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return [f"{name}: unreadable ({str(error).splitlines()[0]})"], 0

    tops = list(layout.top_cells())
    if len(tops) != 1:
        return [f"{name}: {len(tops)} top cells, expected one"], 0
    top = tops[0]

    taps = sorted(region(layout, top, TAP).each(), key=lambda tap: (tap.bbox().left, tap.bbox().bottom))
    if not taps:
        return [f"{name}: no tap ({TAP[0]}/{TAP[1]}) in {top.name}"], 0

    nwell = region(layout, top, NWELL)
    nsdm = region(layout, top, NSDM)
    psdm = region(layout, top, PSDM)
    scale = layout.dbu
    faults = []
    for polygon in taps:
        tap = db.Region(polygon)
        box = polygon.bbox()
        where = f"({box.left * scale:.3f}, {box.bottom * scale:.3f})-({box.right * scale:.3f}, {box.top * scale:.3f})"

        if (tap - nwell).is_empty():
            kind, own, other = "N+", ("nsdm", nsdm), ("psdm", psdm)
        elif (tap & nwell).is_empty():
            kind, own, other = "P+", ("psdm", psdm), ("nsdm", nsdm)
        else:
            faults.append(f"{name}: tap at {where} straddles the nwell edge")
            continue

        uncovered = (tap - own[1]).area() * scale * scale
        if uncovered > 0:
            faults.append(f"{name}: {kind} tap at {where} has {uncovered:.6g} um2 outside {own[0]}")
        counter = (tap & other[1]).area() * scale * scale
        if counter > 0:
            faults.append(f"{name}: {kind} tap at {where} overlaps {other[0]} by {counter:.6g} um2")
    return faults, len(taps)


def main(paths):
    if not paths:
        print("usage: tap_implants.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2

    failed = False
    for path in paths:
        faults, count = check(path)
        if faults:
            failed = True
            print("\n".join(faults))
        else:
            noun = "tap" if count == 1 else "taps"
            print(f"{os.path.basename(path)}: {count} {noun}, each with its own implant only")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
