import argparse
import json
import os
import queue
import re
import shlex
import subprocess
import sys
import tempfile
import threading
import tomllib
from dataclasses import dataclass, field

from liberty import Failure, parse_liberty, read_table, require_units

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "kit", "bench.sp")
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_CORNER = "tt_025C_1v80"
NGSPICE_MODELS = "sky130A/libs.tech/ngspice/sky130.lib.spice"
DRIVER = "sky130_fd_sc_hd__inv_1"
TIMEOUT = 600

# the include list of signoff's own decks, process substituted
MODELS = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
MONTE_CARLO = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]


@dataclass
class Comparison:
    key: str
    pairing: str
    library: str
    kit: str
    kit_label: str
    states: list
    bounds: dict
    merged: dict
    kit_liberty: bool = False
    # the library cell's inputs among the bench's two, and its output
    pins: str = "ab"
    output: str = "Q"

    @property
    def name(self):
        return self.key.split(":", 1)[1]


COMPARISONS = [
    Comparison("study:th22_maj3", "th22.sp", "ncl_th22_1", "sky130_fd_sc_hd__maj3_1",
               "sky130_fd_sc_hd__maj3_1 with X fed back to C",
               [(0, 0, 0), (1, 0, 0), (0, 1, 0), (1, 0, 1), (0, 1, 1), (1, 1, 1)],
               {"delay": 0.8, "energy": 0.75}, {"C": "X"}),
    Comparison("study:th12_or2", "th12.sp", "ncl_th12_1", "sky130_fd_sc_hd__or2_1",
               "sky130_fd_sc_hd__or2_1",
               [(0, 0, 0), (1, 0, 1), (0, 1, 1), (1, 1, 1)],
               {"delay": 1.0, "energy": 1.0}, {}, kit_liberty=True),
    Comparison("study:th22_2_maj3_2", "th22_2.sp", "ncl_th22_2", "sky130_fd_sc_hd__maj3_2",
               "sky130_fd_sc_hd__maj3_2 with X fed back to C",
               [(0, 0, 0), (1, 0, 0), (0, 1, 0), (1, 0, 1), (0, 1, 1), (1, 1, 1)],
               {"delay": 1.0, "energy": 1.0}, {"C": "X"}),
    Comparison("study:buf_2_buf_2", "buf_2.sp", "ncl_buf_2", "sky130_fd_sc_hd__buf_2",
               "sky130_fd_sc_hd__buf_2",
               [(0, 0, 0), (1, 0, 1)],
               {"delay": 1.0, "energy": 1.0}, {}, kit_liberty=True, pins="a", output="X"),
]
# the pairs run without --pairs, which leave out the drive-2 pairs until their cells are in the library
DEFAULT_PAIRS = ["th22_maj3", "th12_or2"]

SIDES = {"l": "library", "k": "kit"}
EDGES = ["r1", "f1", "r2", "f2"]
WINDOWS = ["w1", "w2", "w3", "w4"]
# charge into a pin over the step of its rising edge, by wavefront: A rises first in the first DATA wavefront
CHARGES = {("a", 0): "ca1", ("b", 0): "cb2", ("b", 2): "cb5", ("a", 2): "ca6"}
CROSSINGS = [f"{pin}{edge}" for pin in "abq" for edge in EDGES]
SLEWS = [f"s{pin}{edge}" for pin in "abq" for edge in EDGES]
MEASURES = [f"{name}_{side}" for side in SIDES for name in CROSSINGS + SLEWS + WINDOWS + list(CHARGES.values())]
STATE_VALUES = [f"{name}_{side}" for side in SIDES for name in ("base", "leak", "out")]

# figure, unit, scale from SI
FIGURES = [
    ("delay rise", "ps", 1e12),
    ("delay fall", "ps", 1e12),
    ("slew rise", "ps", 1e12),
    ("slew fall", "ps", 1e12),
    ("energy DATA", "fJ", 1e15),
    ("energy NULL", "fJ", 1e15),
    ("energy cycle", "fJ", 1e15),
    ("capacitance A", "fF", 1e15),
    ("capacitance B", "fF", 1e15),
]
BOUNDED = {"delay": ["delay rise", "delay fall"], "energy": ["energy cycle"]}

# tolerance of each kind of figure against the Liberty of the same corner
TOLERANCES = {"area": 0.001, "delay": 0.15, "slew": 0.1, "energy": 0.15, "leakage": 0.05, "capacitance": 0.1}
# kit side's delay against the kit's Liberty, by the model set of the run. The combined models, which every other
# run uses, make the kit cell slower than its Liberty, so their tolerance is wider.
KIT_TOLERANCES = {"combined": 0.2, "ngspice": 0.1}


class Fault(Exception):
    pass


@dataclass
class Row:
    figure: str
    corner: str
    condition: str
    library: float
    kit: float
    unit: str

    @property
    def ratio(self):
        if self.kit == 0:
            raise Fault(f"{self.figure} at {self.corner}, {self.condition}: the kit cell's figure is zero")
        return self.library / self.kit

    @property
    def worse(self):
        if self.library > self.kit:
            return "library"
        if self.kit > self.library:
            return "kit"
        return "equal"


@dataclass
class Bound:
    key: str
    figure: str
    limit: float
    worst: Row = None
    rows: list = field(default_factory=list)

    @property
    def met(self):
        return self.worst.ratio <= self.limit


