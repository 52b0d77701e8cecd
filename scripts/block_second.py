import argparse
import hashlib
import json
import os
import re
import sys

from liberty import Failure, parse_liberty, read_table, require_units

PATH_FIGURES = {"data": "data_to_completion_ns", "null": "null_to_completion_ns"}
AREA_FIGURES = ["logic_cells", "taps", "fills", "logic_area_um2", "core_area_um2", "utilisation_pct"]
COLUMNS = ["Cap", "Slew", "Delay", "Time"]
POINT = re.compile(r"(?P<edge>[\^v]) (?P<pin>\S+) \((?P<owner>[^()\s]+)\)$")
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?$")
EDGES = {"^": "rise", "v": "fall"}
FLIP = {"^": "v", "v": "^"}

# The hand sum of a path must come within this share of OpenSTA's figure. The two differ by OpenSTA's effective
# capacitance, a little under the net's total on which the sum looks up each arc.
PATH_SHARE = 0.005

# timing.tcl prints to 0.1 and adds the Liberty areas, which the characteriser writes to five significant figures
PRINTED = 0.05
LIBERTY_AREA = 0.0005


def number(text, where):
    if not NUMBER.match(text):
        raise Failure(f"{where}: {text!r} is not a number")
    return float(text)


def read_figures(path, names):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    figures = {}
    with open(path) as stream:
        for line_number, line in enumerate(stream, 1):
            words = line.split()
            if len(words) < 2 or words[0] not in names or words[1] != "=":
                continue
            if len(words) != 3:
                raise Failure(f"{path}:{line_number}: cannot read {line.strip()!r}")
            if words[0] in figures:
                raise Failure(f"{path}:{line_number}: {words[0]} is given twice")
            figures[words[0]] = number(words[2], f"{path}:{line_number}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise Failure(f"{path}: no {', '.join(missing)}")
    return figures


def read_path(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    with open(path) as stream:
        lines = stream.read().splitlines()
    header = next((index for index, line in enumerate(lines) if line.split()[:5] == COLUMNS + ["Description"]), None)
    if header is None:
        raise Failure(f"{path}: no table with the columns {' '.join(COLUMNS)} Description")
    ends = {match.end(): match.group() for match in re.finditer(r"\S+", lines[header]) if match.group() in COLUMNS}
    last = max(ends)
    if header + 1 >= len(lines) or not re.fullmatch(r"-+", lines[header + 1].strip()):
        raise Failure(f"{path}:{header + 2}: the table's header is not followed by a ruled line")

    points = []
    arrival = None
    for index in range(header + 2, len(lines)):
        line = lines[index]
        where = f"{path}:{index + 1}"
        if re.fullmatch(r"-+", line.strip()):
            break
        values = {}
        for match in re.finditer(r"\S+", line[:last]):
            if match.end() not in ends:
                raise Failure(f"{where}: cannot read {line.strip()!r}")
            values[ends[match.end()]] = number(match.group(), where)
        description = line[last:].strip()
        point = POINT.match(description)
        if re.fullmatch(r"([\^v] )?input external delay", description):
            continue
        if description == "data arrival time" and "Time" in values:
            arrival = values["Time"]
            continue
        if not point or "Slew" not in values or "Delay" not in values or "Time" not in values:
            raise Failure(f"{where}: cannot read {line.strip()!r}")
        points.append(dict(point.groupdict(), line=index + 1, cap=values.get("Cap"), slew=values["Slew"],
                           delay=values["Delay"], time=values["Time"]))
    else:
        raise Failure(f"{path}: the table is not closed by a ruled line")
    if len(points) < 2 or arrival is None:
        raise Failure(f"{path}: no path with a data arrival time")
    if abs(points[-1]["time"] - arrival) > 1e-5:
        raise Failure(f"{path}: the data arrival time {arrival} is not the last point's {points[-1]['time']}")
    return points, arrival


def axis_index(axis, value):
    if value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return next(index for index in range(len(axis) - 1) if axis[index] <= value < axis[index + 1])


# bilinear between the two nearest entries of each index, and linear past either end, as OpenSTA's table model
def interpolate(path, table, slew, load):
    first, second = ([float(value) for value in index] for index in table["indices"])
    if len(first) < 2 or len(second) < 2:
        raise Failure(f"{path}:{table['line']}: a table needs two entries in each index")
    values = [[float(value) for value in row] for row in table["rows"]]
    if not table["slew_first"]:
        first, second = second, first
        values = [list(column) for column in zip(*values)]
    row, column = axis_index(first, slew), axis_index(second, load)
    x = (slew - first[row]) / (first[row + 1] - first[row])
    y = (load - second[column]) / (second[column + 1] - second[column])
    return ((1 - x) * (1 - y) * values[row][column] + x * (1 - y) * values[row + 1][column]
            + (1 - x) * y * values[row][column + 1] + x * y * values[row + 1][column + 1])


def cell_of(library, lib_path, name, report, line):
    cells = library.find("cell", name)
    if not cells:
        raise Failure(f"{lib_path}: no cell {name}, which {report}:{line} passes through")
    return cells[0]


def arc_delay(library, lib_path, cell, source, target, edge_in, edge_out, slew, load):
    kind = f"cell_{EDGES[edge_out]}"
    delays = []
    for pin in cell.find("pin", target):
        for timing in pin.find("timing"):
            sense = timing.value("timing_sense")
            if timing.value("related_pin") != source:
                continue
            if (sense == "positive_unate" and edge_in != edge_out) or (sense == "negative_unate" and edge_in == edge_out):
                continue
            for group in timing.find(kind):
                delays.append(interpolate(lib_path, read_table(lib_path, library, group), slew, load))
    if not delays:
        raise Failure(f"{lib_path}: {cell.arguments[0]} has no {kind} from {source} {EDGES[edge_in]} to {target}")
    # conditional arcs of one edge each give a delay, and the longest is the one a max path takes
    return max(delays)


def sum_path(library, lib_path, report, points):
    arcs = []
    wires = 0.0
    for before, after in zip(points, points[1:]):
        where = f"{report}:{after['line']}"
        if abs(before["time"] + after["delay"] - after["time"]) > 1e-5:
            raise Failure(f"{where}: the time is not the one before plus the delay")
        same = "/" in before["pin"] and "/" in after["pin"] and \
            before["pin"].rsplit("/", 1)[0] == after["pin"].rsplit("/", 1)[0] and before["owner"] == after["owner"]
        if not same:
            wires += after["delay"]
            continue
        if after["cap"] is None:
            raise Failure(f"{where}: the output {after['pin']} has no load")
        cell = cell_of(library, lib_path, after["owner"], report, after["line"])
        source, target = before["pin"].rsplit("/", 1)[1], after["pin"].rsplit("/", 1)[1]
        delay = arc_delay(library, lib_path, cell, source, target, before["edge"], after["edge"], before["slew"], after["cap"])
        swapped = arc_delay(library, lib_path, cell, source, target, FLIP[before["edge"]], FLIP[after["edge"]],
                            before["slew"], after["cap"])
        arcs.append({"cell": after["owner"], "from": before["pin"], "to": after["pin"], "edge": before["edge"] + after["edge"],
                     "slew": before["slew"], "load": after["cap"], "reported": after["delay"], "sum": delay, "swapped": swapped})
    if not arcs:
        raise Failure(f"{report}: the path passes through no cell")
    return arcs, wires


def check_paths(args):
    library = parse_liberty(args.lib)
    require_units(args.lib, library, "the second check")
    figures = read_figures(args.timing, list(PATH_FIGURES.values()))
    failures = []
    rows = []
    for name, report, first_edge in [("data", args.data, "^"), ("null", args.null, "v")]:
        points, arrival = read_path(report)
        if points[0]["edge"] != first_edge:
            raise Failure(f"{report}:{points[0]['line']}: the {name.upper()} path starts with a {EDGES[points[0]['edge']]}")
        figure = figures[PATH_FIGURES[name]]
        if abs(arrival - figure) > 0.0005:
            failures.append(f"{args.timing}: {PATH_FIGURES[name]} = {figure}, the path of {report} arrives at {arrival}")
        arcs, wires = sum_path(library, args.lib, report, points)

        print(f"{name} arc | cell | edges | slew ns | load pF | OpenSTA ns | Liberty ns")
        for arc in arcs:
            print(f"{arc['from']} to {arc['to']} | {arc['cell']} | {arc['edge']} | {arc['slew']:.4f} | {arc['load']:.5f} | "
                  f"{arc['reported']:.4f} | {arc['sum']:.4f}")
        print()
        start = points[0]["time"]
        total = start + wires + sum(arc["sum"] for arc in arcs)
        swapped = start + wires + sum(arc["swapped"] for arc in arcs)
        tolerance = PATH_SHARE * figure
        rows.append((name, len(arcs), wires, total, swapped, figure, tolerance))
        if abs(total - figure) > tolerance:
            failures.append(f"{name}: the Liberty arcs sum to {total:.4f} ns, {args.timing} gives {figure} ns, "
                            f"more than {tolerance:.4f} ns apart")
        # the check must be able to tell the path's own edges from the other ones
        if abs(swapped - figure) <= tolerance:
            failures.append(f"{name}: the sum with rise and fall swapped, {swapped:.4f} ns, is also within "
                            f"{tolerance:.4f} ns of {figure} ns")

    print("path | cell arcs | wires ns | Liberty sum ns | swapped ns | timing.log ns | tolerance ns")
    for name, count, wires, total, swapped, figure, tolerance in rows:
        print(f"{name} | {count} | {wires:.4f} | {total:.4f} | {swapped:.4f} | {figure:.3f} | {tolerance:.4f}")
    return failures


def lef_sizes(paths):
    macros, sites = {}, {}
    for path in paths:
        if not os.path.isfile(path):
            raise Failure(f"{path}: missing")
        current = None
        with open(path) as stream:
            for line_number, line in enumerate(stream, 1):
                words = line.split()
                if not words:
                    continue
                if current is None and words[0] in ("MACRO", "SITE") and len(words) == 2:
                    current = {"kind": words[0], "name": words[1], "class": [], "size": None, "line": line_number}
                elif current and words[0] == "END" and words[1:] == [current["name"]]:
                    if current["size"] is None:
                        raise Failure(f"{path}:{current['line']}: {current['name']} has no SIZE")
                    (macros if current["kind"] == "MACRO" else sites)[current["name"]] = current
                    current = None
                elif current and words[0] == "SIZE":
                    if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                        raise Failure(f"{path}:{line_number}: cannot read {line.strip()!r}")
                    where = f"{path}:{line_number}"
                    current["size"] = (number(words[1], where), number(words[3], where))
                elif current and words[0] == "CLASS":
                    current["class"] = [word for word in words[1:] if word != ";"]
        if current:
            raise Failure(f"{path}: {current['name']} is not closed by END")
    return macros, sites


def read_def(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    with open(path) as stream:
        lines = stream.read().splitlines()
    units = None
    rows = []
    components = []
    declared = None
    inside = False
    statement = ""
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{line_number}"
        if inside:
            if words[:2] == ["END", "COMPONENTS"]:
                inside = False
                continue
            statement += " " + line
            if not line.rstrip().endswith(";"):
                continue
            parts = statement.split()
            statement = ""
            if len(parts) < 3 or parts[0] != "-":
                raise Failure(f"{where}: cannot read the component ending here")
            components.append((parts[1], parts[2], line_number))
        elif words[:3] == ["UNITS", "DISTANCE", "MICRONS"]:
            units = number(words[3] if len(words) > 3 else "", where)
        elif words[:1] == ["ROW"]:
            if len(words) != 14 or words[6] != "DO" or words[8] != "BY" or words[10] != "STEP":
                raise Failure(f"{where}: cannot read {line.strip()!r}")
            rows.append({"site": words[2], "x": number(words[3], where), "y": number(words[4], where),
                         "count": int(number(words[7], where)) * int(number(words[9], where)), "line": line_number})
        elif words[:1] == ["COMPONENTS"]:
            declared = int(number(words[1] if len(words) > 1 else "", where))
            inside = True
    if units is None or not rows or declared is None:
        raise Failure(f"{path}: no UNITS, ROW or COMPONENTS")
    if inside:
        raise Failure(f"{path}: COMPONENTS is not closed")
    if len(components) != declared:
        raise Failure(f"{path}: COMPONENTS declares {declared} and lists {len(components)}")
    return units, rows, components


def check_area(args):
    figures = read_figures(args.timing, AREA_FIGURES)
    macros, sites = lef_sizes(args.lef)
    units, rows, components = read_def(args.def_file)

    taps = fills = logic_cells = 0
    logic_area = 0.0
    for name, master, line in components:
        if master not in macros:
            raise Failure(f"{args.def_file}:{line}: {name} is a {master}, which no LEF gives")
        if macros[master]["class"] == ["CORE", "WELLTAP"]:
            taps += 1
        elif macros[master]["class"] == ["CORE", "SPACER"]:
            fills += 1
        else:
            logic_cells += 1
            width, height = macros[master]["size"]
            logic_area += width * height

    left = bottom = float("inf")
    right = top = float("-inf")
    for row in rows:
        if row["site"] not in sites:
            raise Failure(f"{args.def_file}:{row['line']}: row of site {row['site']}, which no LEF gives")
        width, height = sites[row["site"]]["size"]
        left, bottom = min(left, row["x"] / units), min(bottom, row["y"] / units)
        right, top = max(right, row["x"] / units + row["count"] * width), max(top, row["y"] / units + height)
    core_area = (right - left) * (top - bottom)
    area_tolerance = PRINTED + LIBERTY_AREA * logic_cells
    hand = {
        "logic_cells": (logic_cells, 0),
        "taps": (taps, 0),
        "fills": (fills, 0),
        "logic_area_um2": (logic_area, area_tolerance),
        "core_area_um2": (core_area, PRINTED),
        "utilisation_pct": (100 * logic_area / core_area, PRINTED + 100 * area_tolerance / core_area),
    }

    failures = []
    print("figure | from the DEF and LEF | timing.log | tolerance")
    for name in AREA_FIGURES:
        value, tolerance = hand[name]
        shown = f"{value:.0f}" if tolerance == 0 else f"{value:.4f}"
        print(f"{name} | {shown} | {figures[name]:g} | {tolerance:.4f}")
        # a little over the tolerance, so that a figure printed from exactly half a unit is not lost to rounding
        if abs(value - figures[name]) > tolerance + 1e-9:
            failures.append(f"{name}: {args.timing} gives {figures[name]}, the DEF and LEF give {value:.4f}")
    return failures


def read_schematic(path, cell):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    with open(path) as stream:
        raw = stream.read().splitlines()
    lines = []
    for line_number, line in enumerate(raw, 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((line_number, line))
    inside = False
    devices = set()
    for line_number, line in lines:
        words = line.split()
        where = f"{path}:{line_number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            if inside:
                return len(devices)
        elif inside and keyword[0] in "xm":
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) != 5 or "fet" not in nets[4] or "l" not in parameters:
                raise Failure(f"{where}: cannot read {line.strip()!r} as a transistor")
            drain, gate, source, body, model = nets
            # fingers (m, nf) and devices sharing all four nets are in parallel, and lvs merges them into one
            devices.add((model, gate, body, frozenset((drain, source)), parameters["l"]))
    raise Failure(f"{path}: no subcircuit {cell} closed by .ends")


def read_lvs_devices(path, odb):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    with open(path) as stream:
        try:
            report = json.load(stream)
        except json.JSONDecodeError as error:
            raise Failure(f"{path}:{error.lineno}: {error.msg}")
    if not os.path.isfile(odb):
        raise Failure(f"{odb}: missing")
    with open(odb, "rb") as stream:
        digest = hashlib.sha256(stream.read()).hexdigest()
    # a report of an older database would compare that block's count with this one's cells
    if not isinstance(report, dict) or report.get("inputs", {}).get(odb) != digest:
        raise Failure(f"{path}: the report is not of {odb} as it is now")
    items = report.get("checks", {}).get("routed", {}).get("items", [])
    found = [item for item in items if isinstance(item, dict) and item.get("name") == "lvs"]
    if len(found) != 1:
        raise Failure(f"{path}: the routed check has {len(found)} lvs items, not one")
    match = re.fullmatch(r"(\d+) devices match", str(found[0].get("text")))
    if found[0].get("status") != "pass" or not match:
        raise Failure(f"{path}: the routed lvs is {found[0].get('status')} with {found[0].get('text')!r}, not a matched count")
    return int(match.group(1))


def check_devices(args):
    units, rows, components = read_def(args.def_file)
    counts = {}
    total = 0
    for name, master, line in components:
        if master not in counts:
            counts[master] = read_schematic(os.path.join(args.schematics, f"{master}.spice"), master)
        total += counts[master]
    lvs = read_lvs_devices(args.report, args.odb)
    print("cell | devices")
    for master in sorted(counts):
        print(f"{master} | {counts[master]}")
    print(f"block | {total} from the DEF, {lvs} in lvs")
    if total != lvs:
        return [f"the cells of {args.def_file} hold {total} devices, the lvs of {args.report} matched {lvs}"]
    return []


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    paths = commands.add_parser("paths")
    paths.add_argument("--lib", required=True)
    paths.add_argument("--timing", required=True)
    paths.add_argument("--data", required=True)
    paths.add_argument("--null", required=True)
    area = commands.add_parser("area")
    area.add_argument("--timing", required=True)
    area.add_argument("--def", dest="def_file", required=True)
    area.add_argument("--lef", nargs="+", required=True)
    devices = commands.add_parser("devices")
    devices.add_argument("--def", dest="def_file", required=True)
    devices.add_argument("--schematics", required=True)
    devices.add_argument("--report", required=True)
    devices.add_argument("--odb", required=True)
    args = parser.parse_args()

    try:
        failures = {"paths": check_paths, "area": check_area, "devices": check_devices}[args.command](args)
    except Failure as failure:
        print(f"block_second: {failure}", file=sys.stderr)
        sys.exit(1)
    for failure in failures:
        print(f"block_second: {failure}", file=sys.stderr)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
