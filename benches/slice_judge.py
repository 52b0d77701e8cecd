#!/usr/bin/env python3
import argparse
import math
import os
import sys
from dataclasses import dataclass, field

INPUTS = {"a": ("a_t", "a_f"), "b": ("b_t", "b_f"), "cin": ("cin_t", "cin_f")}
OUTPUTS = {"s": ("s_t", "s_f"), "cout": ("cout_t", "cout_f")}
HELD = {name: (true + "_held", false + "_held") for name, (true, false) in INPUTS.items()}
DATA_INPUTS = ("s0_t", "s0_f", "c1_t", "c1_f")
INNER_NODES = tuple(f"xoutput_register_{index}_qb" for index in range(4))
PAIRS = {**INPUTS, **OUTPUTS, **{f"{name} held": rails for name, rails in HELD.items()}}
INPUT_RAILS = [rail for rails in INPUTS.values() for rail in rails]
OUTPUT_RAILS = [rail for rails in OUTPUTS.values() for rail in rails]
HELD_RAILS = [rail for rails in HELD.values() for rail in rails]
SETTLED_RAILS = INPUT_RAILS + OUTPUT_RAILS + HELD_RAILS + ["ki", "ko"]
COLUMNS = ["time"] + INPUT_RAILS + ["ki", "rst"] + OUTPUT_RAILS + ["ko"] + HELD_RAILS + list(DATA_INPUTS) + list(INNER_NODES)

WAVEFRONTS = 4
EDGE_WINDOW = 1e-9
HOLD_SETTLE = 0.2e-6
HOLD_LENGTH = 20e-6
FORMATS = {"wavefronts": "d", "data_cycle_ns": ".4f", "null_cycle_ns": ".4f", "ko_period_ns": ".4f", "margin_mv": ".1f",
           "drift_mv": ".4f"}


class Unreadable(Exception):
    pass


@dataclass
class Wavefront:
    number: int
    kind: str
    start: int
    arrival: int
    last_input: float
    rails: list
    expected: list = field(default_factory=list)
    completion: int = None
    finish: float = None
    cycle: float = None
    ko_edge: float = None
    failures: list = field(default_factory=list)


@dataclass
class Result:
    wavefronts: list
    figures: dict
    failures: list


def column_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    key = key.replace(".", "_")
    return key[len("xdut_"):] if key.startswith("xdut_") else key


