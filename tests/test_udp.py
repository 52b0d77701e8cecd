import collections
import itertools
import os
import re
import shutil
import subprocess
import tempfile
import tomllib

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "cells", "library.toml")
MODELS = os.path.join(ROOT, "cells")
CASES = os.path.join(ROOT, "tests", "cases", "udp")
STATE = "IQ"

work = tempfile.mkdtemp()


class Fault(Exception):
    pass


Cell = collections.namedtuple("Cell", "name inputs output expression stateful source")


def tokens(text, where):
    found = re.findall(r"\s*([A-Za-z0-9_]+|[!&|()]|\S)", text)
    bad = [token for token in found if not re.fullmatch(r"[A-Za-z0-9_]+|[!&|()]", token)]
    if bad:
        raise Fault(f"{where}: '{text}': cannot read '{bad[0]}'")
    return found


class Expression:
    """The expressions of cells/library.toml: names, 0, 1, !, & over |, and brackets."""

    def __init__(self, text, names, where):
        self.items = tokens(text, where)
        self.text = text
        self.names = names
        self.where = where
        self.at = 0
        self.tree = self.either()
        if self.at != len(self.items):
            self.fail(f"unexpected '{self.items[self.at]}'")

    def fail(self, problem):
        raise Fault(f"{self.where}: '{self.text}': {problem}")

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else None

    def take(self):
        token = self.peek()
        if token is None:
            self.fail("ends early")
        self.at += 1
        return token

    def either(self):
        terms = [self.both()]
        while self.peek() == "|":
            self.at += 1
            terms.append(self.both())
        return ("|", terms)

    def both(self):
        factors = [self.single()]
        while self.peek() == "&":
            self.at += 1
            factors.append(self.single())
        return ("&", factors)

    def single(self):
        token = self.take()
        if token == "!":
            return ("!", self.single())
        if token == "(":
            inner = self.either()
            if self.take() != ")":
                self.fail("a bracket is not closed")
            return inner
        if token in ("0", "1"):
            return ("constant", token == "1")
        if token in self.names:
            return ("name", token)
        self.fail(f"'{token}' is neither an input nor {STATE}" if re.fullmatch(r"\w+", token) else f"unexpected '{token}'")

    def value(self, values, node=None):
        kind, body = node or self.tree
        if kind == "|":
            return any(self.value(values, item) for item in body)
        if kind == "&":
            return all(self.value(values, item) for item in body)
        if kind == "!":
            return not self.value(values, body)
        if kind == "constant":
            return body
        return values[body]


