#!/usr/bin/env python3
import argparse
import os
import re
import sys

from liberty import Failure, parse_liberty, read_table, require_units

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# b_t last of the second DATA wavefront, through both XORs to s_f; every arc is a rising one
PATH = [("input_register_2", "A"), ("x0_tt_0", "B"), ("x0_t_0", "A"), ("s0_tf_0", "A"), ("s0_f_0", "A"), ("output_register_1", "A")]
INPUT_PINS = ("A", "B", "RST")
OUTPUT_PINS = ("Q", "Y")
INPUT_SLEW = 0.380
BENCH_LOAD = 0.005
WIRE = 0.006
BOUND = 1.4


def fail(message):
    print(f"slice_hand: {message}", file=sys.stderr)
    sys.exit(1)


def subckt_ports(path, master):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                if words[1] != master:
                    raise Failure(f"{path}:{number}: .subckt {words[1]}, not {master}")
                return words[2:]
    raise Failure(f"{path}: no .subckt {master}")


# instances of the slice's schematic, each with its master and its pins by name
def read_slice(path, cells):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    instances = {}
    ports = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            master = words[-1]
            if master not in ports:
                ports[master] = subckt_ports(os.path.join(cells, f"{master}.spice"), master)
            nets = words[1:-1]
            if len(nets) != len(ports[master]):
                raise Failure(f"{path}:{number}: {len(nets)} nets for the {len(ports[master])} ports of {master}")
            instances[words[0][1:]] = (master, dict(zip(ports[master], nets)))
    if not instances:
        raise Failure(f"{path}: no instances")
    return instances


def pin_capacitance(path, library, master, pin):
    cells = library.find("cell", master)
    pins = cells[0].find("pin", pin) if cells else []
    value = pins[0].value("capacitance") if pins else None
    if value is None:
        raise Failure(f"{path}: no capacitance for {master} pin {pin}")
    return float(value)


def rising_arc(path, library, master, pin):
    cells = library.find("cell", master)
    if not cells:
        raise Failure(f"{path}: no cell {master}")
    for output in cells[0].find("pin"):
        if output.arguments[0] not in OUTPUT_PINS:
            continue
        for timing in output.find("timing"):
            if timing.value("related_pin") == pin and timing.find("cell_rise") and timing.find("rise_transition"):
                return (read_table(path, library, timing.find("cell_rise")[0]),
                        read_table(path, library, timing.find("rise_transition")[0]))
    raise Failure(f"{path}: {master} has no rising arc from {pin}")


def between(index, value):
    points = [float(text) for text in index]
    position = 0
    while position < len(points) - 2 and value > points[position + 1]:
        position += 1
    return position, (value - points[position]) / (points[position + 1] - points[position])


# bilinear within the table, straight lines past its edges
def lookup(table, slew, load):
    slews, loads = table["indices"] if table["slew_first"] else table["indices"][::-1]
    row, row_share = between(slews, slew)
    column, column_share = between(loads, load)

    def value(i, j):
        return float(table["rows"][i][j] if table["slew_first"] else table["rows"][j][i])

    low = value(row, column) + column_share * (value(row, column + 1) - value(row, column))
    high = value(row + 1, column) + column_share * (value(row + 1, column + 1) - value(row + 1, column))
    return low + row_share * (high - low)


def hand_sum(lib_path, slice_path, cells, wire=WIRE):
    library = parse_liberty(lib_path)
    require_units(lib_path, library, "slice_hand")
    instances = read_slice(slice_path, cells)
    stages = []
    slew = INPUT_SLEW
    for number, (name, pin) in enumerate(PATH):
        if name not in instances:
            raise Failure(f"{slice_path}: no instance {name}")
        master, pins = instances[name]
        output = next((pins[port] for port in OUTPUT_PINS if port in pins), None)
        if output is None:
            raise Failure(f"{slice_path}: {name} has no output")
        if number + 1 < len(PATH):
            following = instances[PATH[number + 1][0]][1].get(PATH[number + 1][1])
            if following != output:
                raise Failure(f"{slice_path}: {name} drives {output}, not the next stage's {PATH[number + 1][1]} ({following})")
        fanout = [(other, port) for other, (other_master, other_pins) in instances.items()
                  for port, net in other_pins.items() if net == output and port in INPUT_PINS]
        load = wire + sum(pin_capacitance(lib_path, library, instances[other][0], port) for other, port in fanout)
        if number + 1 == len(PATH):
            load += BENCH_LOAD
        delay_table, transition_table = rising_arc(lib_path, library, master, pin)
        delay = lookup(delay_table, slew, load)
        transition = lookup(transition_table, slew, load)
        stages.append({"instance": name, "master": master, "pin": pin, "net": output, "fanout": len(fanout),
                       "slew": slew, "load": load, "delay": delay, "transition": transition})
        slew = transition
    return stages, sum(stage["delay"] for stage in stages)


def read_figure(path, name="data_cycle_ns"):
    if not os.path.isfile(path):
        raise Failure(f"{path}: missing")
    found = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            match = re.match(rf"\s*{name}\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    found.append(float(match.group(1)))
                except ValueError:
                    raise Failure(f"{path}:{number}: {name} is '{match.group(1)}', not a number")
            elif line.strip().startswith(name):
                raise Failure(f"{path}:{number}: cannot read '{line.strip()}'")
    if len(found) != 1:
        raise Failure(f"{path}: {len(found)} values of {name}, expected one")
    return found[0]


def within(figure, total):
    ratio = figure / total
    return ratio, 1 / BOUND <= ratio <= BOUND


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lib", default=os.path.join(ROOT, "lib", "ncl_tt_025C_1v80.lib"))
    parser.add_argument("--slice", default=os.path.join(ROOT, "block", "slice.spice"))
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"))
    parser.add_argument("--figures", required=True, help="the slice judge's output at tt_025C_1v80")
    args = parser.parse_args()
    try:
        stages, total = hand_sum(args.lib, args.slice, args.cells)
        figure = read_figure(args.figures)
    except Failure as error:
        fail(str(error))
    print(f"{'stage':<20} {'arc':<16} {'fan-out':>7} {'slew (ns)':>9} {'load (fF)':>9} {'delay (ns)':>10}")
    for stage in stages:
        arc = f"{stage['master']} {stage['pin']}"
        print(f"{stage['instance']:<20} {arc:<16} {stage['fanout']:>7} {stage['slew']:>9.3f} {stage['load'] * 1e3:>9.2f} {stage['delay']:>10.3f}")
    ratio, passed = within(figure, total)
    print(f"hand sum {total:.3f} ns, data_cycle_ns {figure:.3f} ns at tt_025C_1v80, ratio {ratio:.2f} (bound {1 / BOUND:.2f} to {BOUND:.2f})")
    if not passed:
        fail(f"FAIL: the DATA cycle is {ratio:.2f} times the hand sum")
    print("slice_hand: PASS")


if __name__ == "__main__":
    main()
