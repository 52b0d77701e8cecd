import argparse
import math
import os
import sys
import tomllib

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}


class DeckError(Exception):
    pass


class Spot:
    def __init__(self, rule, box, measured):
        self.rule = rule
        self.box = box
        self.measured = measured

    @property
    def x(self):
        return (self.box.left + self.box.right) / 2

    @property
    def y(self):
        return (self.box.bottom + self.box.top) / 2


def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DeckError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{path}: {error}")


def read_rules(path):
    table = load(path)
    rules = {}
    for entry in table.get("rule", []):
        name, used = entry.get("name"), entry.get("used")
        if not isinstance(name, str) or not isinstance(used, (int, float)):
            raise DeckError(f"{path}: a [[rule]] without a name and a used value: {entry}")
        rules[name] = float(used)
    if not rules:
        raise DeckError(f"{path}: no [[rule]] entries")
    return rules


def read_report(path, known):
    report = load(path)
    if "cell" not in report:
        raise DeckError(f"{path}: no cell name")
    claims = []
    for entry in report.get("relaxed", []):
        rule, x, y = entry.get("rule"), entry.get("x"), entry.get("y")
        if rule not in known or not isinstance(x, (int, float)) or not isinstance(y, (int, float)):
            raise DeckError(f"{path}: unreadable [[relaxed]] entry {entry}")
        claims.append((rule, float(x), float(y)))
    return report["cell"], claims


def read_gds(path):
    layout = db.Layout()
    if not os.path.isfile(path):
        raise DeckError(f"{path}: no such file")
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DeckError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise DeckError(f"{path}: {len(tops)} top cells, expected one")
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        layers[name] = region.merged()
    # a fill has neither, and any other cell without them is a layout that was not written whole
    if layers["diff"].is_empty() and layers["tap"].is_empty() and "_fill_" not in tops[0].name.lower():
        raise DeckError(f"{path}: no diffusion or tap in {tops[0].name}, which is not a fill cell")
    return layout, layers


def pairs(rule, edge_pairs, solid=False):
    # solid: the kit drops pairs of no area, where a gate edge lies on the edge that it is measured to
    return [Spot(rule, pair.bbox(), pair.distance()) for pair in edge_pairs.each() if not solid or pair.normalized().polygon(0).area() > 0]


def one_side(rule, d, outer, cuts, cut_size):
    # a cut passes where one pair of opposite edges keeps the enclosure (the kit's form of licon.7 and licon.8a)
    short = outer.enclosing_check(cuts, d, False, db.Metrics.Projection)
    good = (cuts.edges() - short.second_edges()).width_check(cut_size + 1, False, db.Metrics.Projection)
    return flagged(rule, cuts.not_interacting(good.polygons()), short)


def adjacent(rule, d, outer, cuts):
    # a cut fails where two edges that meet at a corner are both short (the kit's form of li.5 and m1.5)
    short = outer.enclosing_check(cuts, d, False, db.Metrics.Projection)
    corners = short.second_edges().width_check(1, False, db.Metrics.Euclidian, 100)
    return flagged(rule, cuts.interacting(corners.polygons(1)), short)


def flagged(rule, failed, short):
    spots = []
    for cut in failed.each():
        box = cut.bbox()
        near = [pair.distance() for pair in short.each() if pair.second.bbox().enlarged(1, 1).overlaps(box)]
        spots.append(Spot(rule, box, min(near)))
    return spots