def read_cells(path):
    try:
        with open(path, "rb") as stream:
            entries = tomllib.load(stream).get("cell", [])
    except OSError as error:
        raise Fault(f"{path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Fault(f"{path}: {error}")
    cells = []
    for entry in entries:
        name = entry.get("name", "?")
        where = f"{path}: cell {name}"
        if "function" not in entry and "next" not in entry:
            continue
        stateful = "next" in entry
        inputs = entry.get("inputs", [])
        output = entry.get("output")
        if not inputs or not output or ("function" in entry and stateful):
            raise Fault(f"{where}: needs inputs, an output and either function or next")
        names = set(inputs) | ({STATE} if stateful else set())
        expression = Expression(entry["next"] if stateful else entry["function"], names, where)
        cells.append(Cell(name, inputs, output, expression, stateful, path))
    if not cells:
        raise Fault(f"{path}: no cell with logic")
    return cells


def next_state(cell, vector, held):
    values = dict(zip(cell.inputs, vector))
    values[STATE] = held
    return int(cell.expression.value(values))


def forced(cell, vector):
    """The value that a vector sets whatever was held, or None where it holds."""
    low, high = next_state(cell, vector, 0), next_state(cell, vector, 1)
    return low if low == high else None


def neighbours(vector):
    for pin in range(len(vector)):
        yield vector[:pin] + (1 - vector[pin],) + vector[pin + 1:]


def walk(cell, target, held):
    """Vectors from one that forces held, each one input from the last, that keep held up to the one before
    target; the last step reaches target from held, so its table row is the one taken. None where no single input
    change reaches target with held."""
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    starts = sorted((vector for vector in vectors if forced(cell, vector) == held),
                    key=lambda vector: sum(a != b for a, b in zip(vector, target)))
    for start in starts:
        before = {start: None}
        queue = collections.deque([start])
        while queue:
            vector = queue.popleft()
            if target in neighbours(vector):
                path = [target, vector]
                while before[path[-1]] is not None:
                    path.append(before[path[-1]])
                return path[::-1]
            for step in neighbours(vector):
                if step not in before and next_state(cell, step, held) == held:
                    before[step] = vector
                    queue.append(step)
    return None


def describe(cell, vector):
    return " ".join(f"{pin}={value}" for pin, value in zip(cell.inputs, vector))


def sequence(cell):
    """Steps as (vector, the output before it, the output expected after it), and the pairs of vector and held
    value that no walk reaches. Each step changes one input, except the first of each walk, which lands on a vector
    that sets the output whatever it held."""
    steps = []
    unreached = []
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for held in (0, 1) if cell.stateful else (None,):
        for target in vectors:
            path = [target] if held is None else walk(cell, target, held)
            if path is None:
                unreached.append((target, held))
                continue
            state = None
            for vector in path:
                after = next_state(cell, vector, state if state is not None else 0)
                if state is None and cell.stateful and forced(cell, vector) is None:
                    raise Fault(f"{cell.name}: a walk starts at {describe(cell, vector)}, which sets nothing")
                steps.append((vector, state, after))
                state = after
    return steps, unreached


def bench(cell, steps):
    lines = ["`timescale 1ns / 1ps", "module bench;", f"    reg {', '.join(cell.inputs)};", f"    wire {cell.output};"]
    ports = ", ".join(f".{pin}({pin})" for pin in cell.inputs + [cell.output])
    lines += [f"    {cell.name} dut ({ports});", "", "    initial begin"]
    last = None
    for number, (vector, _, _) in enumerate(steps):
        changes = [f"{pin} = 1'b{value};" for index, (pin, value) in enumerate(zip(cell.inputs, vector))
                   if last is None or last[index] != value]
        lines.append("        " + " ".join(changes))
        lines.append(f"        #1 $display(\"step {number} %b\", {cell.output});")
        last = vector
    lines += ["        $display(\"done\");", "        $finish(0);", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def simulate(cell, model, folder):
    if not os.path.isfile(model):
        raise Fault(f"{cell.source}: cell {cell.name}: no model {model}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise Fault(f"{tool} is not on PATH")
    os.makedirs(folder, exist_ok=True)
    steps, _ = sequence(cell)
    path = os.path.join(folder, f"{cell.name}_bench.v")
    with open(path, "w") as stream:
        stream.write(bench(cell, steps))
    program = os.path.join(folder, f"{cell.name}.vvp")
    compiled = subprocess.run(["iverilog", "-o", program, path, model], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise Fault(f"{model}: iverilog: {(compiled.stderr or compiled.stdout).strip()}")
    ran = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0:
        raise Fault(f"{model}: vvp exited with {ran.returncode}: {ran.stderr.strip()}")
    return steps, ran.stdout


def compare(cell, model, steps, output):
    """Every step's printed output against its next state; a step printed twice, out of order or not at all, and any
    line that is not a step, fail."""
    printed = {}
    finished = False
    for number, line in enumerate(output.splitlines(), 1):
        where = f"{model}: vvp line {number}"
        if line == "done":
            finished = True
            continue
        match = re.fullmatch(r"step (\d+) ([01xzXZ])", line)
        if not match or finished:
            if not line.strip():
                continue
            raise Fault(f"{where}: cannot read '{line}'")
        step = int(match.group(1))
        if step != len(printed):
            raise Fault(f"{where}: step {step} out of order, {len(printed)} expected")
        printed[step] = match.group(2).lower()
    if len(printed) != len(steps) or not finished:
        raise Fault(f"{model}: the bench printed {len(printed)} of {len(steps)} steps")
    misses = []
    for number, (vector, held, expected) in enumerate(steps):
        if printed[number] != str(expected):
            before = "" if held is None else f" after {cell.output}={held}"
            miss = (f"{cell.name}: {describe(cell, vector)}{before} gives {printed[number]}, its "
                    f"{'next state' if cell.stateful else 'function'} gives {expected}")
            if miss not in misses:
                misses.append(miss)
    return misses


def covered(cell, steps):
    """The (vector, held) pairs whose table row a single input change reached."""
    pairs = set()
    last = None
    for vector, held, _ in steps:
        if not cell.stateful or held is not None and sum(a != b for a, b in zip(last, vector)) == 1:
            pairs.add((vector, held))
        last = vector
    return pairs


def check(cell, model, name):
    steps, output = simulate(cell, model, os.path.join(work, name))
    return compare(cell, model, steps, output)


def misses_of(cell, model, name):
    try:
        return check(cell, model, name)
    except Fault as fault:
        raise AssertionError(f"fault: {fault}")


def library_cell(name, path=LIBRARY):
    cells = [cell for cell in read_cells(path) if cell.name == name]
    assert cells, f"{name} is not in {path}"
    return cells[0]


def case(name):
    return os.path.join(CASES, name)


def expect_fault(action, *pieces):
    try:
        action()
    except Fault as fault:
        for piece in pieces:
            assert piece in str(fault), f"{piece!r} not in {fault}"
        return
    raise AssertionError(f"no fault, expected one with {pieces}")


def constants_of(path=LIBRARY):
    with open(path, "rb") as stream:
        entries = tomllib.load(stream).get("cell", [])
    return {entry["name"]: entry["constant"] for entry in entries if "constant" in entry}


def constant_misses(name, constant, model):
    """Each output of a model of constant outputs, as Icarus prints it, against its value in the library."""
    folder = os.path.join(work, f"{name}_{os.path.basename(model)}")
    os.makedirs(folder, exist_ok=True)
    pins = list(constant)
    bench = os.path.join(folder, "bench.v")
    with open(bench, "w") as stream:
        stream.write("`timescale 1ns / 1ps\nmodule bench;\n"
                     f"    wire {', '.join(pins)};\n"
                     f"    {name} dut ({', '.join(f'.{pin}({pin})' for pin in pins)});\n"
                     "    initial #1 $display(\"" + " ".join(f"{pin}=%b" for pin in pins) + f"\", {', '.join(pins)});\n"
                     "endmodule\n")
    program = os.path.join(folder, "bench.vvp")
    compiled = subprocess.run(["iverilog", "-o", program, bench, model], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise Fault(f"{model}: iverilog: {(compiled.stderr or compiled.stdout).strip()}")
    ran = subprocess.run(["vvp", "-n", program], capture_output=True, text=True, cwd=folder)
    lines = [line for line in ran.stdout.splitlines() if "=" in line]
    if ran.returncode != 0 or len(lines) != 1:
        raise Fault(f"{model}: vvp printed {len(lines)} lines of outputs and exited with {ran.returncode}")
    printed = dict(item.split("=") for item in lines[0].split())
    return [f"{model}: {pin} is {printed.get(pin)}, the library gives {value}" for pin, value in constant.items()
            if printed.get(pin) != value]


def test_a_tie_model_gives_its_constant_outputs():
    constants = constants_of()
    assert list(constants) == ["ncl_tie_1"], constants
    assert constant_misses("ncl_tie_1", constants["ncl_tie_1"], os.path.join(MODELS, "ncl_tie_1.v")) == []
    swapped = constant_misses("ncl_tie_1", constants["ncl_tie_1"], case("ncl_tie_1_swapped.v"))
    assert len(swapped) == 2 and "HI is 0, the library gives 1" in swapped[0], swapped
    open_output = constant_misses("ncl_tie_1", constants["ncl_tie_1"], case("ncl_tie_1_open.v"))
    assert open_output == [f"{case('ncl_tie_1_open.v')}: LO is z, the library gives 0"], open_output


def test_every_model_follows_its_logic():
    cells = read_cells(LIBRARY)
    names = [cell.name for cell in cells]
    for name in ("ncl_th22_1", "ncl_th22n_1", "ncl_th22d_1", "ncl_th23_1", "ncl_th33_1", "ncl_th44_1", "ncl_th22_2",
                 "ncl_buf_2"):
        assert name in names, f"{name} is not in {LIBRARY}"
    for cell in cells:
        misses = misses_of(cell, os.path.join(MODELS, f"{cell.name}.v"), cell.name)
        assert not misses, "\n".join(misses)


def test_every_input_and_held_value_is_reached():
    # a pair whose every neighbouring vector sets the other value is never met after a single input change, so its
    # row is met from the other held value only
    never = {"ncl_th22n_1": [((0, 0, 1), 1)], "ncl_th22d_1": [((1, 1, 1), 0)], "ncl_th23_1": [((1, 1, 1), 0)]}
    for name in ("ncl_th22_1", "ncl_th22n_1", "ncl_th22d_1", "ncl_th23_1", "ncl_th33_1", "ncl_th44_1", "ncl_th22_2"):
        cell = library_cell(name)
        steps, unreached = sequence(cell)
        assert unreached == never.get(name, []), f"{name}: not reached {unreached}"
        pairs = covered(cell, steps)
        every = {(vector, held) for vector in itertools.product((0, 1), repeat=len(cell.inputs)) for held in (0, 1)}
        assert pairs == every - set(unreached), f"{name}: not reached {sorted(every - pairs)}"
        for (vector, _, _), (next_vector, _, _) in zip(steps, steps[1:]):
            changed = sum(a != b for a, b in zip(vector, next_vector))
            assert changed == 1 or forced(cell, next_vector) is not None, f"{name}: {vector} to {next_vector}"


def test_a_hold_row_that_clears_is_found():
    misses = misses_of(library_cell("ncl_th23_1"), case("ncl_th23_1_clears.v"), "clears")
    assert misses == ["ncl_th23_1: A=1 B=0 C=0 after Q=1 gives 0, its next state gives 1"], misses


def test_a_hold_row_that_sets_is_found():
    misses = misses_of(library_cell("ncl_th44_1"), case("ncl_th44_1_sets.v"), "sets")
    assert misses == ["ncl_th44_1: A=1 B=1 C=1 D=0 after Q=0 gives 1, its next state gives 0"], misses


def test_a_missing_row_leaves_x_and_is_found():
    misses = misses_of(library_cell("ncl_th33_1"), case("ncl_th33_1_no_row.v"), "no_row")
    assert "ncl_th33_1: A=0 B=1 C=1 after Q=0 gives x, its next state gives 0" in misses, misses
    assert "ncl_th33_1: A=0 B=1 C=1 after Q=1 gives x, its next state gives 1" in misses, misses


def test_a_wrong_next_state_in_the_library_is_found():
    cell = library_cell("ncl_th23_1", case("th23_as_th33.toml"))
    misses = misses_of(cell, os.path.join(MODELS, "ncl_th23_1.v"), "as_th33")
    assert "ncl_th23_1: A=1 B=1 C=0 after Q=0 gives 1, its next state gives 0" in misses, misses


def test_a_missing_model_fails():
    expect_fault(lambda: check(library_cell("ncl_th33_1"), case("absent.v"), "absent"), "no model", "absent.v")


def test_a_model_that_does_not_compile_fails():
    expect_fault(lambda: check(library_cell("ncl_th33_1"), case("ncl_th33_1_garbled.v"), "garbled"),
                 "ncl_th33_1_garbled.v", "iverilog")


def test_a_bench_that_stops_early_fails():
    expect_fault(lambda: check(library_cell("ncl_th33_1"), case("ncl_th33_1_stops.v"), "stops"),
                 "ncl_th33_1_stops.v", "printed 2 of")


def test_an_unread_line_fails():
    cell = library_cell("ncl_th33_1")
    steps, _ = sequence(cell)
    text = "".join(f"step {number} {expected}\n" for number, (_, _, expected) in enumerate(steps)) + "done\n"
    assert compare(cell, "case", steps, text) == []
    expect_fault(lambda: compare(cell, "case", steps, text.replace("step 2 ", "step 2 1", 1)), "vvp line 3",
                 "cannot read")
    expect_fault(lambda: compare(cell, "case", steps, text.replace("step 2 ", "step 3 ", 1)), "step 3 out of order")
    expect_fault(lambda: compare(cell, "case", steps, text.replace("done\n", "")), f"printed {len(steps)} of")


def test_garbled_or_missing_library_entries_fail():
    expect_fault(lambda: read_cells(case("garbled_next.toml")), "garbled_next.toml", "cell test_th23", "'&'")
    expect_fault(lambda: read_cells(case("unknown_name.toml")), "unknown_name.toml", "'D' is neither an input")
    expect_fault(lambda: read_cells(case("unclosed.toml")), "unclosed.toml", "ends early")
    expect_fault(lambda: read_cells(case("not_toml.toml")), "not_toml.toml")
    expect_fault(lambda: read_cells(case("absent.toml")), "absent.toml")


runner.run(globals(), work)
