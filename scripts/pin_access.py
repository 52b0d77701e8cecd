import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "pins.tcl")
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

MINIMUM = 2
ORIENTS = ["R0", "MX", "MY", "R180"]
DEF_ORIENTS = {"R0": "N", "MX": "FS", "MY": "FN", "R180": "S"}
TIMEOUT = 600

NUMBER = r"-?\d+(?:\.\d+)?"
LINES = {
    "lef": re.compile(r"lef (\S+)((?: \S+)+)"),
    "layer": re.compile(rf"layer (\S+) ({NUMBER})"),
    "cell": re.compile(rf"cell (\S+) (R0|MX|MY|R180) (\d+) ({NUMBER}) ({NUMBER})"),
    "pin": re.compile(r"pin (\S+) (R0|MX|MY|R180) (\S+) (\d+)"),
    "ap": re.compile(rf"ap (\S+) (R0|MX|MY|R180) (\S+) ({NUMBER}) ({NUMBER}) (\S+)"),
    "end": re.compile(r"end"),
}


class Fault(Exception):
    pass


def check_input(path):
    if not os.path.isfile(path):
        return f"{path}: no such file"
    if re.search(r"\s", path):
        return f"{path}: white space in the path"
    try:
        with open(path, "rb") as stream:
            stream.read()
    except OSError as error:
        return f"{path}: unreadable ({error.strerror})"
    return None


def run_openroad(tech, site, lefs, run):
    os.makedirs(run, exist_ok=True)
    report = os.path.join(run, "pins.rpt")
    log = os.path.join(run, "openroad.log")
    for stale in (report, log):
        if os.path.exists(stale):
            os.remove(stale)

    env = dict(os.environ, TECH_LEF=tech, SITE_LEF=site, CELL_LEFS=" ".join(lefs), PIN_REPORT=report)
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", SCRIPT]
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=run, env=env, stdout=stream, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except FileNotFoundError:
        raise Fault("openroad not found on PATH")
    except subprocess.TimeoutExpired:
        raise Fault(f"openroad timed out after {TIMEOUT} s, see {log}")

    with open(log, errors="replace") as stream:
        text = stream.read()
    errors = [line for line in text.splitlines() if line.startswith("Error") or "[ERROR" in line]
    # a pin without access point is reported as DRT-0073 and handled by the script
    unexpected = [line for line in errors if "DRT-0073" not in line]
    if result.returncode != 0:
        detail = "; ".join(unexpected[-3:]) or "no error line"
        raise Fault(f"openroad exited with {result.returncode} ({detail}), see {log}")
    if unexpected:
        raise Fault(f"openroad reported {unexpected[0]}, see {log}")
    if not os.path.isfile(report):
        raise Fault(f"openroad wrote no report {report}")
    return report


