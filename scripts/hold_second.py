import argparse
import bisect
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from kit_compare import (MONTE_CARLO, Fault, liberty_capacitance, liberty_cell, liberty_library, model_includes,
                         read_corners)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TIMEOUT = 300

# held Q, A, B and the pulsed input, in the order of the bench's states
STATES = [(1, 1, 0, "a"), (1, 0, 1, "b"), (0, 1, 0, "b"), (0, 0, 1, "a")]
CELLS = {"ncl_th22_1": "hold_th22", "ncl_th22n_1": "hold_th22n", "ncl_th22d_1": "hold_th22d"}
PORTS = {"A": "a", "B": "b", "Q": "q", "RST": "rst", "VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}

# static trip
RAMP_RATE = 0.1e6
RAMP_STEP = 5e-9
HOLD_END = 10e-9
# a 10 ns pulse must overdrive the static trip, so the bench may lie up to ABOVE over it and only BELOW under it (V)
ABOVE = 0.02
BELOW = 0.002

# retention without the hold network
RETENTION_CELL = "ncl_th22_1"
RETENTION_CORNER = "ss_100C_1v60"
HOLD_NETS = ("nhold", "phold")
HOLD_DEVICES = 6
INVERTER = "ncl_inv_1"
WINDOW = 20e-6
CURRENT_STEP = 0.005
CURRENT_MARGIN = 0.2
INTEGRATION_STEPS = 4000
# the hand capacitance leaves out the drain junctions on qb, so the hand drift runs up to about 15% high
RATIO = 4 / 3


@dataclass
class Pair:
    figure: str
    where: str
    project: float
    second: float

    @property
    def agrees(self):
        if self.figure == "disturbance":
            return -BELOW <= self.project - self.second <= ABOVE
        return self.second > 0 and 1 / RATIO <= self.project / self.second <= RATIO

    def line(self):
        verdict = "agrees" if self.agrees else "disagrees"
        if self.figure == "disturbance":
            return (f"{self.where}: disturbance {self.project:.4f} V, static trip {self.second:.4f} V, "
                    f"{(self.project - self.second) * 1e3:+.1f} mV: {verdict}")
        ratio = f"{self.project / self.second:.3f}" if self.second else "undefined"
        return f"{self.where}: drift {self.project:.4g} mV, by hand {self.second:.4g} mV, ratio {ratio}: {verdict}"


def spice(value):
    return f"{value:.6g}"


def state_name(state):
    held, a, b, _ = state
    level = {0: "low", 1: "high"}
    return f"Q {level[held]}, A {level[a]}, B {level[b]}"


def least(values):
    if not values:
        raise Fault("no value to take the least of")
    return min(values)


def greatest(values):
    if not values:
        raise Fault("no value to take the greatest of")
    return max(values)


def number(text, source, line):
    try:
        value = float(text)
    except ValueError:
        raise Fault(f"{source}:{line}: cannot read the value '{text}'")
    if value != value or abs(value) == float("inf"):
        raise Fault(f"{source}:{line}: cannot read the value '{text}'")
    return value


def read_values(text, source, names):
    """Every value printed as 'name = number' for each name, in order; an ngspice error anywhere fails."""
    found = {name: [] for name in names}
    for line, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("Error") or "failed!" in stripped:
            raise Fault(f"{source}:{line}: ngspice says '{stripped}'")
        name, equals, rest = stripped.partition("=")
        if name.strip() in found:
            words = rest.split()
            if not equals or len(words) != 1:
                raise Fault(f"{source}:{line}: cannot read '{stripped}'")
            found[name.strip()].append(number(words[0], source, line))
    return found


def read_text(path):
    try:
        with open(path, errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise Fault(f"{path}: {error.strerror}")


def project_disturbance(folder, bench, corner):
    """The figures that the bench printed at a corner in a finished signoff run, one for each state in order."""
    report = os.path.join(folder, "report.json")
    try:
        with open(report) as stream:
            figures = json.load(stream).get("figures", {})
    except OSError as error:
        raise Fault(f"{report}: {error.strerror}; run signoff run signoff/ncl.toml --only spec")
    except (json.JSONDecodeError, UnicodeDecodeError, AttributeError) as error:
        raise Fault(f"{report}: cannot read it ({error})")
    row = f"spec.{bench.removeprefix('hold_')}_disturbance"
    if not isinstance(figures.get(row), (int, float)):
        raise Fault(f"{report}: no figure {row}")
    log = os.path.join(folder, "spec", bench, corner, "run.log")
    values = read_values(read_text(log), log, ["disturbance"])["disturbance"]
    if len(values) != len(STATES):
        raise Fault(f"{log}: {len(values)} disturbance figures, not {len(STATES)}")
    return values


def subckt_ports(text, source, cell):
    lines = text.splitlines()
    for index, raw in enumerate(lines):
        words = raw.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            unknown = [port for port in ports if port not in PORTS]
            if unknown:
                raise Fault(f"{source}:{index + 1}: unknown port {', '.join(unknown)} of {cell}")
            missing = [port for port in PORTS if port != "RST" and port not in ports]
            if missing:
                raise Fault(f"{source}:{index + 1}: {cell} has no port {', '.join(missing)}")
            return ports
    raise Fault(f"{source}: no .subckt {cell}")


def testbench(cell, ports, vdd, levels):
    lines = [f"xdut {' '.join(PORTS[port] for port in ports)} {cell}"]
    if "RST" in ports:
        lines.append("vrst rst 0 0")
    lines += ["vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {spice(vdd)}", f"vvpwr vpwr 0 {spice(vdd)}"]
    lines += [f"v{pin} {pin} 0 {levels[pin]}" for pin in "ab"]
    return lines


def setup(corner, netlist):
    lines = [f".param {item}" for item in MONTE_CARLO]
    lines += [f".include {path}" for path in model_includes(corner["process"])]
    lines += [f".temp {corner['temp']}", f".param vdd={spice(corner['vdd'])}", f".include {os.path.abspath(netlist)}"]
    return lines


def trip_deck(cell, ports, corner, state, netlist):
    # ngspice's dc sweep leaves the held branch for the unstable middle point after its first step, so the state is
    # set as the bench sets it and the pulsed input is ramped slowly instead
    held, a, b, pulsed = state
    vdd = corner["vdd"]
    end = HOLD_END + vdd / RAMP_RATE
    levels = {}
    for pin, hold in (("a", a), ("b", b)):
        points = [(0, held), (1e-9, held), (1.1e-9, hold), (HOLD_END, hold)]
        if pin == pulsed:
            points.append((end, 1 - held))
        levels[pin] = "pwl(" + " ".join(f"{spice(time)} {spice(level * vdd)}" for time, level in points) + ")"

    lines = [f"* static trip of {cell} at {corner['name']}, {state_name(state)}, {pulsed.upper()} ramped"]
    lines += setup(corner, netlist)
    lines += testbench(cell, ports, vdd, levels)
    lines += [".control",
              f"tran {spice(RAMP_STEP)} {spice(end + HOLD_END)} 0 {spice(RAMP_STEP)}",
              f"meas tran q_start find v(q) at={spice(HOLD_END * 0.9)}",
              f"meas tran trip find v({pulsed}) when v(q)={spice(vdd / 2)} {'fall' if held else 'rise'}=1",
              f"meas tran q_end find v(q) at={spice(end + HOLD_END / 2)}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def trip_height(values, state, vdd, source):
    """Height of the trip above or below the pulsed input's rail, once Q is seen held before the ramp and flipped after."""
    for name in ("trip", "q_start", "q_end"):
        if len(values[name]) != 1:
            raise Fault(f"{source}: {len(values[name])} values of {name}, not 1")
    held = state[0]
    if abs(values["q_start"][0] - held * vdd) > 0.1 * vdd:
        raise Fault(f"{source}: Q was at {values['q_start'][0]:.3g} V before the ramp, not held {'high' if held else 'low'}")
    if abs(values["q_end"][0] - (1 - held) * vdd) > 0.1 * vdd:
        raise Fault(f"{source}: Q was at {values['q_end'][0]:.3g} V after the ramp, so the state never flipped")
    trip = values["trip"][0]
    return vdd - trip if held else trip


def without_hold_network(text, source):
    kept = []
    devices = 0
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0][0] in "XxCc":
            nets = words[1:5] if words[0][0] in "Xx" else words[1:3]
            if set(nets) & set(HOLD_NETS):
                devices += words[0][0] in "Xx"
                continue
        kept.append(raw)
    if devices != HOLD_DEVICES:
        raise Fault(f"{source}: {devices} devices on {' and '.join(HOLD_NETS)}, not {HOLD_DEVICES}")
    return "\n".join(kept) + "\n"


def wiring(text, source, net):
    total = 0.0
    for line, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if words and words[0][0] in "Cc":
            if len(words) != 4:
                raise Fault(f"{source}:{line}: cannot read the capacitor '{raw.strip()}'")
            if net in words[1:3] and words[1] != words[2]:
                total += number(words[3], source, line)
    if total <= 0:
        raise Fault(f"{source}: no capacitor on {net}")
    return total


def bench_deck(deck, corner, netlist):
    """The project's deck with the models, corner and netlist after its title line, as signoff runs it."""
    text = read_text(deck)
    title, _, body = text.partition("\n")
    if not title.startswith("*"):
        raise Fault(f"{deck}:1: no title line")
    return "\n".join([title] + setup(corner, netlist)) + "\n" + body


def current_deck(cell, ports, corner, netlist):
    vdd = corner["vdd"]
    lines = [f"* current into qb of {cell} without its hold network at {corner['name']}"]
    lines += setup(corner, netlist)
    lines += [".param ha=0 hb=0"]
    lines += testbench(cell, ports, vdd, {"a": "{ha}", "b": "{hb}"})
    lines += ["vqb xdut.qb 0 0", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (_, a, b, _) in enumerate(STATES):
        lines += [f"alterparam ha={spice(a * vdd)}",
                  f"alterparam hb={spice(b * vdd)}",
                  "reset",
                  f"dc vqb {spice(-CURRENT_MARGIN)} {spice(vdd + CURRENT_MARGIN)} {spice(CURRENT_STEP)}",
                  f"wrdata current_{index} i(vqb)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    """qb and the current that the cell drives into it, from wrdata with one scale and a header line."""
    text = read_text(path)
    rows = []
    for line, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if len(words) != 2:
            raise Fault(f"{path}:{line}: cannot read '{raw.strip()}'")
        if line > 1:
            rows.append((number(words[0], path, line), number(words[1], path, line)))
    if len(rows) < 2:
        raise Fault(f"{path}: no sweep")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise Fault(f"{path}: the sweep does not rise")
    return [row[0] for row in rows], [row[1] for row in rows]


def drift_by_hand(sweep, start, capacitance, source):
    """qb stepped from start over the window by dv/dt = i(v) / C (fourth-order Runge-Kutta); the drift in V."""
    voltages, currents = sweep

    def slope(v):
        if not voltages[0] <= v <= voltages[-1]:
            raise Fault(f"{source}: qb reaches {v:.3g} V, outside the sweep")
        upper = min(max(bisect.bisect_right(voltages, v), 1), len(voltages) - 1)
        lower = upper - 1
        share = (v - voltages[lower]) / (voltages[upper] - voltages[lower])
        return (currents[lower] + (currents[upper] - currents[lower]) * share) / capacitance

    v = start
    h = WINDOW / INTEGRATION_STEPS
    for _ in range(INTEGRATION_STEPS):
        k1 = slope(v)
        k2 = slope(v + h / 2 * k1)
        k3 = slope(v + h / 2 * k2)
        k4 = slope(v + h * k3)
        v += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return abs(v - start)


def run_deck(name, text, run):
    folder = os.path.join(run, name)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write("set num_threads=1\n")
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(text)
    log = os.path.join(folder, "run.log")
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT)
    except FileNotFoundError:
        raise Fault("ngspice not found on PATH")
    except subprocess.TimeoutExpired:
        raise Fault(f"ngspice timed out after {TIMEOUT} s, see {log}")
    if result.returncode != 0:
        raise Fault(f"ngspice exited with {result.returncode}, see {log}")
    return folder, log


def run_decks(decks, run, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_deck, name, text, run) for name, text in decks.items()}
    return {name: future.result() for name, future in futures.items()}


def netlist_of(folder, cell):
    path = os.path.join(folder, f"{cell}.spice")
    if not os.path.isfile(path):
        raise Fault(f"{path} missing; run signoff extract signoff/ncl.toml")
    text = read_text(path)
    if "qb" not in text.split():
        raise Fault(f"{path}: no net qb")
    return path, text, subckt_ports(text, path, cell)


def disturbance_decks(cells, corners, netlists, signoff):
    """The bench's figures and a ramp deck for every cell, corner and state, all read before ngspice starts."""
    project = {}
    decks = {}
    for cell in cells:
        path, _, ports = netlist_of(netlists, cell)
        for corner in corners:
            project[(cell, corner["name"])] = project_disturbance(signoff, CELLS[cell], corner["name"])
            for index, state in enumerate(STATES):
                decks[f"trip.{cell}.{corner['name']}.{index}"] = trip_deck(cell, ports, corner, state, path)
    return project, decks


def disturbance_pairs(cells, corners, project, logs):
    pairs = []
    for cell in cells:
        for corner in corners:
            figures = project[(cell, corner["name"])]
            static = []
            for index, state in enumerate(STATES):
                _, log = logs[f"trip.{cell}.{corner['name']}.{index}"]
                values = read_values(read_text(log), log, ["trip", "q_start", "q_end"])
                static.append(trip_height(values, state, corner["vdd"], log))
                pairs.append(Pair("disturbance", f"{cell} {corner['name']} {state_name(state)}", figures[index],
                                  static[index]))
            pairs.append(Pair("disturbance", f"{cell} {corner['name']} least over the states", least(figures),
                              least(static)))
    return pairs


def retention_decks(corners, netlists, liberty, limits, run):
    """The project's bench and the current sweeps on ncl_th22_1 without its hold network, and qb's capacitance."""
    corner = next((corner for corner in corners if corner["name"] == RETENTION_CORNER), None)
    if corner is None:
        raise Fault(f"{limits}: no corner {RETENTION_CORNER}")
    source, text, ports = netlist_of(netlists, RETENTION_CELL)
    variant = without_hold_network(text, source)
    os.makedirs(run, exist_ok=True)
    netlist = os.path.join(run, f"{RETENTION_CELL}_without_hold_network.spice")
    with open(netlist, "w") as stream:
        stream.write(variant)

    # the output inverter's gates, as ncl_inv_1's input at the same corner
    library_path = liberty.format(corner=corner["name"])
    library = liberty_library(library_path)
    gates = liberty_capacitance(liberty_cell(library, INVERTER, library_path), "A", library_path)
    capacitance = wiring(variant, netlist, "qb") + gates

    deck = os.path.join(ROOT, "benches", f"{CELLS[RETENTION_CELL]}.sp")
    decks = {"retention.bench": bench_deck(deck, corner, netlist),
             "retention.current": current_deck(RETENTION_CELL, ports, corner, netlist)}
    return decks, capacitance, corner


def retention_pairs(logs, capacitance, corner):
    _, log = logs["retention.bench"]
    printed = read_values(read_text(log), log, ["qb_start", "drift_mv"])
    for name, values in printed.items():
        if len(values) != len(STATES):
            raise Fault(f"{log}: {len(values)} values of {name}, not {len(STATES)}")
    folder, current_log = logs["retention.current"]
    read_values(read_text(current_log), current_log, [])

    pairs = []
    hand = []
    where = f"{RETENTION_CELL} without its hold network {corner['name']}"
    for index, state in enumerate(STATES):
        sweep = read_sweep(os.path.join(folder, f"current_{index}"))
        hand.append(drift_by_hand(sweep, printed["qb_start"][index], capacitance, current_log) * 1e3)
        pairs.append(Pair("drift_mv", f"{where} {state_name(state)}", printed["drift_mv"][index], hand[index]))
    pairs.append(Pair("drift_mv", f"{where} greatest over the states", greatest(printed["drift_mv"]), greatest(hand)))
    return pairs


def main(argv):
    parser = argparse.ArgumentParser(prog="hold_second.py")
    parser.add_argument("--signoff", default="build/signoff/ncl")
    parser.add_argument("--limits", default="signoff/ncl.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--liberty", default="lib/ncl_{corner}.lib")
    parser.add_argument("--run", default="build/hold_second")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--cells", nargs="+", default=list(CELLS), choices=list(CELLS))
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.limits)
        run = os.path.abspath(args.run)
        project, decks = disturbance_decks(args.cells, corners, args.netlists, args.signoff)
        retention, capacitance, corner = retention_decks(corners, args.netlists, args.liberty, args.limits, run)
        logs = run_decks({**retention, **decks}, run, max(1, args.workers))
        pairs = disturbance_pairs(args.cells, corners, project, logs) + retention_pairs(logs, capacitance, corner)
    except Fault as fault:
        print(f"hold: {fault}")
        print("hold: ERROR, no comparison")
        return 2

    print(f"hold: qb of {RETENTION_CELL} without its hold network carries {capacitance * 1e15:.2f} fF")
    for pair in pairs:
        print(f"hold: {pair.line()}")
    wrong = [pair for pair in pairs if not pair.agrees]
    if wrong:
        print(f"hold: FAIL, {len(wrong)} of {len(pairs)} pairs disagree")
        return 1
    print(f"hold: PASS, {len(pairs)} pairs agree")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
