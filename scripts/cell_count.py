import argparse
import os
import re
import sys

INSTANCE = re.compile(r"(?P<master>[A-Za-z_]\w*)\s+(?P<name>\\\S+|[A-Za-z_][\w$]*)\s*\((?P<pins>.*)\)$", re.DOTALL)
PINS = re.compile(r"\s*(\.\w+\s*\([^()]*\)\s*(,\s*\.\w+\s*\([^()]*\)\s*)*)?$")
DECLARATIONS = ("input", "output", "inout", "wire", "assign")


class Failure(Exception):
    pass


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


def text_of(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    with open(path, errors="replace") as handle:
        return handle.read()


# Yosys's netlist, statement by statement; every statement must be a declaration or an instance of a library cell
def netlist_counts(path, cells):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text_of(path), flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    if not text.strip():
        raise Failure(f"{path}: empty")
    counts = dict.fromkeys(cells, 0)
    modules = 0
    inside = False
    for match in re.finditer(r"[^;]*;|[^;]+$", text, re.DOTALL):
        statement = match.group(0)
        body = statement.strip().rstrip(";").strip()

        # endmodule carries no semicolon, so it leads the statement after it
        while body.startswith("endmodule"):
            if not inside:
                raise Failure(f"{path}:{line_of(text, match.start() + statement.index(body))}: endmodule outside a module")
            inside = False
            body = body[len("endmodule"):].strip()
        where = f"{path}:{line_of(text, match.start() + statement.index(body))}" if body else path
        if not body:
            continue
        if not statement.rstrip().endswith(";"):
            raise Failure(f"{where}: cannot read {body.splitlines()[0]!r}")
        words = body.split()
        if words[0] == "module":
            if inside:
                raise Failure(f"{where}: a module inside a module")
            inside = True
            modules += 1
            continue
        if not inside:
            raise Failure(f"{where}: cannot read {body.splitlines()[0]!r} outside a module")
        if words[0] in DECLARATIONS:
            continue
        instance = INSTANCE.match(body)
        if not instance or not PINS.match(instance.group("pins")):
            raise Failure(f"{where}: cannot read {body.splitlines()[0]!r}")
        if instance.group("master") not in counts:
            raise Failure(f"{where}: {instance.group('name')} is a {instance.group('master')}, which is no library cell")
        counts[instance.group("master")] += 1
    if inside:
        raise Failure(f"{path}: a module is not closed by endmodule")
    if not modules:
        raise Failure(f"{path}: no module")
    return counts


def def_counts(path, cells):
    counts = dict.fromkeys(cells, 0)
    declared = None
    listed = 0
    inside = False
    closed = False
    statement = ""
    for line_number, line in enumerate(text_of(path).splitlines(), 1):
        words = line.split()
        where = f"{path}:{line_number}"
        if inside:
            if words[:2] == ["END", "COMPONENTS"]:
                if statement:
                    raise Failure(f"{where}: the component before END COMPONENTS is not closed by a semicolon")
                inside = False
                closed = True
                continue
            statement += " " + line
            if not line.rstrip().endswith(";"):
                continue
            parts = statement.split()
            statement = ""
            if len(parts) < 3 or parts[0] != "-":
                raise Failure(f"{where}: cannot read the component ending here")
            if parts[2] not in counts:
                raise Failure(f"{where}: {parts[1]} is a {parts[2]}, which is no library cell")
            counts[parts[2]] += 1
            listed += 1
        elif words[:1] == ["COMPONENTS"]:
            if declared is not None:
                raise Failure(f"{where}: a second COMPONENTS section")
            if len(words) != 3 or not words[1].isdigit() or words[2] != ";":
                raise Failure(f"{where}: cannot read {line.strip()!r}")
            declared = int(words[1])
            inside = True
    if declared is None:
        raise Failure(f"{path}: no COMPONENTS")
    if not closed:
        raise Failure(f"{path}: COMPONENTS is not closed")
    if listed != declared:
        raise Failure(f"{path}: COMPONENTS declares {declared} and lists {listed}")
    return counts


def check(args):
    cells = list(dict.fromkeys(args.cells))
    unknown = [cell for cell in args.physical if cell not in cells]
    if unknown:
        raise Failure(f"--physical names {', '.join(unknown)}, which is not among the cells")
    in_netlist = netlist_counts(args.netlist, cells)
    in_def = def_counts(args.def_file, cells)

    width = max(len(cell) for cell in cells)
    print(f"cell_count: {'cell':<{width}} {'netlist':>7} {'def':>5}")
    for cell in cells:
        shown = "-" if cell in args.physical else in_netlist[cell]
        print(f"cell_count: {cell:<{width}} {shown:>7} {in_def[cell]:>5}")

    # taps and fills come from the flow, every other cell from the netlist
    absent = [cell for cell in cells if cell not in args.physical and not in_netlist[cell]]
    if absent:
        raise Failure(f"{args.netlist}: no {', '.join(absent)}")
    absent = [cell for cell in cells if not in_def[cell]]
    if absent:
        raise Failure(f"{args.def_file}: no {', '.join(absent)}")
    for cell in cells:
        if cell not in args.physical and in_netlist[cell] != in_def[cell]:
            raise Failure(f"{args.def_file}: {in_def[cell]} {cell} against {in_netlist[cell]} in {args.netlist}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--physical", action="append", default=[], help="a cell that the flow places, absent from the netlist")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    try:
        check(args)
    except Failure as failure:
        print(f"cell_count: FAIL {failure}")
        return 1
    print("cell_count: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