def read_corners(path):
    try:
        with open(path, "rb") as stream:
            limits = tomllib.load(stream)
    except OSError as error:
        raise Fault(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Fault(f"{path}: {error}")
    corners = limits.get("corner", [])
    if not corners:
        raise Fault(f"{path}: no [[corner]]")
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise Fault(f"{path}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
    return corners


def model_includes(process):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Fault("PDK_ROOT is not set")
    paths = [os.path.join(pdk_root, "sky130A/libs.tech/combined", name.format(process=process)) for name in MODELS]
    for path in paths:
        if not os.path.isfile(path):
            raise Fault(f"{path} is missing")
    return paths


def netlists(folder, comparison):
    paths = {cell: os.path.abspath(os.path.join(folder, f"{cell}.spice"))
             for cell in (DRIVER, comparison.library, comparison.kit)}
    missing = [path for path in paths.values() if not os.path.isfile(path)]
    if missing:
        cells = " ".join(cell for cell, path in paths.items() if path in missing)
        raise Fault(f"{', '.join(missing)} missing; run signoff extract signoff/ncl.toml {cells}")
    for cell, path in paths.items():
        with open(path) as stream:
            if not re.search(rf"^\.subckt {re.escape(cell)}\s", stream.read(), re.M | re.I):
                raise Fault(f"{path}: no .subckt {cell}")
    return paths


def ngspice_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise Fault("PDK_ROOT is not set")
    path = os.path.join(pdk_root, NGSPICE_MODELS)
    if not os.path.isfile(path):
        raise Fault(f"{path} is missing")
    return path


def setup_text(corner, comparison, paths, models="combined"):
    lines = [f"* {comparison.library} against {comparison.kit} at {corner['name']} on the {models} models"]
    if models == "combined":
        lines += [f".param {item}" for item in MONTE_CARLO]
        lines += [f".include {path}" for path in model_includes(corner["process"])]
    else:
        lines.append(f".lib {ngspice_library()} {corner['process']}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".include {paths[cell]}" for cell in (DRIVER, comparison.library, comparison.kit)]
    lines.append(f".include {os.path.join(ROOT, 'benches', 'kit', comparison.pairing)}")
    return "\n".join(lines) + "\n"


def number(text, source, line):
    try:
        return float(text)
    except ValueError:
        raise Fault(f"{source}:{line}: cannot read the value '{text}'")


def read_output(text, source):
    """Measures of each load and leakage of each state from the bench's ngspice output."""
    loads = {}
    states = {}
    current = None
    for line, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("Error") or "failed!" in stripped:
            raise Fault(f"{source}:{line}: ngspice says '{stripped}'")
        words = stripped.split()
        if len(words) == 2 and words[0] == "load":
            current = loads.setdefault(number(words[1], source, line), {})
            continue
        if len(words) == 4 and words[0] == "state":
            key = tuple(int(number(word, source, line)) for word in words[1:])
            current = states.setdefault(key, {})
            continue
        match = re.match(r"(\w+)\s*=\s*(\S+)", stripped)
        if match and match.group(1) in MEASURES + STATE_VALUES:
            if current is None:
                raise Fault(f"{source}:{line}: {match.group(1)} before any load or state")
            current[match.group(1)] = number(match.group(2), source, line)
    if not loads:
        raise Fault(f"{source}: no load was run")
    for load, values in loads.items():
        missing = [name for name in MEASURES if name not in values]
        if missing:
            raise Fault(f"{source}: load {load:g} F has no measure {', '.join(missing)}")
    for state, values in states.items():
        missing = [name for name in STATE_VALUES if name not in values]
        if missing:
            raise Fault(f"{source}: state {state} has no {', '.join(missing)}")
    return loads, states


@dataclass
class Wavefront:
    pin: str
    edge: str
    input_slew: float
    delay: float
    slew: float
    energy: float


def wavefronts(values, side, vdd, load, source, pins="ab"):
    """The four wavefronts of one side at one load, each with the input that switched Q."""
    def get(name):
        return values[f"{name}_{side}"]

    found = []
    firsts = [min(get(f"{pin}{edge}") for pin in pins) for edge in EDGES]
    for index, edge in enumerate(EDGES):
        output = get(f"q{edge}")
        later = firsts[index + 1] if index + 1 < len(EDGES) else float("inf")
        if not firsts[index] < output < later:
            raise Fault(f"{source}: {SIDES[side]} side, Q at {output:.4g} s is outside wavefront {index + 1}")
        before = {pin: get(f"{pin}{edge}") for pin in pins if get(f"{pin}{edge}") < output}
        pin = max(before, key=before.get)
        energy = -vdd * get(WINDOWS[index])
        if edge.startswith("r"):
            energy -= load * vdd * vdd
        found.append(Wavefront(pin, "rise" if edge.startswith("r") else "fall", get(f"s{pin}{edge}"),
                               output - before[pin], get(f"sq{edge}"), energy))
    return found


def side_figures(values, side, vdd, load, source, pins="ab"):
    """Figures of one side at one load, each the worse of the two input orders."""
    found = wavefronts(values, side, vdd, load, source, pins)
    figures = {
        "delay rise": max(found[0].delay, found[2].delay),
        "delay fall": max(found[1].delay, found[3].delay),
        "slew rise": max(found[0].slew, found[2].slew),
        "slew fall": max(found[1].slew, found[3].slew),
        "energy DATA": max(found[0].energy, found[2].energy),
        "energy NULL": max(found[1].energy, found[3].energy),
        "energy cycle": max(found[0].energy + found[1].energy, found[2].energy + found[3].energy),
    }
    for pin in pins:
        figures[f"capacitance {pin.upper()}"] = capacitance(values, side, vdd, found, pin, source)
    return figures


def capacitance(values, side, vdd, found, pin, source):
    """Charge into a pin over the rising edge with which it switched Q, over the supply."""
    switching = [values[f"{CHARGES[(pin, index)]}_{side}"] / vdd for index in (0, 2) if found[index].pin == pin]
    if not switching:
        raise Fault(f"{source}: {SIDES[side]} side, no rising edge of {pin.upper()} switches Q")
    return max(switching)


def leakage(states, side, vdd, wanted, source, figure="leak", pins="ab", output="Q"):
    figures = {}
    for state in wanted:
        values = states.get(state)
        if values is None:
            raise Fault(f"{source}: state {state} was not run")
        held = values[f"out_{side}"] > vdd / 2
        if held != bool(state[2]):
            raise Fault(f"{source}: {SIDES[side]} side does not hold {output}={state[2]} with {inputs_of(state, pins)}")
        figures[state] = values[f"{figure}_{side}"]
    return figures


def inputs_of(state, pins="ab"):
    return " ".join(f"{pin.upper()}={state[index]}" for index, pin in enumerate("ab") if pin in pins)


def state_name(state, pins="ab", output="Q"):
    return f"{inputs_of(state, pins)} {output}={state[2]}"


def compare(loads, states, corner, comparison, source):
    rows = []
    vdd = corner["vdd"]
    for load in sorted(loads):
        library = side_figures(loads[load], "l", vdd, load, source, comparison.pins)
        kit = side_figures(loads[load], "k", vdd, load, source, comparison.pins)
        for figure, unit, scale in figures_of(comparison):
            condition = f"{load * 1e15:g} fF"
            rows.append(Row(figure, corner["name"], condition, library[figure] * scale, kit[figure] * scale, unit))
    library = leakage(states, "l", vdd, comparison.states, source, pins=comparison.pins, output=comparison.output)
    kit = leakage(states, "k", vdd, comparison.states, source, pins=comparison.pins, output=comparison.output)
    for state in comparison.states:
        rows.append(Row("leakage", corner["name"], state_name(state, comparison.pins, comparison.output),
                        library[state] * 1e12, kit[state] * 1e12, "pW"))
    return rows


def figures_of(comparison):
    return [item for item in FIGURES
            if not item[0].startswith("capacitance ") or item[0][-1].lower() in comparison.pins]


def choose(names):
    """The comparisons named, in the order of COMPARISONS, or every one for all."""
    known = {comparison.name: comparison for comparison in COMPARISONS}
    if names == ["all"]:
        return list(COMPARISONS)
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise Fault(f"--pairs: no pair {', '.join(unknown) or 'given'}; the pairs are {', '.join(known)} or all")
    return [comparison for comparison in COMPARISONS if comparison.name in names]


def judge(comparison, rows):
    bounds = []
    for name, limit in comparison.bounds.items():
        bound = Bound(comparison.key, name, limit, rows=[row for row in rows if row.figure in BOUNDED[name]])
        if not bound.rows:
            raise Fault(f"{comparison.key}: no {name} figure to judge")
        bound.worst = max(bound.rows, key=lambda row: row.ratio)
        bounds.append(bound)
    return bounds


def verdict(bound):
    worst = bound.worst
    state = "met" if bound.met else "unmet"
    return (f"{bound.key} {bound.figure}: {state}, at most {bound.worst.ratio:.3f} times the kit cell's against "
            f"{bound.limit:g} ({worst.figure}, {worst.corner}, {worst.condition})")




def liberty_library(path):
    try:
        library = parse_liberty(path)
        require_units(path, library, "the kit comparison")
    except Failure as failure:
        raise Fault(str(failure))
    return library


def liberty_cell(library, cell, path):
    cells = library.find("cell", cell)
    if not cells:
        raise Fault(f"{path}: no cell {cell}")
    return cells[0]


def interpolate(table, slew, load):
    """Bilinear in input slew (ns) and load (pF), extended linearly beyond the grid."""
    indices = [[float(value) for value in index] for index in table["indices"]]
    rows = [[float(value) for value in row] for row in table["rows"]]
    if table["slew_first"]:
        slews, loads, values = indices[0], indices[1], rows
    else:
        slews, loads, values = indices[1], indices[0], [list(column) for column in zip(*rows)]

    def bracket(grid, point):
        upper = next((index for index in range(1, len(grid)) if grid[index] >= point), len(grid) - 1)
        lower = upper - 1
        return lower, upper, (point - grid[lower]) / (grid[upper] - grid[lower])

    i, j, u = bracket(slews, slew)
    k, m, v = bracket(loads, load)
    low = values[i][k] + (values[i][m] - values[i][k]) * v
    high = values[j][k] + (values[j][m] - values[j][k]) * v
    return low + (high - low) * u


def arc_tables(library, cell, pin, kind, path):
    """Every when-group's table of a kind (cell_rise, fall_transition, rise_power ...) from a pin."""
    tables = []
    for output in cell.find("pin"):
        for arc in output.groups:
            if arc.kind in ("timing", "internal_power") and arc.value("related_pin") == pin:
                for group in arc.find(kind):
                    try:
                        tables.append(read_table(path, library, group))
                    except Failure as failure:
                        raise Fault(str(failure))
    if not tables:
        raise Fault(f"{path}: no {kind} of {cell.arguments[0]} from {pin}")
    return tables


def liberty_value(library, cell, pin, kind, slew, load, path):
    """The slowest when-group's value."""
    return max(interpolate(table, slew * 1e9, load * 1e12) for table in arc_tables(library, cell, pin, kind, path))


def liberty_leakage(cell, state, path, pins="ab", output="Q"):
    values = {pin.upper(): state[index] for index, pin in enumerate("ab") if pin in pins}
    values[output] = state[2]
    for group in cell.find("leakage_power"):
        literals = (group.value("when") or "").split("&")
        if all(values.get(literal.lstrip("!")) == (0 if literal.startswith("!") else 1) for literal in literals):
            return float(group.value("value")) * 1e-9
    raise Fault(f"{path}: no leakage_power of {cell.arguments[0]} for {state_name(state, pins, output)}")


def liberty_capacitance(cell, pin, path):
    for group in cell.find("pin", pin):
        if group.value("capacitance") is not None:
            return float(group.value("capacitance")) * 1e-12
    raise Fault(f"{path}: no capacitance of {cell.arguments[0]} pin {pin}")


@dataclass
class Check:
    kind: str
    where: str
    bench: float
    liberty: float

    @property
    def deviation(self):
        if self.liberty == 0:
            raise Fault(f"{self.where}: the Liberty gives 0")
        return self.bench / self.liberty - 1

    @property
    def tolerance(self):
        return TOLERANCES[self.kind]


@dataclass
class KitCheck(Check):
    models: str = ""
    load: float = 0.0
    arc: str = ""
    slew: float = 0.0
    derate: float = 1.0
    cell: str = ""

    @property
    def tolerance(self):
        return KIT_TOLERANCES[self.models]


def checks(loads, states, corner, comparison, area, lib_path, source):
    """The library side's figures beside the Liberty of the same corner, which the characteriser simulated apart."""
    library = liberty_library(lib_path)
    cell = liberty_cell(library, comparison.library, lib_path)
    vdd = corner["vdd"]
    place = f"{comparison.library}, {corner['name']}"
    found = [Check("area", place, area, float(cell.value("area")))]
    for load in sorted(loads):
        fronts = wavefronts(loads[load], "l", vdd, load, source, comparison.pins)
        for index, front in enumerate(fronts):
            where = f"{place}, {load * 1e15:g} fF, {front.edge} from {front.pin.upper()}"
            pin = front.pin.upper()
            found.append(Check("delay", where, front.delay,
                               liberty_value(library, cell, pin, f"cell_{front.edge}", front.input_slew, load, lib_path) * 1e-9))
            found.append(Check("slew", where, front.slew,
                               liberty_value(library, cell, pin, f"{front.edge}_transition", front.input_slew, load, lib_path) * 1e-9))
        for first in (0, 2):
            data, null = fronts[first], fronts[first + 1]
            energy = sum(liberty_value(library, cell, front.pin.upper(), f"{front.edge}_power", front.input_slew, load, lib_path)
                         for front in (data, null)) * 1e-12
            found.append(Check("energy", f"{place}, {load * 1e15:g} fF, cycle with {data.pin.upper()} last",
                               data.energy + null.energy, energy))
        for pin in comparison.pins:
            found.append(Check("capacitance", f"{place}, {load * 1e15:g} fF, pin {pin.upper()}",
                               capacitance(loads[load], "l", vdd, fronts, pin, source),
                               liberty_capacitance(cell, pin.upper(), lib_path)))
    for state, power in leakage(states, "l", vdd, comparison.states, source, "base", comparison.pins,
                                comparison.output).items():
        found.append(Check("leakage", f"{place}, {state_name(state, comparison.pins, comparison.output)}", power,
                           liberty_leakage(cell, state, lib_path, comparison.pins, comparison.output)))
    return found


def disagreements(found):
    return [check for check in found if abs(check.deviation) > check.tolerance]


def bench_thresholds():
    """The fractions of the supply at which the bench takes delay (half) and slew (low and high)."""
    with open(BENCH) as stream:
        text = stream.read()
    found = {}
    for name in ("half", "low", "high"):
        match = re.search(rf"^let {name} = ([0-9.]+)\*vdd\s*$", text, re.M)
        if not match:
            raise Fault(f"{BENCH}: no let {name} = FRACTION*vdd")
        found[name] = float(match.group(1))
    return found


def liberty_number(library, name, path):
    if name not in library.simple:
        raise Fault(f"{path}:{library.line}: the library has no {name}")
    text, line = library.simple[name]
    try:
        return float(text), line
    except ValueError:
        raise Fault(f"{path}:{line}: {name} is {text!r}, not a number")


def kit_liberty(path, corner, thresholds):
    """The kit's Liberty and its slew derating, once its corner and thresholds are those of the bench."""
    library = liberty_library(path)
    conditions = library.value("default_operating_conditions")
    if conditions != corner["name"]:
        line = library.simple.get("default_operating_conditions", (None, library.line))[1]
        raise Fault(f"{path}:{line}: default_operating_conditions is {conditions}, not {corner['name']}")
    for name, wanted in (("nom_voltage", corner["vdd"]), ("nom_temperature", corner["temp"])):
        value, line = liberty_number(library, name, path)
        if abs(value - wanted) > 1e-9:
            raise Fault(f"{path}:{line}: {name} is {value:g}, {corner['name']} has {wanted:g}")
    for edge in ("rise", "fall"):
        for name, fraction in ((f"input_threshold_pct_{edge}", thresholds["half"]),
                               (f"output_threshold_pct_{edge}", thresholds["half"]),
                               (f"slew_lower_threshold_pct_{edge}", thresholds["low"]),
                               (f"slew_upper_threshold_pct_{edge}", thresholds["high"])):
            value, line = liberty_number(library, name, path)
            if abs(value - 100 * fraction) > 1e-6:
                raise Fault(f"{path}:{line}: {name} is {value:g}, the bench measures at {100 * fraction:g}%")
    derate, line = liberty_number(library, "slew_derate_from_library", path)
    if not derate > 0:
        raise Fault(f"{path}:{line}: slew_derate_from_library is {derate:g}")
    return library, derate


def kit_checks(loads, corner, comparison, library, derate, lib_path, models, source):
    """The kit side's delays beside the kit's own Liberty at the input slew and load of the bench."""
    cell = liberty_cell(library, comparison.kit, lib_path)
    found = []
    for load in sorted(loads):
        for front in wavefronts(loads[load], "k", corner["vdd"], load, source, comparison.pins):
            pin = front.pin.upper()
            arc = f"{front.edge} from {pin}"
            # the table's index is the slew between the thresholds divided by the derating
            slew = front.input_slew / derate
            delay = liberty_value(library, cell, pin, f"cell_{front.edge}", slew, load, lib_path) * 1e-9
            where = f"{comparison.kit}, {corner['name']}, {models} models, {load * 1e15:g} fF, {arc}"
            found.append(KitCheck("delay", where, front.delay, delay, models, load, arc, front.input_slew, derate,
                                  comparison.kit))
    return found


def lef_size(path, macro):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise Fault(f"{path}: {error.strerror}")
    match = re.search(rf"^\s*MACRO {re.escape(macro)}\s*$(.*?)^\s*END {re.escape(macro)}\s*$", text, re.M | re.S)
    if not match:
        raise Fault(f"{path}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        raise Fault(f"{path}: MACRO {macro} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def netlist_facts(path, cell, merged):
    """Device widths and extracted wiring of one cell; merged names a pin that the bench joins to the output."""
    devices = []
    wiring = {}
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0][0] in "Xx" and len(words) >= 6 and words[5].startswith("sky130_fd_pr__"):
                sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
                if "w" not in sizes:
                    raise Fault(f"{path}: device {words[0]} has no w")
                devices.append({"drain": words[1], "gate": words[2], "source": words[3],
                                "model": words[5].removeprefix("sky130_fd_pr__"), "w": float(sizes["w"])})
            elif words[0][0] in "Cc" and len(words) == 4:
                nets = [merged.get(net, net) for net in words[1:3]]
                if nets[0] != nets[1]:
                    for net in nets:
                        wiring[net] = wiring.get(net, 0.0) + float(words[3])
    output = "Q" if any("Q" in (device["drain"], device["source"]) for device in devices) else "X"
    stage = [device for device in devices if output in (device["drain"], device["source"])
             and {device["drain"], device["source"]} & {"VPWR", "VGND"} and device["gate"] not in merged]
    if not stage:
        raise Fault(f"{path}: no device drives {output} from a supply")
    inner = stage[0]["gate"]
    pfets = sorted({device["model"] for device in devices if "pfet" in device["model"]})

    def width(kind, nets):
        return sum(device["w"] for device in devices if kind in device["model"] and device["gate"] in nets)

    return {
        "cell": cell,
        "devices": len(devices),
        "pfets": ", ".join(pfets),
        "inner": inner,
        "inner devices": sum((device["drain"] == inner) + (device["source"] == inner) for device in devices),
        "output": output,
        "input width": min(device["w"] for device in devices if device["gate"] in ("A", "B")),
        "output nfet": sum(device["w"] for device in stage if "nfet" in device["model"]),
        "output pfet": sum(device["w"] for device in stage if "pfet" in device["model"]),
        "inner wiring": wiring.get(inner, 0.0) * 1e15,
        "output wiring": wiring.get(output, 0.0) * 1e15,
        "A wiring": wiring.get("A", 0.0) * 1e15,
        "B wiring": wiring.get("B", 0.0) * 1e15,
        "A gate": width("fet", ("A",)),
        "B gate": width("fet", ("B",)),
    }


FACT_ROWS = [
    ("devices", "devices", "{:d}"),
    ("pfet models", "pfets", "{}"),
    ("narrowest input device (um)", "input width", "{:g}"),
    ("output nfet, total width (um)", "output nfet", "{:g}"),
    ("output pfet, total width (um)", "output pfet", "{:g}"),
    ("internal node", "inner", "{}"),
    ("device terminals on the internal node", "inner devices", "{:d}"),
    ("internal node wiring (fF)", "inner wiring", "{:.2f}"),
    ("output wiring (fF)", "output wiring", "{:.2f}"),
    ("gate width on A (um)", "A gate", "{:g}"),
    ("gate width on B (um)", "B gate", "{:g}"),
    ("wiring on A (fF)", "A wiring", "{:.2f}"),
    ("wiring on B (fF)", "B wiring", "{:.2f}"),
]


def structure(library, kit):
    return (f"Both cells drive the output through an inverter from one internal node, which is switched through input "
            f"devices of {library['input width']:g} um in {library['cell']} and {kit['input width']:g} um in "
            f"{kit['cell']}. The internal node {library['inner']} carries {library['inner wiring']:.2f} fF of wiring "
            f"and {library['output nfet'] + library['output pfet']:g} um of output gate, against "
            f"{kit['inner wiring']:.2f} fF and {kit['output nfet'] + kit['output pfet']:g} um in the kit cell, and "
            f"{library['output']} carries {library['output wiring']:.2f} fF of wiring against "
            f"{kit['output wiring']:.2f} fF.")


def shortfalls(bounds, facts):
    """A sentence for each bound not met where the library cell is not the worse side."""
    library, kit = facts
    lines = []
    for bound in bounds:
        if bound.met or bound.worst.worse == "library":
            continue
        lines.append(f"The {bound.figure} bound is not met although {library['cell']} is ahead of the kit cell in every "
                     f"{bound.figure} figure. " + structure(library, kit) + " The library cell gains only through its "
                     f"device models and the {library['inner devices']} device terminals on its internal node against "
                     f"{kit['inner devices']}.")
    return lines


def causes(comparison, rows, facts, area):
    """A sentence for each kind of figure where the library cell is worse, from the netlists and LEF files."""
    library, kit = facts
    worse = [row for row in rows if row.worse == "library"]
    kinds = {row.figure.split()[0] for row in worse}
    lines = []
    if "area" in kinds:
        (lw, lh), (kw, kh) = area
        lines.append(f"The area is {lw * lh / (kw * kh):.2f} times the kit cell's. The row height of {lh:g} um against "
                     f"{kh:g} um accounts for a factor of {lh / kh:.2f}, and the width of {lw:g} um against {kw:g} um "
                     f"for {lw / kw:.2f}.")
    if "leakage" in kinds:
        highest = max((row for row in worse if row.figure == "leakage"), key=lambda row: row.ratio)
        sentence = (f"Leakage is higher because the pfets of {library['cell']} are {library['pfets']} and those of "
                    f"{kit['cell']} are {kit['pfets']}. The largest ratio is {highest.ratio:.0f}, at {highest.corner} "
                    f"in state {highest.condition}")
        if highest.condition.endswith("=0"):
            sentence += f", where the output pfet ({library['output pfet']:g} um) is off"
        lines.append(sentence + ".")
    timing = sorted({row.figure for row in worse if row.figure.split()[0] in ("delay", "slew")})
    if timing:
        lines.append(f"The {' and '.join(timing)} of {library['cell']} {'are' if len(timing) > 1 else 'is'} worse. "
                     + structure(library, kit))
    if "energy" in kinds:
        lines.append(f"The energy of {library['cell']} is higher. Every cycle charges the internal node and the output "
                     f"once, and in {library['cell']} they carry "
                     f"{library['inner wiring'] + library['output wiring']:.2f} fF of wiring and "
                     f"{library['output nfet'] + library['output pfet']:g} um of output gate, against "
                     f"{kit['inner wiring'] + kit['output wiring']:.2f} fF and "
                     f"{kit['output nfet'] + kit['output pfet']:g} um in {kit['cell']}.")
    for pin in comparison.pins.upper():
        if f"capacitance {pin}" in {row.figure for row in worse}:
            lines.append(f"Pin {pin} carries {library[pin + ' wiring']:.2f} fF of wiring and "
                         f"{library[pin + ' gate']:g} um of gate in {library['cell']}, against "
                         f"{kit[pin + ' wiring']:.2f} fF and {kit[pin + ' gate']:g} um in {kit['cell']}.")
    return lines


def run_job(job, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    with open(os.path.join(folder, "setup.sp"), "w") as stream:
        stream.write(job["setup"])
    log = os.path.join(os.path.dirname(folder), f"{job['name']}.log")
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", BENCH], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT)
    except FileNotFoundError:
        raise Fault("ngspice not found on PATH")
    except subprocess.TimeoutExpired:
        raise Fault(f"ngspice timed out after {TIMEOUT} s, see {log}")
    with open(log, errors="replace") as stream:
        text = stream.read()
    if result.returncode != 0:
        raise Fault(f"ngspice exited with {result.returncode}, see {log}")
    return text, os.path.relpath(log, ROOT)


def run_all(jobs, run, workers):
    for job in jobs:
        stale = os.path.join(run, f"{job['name']}.log")
        if os.path.exists(stale):
            os.remove(stale)
    pending = queue.Queue()
    for job in jobs:
        pending.put(job)
    results = {}
    faults = []

    def work(index):
        folder = os.path.join(run, f"worker{index}")
        while not faults:
            try:
                job = pending.get_nowait()
            except queue.Empty:
                return
            try:
                results[job["name"]] = run_job(job, folder)
            except Fault as fault:
                faults.append(fault)

    threads = [threading.Thread(target=work, args=(index,)) for index in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if faults:
        raise faults[0]
    return results


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--", "scripts/kit_compare.py", "benches/kit", "cells",
                                  "signoff/ncl.limits.toml"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "an unknown commit"
    if head.returncode != 0:
        return "an unknown commit"
    return head.stdout.strip() + (" with local changes to its inputs" if changed.stdout.strip() else "")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def value(number):
    if number == 0:
        return "0"
    if abs(number) >= 100:
        return f"{number:.0f}"
    if abs(number) >= 10:
        return f"{number:.1f}"
    if abs(number) >= 1:
        return f"{number:.2f}"
    return f"{number:.3g}"


def side_of(worse):
    return {"library": "library", "kit": "kit", "equal": "neither"}[worse]


def printed(row):
    """The library figure, the kit figure and the ratio of a row as the page prints them."""
    if row.figure == "area":
        return f"{row.library:.3f}", f"{row.kit:.3f}", f"{row.ratio:.2f}"
    return value(row.library), value(row.kit), f"{row.ratio:.2f}"


def area_row(comparison, areas):
    (lw, lh), (kw, kh) = areas[comparison.key]
    return Row("area", "", "", lw * lh, kw * kh, "um2")


def quoted(text):
    return json.dumps(text)


def summary_text(command, revision, page, corners, results, areas):
    """The page's figures, ratios and bounds as TOML, each number as the page prints it."""
    loads = sorted({float(row.condition.removesuffix(" fF")) for rows in results.values() for row in rows
                    if row.figure != "leakage"})
    columns = ["figure", "unit", "corner", "condition", "library", "kit", "ratio"]
    lines = [f"# generated by {command} at commit {revision}",
             f"page = {quoted(page)}",
             f"corners = [{', '.join(quoted(corner['name']) for corner in corners)}]",
             f"loads = [{', '.join(repr(load) for load in loads)}]",
             'load_unit = "fF"',
             f"columns = [{', '.join(quoted(column) for column in columns)}]",
             ""]
    for comparison in run_of(results):
        rows = [row for corner in corners for row in results[(comparison.key, corner["name"])]]
        library, kit, ratio = printed(area_row(comparison, areas))
        lines += ["[[cell]]",
                  f"name = {quoted(comparison.library)}",
                  f"kit = {quoted(comparison.kit)}",
                  f"setup = {quoted(comparison.kit_label)}",
                  f"study = {quoted(comparison.key)}",
                  f'area = {{ unit = "um2", library = {float(library)!r}, kit = {float(kit)!r}, ratio = {float(ratio)!r} }}',
                  "figures = ["]
        for row in rows:
            numbers = ", ".join(repr(float(text)) for text in printed(row))
            lines.append(f"    [{quoted(row.figure)}, {quoted(row.unit)}, {quoted(row.corner)}, "
                         f"{quoted(row.condition)}, {numbers}],")
        lines += ["]", "bounds = ["]
        for bound in judge(comparison, rows):
            lines.append(f"    {{ figure = {quoted(bound.figure)}, limit = {float(bound.limit)!r}, "
                         f"ratio = {float(f'{bound.worst.ratio:.3f}')!r}, "
                         f"where = {quoted(where(bound))}, met = {'true' if bound.met else 'false'} }},")
        lines += ["]", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def run_of(results):
    """The comparisons that the results hold, in the order of COMPARISONS."""
    keys = {key for key, _ in results}
    return [comparison for comparison in COMPARISONS if comparison.key in keys]


def pairing(comparison):
    if comparison.merged:
        return (f"{comparison.library} is compared with {comparison.kit} whose output X is fed back to its input C, "
                "which makes the kit's majority gate a C-element.")
    return f"{comparison.library} is compared with {comparison.kit}."


# the input that switches the output, by the library cell's family
SWITCHING = {
    "th22": ("TH22", "the last to arrive in both directions"),
    "th12": ("TH12", "the first to rise and the last to fall"),
    "buf": ("the buffer", "A, its only input"),
}


def switching(comparisons):
    families = []
    for comparison in comparisons:
        family = comparison.library.split("_")[1]
        if family not in SWITCHING:
            raise Fault(f"{comparison.key}: no words for the input that switches {comparison.library}")
        if family not in families:
            families.append(family)
    parts = [f"for {SWITCHING[family][0]} {'that input' if index == 0 else 'it'} is {SWITCHING[family][1]}"
             for index, family in enumerate(families)]
    text = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + ", and " + parts[-1]
    return text[0].upper() + text[1:] + "."


def one_input(comparisons):
    single = [comparison.library for comparison in comparisons if comparison.pins != "ab"]
    if not single:
        return ""
    return (f" {' and '.join(single)} {'have' if len(single) > 1 else 'has'} the input A alone, and B is driven but "
            "joined to no cell on either side of its pair.")


def where(bound):
    return f"{bound.worst.figure}, {bound.worst.corner}, {bound.worst.condition}"


def replace_together(texts):
    """Writes each file to a temporary beside it, then renames them all, so that no file is left half written."""
    temporaries = []
    try:
        for path, text in texts.items():
            handle, temporary = tempfile.mkstemp(dir=os.path.dirname(path) or ".",
                                                 prefix=f".{os.path.basename(path)}.", suffix=".tmp")
            temporaries.append((temporary, path))
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            # mkstemp makes the file private, and the page is read by everyone
            os.chmod(temporary, 0o644)
        for temporary, path in temporaries:
            os.replace(temporary, path)
    except BaseException:
        for temporary, _ in temporaries:
            if os.path.exists(temporary):
                os.unlink(temporary)
        raise


def summary_path(page):
    return os.path.splitext(page)[0] + ".toml"


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise Fault(f"{BENCH}: cannot read the number '{text}'")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def bench_settings():
    """Step, ramp and loads as the bench deck gives them, in ns and fF."""
    with open(BENCH) as stream:
        text = stream.read()
    step = re.search(r"^\.param .*\bstep=(\S+)", text, re.M)
    ramp = re.search(r"^\.param .*\bramp=(\S+)", text, re.M)
    loads = re.search(r"^\s*foreach load (.+)$", text, re.M)
    if not (step and ramp and loads):
        raise Fault(f"{BENCH}: no step, ramp or foreach load")
    return (spice_number(step.group(1)) * 1e9, spice_number(ramp.group(1)) * 1e9,
            [spice_number(load) * 1e15 for load in loads.group(1).split()])


def kit_section(kit_cells, kit_found, kit_lib, kit_logs):
    """The kit side's delays beside the kit's own Liberty, as the page gives them."""
    pdk_root = os.environ.get("PDK_ROOT")
    shown = os.path.join("$PDK_ROOT", os.path.relpath(kit_lib, pdk_root)) if pdk_root else kit_lib
    thresholds = bench_thresholds()
    derates = sorted({check.derate for check in kit_found})
    lines = [
        f"The kit side of {' and '.join(kit_cells)} at {KIT_CORNER} is compared with the kit's own Liberty file of "
        f"that corner (``{shown}``) for delay. Each delay is the bilinear interpolation of the cell_rise or "
        "cell_fall table of the arc from the input that switched the output, at the input slew measured in the "
        f"bench and at the bench's load. The bench takes delay at {thresholds['half'] * 100:g}% and slew from "
        f"{thresholds['low'] * 100:g}% to {thresholds['high'] * 100:g}% of the supply, the comparison fails on a "
        "file whose thresholds differ, and the measured slew is divided by the file's slew_derate_from_library "
        f"({' and '.join(f'{derate:g}' for derate in derates)}) to give the table's index.",
        "",
        f"The bench is run a second time at {KIT_CORNER} on the kit's ngspice models (``$PDK_ROOT/{NGSPICE_MODELS}``, "
        "the section of the corner's process) in place of the combined models, and its kit side is compared in "
        "the same way. The kit's Liberty is expected within a few percent of the ngspice run. The combined models "
        "make the kit cell slower, so their tolerance is wider. A doubled delay or a rise read as a fall lies "
        f"outside either tolerance. The ngspice output of these runs is in {' and '.join(kit_logs)}.",
        "",
    ]
    lines += table(["models", "cell", "load", "arc", "input slew (ps)", "bench (ps)", "Liberty (ps)", "deviation",
                    "tolerance"],
                   [[check.models, check.cell, f"{check.load * 1e15:g} fF", check.arc, value(check.slew * 1e12),
                     value(check.bench * 1e12), value(check.liberty * 1e12), f"{check.deviation * 100:+.1f}%",
                     f"{check.tolerance * 100:g}%"] for check in kit_found])
    return lines


def write_page(path, command, revision, corners, results, facts, areas, logs, found_checks, kit_found, kit_lib,
               kit_logs):
    step, ramp, loads = bench_settings()
    comparisons = run_of(results)
    lines = [".. generated by scripts/kit_compare.py", "", "Kit comparison study", "=" * 20, ""]
    lines += [
        " ".join(pairing(comparison) for comparison in comparisons) + " Both sides of "
        "each pair are netlists extracted by signoff extract from their layouts, and both are simulated in one "
        "testbench (benches/kit/bench.sp) with the same sources. Each input is driven by an extracted "
        f"sky130_fd_sc_hd__inv_1 from a ramp of {ramp:g} ns, and the output drives a load of "
        f"{' or '.join(f'{load:g} fF' for load in loads)}. The corners are "
        "those of signoff/ncl.limits.toml.",
        "",
    ]
    lines += table(["corner", "process", "supply", "temperature"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"] for corner in corners])
    lines += [
        f"Each run passes four wavefronts {2 * step:g} ns apart, with the two inputs {step:g} ns apart inside a "
        "wavefront. A DATA "
        "wavefront raises both inputs and the output, and a NULL wavefront lowers them. The first DATA and NULL "
        "wavefronts have B as the last input and the second pair has A as the last input. Each figure is the worse of "
        "the two input orders." + one_input(comparisons),
        "",
        "Delay runs from the 50% point of the input that switched Q to the 50% point of Q. " + switching(comparisons)
        + " Slew is the 20% "
        "to 80% time of Q. Energy is the charge drawn from the cell's own supply (VPWR and VPB) over the wavefront, "
        "times the supply voltage, less the load's share (its capacitance times the supply voltage squared) in a DATA "
        "wavefront. The cycle is a DATA wavefront and the NULL wavefront after it. Input capacitance is the charge into "
        "the pin over the rising edge with which it switches Q, over the supply voltage. Leakage is the power drawn "
        "from the cell's supply at the operating point of each held state, with gmin at 1e-15 S. Area comes from the library's LEF and the kit's "
        "LEF. The ratio is the library cell's figure over the kit cell's, and the worse side is the one with the "
        "larger figure.",
        "",
        f"Every figure on this page was made by ``{command}`` at commit {revision}, with one ngspice thread in each of "
        f"two run folders. The same run writes the figures, ratios and bounds, as printed here, to "
        f"``{summary_path(path)}`` for the datasheets.",
        "",
    ]

    all_bounds = []
    for comparison in comparisons:
        rows = [row for corner in corners for row in results[(comparison.key, corner["name"])]]
        bounds = judge(comparison, rows)
        all_bounds += bounds
        title = f"{comparison.library} against {comparison.kit_label}"
        lines += [title, "-" * len(title), ""]
        area = area_row(comparison, areas)
        lines += table(["figure", comparison.library, comparison.kit, "ratio", "worse"],
                       [["area (um2)", *printed(area), side_of(area.worse)]])
        for corner in corners:
            lines += [f"At {corner['name']}:", ""]
            lines += table(["figure", "condition", comparison.library, comparison.kit, "ratio", "worse"],
                           [[f"{row.figure} ({row.unit})", row.condition, *printed(row), side_of(row.worse)]
                            for row in results[(comparison.key, corner["name"])]])
        lines += ["The bounds are held over every load and corner above.", ""]
        lines += table(["bound", "limit", "largest ratio", "where", "met"],
                       [[bound.figure, f"{bound.limit:g}", f"{bound.worst.ratio:.3f}", where(bound),
                         "yes" if bound.met else "no"] for bound in bounds])
        library, kit = facts[comparison.key]
        explained = causes(comparison, rows + [area], facts[comparison.key], areas[comparison.key])
        explained += shortfalls(bounds, facts[comparison.key])
        for paragraph in explained:
            lines += [paragraph, ""]
        lines += ["The extracted netlists give these figures for the causes.", ""]
        lines += table(["item", comparison.library, comparison.kit],
                       [[label, form.format(library[key]), form.format(kit[key])] for label, key, form in FACT_ROWS
                        if key.split()[0] not in ("A", "B") or key.split()[0].lower() in comparison.pins])
        if comparison.merged:
            lines += [f"The kit cell's wiring on X includes that of C, which the bench joins to X.", ""]
        lines += [f"The ngspice output is in {' and '.join(logs[(comparison.key, corner['name'])] for corner in corners)}.", ""]

    lines += ["Checks", "------", ""]
    lines += [
        "The library side of every run is compared with the Liberty file of the same corner, which the characteriser "
        "made with ideal ramps in a simulation of its own. Delay, slew and energy are read from the tables of the pin "
        "that switched Q at the input slew measured in the bench and at the bench's load, taking the slowest when-group "
        "of that pin. The energy of a cycle is the rise_power of its DATA wavefront and the fall_power of its NULL "
        "wavefront. Leakage is compared at the default gmin of 1e-12 S, which the characteriser keeps. Each tolerance "
        "is tight enough to catch a factor of 2 or a swapped edge.",
        "",
    ]
    rows = []
    for kind, tolerance in TOLERANCES.items():
        kind_checks = [check for check in found_checks if check.kind == kind]
        worst = max(kind_checks, key=lambda check: abs(check.deviation))
        rows.append([kind, str(len(kind_checks)), f"{worst.deviation * 100:+.1f}%", f"{tolerance * 100:g}%", worst.where])
    lines += table(["figure", "compared", "largest deviation", "tolerance", "where"], rows)

    kit_cells = [comparison.kit for comparison in comparisons if comparison.kit_liberty]
    if kit_cells:
        lines += kit_section(kit_cells, kit_found, kit_lib, kit_logs)

    unmet = [bound for bound in all_bounds if not bound.met]
    if unmet:
        lines += [f"{len(unmet)} of {len(all_bounds)} bounds are not met: "
                  + ", ".join(f"{bound.key} {bound.figure} ({bound.worst.ratio:.3f} against {bound.limit:g})" for bound in unmet)
                  + ".", ""]
    else:
        lines += [f"All {len(all_bounds)} bounds are met.", ""]
    replace_together({path: "\n".join(lines).rstrip("\n") + "\n",
                      summary_path(path): summary_text(command, revision, path, corners, results, areas)})


def main(argv):
    parser = argparse.ArgumentParser(prog="kit_compare.py")
    parser.add_argument("--limits", default="signoff/ncl.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--kit-lef")
    parser.add_argument("--kit-liberty")
    parser.add_argument("--liberty", default="lib/ncl_{corner}.lib")
    parser.add_argument("--run", default="build/kit")
    parser.add_argument("--page")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--pairs", default=",".join(DEFAULT_PAIRS),
                        help=f"pairs to run, separated by commas, or all ({', '.join(c.name for c in COMPARISONS)})")
    args = parser.parse_args(argv)
    command = shlex.join(["scripts/kit_compare.py"] + argv)

    try:
        comparisons = choose([name for name in args.pairs.split(",") if name])
        corners = read_corners(args.limits)
        kit_corner = next((corner for corner in corners if corner["name"] == KIT_CORNER), None)
        if kit_corner is None:
            raise Fault(f"{args.limits}: no corner {KIT_CORNER}, at which the kit's Liberty is compared")
        kit_lef = args.kit_lef or os.path.join(os.environ.get("PDK_ROOT") or "", KIT_LEF)
        kit_lib = args.kit_liberty or os.path.join(os.environ.get("PDK_ROOT") or "", KIT_LIBERTY.format(corner=KIT_CORNER))
        jobs = []
        facts = {}
        areas = {}
        for comparison in comparisons:
            paths = netlists(args.netlists, comparison)
            facts[comparison.key] = (netlist_facts(paths[comparison.library], comparison.library, {}),
                                     netlist_facts(paths[comparison.kit], comparison.kit, comparison.merged))
            areas[comparison.key] = (lef_size(os.path.join(args.lef, f"{comparison.library}.lef"), comparison.library),
                                     lef_size(kit_lef, comparison.kit))
            for corner in corners:
                name = f"{comparison.key.split(':')[1]}.{corner['name']}"
                jobs.append({"name": name, "comparison": comparison, "corner": corner, "models": "combined",
                             "setup": setup_text(corner, comparison, paths)})
                if comparison.kit_liberty and corner["name"] == KIT_CORNER:
                    jobs.append({"name": f"{name}.ngspice", "comparison": comparison, "corner": corner,
                                 "models": "ngspice", "setup": setup_text(corner, comparison, paths, "ngspice")})
        kit_library, derate = kit_liberty(kit_lib, kit_corner, bench_thresholds())
        outputs = run_all(jobs, os.path.abspath(args.run), max(1, args.workers))

        results = {}
        logs = {}
        found_checks = []
        kit_found = []
        kit_logs = []
        for job in jobs:
            comparison, corner = job["comparison"], job["corner"]
            text, log = outputs[job["name"]]
            loads, states = read_output(text, log)
            if comparison.kit_liberty and corner["name"] == KIT_CORNER:
                kit_found += kit_checks(loads, corner, comparison, kit_library, derate, kit_lib, job["models"], log)
                kit_logs.append(log)
            if job["models"] != "combined":
                continue
            results[(comparison.key, corner["name"])] = compare(loads, states, corner, comparison, log)
            logs[(comparison.key, corner["name"])] = log
            (width, height), _ = areas[comparison.key]
            found_checks += checks(loads, states, corner, comparison, width * height,
                                   args.liberty.format(corner=corner["name"]), log)
        compared = any(comparison.kit_liberty for comparison in comparisons)
        if compared and {check.models for check in kit_found} != set(KIT_TOLERANCES):
            raise Fault(f"the kit side was not compared with {kit_lib} on each model set")
        bounds = [bound for comparison in comparisons
                  for bound in judge(comparison, [row for corner in corners
                                                  for row in results[(comparison.key, corner["name"])]])]

        wrong = disagreements(found_checks)
        kit_wrong = disagreements(kit_found)
        for check in wrong + kit_wrong:
            liberty = kit_lib if isinstance(check, KitCheck) else "the Liberty"
            print(f"kit: the bench's {check.kind} ({check.where}) is {check.bench:.4g} against {check.liberty:.4g} "
                  f"in {liberty}, {check.deviation * 100:+.1f}% against a tolerance of {check.tolerance * 100:g}%")
        if wrong or kit_wrong:
            raise Fault(f"{len(wrong)} of {len(found_checks)} figures disagree with the Liberty and "
                        f"{len(kit_wrong)} of {len(kit_found)} delays with the kit's Liberty")
        print(f"kit: {len(found_checks)} figures agree with the Liberty")
        print(f"kit: {len(kit_found)} delays of the kit side agree with {kit_lib}")
        if args.page:
            write_page(args.page, command, commit(), corners, results, facts, areas, logs, found_checks,
                       kit_found, kit_lib, kit_logs)
    except Fault as fault:
        print(f"kit: {fault}")
        print("kit: ERROR, no comparison")
        return 2

    for bound in bounds:
        print(f"kit: {verdict(bound)}")
    unmet = [bound for bound in bounds if not bound.met]
    for key in sorted({bound.key for bound in unmet}):
        print(f"open {key} " + ", ".join(f"{bound.figure} {bound.worst.ratio:.3f} times against {bound.limit:g}"
                                          for bound in unmet if bound.key == key))
    if unmet:
        print("kit: FAIL open figures")
        return 1
    print(f"kit: PASS, {len(bounds)} bounds met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
