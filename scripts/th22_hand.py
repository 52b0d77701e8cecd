#!/usr/bin/env python3
"""Hand estimate of the ncl_th22_1 A to Q delay beside its Liberty table at tt_025C_1v80.

Each of the two stages is 0.69 R C, with R = 3/4 VDD / Idsat of its pull device (series devices add) and C the
node's wiring from the extracted netlist plus the gates it drives. The slope of each stage's input enters through
the Horowitz form sqrt(step^2 + (ramp/2)^2). The first stage sees the input ramp, and the second sees the first
stage's output taken as a ramp of the same 10 to 90% time, 2.2 R C, so its full length is 2.75 R C.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

from liberty import Failure, entry, parse_liberty, read_table, require_units

VDD = 1.8
SLEW_SHARE = 0.6
RC_RAMP = 2.2 / 0.8
SLEW = 0.04
LOAD = 0.005
DEVICES = {"n042": ("nfet", 0.42), "n065": ("nfet", 0.65), "p042": ("pfet", 0.42), "p130": ("pfet", 1.3)}


def fail(message):
    print(f"th22_hand: {message}", file=sys.stderr)
    sys.exit(1)


def saturation_currents(pdk_root):
    combined = os.path.join(pdk_root, "sky130A/libs.tech/combined")
    lines = ["* saturation currents", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                 "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice"]:
        path = os.path.join(combined, name)
        if not os.path.isfile(path):
            fail(f"{path} is missing")
        lines.append(f".include {path}")
    lines.append(".temp 25")
    for name, (kind, width) in DEVICES.items():
        if kind == "nfet":
            lines += [f"v{name} d{name} 0 {VDD}", f"x{name} d{name} d{name} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=0.15"]
        else:
            lines += [f"v{name} s{name} 0 {VDD}", f"x{name} 0 0 s{name} s{name} sky130_fd_pr__pfet_01v8 w={width} l=0.15"]
    lines += [".control", "op"] + [f"print i(v{name})" for name in DEVICES] + [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "idsat.sp"), "w") as deck:
            deck.write("\n".join(lines) + "\n")
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ng_nomodcheck\n")
        run = subprocess.run(["ngspice", "-b", "idsat.sp"], cwd=folder, capture_output=True, text=True)
    currents = {}
    for line in run.stdout.splitlines():
        match = re.match(r"i\(v(\w+)\) = (\S+)$", line.strip())
        if match:
            currents[match.group(1)] = abs(float(match.group(2)))
    if run.returncode != 0 or set(currents) != set(DEVICES):
        fail(f"ngspice gave {sorted(currents)} of {sorted(DEVICES)}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return currents


def wiring(netlist, node):
    total = 0.0
    seen = False
    with open(netlist) as text:
        for number, line in enumerate(text, 1):
            words = line.split()
            if words and words[0].lower().startswith("c"):
                if len(words) != 4:
                    fail(f"{netlist}:{number}: cannot read '{line.strip()}'")
                seen = True
                if node in words[1:3]:
                    total += float(words[3])
    if not seen:
        fail(f"{netlist}: no capacitance")
    return total


def liberty(path):
    try:
        library = parse_liberty(path)
        require_units(path, library, "the estimate")
    except Failure as failure:
        fail(str(failure))
    return library


def cell_of(library, path, cell):
    cells = library.find("cell", cell)
    if not cells:
        fail(f"{path}: no cell {cell}")
    return cells[0]


def pin_capacitance(library, path, cell, pin):
    pins = cell_of(library, path, cell).find("pin", pin)
    if not pins or pins[0].value("capacitance") is None:
        fail(f"{path}: no capacitance of {cell} pin {pin}")
    return float(pins[0].value("capacitance")) * 1e-12


def table_entry(library, path, cell, when, kind):
    for output in cell_of(library, path, cell).find("pin"):
        for timing in output.find("timing"):
            if timing.value("related_pin") == "A" and timing.value("when") == when and timing.find(kind):
                try:
                    slew, load, value = entry(read_table(path, library, timing.find(kind)[0]), SLEW, LOAD)
                except Failure as failure:
                    fail(str(failure))
                return slew, load, float(value) * 1e-9
    fail(f"{path}: no {kind} of {cell} from A when {when}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lib", required=True)
    parser.add_argument("--netlist", required=True)
    args = parser.parse_args()
    for path in (args.lib, args.netlist):
        if not os.path.isfile(path):
            fail(f"{path} is missing")
    pdk_root = os.environ.get("PDK_ROOT") or fail("PDK_ROOT is not set")

    current = saturation_currents(pdk_root)
    resistance = {name: 0.75 * VDD / value for name, value in current.items()}
    library = liberty(args.lib)
    inverter_gates = pin_capacitance(library, args.lib, "ncl_inv_1", "A")
    # the feedback gates of Q: one 0.42 nfet and one 0.42 pfet, scaled from the output inverter's 0.65 and 1.3
    feedback_gates = inverter_gates * (0.42 + 0.42) / (0.65 + 1.3)
    qb = wiring(args.netlist, "qb") + inverter_gates
    q_own = wiring(args.netlist, "Q") + feedback_gates

    print("edge | slew ns | load pF | R1 kohm | C1 fF | R2 kohm | C2 fF | estimate ps | table ps | table / estimate")
    for edge, when, kind, first, second in [("rise", "B", "cell_rise", ["n042", "n042"], "p130"),
                                            ("fall", "!B", "cell_fall", ["p042", "p042"], "n065")]:
        slew, load, table = table_entry(library, args.lib, "ncl_th22_1", when, kind)
        ramp = float(slew) * 1e-9 / SLEW_SHARE
        r1 = sum(resistance[name] for name in first)
        r2 = resistance[second]
        c2 = q_own + float(load) * 1e-12
        first_stage = math.hypot(0.69 * r1 * qb, ramp / 2)
        second_stage = math.hypot(0.69 * r2 * c2, RC_RAMP * r1 * qb / 2)
        estimate = first_stage + second_stage
        print(f"{edge} | {slew} | {load} | {r1 / 1e3:.1f} | {qb * 1e15:.2f} | {r2 / 1e3:.1f} | {c2 * 1e15:.2f} | "
              f"{estimate * 1e12:.0f} | {table * 1e12:.0f} | {table / estimate:.2f}")


if __name__ == "__main__":
    main()
