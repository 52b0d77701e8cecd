import os
import subprocess
import sys
import tempfile

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "th22_hand.py")
CASES = os.path.join(ROOT, "tests", "cases", "th22_hand")

work = tempfile.mkdtemp()


def run(lib, netlist):
    return subprocess.run([sys.executable, SCRIPT, "--lib", os.path.join(CASES, lib), "--netlist", os.path.join(CASES, netlist)],
                          capture_output=True, text=True)


def test_each_edge_takes_its_own_group_at_the_nearest_entry():
    result = run("ncl.lib", "th22.spice")
    assert result.returncode == 0, result.stderr
    rows = {line.split(" | ")[0]: line.split(" | ") for line in result.stdout.splitlines()[1:]}
    assert rows["rise"][8] == "102", rows["rise"]
    assert rows["fall"][8] == "202", rows["fall"]
    assert rows["rise"][1:3] == ["0.04", "0.005"], rows["rise"]


def test_the_stages_use_the_wiring_and_the_gates():
    result = run("ncl.lib", "th22.spice")
    rows = {line.split(" | ")[0]: line.split(" | ") for line in result.stdout.splitlines()[1:]}
    # qb: 1 + 0.5 fF of wiring and the 3 fF inverter; Q: 0.5 + 1 fF, 3 fF scaled by 0.84 / 1.95, and the 5 fF load
    assert rows["rise"][4] == "4.50", rows["rise"]
    assert rows["rise"][6] == "7.79", rows["rise"]
    # the fall stage pulls through two 0.42 pfets, slower than the rise's two 0.42 nfets
    assert float(rows["fall"][3]) > 1.5 * float(rows["rise"][3]), rows


def test_a_missing_input_fails():
    result = run("absent.lib", "th22.spice")
    assert result.returncode == 1 and "absent.lib is missing" in result.stderr, result.stderr
    result = run("ncl.lib", "absent.spice")
    assert result.returncode == 1 and "absent.spice is missing" in result.stderr, result.stderr


def test_a_garbled_netlist_fails():
    result = run("ncl.lib", "th22_garbled.spice")
    assert result.returncode == 1 and "th22_garbled.spice:5: cannot read" in result.stderr, result.stderr


def test_a_liberty_without_the_cell_fails():
    result = run("no_th22.lib", "th22.spice")
    assert result.returncode == 1 and "no cell ncl_th22_1" in result.stderr, result.stderr


runner.run(globals(), work)