def checks(layers, rules, dbu):
    diff, tap, poly, licon = layers["diff"], layers["tap"], layers["poly"], layers["licon"]
    li, mcon, met1, nwell = layers["li"], layers["mcon"], layers["met1"], layers["nwell"]
    nsdm, psdm = layers["nsdm"], layers["psdm"]
    gate = diff & poly
    difftap = (diff + tap).merged()
    poly_cut = licon & poly
    diff_cut = licon & diff
    tap_cut = licon & tap
    cut = int(round(0.17 / dbu))
    euclid, projection = db.Metrics.Euclidian, db.Metrics.Projection

    def d(name):
        return int(round(rules[name] / dbu))

    forms = {
        "difftap.3": lambda: pairs("difftap.3", difftap.space_check(d("difftap.3"), False, euclid)),
        "poly.2": lambda: pairs("poly.2", poly.space_check(d("poly.2"), False, euclid)),
        "poly.4": lambda: pairs("poly.4", (poly - gate).separation_check(diff, d("poly.4"), False, projection), True),
        "poly.7": lambda: pairs("poly.7", diff.enclosing_check(gate, d("poly.7"), False, projection), True),
        "poly.8": lambda: pairs("poly.8", poly.enclosing_check(gate, d("poly.8"), False, projection), True),
        "licon.2": lambda: pairs("licon.2", licon.space_check(d("licon.2"), False, euclid)),
        "licon.5a": lambda: pairs("licon.5a", diff.enclosing_check(diff_cut, d("licon.5a"), False, euclid)),
        "licon.5c": lambda: one_side("licon.5c", d("licon.5c"), diff, diff_cut, cut),
        "licon.7": lambda: one_side("licon.7", d("licon.7"), tap, tap_cut, cut),
        "licon.8": lambda: pairs("licon.8", poly.enclosing_check(poly_cut, d("licon.8"), False, euclid)),
        "licon.8a": lambda: one_side("licon.8a", d("licon.8a"), poly, poly_cut, cut),
        "licon.9": lambda: pairs("licon.9", poly_cut.separation_check(psdm, d("licon.9"), False, euclid)),
        "licon.11": lambda: pairs("licon.11", (diff_cut + tap_cut).separation_check(gate, d("licon.11"), False, euclid)),
        "licon.14": lambda: pairs("licon.14", poly_cut.separation_check(difftap, d("licon.14"), False, euclid)),
        "li.3": lambda: pairs("li.3", li.space_check(d("li.3"), False, euclid)),
        "li.5": lambda: adjacent("li.5", d("li.5"), li, licon),
        "ct.2": lambda: pairs("ct.2", mcon.space_check(d("ct.2"), False, euclid)),
        "m1.2": lambda: pairs("m1.2", met1.space_check(d("m1.2"), False, euclid)),
        "m1.4": lambda: pairs("m1.4", met1.enclosing_check(mcon, d("m1.4"), False, euclid)),
        "m1.5": lambda: adjacent("m1.5", d("m1.5"), met1, mcon),
        "nsd.5a": lambda: pairs("nsd.5a", nsdm.enclosing_check(diff & nsdm, d("nsd.5a"), False, euclid))
        + pairs("nsd.5a", psdm.enclosing_check(diff & psdm, d("nsd.5a"), False, euclid)),
        "difftap.8": lambda: pairs("difftap.8", nwell.enclosing_check(diff & psdm, d("difftap.8"), False, euclid)),
        "difftap.9": lambda: pairs("difftap.9", (diff & nsdm).separation_check(nwell, d("difftap.9"), False, euclid)),
        "nwell.2a": lambda: pairs("nwell.2a", nwell.space_check(d("nwell.2a"), False, euclid)),
    }
    missing = sorted(set(rules) - set(forms))
    if missing:
        raise DeckError(f"no check is written for rule {', '.join(missing)} of the rules table")
    spots = []
    for name in sorted(rules):
        spots.extend(forms[name]())
    return spots


def match(spots, claims, dbu, grid):
    # a spot is reported when a claim of its rule lies on its marker, give or take one grid step
    slack = int(round(grid / dbu))
    unmatched, found = [], set()
    for spot in spots:
        box = spot.box.enlarged(slack, slack)
        hits = [i for i, (rule, x, y) in enumerate(claims) if rule == spot.rule and box.contains(db.Point(round(x / dbu), round(y / dbu)))]
        if hits:
            found.update(hits)
        else:
            unmatched.append(spot)
    return unmatched, [claim for i, claim in enumerate(claims) if i not in found]


def run_cell(cell, rules, gds, report, grid):
    layout, layers = read_gds(gds)
    named, claims = read_report(report, rules)
    if named != cell:
        raise DeckError(f"{report}: names cell {named}, expected {cell}")
    spots = checks(layers, rules, layout.dbu)
    unmatched, unfound = match(spots, claims, layout.dbu, grid)
    return layout.dbu, spots, unmatched, unfound


def main(argv):
    parser = argparse.ArgumentParser(prog="relaxed_deck.py")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--template", required=True)
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--reports", required=True, help="folder of CELL.yield.toml")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    try:
        rules = read_rules(args.rules)
        grid = read_grid(args.template)
    except DeckError as error:
        print(f"relaxed: {error}")
        return 1
    total = reported = 0
    for cell in args.cells:
        gds = os.path.join(args.gds, f"{cell}.gds")
        report = os.path.join(args.reports, f"{cell}.yield.toml")
        try:
            dbu, spots, unmatched, unfound = run_cell(cell, rules, gds, report, grid)
        except DeckError as error:
            print(f"relaxed: {cell}: {error}")
            failed = True
            continue
        total += len(spots)
        reported += len(spots) - len(unmatched)
        print(f"{cell}: {len(spots)} spots under a relaxed value, {len(spots) - len(unmatched)} in the yield report")
        for spot in unmatched:
            print(f"  not in the report: {cell} {spot.rule} at x={spot.x * dbu:.4f} y={spot.y * dbu:.4f}, measured {spot.measured * dbu:.3f} um (relaxed {rules[spot.rule]:.3f})")
            failed = True
        for rule, x, y in unfound:
            print(f"  claimed by the report, not found: {cell} {rule} at x={x:.3f} y={y:.3f}")
    verdict = "FAIL" if failed else "PASS"
    print(f"relaxed: {verdict}, {reported} of {total} spots in the yield reports, cells: {len(args.cells)}")
    return 1 if failed else 0


def read_grid(path):
    grid = load(path).get("row", {}).get("grid")
    if not isinstance(grid, (int, float)) or grid <= 0:
        raise DeckError(f"{path}: no [row] grid")
    return float(grid)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