def read_waves(path):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: missing")
    with open(path) as stream:
        lines = stream.read().splitlines()
    if not lines or not lines[0].strip():
        raise Unreadable(f"{path}:1: empty, no header of vector names")
    header = [column_key(name) for name in lines[0].split()]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise Unreadable(f"{path}:1: no column for {', '.join(missing)}")
    where = {name: header.index(name) for name in COLUMNS}
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise Unreadable(f"{path}:{number}: {len(fields)} values, the header names {len(header)}")
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise Unreadable(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise Unreadable(f"{path}:{number}: a value that is not finite")
        time = values[where["time"]]
        if columns["time"] and time < columns["time"][-1]:
            raise Unreadable(f"{path}:{number}: time {time:g} s goes back from {columns['time'][-1]:g} s")
        for name in COLUMNS:
            columns[name].append(values[where[name]])
    if len(columns["time"]) < 2:
        raise Unreadable(f"{path}: fewer than two time points")
    return columns


class Judge:
    def __init__(self, columns, vdd):
        self.columns = columns
        self.time = columns["time"]
        self.count = len(self.time)
        self.threshold = vdd / 2
        self.high = {name: [value > self.threshold for value in values] for name, values in columns.items() if name != "time"}
        self.failures = []

    def crossing(self, name, index):
        before, after = self.columns[name][index - 1], self.columns[name][index]
        share = (self.threshold - before) / (after - before) if after != before else 1.0
        return self.time[index - 1] + share * (self.time[index] - self.time[index - 1])

    def crossings(self, name, first=1, last=None):
        high = self.high[name]
        return [index for index in range(max(first, 1), self.count if last is None else last + 1) if high[index] != high[index - 1]]

    def first(self, start, condition):
        for index in range(start, self.count):
            if condition(index):
                return index
        return None

    def ns(self, index):
        return f"{self.time[index] * 1e9:.3f} ns"

    # wavefronts at the inputs
    def input_wavefronts(self):
        wavefronts = []
        index = 0
        kind = "DATA"
        while True:
            if kind == "DATA":
                start = self.first(index + 1, lambda i: any(self.high[rail][i] for rail in INPUT_RAILS))
                arrival = None if start is None else self.first(start, lambda i: all(
                    self.high[true][i] or self.high[false][i] for true, false in INPUTS.values()))
            else:
                start = self.first(index + 1, lambda i: not all(
                    self.high[true][i] or self.high[false][i] for true, false in INPUTS.values()))
                arrival = None if start is None else self.first(start, lambda i: not any(self.high[rail][i] for rail in INPUT_RAILS))
            if arrival is None:
                return wavefronts
            if kind == "DATA":
                rails = [rail for rail in INPUT_RAILS if self.high[rail][arrival]]
            else:
                rails = [rail for rail in INPUT_RAILS if self.high[rail][start - 1]]
            last = max(self.crossing(rail, arrival) for rail in rails if self.high[rail][arrival] != self.high[rail][arrival - 1])
            wavefronts.append(Wavefront(len(wavefronts) + 1, kind, start, arrival, last, rails))
            index = arrival
            kind = "NULL" if kind == "DATA" else "DATA"

    def expect(self, wavefront):
        if wavefront.kind == "NULL":
            return
        a, b, cin = (self.high[INPUTS[name][0]][wavefront.arrival] for name in ("a", "b", "cin"))
        total = a + b + cin
        wavefront.expected = [OUTPUTS["s"][0 if total % 2 else 1], OUTPUTS["cout"][0 if total >= 2 else 1]]

    # wavefronts at the outputs, each searched from the completion of the one before
    def outputs(self, wavefronts):
        previous = 0
        for wavefront in wavefronts:
            if wavefront.kind == "DATA":
                complete = lambda i: all(self.high[true][i] or self.high[false][i] for true, false in OUTPUTS.values())
            else:
                complete = lambda i: not any(self.high[rail][i] for rail in OUTPUT_RAILS)
            completion = self.first(previous + 1, complete)
            if completion is None:
                wavefront.failures.append("the outputs never complete it")
                return
            wavefront.completion = completion
            if completion <= wavefront.arrival:
                wavefront.failures.append(f"the outputs complete at {self.ns(completion)}, not after its last input at {self.ns(wavefront.arrival)}")
            if self.high["ki"][completion] != (wavefront.kind == "DATA"):
                wavefront.failures.append(f"the outputs complete at {self.ns(completion)} while ki asks for {'NULL' if wavefront.kind == 'DATA' else 'DATA'}")
            if wavefront.kind == "DATA":
                set_rails = [rail for rail in OUTPUT_RAILS if self.high[rail][completion]]
                if sorted(set_rails) != sorted(wavefront.expected):
                    wavefront.failures.append(f"the outputs complete with {' '.join(set_rails)}, not {' '.join(wavefront.expected)}")
                moving = {rail: rail in wavefront.expected for rail in OUTPUT_RAILS}
            else:
                moving = {rail: self.high[rail][previous] for rail in OUTPUT_RAILS}
            for rail in OUTPUT_RAILS:
                edges = self.crossings(rail, previous + 1, completion)
                if edges and not moving[rail]:
                    wavefront.failures.append(f"{rail} crosses half vdd at {self.ns(edges[0])}, where it should hold")
                elif len(edges) > 1:
                    wavefront.failures.append(f"{rail} crosses half vdd {len(edges)} times, from {self.ns(edges[0])}")
            finishing = [rail for rail in OUTPUT_RAILS if self.high[rail][completion] != self.high[rail][completion - 1]]
            wavefront.finish = max((self.crossing(rail, completion) for rail in finishing), default=self.time[completion])
            ki_edges = [self.crossing("ki", i) for i in self.crossings("ki", 1, completion) if self.high["ki"][i] == (wavefront.kind == "DATA")]
            cause = max([wavefront.last_input] + ki_edges)
            wavefront.cycle = wavefront.finish - cause
            previous = completion

        # nothing may move at the outputs after the last wavefront
        for rail in OUTPUT_RAILS:
            edges = self.crossings(rail, previous + 1)
            if edges and wavefronts:
                wavefronts[-1].failures.append(f"{rail} crosses half vdd at {self.ns(edges[0])}, after the last wavefront")

    # ko against the input register: it falls once every held rail of a DATA wavefront is set, rises once all are NULL
    def request(self, wavefronts):
        running = self.first(0, lambda i: not self.high["rst"][i])
        edges = [] if running is None else self.crossings("ko", running + 1)
        previous = 0
        for order, wavefront in enumerate(wavefronts):
            falling = wavefront.kind == "DATA"
            if order >= len(edges):
                wavefront.failures.append("ko never answers it")
                return
            edge = edges[order]
            if self.high["ko"][edge] == falling:
                wavefront.failures.append(f"ko {'rises' if falling else 'falls'} at {self.ns(edge)} where it should {'fall' if falling else 'rise'}")
                return
            if falling:
                held = [rail + "_held" for rail in wavefront.rails]
                ready = self.first(previous, lambda i: all(self.high[rail][i] for rail in held))
                what = f"the input register holds {' '.join(held)}"
            else:
                ready = self.first(previous, lambda i: not any(self.high[rail][i] for rail in HELD_RAILS))
                what = "the input register is NULL"
            if ready is None:
                wavefront.failures.append(f"{what} never")
            elif edge <= ready:
                wavefront.failures.append(f"ko {'falls' if falling else 'rises'} at {self.ns(edge)}, not after {what} at {self.ns(ready)}")
            wavefront.ko_edge = self.crossing("ko", edge)
            previous = edge
        if len(edges) > len(wavefronts) and wavefronts:
            wavefronts[-1].failures.append(f"ko crosses half vdd again at {self.ns(edges[len(wavefronts)])}")

    # no dual-rail pair at 11, each charged to the wavefront in whose span it falls
    def pairs(self, wavefronts):
        for name, (true, false) in PAIRS.items():
            both = self.first(0, lambda i: self.high[true][i] and self.high[false][i])
            if both is None:
                continue
            message = f"{name} is 11 at {self.ns(both)}"
            owners = [wavefront for wavefront in wavefronts if wavefront.start <= both]
            if owners:
                owners[-1].failures.append(message)
            elif wavefronts:
                wavefronts[0].failures.append(message)
            else:
                self.failures.append(message)

    def coverage(self, wavefronts):
        data = [wavefront for wavefront in wavefronts if wavefront.kind == "DATA"]
        inputs = {rail for wavefront in data for rail in wavefront.rails}
        outputs = {rail for wavefront in data for rail in wavefront.expected}
        unused = [rail for rail in INPUT_RAILS + OUTPUT_RAILS if rail not in inputs | outputs]
        if unused:
            self.failures.append(f"the DATA wavefronts leave {' '.join(unused)} unexercised, so no wavefront counts")

    # least distance from half vdd of every rail, away from its own crossings
    def margin(self):
        least = None
        for rail in SETTLED_RAILS:
            edges = [self.crossing(rail, index) for index in self.crossings(rail)]
            values = self.columns[rail]
            position = 0
            for index, time in enumerate(self.time):
                while position < len(edges) and edges[position] < time - EDGE_WINDOW:
                    position += 1
                if position < len(edges) and abs(edges[position] - time) <= EDGE_WINDOW:
                    continue
                distance = abs(values[index] - self.threshold)
                if least is None or distance < least:
                    least = distance
        return least

    def value_at(self, name, time):
        index = self.first(0, lambda i: self.time[i] >= time)
        if index == 0 or self.time[index] == time:
            return self.columns[name][index]
        before, after = self.time[index - 1], self.time[index]
        share = (time - before) / (after - before)
        return self.columns[name][index - 1] + share * (self.columns[name][index] - self.columns[name][index - 1])

    # drift of the output register's inner nodes while it holds the last DATA wavefront with its data inputs NULL
    def drift(self, wavefronts):
        data = [wavefront for wavefront in wavefronts if wavefront.kind == "DATA" and wavefront.completion is not None]
        if not data:
            self.failures.append("drift: no DATA wavefront completes at the outputs, so there is no hold")
            return None
        completion = data[-1].completion
        released = self.first(completion, lambda i: not any(self.high[name][i] for name in DATA_INPUTS))
        if released is None:
            self.failures.append(f"drift: the output register's data inputs never return to NULL after {self.ns(completion)}")
            return None
        start = self.time[released] + HOLD_SETTLE
        end = start + HOLD_LENGTH
        if self.time[-1] < end:
            self.failures.append(f"drift: the run ends at {self.ns(self.count - 1)}, before the hold ends at {end * 1e9:.3f} ns")
            return None
        low = self.first(released, lambda i: not self.high["ki"][i])
        if low is not None and self.time[low] <= end:
            self.failures.append(f"drift: ki falls at {self.ns(low)}, before the hold ends at {end * 1e9:.3f} ns")
            return None
        greatest = 0.0
        for name in INNER_NODES:
            origin = self.value_at(name, start)
            inside = [self.columns[name][i] for i in range(self.count) if start < self.time[i] < end]
            for value in inside + [self.value_at(name, end)]:
                greatest = max(greatest, abs(value - origin))
        return greatest


def judge(columns, vdd):
    checker = Judge(columns, vdd)
    wavefronts = checker.input_wavefronts()
    for wavefront in wavefronts:
        checker.expect(wavefront)
    checker.outputs(wavefronts)
    checker.request(wavefronts)
    checker.pairs(wavefronts)
    checker.coverage(wavefronts)
    if len(wavefronts) < WAVEFRONTS:
        checker.failures.append(f"{len(wavefronts)} wavefronts reach the inputs, the bench sends {WAVEFRONTS}")

    figures = {}
    passed = [wavefront for wavefront in wavefronts if wavefront.completion is not None and not wavefront.failures]
    figures["wavefronts"] = 0 if any("unexercised" in failure for failure in checker.failures) else len(passed)
    for kind in ("DATA", "NULL"):
        cycles = [wavefront.cycle for wavefront in wavefronts if wavefront.kind == kind and wavefront.cycle is not None]
        if cycles:
            figures[f"{kind.lower()}_cycle_ns"] = max(cycles) * 1e9
    periods = []
    for kind in ("DATA", "NULL"):
        edges = [wavefront.ko_edge for wavefront in wavefronts if wavefront.kind == kind and wavefront.ko_edge is not None]
        periods += [later - earlier for earlier, later in zip(edges, edges[1:])]
    if periods:
        figures["ko_period_ns"] = max(periods) * 1e9
    margin = checker.margin()
    if margin is not None:
        figures["margin_mv"] = margin * 1e3
    drift = checker.drift(wavefronts)
    if drift is not None:
        figures["drift_mv"] = drift * 1e3

    failures = [f"wavefront {wavefront.number} ({wavefront.kind}): {failure}" for wavefront in wavefronts for failure in wavefront.failures]
    return Result(wavefronts, figures, failures + checker.failures)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--waves", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "slice.waves"))
    parser.add_argument("--vdd", type=float, default=float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None)
    args = parser.parse_args()
    if args.vdd is None or args.vdd <= 0:
        print("slice_judge: no supply voltage; give --vdd or set SIGNOFF_VDD", file=sys.stderr)
        sys.exit(1)
    try:
        result = judge(read_waves(args.waves), args.vdd)
    except Unreadable as error:
        print(f"slice_judge: {error}", file=sys.stderr)
        sys.exit(1)
    for failure in result.failures:
        print(f"slice_judge: FAIL {failure}")
    for name, value in result.figures.items():
        print(f"{name} = {value:{FORMATS[name]}}")


if __name__ == "__main__":
    main()