def parse(path, lefs):
    with open(path) as stream:
        lines = stream.read().splitlines()
    if not lines or lines[-1] != "end":
        raise Fault(f"{path}: no end line, the report is cut short")

    read = {}
    widths = {}
    cells = {}
    pins = {}
    pin = None
    for number, line in enumerate(lines, 1):
        kind = line.split(" ", 1)[0]
        pattern = LINES.get(kind)
        match = pattern.fullmatch(line) if pattern else None
        if not match:
            raise Fault(f"{path}:{number}: unparsed line {line!r}")
        where = f"{path}:{number}"

        if kind == "end":
            if number != len(lines):
                raise Fault(f"{where}: end before the last line")
        elif kind == "lef":
            lef, names = match.group(1), match.group(2).split()
            if lef not in lefs or lef in read:
                raise Fault(f"{where}: unexpected lef line for {lef}")
            read[lef] = names
        elif kind == "layer":
            widths[match.group(1)] = float(match.group(2))
        elif kind == "cell":
            cell, orient, count = match.group(1), match.group(2), int(match.group(3))
            if (cell, orient) in cells:
                raise Fault(f"{where}: second {cell} {orient}")
            cells[cell, orient] = {"pins": count, "width": float(match.group(4)), "height": float(match.group(5))}
            pin = None
        elif kind == "pin":
            cell, orient, name, count = match.group(1), match.group(2), match.group(3), int(match.group(4))
            if (cell, orient) not in cells or (cell, orient, name) in pins:
                raise Fault(f"{where}: pin {name} out of place")
            pin = (cell, orient, name)
            pins[pin] = {"count": count, "points": []}
        elif kind == "ap":
            key = (match.group(1), match.group(2), match.group(3))
            if key != pin:
                raise Fault(f"{where}: access point outside its pin's lines")
            x, y, layer = float(match.group(4)), float(match.group(5)), match.group(6)
            box = cells[key[:2]]
            if layer not in widths:
                raise Fault(f"{where}: no width for layer {layer}")
            if not (0 <= x <= box["width"] and 0 <= y <= box["height"]):
                raise Fault(f"{where}: access point ({x:.3f}, {y:.3f}) outside the cell")
            pins[key]["points"].append((x, y, layer))

    missing = [lef for lef in lefs if lef not in read]
    if missing:
        raise Fault(f"{path}: no line for {', '.join(missing)}")
    order = []
    for lef in lefs:
        for cell in read[lef]:
            if cell in order:
                raise Fault(f"{path}: {cell} read twice")
            order.append(cell)
    stray = sorted({cell for cell, _ in cells} - set(order))
    if stray:
        raise Fault(f"{path}: cell lines for {', '.join(stray)}, which no LEF gave")

    names = {}
    for cell in order:
        for orient in ORIENTS:
            if (cell, orient) not in cells:
                raise Fault(f"{path}: no line for {cell} in {orient}")
            found = [key[2] for key in pins if key[:2] == (cell, orient)]
            if len(found) != cells[cell, orient]["pins"]:
                raise Fault(f"{path}: {cell} {orient} has {len(found)} pin lines of {cells[cell, orient]['pins']}")
            if set(found) != set(names.setdefault(cell, found)):
                raise Fault(f"{path}: {cell} {orient} has other pins than {ORIENTS[0]}")
    for key, entry in pins.items():
        if len(entry["points"]) != entry["count"]:
            raise Fault(f"{path}: {' '.join(key)} has {len(entry['points'])} access point lines of {entry['count']}")
    return order, names, widths, pins


def apart(points, widths):
    # points within half the wire width of each other in x and y, directly or through others, count once
    groups = list(range(len(points)))

    def root(index):
        while groups[index] != index:
            index = groups[index]
        return index

    for first in range(len(points)):
        for second in range(first + 1, len(points)):
            x1, y1, layer1 = points[first]
            x2, y2, layer2 = points[second]
            reach = widths[layer1] / 2 + 1e-6
            if layer1 == layer2 and abs(x1 - x2) <= reach and abs(y1 - y2) <= reach:
                groups[root(second)] = root(first)
    return len({root(index) for index in range(len(points))})


def evaluate(order, names, widths, pins):
    rows = []
    for cell in order:
        for name in names[cell]:
            for orient in ORIENTS:
                points = pins[cell, orient, name]["points"]
                rows.append((cell, name, orient, len(points), apart(points, widths), points))
    return rows


