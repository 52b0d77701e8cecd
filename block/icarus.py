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
SERIAL_BENCH = os.path.join(ROOT, "block", "tb", "serial_adder_tb.v")
TAP_STAND_IN = os.path.join(ROOT, "block", "tb", "ncl_tap_1.v")
FILL_STAND_IN = os.path.join(ROOT, "block", "tb", "ncl_fill_1.v")
CELLS = os.path.join(ROOT, "cells")
LOGIC_CELLS = ("ncl_inv_1", "ncl_th12_1", "ncl_th22_1", "ncl_th22n_1")
OPERANDS = 512
WORDS = 256
SERIAL_BITS = 1024

# the input register's rails from cin down to a0, as the bench's held_t and held_f take them
HELD = {rail: [f"cin_{rail}_held"] + [f"{operand}_{rail}{bit}_held" for operand in "ba" for bit in range(3, -1, -1)] for rail in "tf"}
COUNTS = ("combinations", "operands_sent", "results_taken", "data_stalls", "null_stalls", "pair_checks", "early_checks",
          "sum_checks", "order_checks", "ko_checks", "ki_checks", "register_checks", "simulated_ns", "latency_max_ps", "settle_ps",
          "probes", "errors")
CHECKS = ("pair_checks", "early_checks", "sum_checks", "order_checks", "ko_checks", "ki_checks")
SERIAL_COUNTS = ("words_right", "bits_sent", "results_taken", "data_stalls", "null_stalls", "pair_checks", "early_checks",
                 "sum_checks", "order_checks", "ko_checks", "ki_checks", "simulated_ns", "latency_max_ps", "settle_ps", "errors")


class Failure(Exception):
    pass


def say(text):
    print(f"icarus: {text}", flush=True)


def sources(netlist):
    if not os.path.isfile(netlist):
        raise Failure(f"no netlist at {netlist}")
    for bench in (BENCH, SERIAL_BENCH):
        if not os.path.isfile(bench):
            raise Failure(f"no testbench at {bench}")
    models = sorted(glob.glob(os.path.join(CELLS, "*.v")))
    missing = [cell for cell in LOGIC_CELLS if os.path.join(CELLS, f"{cell}.v") not in models]
    if missing:
        raise Failure(f"no model for {', '.join(missing)} in {CELLS}")

    # the tap has a model of its own once cells/ncl_tap_1.v exists
    if os.path.join(CELLS, "ncl_tap_1.v") not in models:
        models.append(TAP_STAND_IN)
    if os.path.join(CELLS, "ncl_fill_1.v") not in models:
        models.append(FILL_STAND_IN)
    return [netlist] + models


def read(netlist):
    with open(netlist, errors="replace") as handle:
        return handle.read()


# the block's top holds adder4 and the serial adder; a netlist of adder4 alone gets adder4's bench only
def top(text, netlist):
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.MULTILINE)
    if "adder_block" in modules:
        return "adder_block"
    if "adder4" in modules:
        return "adder4"
    raise Failure(f"{netlist} defines neither adder_block nor adder4")


# the register's rails by name: flat in adder4, under the instance adder in the block's source, and folded into one
# escaped name once Yosys has flattened the block
def probes(text, netlist, block):
    if block and re.search(r"^\s*adder4\s+adder\s*\(", text, re.MULTILINE):
        included = re.search(r'^`include\s+"([^"]+)"', text, re.MULTILINE)
        if not included:
            return None
        text = read(os.path.join(os.path.dirname(netlist), included.group(1)))
        path, pattern = "dut.adder.{}", r"(?<![.\\\w]){}\b"
    elif block:
        path, pattern = "dut.\\adder.{} ", r"\\adder\.{}\b"
    else:
        path, pattern = "dut.{}", r"(?<![.\\\w]){}\b"
    if not all(re.search(pattern.format(name), text) for rail in "tf" for name in HELD[rail]):
        return None
    return "".join(f"    wire [INPUTS-1:0] held_{rail} = {{{', '.join(path.format(name) for name in HELD[rail])}}};\n" for rail in "tf")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise Failure(f"{name} not found on PATH")
    return path


def compile_bench(bench, module, files, work, defines):
    compiled = os.path.join(work, f"{module}.vvp")
    if os.path.exists(compiled):
        os.remove(compiled)
    command = [tool("iverilog"), "-g2012", "-gspecify", "-grelative-include", "-I", work, "-s", module, "-o", compiled]
    command += [f"-D{name}" for name in defines]
    result = subprocess.run(command + [bench] + files, capture_output=True, text=True)
    with open(os.path.join(work, f"{module}.iverilog.log"), "w") as handle:
        handle.write(" ".join(command + [bench] + files) + "\n" + result.stdout + result.stderr)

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


