#!/usr/bin/env python3
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "block", "tb", "adder4_tb.v")
TAP_STAND_IN = os.path.join(ROOT, "block", "tb", "ncl_tap_1.v")
CELLS = os.path.join(ROOT, "cells")
LOGIC_CELLS = ("ncl_inv_1", "ncl_th12_1", "ncl_th22_1", "ncl_th22n_1")
OPERANDS = 512

HELD = [f"{operand}_{rail}{bit}_held" for operand in "ab" for bit in range(4) for rail in "tf"] + ["cin_t_held", "cin_f_held"]
COUNTS = ("combinations", "operands_sent", "results_taken", "data_stalls", "null_stalls", "pair_checks", "early_checks",
          "sum_checks", "order_checks", "ko_checks", "ki_checks", "register_checks", "simulated_ns", "latency_max_ps", "settle_ps",
          "probes", "errors")
CHECKS = ("pair_checks", "early_checks", "sum_checks", "order_checks", "ko_checks", "ki_checks")


class Failure(Exception):
    pass


def say(text):
    print(f"icarus: {text}", flush=True)


def sources(netlist):
    if not os.path.isfile(netlist):
        raise Failure(f"no netlist at {netlist}")
    if not os.path.isfile(BENCH):
        raise Failure(f"no testbench at {BENCH}")
    models = sorted(glob.glob(os.path.join(CELLS, "*.v")))
    missing = [cell for cell in LOGIC_CELLS if os.path.join(CELLS, f"{cell}.v") not in models]
    if missing:
        raise Failure(f"no model for {', '.join(missing)} in {CELLS}")

    # the tap has a model of its own once cells/ncl_tap_1.v exists
    if os.path.join(CELLS, "ncl_tap_1.v") not in models:
        models.append(TAP_STAND_IN)
    return [BENCH, netlist] + models


def probes(netlist):
    with open(netlist, errors="replace") as handle:
        text = handle.read()
    return all(re.search(rf"\b{name}\b", text) for name in HELD)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise Failure(f"{name} not found on PATH")
    return path


def compile_bench(files, work, probed):
    compiled = os.path.join(work, "adder4_tb.vvp")
    if os.path.exists(compiled):
        os.remove(compiled)
    command = [tool("iverilog"), "-g2012", "-gspecify", "-s", "adder4_tb", "-o", compiled]
    if probed:
        command.append("-DREGISTER_PROBES")
    result = subprocess.run(command + files, capture_output=True, text=True)
    with open(os.path.join(work, "iverilog.log"), "w") as handle:
        handle.write(" ".join(command + files) + "\n" + result.stdout + result.stderr)

    # a warning from iverilog, such as a port of the wrong width, is a netlist the bench cannot judge
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    if result.returncode != 0:
        first = next((line for line in lines if "error" in line.lower()), lines[0] if lines else "no message")
        raise Failure(f"compile error: {first}")
    if lines:
        raise Failure(f"compile warning: {lines[0]}")
    if not os.path.isfile(compiled):
        raise Failure("iverilog wrote no program")
    return compiled


def simulate(compiled, work):
    # no wall-clock limit, because the bench bounds every wait and the whole run in simulated time
    result = subprocess.run([tool("vvp"), "-n", compiled], capture_output=True, text=True)
    with open(os.path.join(work, "vvp.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Failure(f"vvp exited with {result.returncode}")
    if result.stderr.strip():
        raise Failure(f"unparsed output: {result.stderr.strip().splitlines()[0]}")
    return result.stdout.splitlines()


def parse(lines):
    errors = []
    counts = {}
    done = False
    for line in lines:
        if done:
            raise Failure(f"unparsed output after the report: {line}")
        error = re.fullmatch(r"tb: error (\w+) ([0-9.]+) (.+)", line)
        count = re.fullmatch(r"tb: count (\w+) (-?\d+)", line)
        if error:
            errors.append((error.group(1), float(error.group(2)), error.group(3)))
        elif count:
            counts[count.group(1)] = int(count.group(2))
        elif line == "tb: done":
            done = True
        else:
            raise Failure(f"unparsed output: {line}")
    if not done:
        raise Failure("the simulation ended without its report")
    absent = [name for name in COUNTS if name not in counts]
    if absent:
        raise Failure(f"the report lacks {', '.join(absent)}")
    return errors, counts


def summarise(netlist, errors, counts):
    probed = "the input register probed by name" if counts["probes"] else "the input register not reachable by name"
    say(f"netlist {netlist}, {probed}")
    say(f"{counts['combinations']} of {OPERANDS} combinations right, {counts['operands_sent']} operands sent, "
        f"{counts['results_taken']} results taken")
    say(f"ki stalled {counts['data_stalls']} times while DATA waited and {counts['null_stalls']} times while NULL waited")
    say(f"checks {counts['pair_checks']} pair, {counts['early_checks']} completion, {counts['sum_checks']} sum, "
        f"{counts['order_checks']} order, {counts['ko_checks']} ko, {counts['ki_checks']} ki, "
        f"{counts['register_checks']} register")
    say(f"slowest completion {counts['latency_max_ps'] / 1000:.3f} ns against {counts['settle_ps'] / 1000:.0f} ns "
        f"before each last input, {counts['simulated_ns'] / 1000:.1f} us simulated")
    kinds = sorted((name[len("errors_"):], value) for name, value in counts.items() if name.startswith("errors_") and value)
    if counts["errors"]:
        say(f"errors {counts['errors']} ({', '.join(f'{kind} {value}' for kind, value in kinds)})")

    # verdict
    if errors:
        kind, time, text = errors[0]
        raise Failure(f"{kind}: {text} at {time:.3f} ns")
    if counts["errors"]:
        raise Failure(f"{counts['errors']} errors reported without a line")
    if counts["combinations"] != OPERANDS or counts["operands_sent"] != OPERANDS or counts["results_taken"] != OPERANDS:
        raise Failure(f"{counts['combinations']} combinations, {counts['operands_sent']} operands and {counts['results_taken']} results, against {OPERANDS}")
    if not counts["data_stalls"] or not counts["null_stalls"]:
        raise Failure("the schedule stalled ki in one phase only")
    idle = [name for name in CHECKS if not counts[name]]
    if idle:
        raise Failure(f"no {', '.join(idle)} ran")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "icarus"))
    args = parser.parse_args()

    try:
        files = sources(args.netlist)
        os.makedirs(args.work, exist_ok=True)
        compiled = compile_bench(files, args.work, probes(args.netlist))
        errors, counts = parse(simulate(compiled, args.work))
        summarise(args.netlist, errors, counts)
    except Failure as failure:
        say(f"FAIL {failure}")
        return 1
    except OSError as error:
        say(f"FAIL {error}")
        return 1
    say("PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
