#!/usr/bin/env python3
"""Well ties of a tap cell: Magic extracts its GDS, and a tie is a supply port shorted to its well port.

Prints nwell_tied (VPWR to VPB) and substrate_tied (VGND to VNB) as 1 or 0 for signoff's bench rows. With
--require, a tie that is missing fails the run.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

TIES = {"nwell_tied": ("VPWR", "VPB"), "substrate_tied": ("VGND", "VNB")}


def fail(message):
    print(f"tap_ties: {message}", file=sys.stderr)
    sys.exit(1)


def shorted_pairs(log):
    pairs = set()
    for first, second in re.findall(r'Ports "(\w+)" and "(\w+)" are electrically shorted', log):
        pairs.add(frozenset((first, second)))
    return pairs


def extract(gds, cell, rcfile):
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "ties.tcl")
        with open(script, "w") as file:
            file.write(f"gds read {os.path.abspath(gds)}\nload {cell}\nselect top cell\nextract all\n"
                       "ext2spice lvs\next2spice\nquit -noprompt\n")
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script], cwd=folder,
                             capture_output=True, text=True, timeout=300)
        netlist = os.path.join(folder, f"{cell}.spice")
        if run.returncode != 0 or not os.path.isfile(netlist):
            fail(f"Magic did not extract {cell} from {gds}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        with open(netlist) as file:
            subckt = [line for line in file if line.lower().startswith(".subckt")]
        if len(subckt) != 1 or subckt[0].split()[1] != cell:
            fail(f"Magic wrote no .subckt {cell} for {gds}")
        return run.stdout + run.stderr


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--require", action="store_true")
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        fail(f"{args.gds} is missing")
    root = os.environ.get("PDK_ROOT") or fail("PDK_ROOT is not set")
    rcfile = os.path.join(root, "sky130A/libs.tech/magic/sky130A.magicrc")
    pairs = shorted_pairs(extract(args.gds, args.cell, rcfile))
    missing = []
    for name, ports in TIES.items():
        tied = frozenset(ports) in pairs
        print(f"{name} = {1 if tied else 0}")
        if not tied:
            missing.append(f"{ports[0]} is not tied to {ports[1]}")
    if args.require and missing:
        fail(f"{args.cell} in {args.gds}: " + ", ".join(missing))


if __name__ == "__main__":
    main()