def simulate(compiled, work, module):
    # no wall-clock limit, because the bench bounds every wait and the whole run in simulated time
    result = subprocess.run([tool("vvp"), "-n", compiled], capture_output=True, text=True)
    with open(os.path.join(work, f"{module}.vvp.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Failure(f"vvp exited with {result.returncode}")
    if result.stderr.strip():
        raise Failure(f"unparsed output: {result.stderr.strip().splitlines()[0]}")
    return result.stdout.splitlines()


def parse(lines, expected):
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
    absent = [name for name in expected if name not in counts]
    if absent:
        raise Failure(f"the report lacks {', '.join(absent)}")
    return errors, counts


def verdict(errors, counts, prefix=""):
    if errors:
        kind, time, text = errors[0]
        raise Failure(f"{prefix}{kind}: {text} at {time:.3f} ns")
    if counts["errors"]:
        raise Failure(f"{prefix}{counts['errors']} errors reported without a line")


def errors_line(counts):
    kinds = sorted((name[len("errors_"):], value) for name, value in counts.items() if name.startswith("errors_") and value)
    return f"errors {counts['errors']} ({', '.join(f'{kind} {value}' for kind, value in kinds)})"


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
    if counts["errors"]:
        say(errors_line(counts))

    verdict(errors, counts)
    if counts["combinations"] != OPERANDS or counts["operands_sent"] != OPERANDS or counts["results_taken"] != OPERANDS:
        raise Failure(f"{counts['combinations']} combinations, {counts['operands_sent']} operands and {counts['results_taken']} results, against {OPERANDS}")
    if not counts["data_stalls"] or not counts["null_stalls"]:
        raise Failure("the schedule stalled ki in one phase only")
    idle = [name for name in CHECKS if not counts[name]]
    if idle:
        raise Failure(f"no {', '.join(idle)} ran")


def summarise_serial(errors, counts):
    say(f"serial adder: {counts['words_right']} of {WORDS} words right, {counts['bits_sent']} bits sent, "
        f"{counts['results_taken']} sums taken")
    say(f"serial adder: ki stalled {counts['data_stalls']} times while DATA waited and {counts['null_stalls']} times "
        f"while NULL waited")
    say(f"serial adder: checks {counts['pair_checks']} pair, {counts['early_checks']} completion, {counts['sum_checks']} "
        f"sum, {counts['order_checks']} order, {counts['ko_checks']} ko, {counts['ki_checks']} ki")
    say(f"serial adder: slowest completion {counts['latency_max_ps'] / 1000:.3f} ns against "
        f"{counts['settle_ps'] / 1000:.0f} ns before each last input, {counts['simulated_ns'] / 1000:.1f} us simulated")
    if counts["errors"]:
        say(f"serial adder: {errors_line(counts)}")

    verdict(errors, counts, "serial ")
    if counts["words_right"] != WORDS or counts["bits_sent"] != SERIAL_BITS or counts["results_taken"] != SERIAL_BITS:
        raise Failure(f"serial adder {counts['words_right']} words right, {counts['bits_sent']} bits and {counts['results_taken']} sums, against {WORDS} and {SERIAL_BITS}")
    if not counts["data_stalls"] or not counts["null_stalls"]:
        raise Failure("the serial adder's schedule stalled ki in one phase only")
    idle = [name for name in CHECKS if not counts[name]]
    if idle:
        raise Failure(f"no {', '.join(idle)} ran on the serial adder")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "icarus"))
    args = parser.parse_args()

    try:
        files = sources(args.netlist)
        text = read(args.netlist)
        block = top(text, args.netlist) == "adder_block"
        os.makedirs(args.work, exist_ok=True)
        probed = probes(text, args.netlist, block)
        if probed:
            with open(os.path.join(args.work, "probes.vh"), "w") as handle:
                handle.write(probed)
        defines = (["BLOCK_TOP"] if block else []) + (["REGISTER_PROBES"] if probed else [])
        compiled = compile_bench(BENCH, "adder4_tb", files, args.work, defines)
        errors, counts = parse(simulate(compiled, args.work, "adder4_tb"), COUNTS)
        summarise(args.netlist, errors, counts)
        if block:
            compiled = compile_bench(SERIAL_BENCH, "serial_adder_tb", files, args.work, [])
            errors, counts = parse(simulate(compiled, args.work, "serial_adder_tb"), SERIAL_COUNTS)
            summarise_serial(errors, counts)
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
