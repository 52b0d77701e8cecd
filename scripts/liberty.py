import os
import re

SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLE = "total_output_net_capacitance"
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}

TOKENS = re.compile(r'(?P<space>(?:\s|\\[ \t]*\r?\n)+)|(?P<comment>/\*.*?\*/)|(?P<string>"(?:[^"\\\n]|\\.)*")'
                    r'|(?P<mark>[(){}:;,])|(?P<open>/\*|")|(?P<word>[^\s(){}:;,"\\]+)', re.S)


class Failure(Exception):
    pass


class Group:
    def __init__(self, kind, arguments, line):
        self.kind = kind
        self.arguments = arguments
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, *arguments):
        return [group for group in self.groups if group.kind == kind and tuple(group.arguments[:len(arguments)]) == arguments]

    def value(self, name):
        return self.simple[name][0] if name in self.simple else None


def tokens(path, text):
    found = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKENS.match(text, position)
        if not match:
            raise Failure(f"{path}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind == "open":
            raise Failure(f"{path}:{line}: unclosed {'comment' if match.group() == '/*' else 'string'}")
        if kind == "string":
            found.append(("string", re.sub(r"\\[ \t]*\r?\n", "", match.group()[1:-1]), line))
        elif kind in ("mark", "word"):
            found.append((kind, match.group(), line))
        line += text.count("\n", position, match.end())
        position = match.end()
    found.append(("end", "end of file", line))
    return found


def parse_liberty(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    with open(path) as file:
        text = file.read()
    items = tokens(path, text)
    index = 0

    def take(*expected):
        nonlocal index
        kind, value, line = items[index]
        if expected and kind not in expected and not (kind == "mark" and value in expected):
            raise Failure(f"{path}:{line}: expected {' or '.join(expected)}, found {value!r}")
        index += 1
        return kind, value, line

    def statements(group):
        while True:
            kind, value, line = items[index]
            if (kind, value) == ("mark", "}"):
                if group.kind is None:
                    raise Failure(f"{path}:{line}: '}}' closes no group")
                take()
                return
            if kind == "end":
                if group.kind is not None:
                    raise Failure(f"{path}:{group.line}: group {group.kind} is not closed by the end of the file")
                return
            if kind != "word":
                raise Failure(f"{path}:{line}: expected a name, found {value!r}")
            take()
            mark = take(":", "(")[1]
            if mark == ":":
                attribute = take("word", "string")[1]
                take(";")
                group.simple[value] = (attribute, line)
                continue
            arguments = []
            if items[index][:2] == ("mark", ")"):
                take()
            else:
                arguments.append(take("word", "string")[1])
                while take(",", ")")[1] == ",":
                    arguments.append(take("word", "string")[1])
            if take("{", ";")[1] == "{":
                child = Group(value, arguments, line)
                statements(child)
                group.groups.append(child)
            else:
                group.complex.setdefault(value, []).append((arguments, line))

    top = Group(None, [], 1)
    statements(top)
    libraries = top.find("library")
    if len(libraries) != 1 or len(top.groups) != 1:
        raise Failure(f"{path}: expected one library group, found {len(top.groups)} groups")
    return libraries[0]


# the units that every reader of the project's Liberty files works in
def require_units(path, library, reader):
    for name, unit in UNITS.items():
        if library.value(name) != unit:
            line = library.simple.get(name, (None, library.line))[1]
            raise Failure(f"{path}:{line}: {name} is {library.value(name)}, {reader} is written for {unit}")
    words, line = library.complex.get("capacitive_load_unit", [([], library.line)])[0]
    try:
        scale = float(words[0]) if len(words) == 2 else None
    except ValueError:
        scale = None
    if scale != 1 or words[1].lower() != "pf":
        raise Failure(f"{path}:{line}: capacitive_load_unit is not (1, pf)")


def numbers(path, entries, what):
    values = []
    for text in entries:
        text = text.strip()
        try:
            float(text)
        except ValueError:
            raise Failure(f"{path}: {what} holds {text!r}, not a number")
        values.append(text)
    return values


def read_table(path, library, group):
    name = group.arguments[0] if group.arguments else None
    templates = library.find("lu_table_template", name) + library.find("power_lut_template", name)
    if len(templates) != 1:
        raise Failure(f"{path}:{group.line}: {group.kind} names no template of the library")
    template = templates[0]
    indices = []
    for name in ("index_1", "index_2"):
        entries = group.complex.get(name) or template.complex.get(name)
        if not entries or len(entries[0][0]) != 1:
            raise Failure(f"{path}:{group.line}: {group.kind} has no {name}")
        indices.append(numbers(f"{path}:{entries[0][1]}", entries[0][0][0].split(","), name))
    if "values" not in group.complex:
        raise Failure(f"{path}:{group.line}: {group.kind} has no values")
    arguments, line = group.complex["values"][0]
    rows = [numbers(f"{path}:{line}", row.split(","), "values") for row in arguments]
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        shape = f"{len(rows)} rows of {sorted(set(len(row) for row in rows))}"
        raise Failure(f"{path}:{line}: values of {group.kind} are {shape}, index_1 has {len(indices[0])} and index_2 {len(indices[1])}")
    variables = [template.value("variable_1"), template.value("variable_2")]
    if variables[0] in SLEW_VARIABLES and variables[1] == LOAD_VARIABLE:
        slew_first = True
    elif variables[1] in SLEW_VARIABLES and variables[0] == LOAD_VARIABLE:
        slew_first = False
    else:
        raise Failure(f"{path}:{template.line}: template {template.arguments[0]} indexes {variables}, not a transition and a load")
    return {"slew_first": slew_first, "indices": indices, "rows": rows, "line": group.line}


def nearest(index, target):
    best = 0
    for position, value in enumerate(index):
        if abs(float(value) - target) < abs(float(index[best]) - target) - 1e-12:
            best = position
    return best


def entry(table, slew, load):
    slews, loads = table["indices"] if table["slew_first"] else table["indices"][::-1]
    row, column = nearest(slews, slew), nearest(loads, load)
    value = table["rows"][row][column] if table["slew_first"] else table["rows"][column][row]
    return slews[row], loads[column], value
