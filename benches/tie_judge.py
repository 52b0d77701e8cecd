#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tomllib

LEVELS = ("hi", "lo", "vpwr", "release")
COLUMNS = ("time", "hi", "lo", "vpwr")
MARGIN_ROW = "tie_levels"


class Unreadable(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Unreadable(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise Unreadable(f"{where}: '{text}' is not finite")
    return value


def read_levels(path):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: missing")
    levels = {}
    with open(path) as stream:
        for line_number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            where = f"{path}:{line_number}"
            if len(fields) != 2 or fields[0].lower() not in LEVELS:
                raise Unreadable(f"{where}: expected one of {', '.join(LEVELS)} and a value, read '{line.strip()}'")
            name = fields[0].lower()
            if name in levels:
                raise Unreadable(f"{where}: {name} given twice")
            levels[name] = number(fields[1], where)
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise Unreadable(f"{path}: no {', '.join(missing)}")
    return levels


def column_key(name):
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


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
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{line_number}"
        if len(fields) != len(header):
            raise Unreadable(f"{where}: {len(fields)} values, the header names {len(header)}")
        values = dict(zip(header, (number(field, where) for field in fields)))
        if rows and values["time"] < rows[-1]["time"]:
            raise Unreadable(f"{where}: time {values['time']:g} s goes back from {rows[-1]['time']:g} s")
        rows.append(values)
    if len(rows) < 2:
        raise Unreadable(f"{path}: fewer than two time points")
    return rows


def read_margin(config):
    try:
        with open(config, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unreadable(f"{config}: {error}")
    found = [row for row in rows if row.get("name") == MARGIN_ROW]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise Unreadable(f"{config}: no single [[spec]] row {MARGIN_ROW} with a max")
    return found[0]["max"] * 1e-3


def judge(levels, rows, margin):
    figures = {
        "hi_drop_mv": (levels["vpwr"] - levels["hi"]) * 1e3,
        "lo_rise_mv": levels["lo"] * 1e3,
    }
    figures["level_error_mv"] = max(abs(figures["hi_drop_mv"]), abs(figures["lo_rise_mv"]))

    # the outputs must stay within the margin of their rails from the start-up to the end of the run
    release = levels["release"]
    after = [row for row in rows if row["time"] >= release]
    if len(after) < 2:
        raise Unreadable(f"the waves end before the release at {release:g} s")
    settled = None
    for row in after:
        right = row["vpwr"] - row["hi"] <= margin and abs(row["lo"]) <= margin
        if right and settled is None:
            settled = row["time"]
        elif not right:
            settled = None
    if settled is None:
        last = after[-1]
        raise Unreadable(f"HI at {last['hi']:.4f} V and LO at {last['lo']:.4f} V with VPWR at {last['vpwr']:.4f} V at "
                         f"{last['time'] * 1e6:g} us: the cell is not within {margin * 1e3:g} mV of its rails by the end "
                         f"of the run, {(last['time'] - release) * 1e6:g} us after the release")
    figures["startup_us"] = (settled - release) * 1e6
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("--levels", default=os.path.join(folder, "tie.levels"))
    parser.add_argument("--waves", default=os.path.join(folder, "tie.waves"))
    parser.add_argument("--config", default="signoff/ncl.toml")
    args = parser.parse_args()
    try:
        figures = judge(read_levels(args.levels), read_waves(args.waves), read_margin(args.config))
    except Unreadable as error:
        print(f"tie_judge: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