def write_page(path, rows, order, version, result):
    cells = ", ".join(order)
    text = [
        ".. generated by scripts/pin_access.py",
        "",
        "Pin access study",
        "================",
        "",
        "Every library cell is placed once in each orientation on rows of ncl_site, and the pin access step of OpenROAD's",
        f"detailed router (``pin_access``, OpenROAD {version}) finds the access points of its signal pins. Every signal pin",
        f"must have at least {MINIMUM} access points apart from each other in every orientation, so that a route can still",
        "reach the pin when a wire of another net covers one of them. Pins of USE POWER or GROUND (VPWR, VGND, VPB, VNB)",
        "are not checked.",
        "",
        "Setup",
        "-----",
        "",
        "The block has an N row under an FS row, with one row and two sites of margin around them. R0 and MY (DEF N and FN)",
        "are placed on the N row, MX and R180 (DEF FS and S) on the FS row, with two empty sites between instances. The met1",
        "tracks are horizontal at a pitch of 0.37 um from 0.185 um and the met2 tracks vertical at a pitch of 0.48 um from",
        "0.24 um, both as in the cell template. The li1, met3, met4 and met5 tracks are those of the sky130_fd_sc_hd",
        "technology LEF, and signal routing is allowed on met1 to met5. One OpenROAD thread is used.",
        "",
        "The access points are read from the block's list of access points, which names the master pin of each point but",
        "not its instance. The orientations are therefore run one at a time, with only the signal pins of that orientation",
        "on nets, since pin access skips pins without a net. A pin that gets no access point stops ``pin_access`` with",
        "DRT-0073. It is then taken off its net, counted with no point, and the orientation is run again.",
        "",
        "The found column counts every point that ``pin_access`` left on the pin. It often leaves several points a few",
        "tens of nanometres apart at one spot, for example on an li1 track and at the pin's centre. Points on the same",
        "layer that lie within half the layer's wire width of each other in x and in y, directly or through other points,",
        "are counted as one in the apart column, and only that column is checked. The points are given in the cell's own",
        "coordinates in um, as drawn in its LEF. No route is made, and no routing rule is checked beyond what",
        "``pin_access`` checks for each point.",
        "",
        "Results",
        "-------",
        "",
        f"The run over {cells} gave ``pins: {result}``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - cell",
        "     - pin",
        "     - orientation",
        "     - found",
        "     - apart",
        "     - points",
    ]
    for cell, name, orient, found, separate, points in rows:
        ordered = sorted(points, key=lambda point: (point[2], point[0], point[1]))
        listed = "; ".join(f"({x:.3f}, {y:.3f}) {layer}" for x, y, layer in ordered) or "none"
        text += [
            f"   * - {cell}",
            f"     - {name}",
            f"     - {orient} ({DEF_ORIENTS[orient]})",
            f"     - {found}",
            f"     - {separate}",
            f"     - {listed}",
        ]
    signal = {cell for cell, *_ in rows}
    bare = [cell for cell in order if cell not in signal]
    if bare:
        verbs = "has no signal pin and is" if len(bare) == 1 else "have no signal pins and are"
        text += ["", f"{', '.join(bare)} {verbs} placed only."]
    text += ["", "This page is made by ``make pins``.", ""]
    directory = os.path.dirname(path)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(path, "w") as stream:
        stream.write("\n".join(text))


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def openroad_version():
    try:
        result = subprocess.run(["openroad", "-version"], capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise Fault("openroad -version did not run")
    lines = result.stdout.split()
    if result.returncode != 0 or not lines:
        raise Fault("openroad -version gave no version")
    return lines[0]


def main(argv):
    parser = argparse.ArgumentParser(prog="pin_access.py")
    parser.add_argument("lefs", nargs="+", metavar="CELL.lef")
    parser.add_argument("--site", default=os.path.join(ROOT, "build", "lef", "ncl_site.lef"))
    parser.add_argument("--tech")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "pins"))
    parser.add_argument("--page")
    args = parser.parse_args(argv)

    tech = args.tech
    if tech is None:
        if not os.environ.get("PDK_ROOT"):
            print("pins: PDK_ROOT is not set")
            print("pins: FAIL, no technology LEF")
            return 1
        tech = os.path.join(os.environ["PDK_ROOT"], TECH_LEF)

    lefs = [os.path.abspath(lef) for lef in args.lefs]
    inputs = [os.path.abspath(tech), os.path.abspath(args.site)] + lefs
    problems = [problem for problem in map(check_input, inputs) if problem]
    if len(set(lefs)) != len(lefs):
        problems.append("a cell LEF is given twice")
    if problems:
        for problem in problems:
            print(f"pins: {problem}")
        print(f"pins: FAIL, {len(problems)} input problem(s)")
        return 1

    try:
        report = run_openroad(inputs[0], inputs[1], lefs, os.path.abspath(args.run))
        order, names, widths, pins = parse(report, lefs)
        version = openroad_version() if args.page else None
    except Fault as fault:
        print(f"pins: {fault}")
        print("pins: FAIL, no access point count")
        return 1

    rows = evaluate(order, names, widths, pins)
    short = [row for row in rows if row[4] < MINIMUM]
    for cell, name, orient, found, separate, _ in short:
        extra = f" ({found} found by pin_access, all at one spot)" if found != separate else ""
        print(f"pins: {cell} {name} {orient} has {separate} access point(s){extra}")

    pin_count = sum(len(names[cell]) for cell in order)
    if short:
        result = f"FAIL, {len(short)} of {len(rows)} pin orientations have fewer than {MINIMUM} access points"
    else:
        result = f"PASS, {plural(pin_count, 'signal pin')} of {plural(len(order), 'cell')}, each with at least {MINIMUM} access points in every orientation"
    if args.page:
        write_page(args.page, rows, order, version, result)
    print(f"pins: {result}")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
