import os
import subprocess
import sys
import tempfile
import tomllib

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "kit_compare.py")
CASES = os.path.join(ROOT, "tests", "cases", "kit")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import kit_compare

TH22, TH12 = kit_compare.COMPARISONS
CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}

work = tempfile.mkdtemp()


def case(name="th22.out"):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def rows_of(text):
    loads, states = kit_compare.read_output(text, "case")
    return {(row.figure, row.condition): row for row in kit_compare.compare(loads, states, CORNER, TH22, "case")}


def expect_fault(text, *pieces):
    try:
        rows_of(text)
    except kit_compare.Fault as fault:
        for piece in pieces:
            assert piece in str(fault), f"{piece!r} not in {fault}"
        return
    raise AssertionError(f"no fault, expected one with {pieces}")


def without(text, name):
    kept = [line for line in text.splitlines() if not line.startswith(name + " ")]
    assert len(kept) < len(text.splitlines()), f"{name} is not in the case"
    return "\n".join(kept) + "\n"


def replaced(text, name, *lines):
    out = []
    for line in text.splitlines():
        out += list(lines) if line.startswith(name + " ") else [line]
    return "\n".join(out) + "\n"


def swapped(text):
    """The case with the library and kit sides exchanged."""
    out = []
    for line in text.splitlines():
        head, _, rest = line.partition(" ")
        if head.endswith("_l"):
            head = head[:-2] + "_k"
        elif head.endswith("_k"):
            head = head[:-2] + "_l"
        out.append(f"{head} {rest}" if rest else head)
    return "\n".join(out) + "\n"


def test_the_switching_input_and_the_worse_order_give_each_figure():
    rows = rows_of(case())
    # B last in the first order (0.15 ns), A last in the second (0.20 ns); the worse is the second
    assert abs(rows[("delay rise", "5 fF")].library - 200) < 1e-6, rows[("delay rise", "5 fF")]
    assert abs(rows[("delay fall", "5 fF")].library - 300) < 1e-6, rows[("delay fall", "5 fF")]
    assert abs(rows[("delay fall", "5 fF")].kit - 400) < 1e-6, rows[("delay fall", "5 fF")]
    assert abs(rows[("slew fall", "5 fF")].library - 90) < 1e-6, rows[("slew fall", "5 fF")]
    # 2.1e-14 C at 1.8 V, less 5 fF times 1.8 V squared
    assert abs(rows[("energy DATA", "5 fF")].library - (2.1e-14 * 1.8 - 5e-15 * 1.8 ** 2) * 1e15) < 1e-6
    assert abs(rows[("energy cycle", "5 fF")].library - ((2.1e-14 + 1.4e-14) * 1.8 - 5e-15 * 1.8 ** 2) * 1e15) < 1e-6
    # B switched Q in the first DATA wavefront and A in the second
    assert abs(rows[("capacitance B", "5 fF")].library - 6.8 / 1.8) < 1e-6, rows[("capacitance B", "5 fF")]
    assert abs(rows[("capacitance A", "5 fF")].library - 5.4 / 1.8) < 1e-6, rows[("capacitance A", "5 fF")]
    assert abs(rows[("leakage", "A=1 B=0 Q=1")].library - 39) < 1e-6, rows[("leakage", "A=1 B=0 Q=1")]
    assert ("leakage", "A=1 B=1 Q=0") not in rows


def test_a_missing_measure_fails():
    expect_fault(without(case(), "qr1_l"), "load 5e-15 F has no measure qr1_l")
    expect_fault(without(case(), "w3_k"), "no measure w3_k")


def test_a_measure_that_ngspice_failed_fails():
    text = replaced(case(), "qr1_l", "Error: measure  qr1_l  when(WHEN) : out of interval",
                    " meas tran qr1_l when v(q_l)=9.000000e-01 rise=1 failed!")
    expect_fault(text, "case:", "out of interval")


def test_an_unparsed_measure_fails():
    expect_fault(replaced(case(), "qr1_l", "qr1_l               =  4.25e-O9"), "cannot read the value '4.25e-O9'")
    expect_fault(replaced(case(), "leak_k", "leak_k = nan(ind)"), "cannot read the value 'nan(ind)'")


def test_a_state_without_its_leakage_fails():
    expect_fault(without(case(), "leak_k"), "has no leak_k")


def test_a_state_that_does_not_hold_fails():
    before, after = case().split("state 1 0 1\n")
    expect_fault(before + "state 1 0 1\n" + after.replace("out_l = 1.800000e+00", "out_l = 1.000000e-06", 1),
                 "library side does not hold Q=1 with A=1 B=0")


def test_a_state_not_run_fails():
    expect_fault(case().replace("state 1 0 1\n", "state 1 0 9\n"), "state (1, 0, 1) was not run")


def test_no_load_fails():
    text = "\n".join(line for line in case().splitlines() if not line.startswith("load ")) + "\n"
    expect_fault(text, "before any load or state")


def test_each_worse_side_follows_the_values_in_both_orders():
    forward = rows_of(case())
    backward = rows_of(swapped(case()))
    flipped = {"library": "kit", "kit": "library", "equal": "equal"}
    for key, row in forward.items():
        other = backward[key]
        assert other.worse == flipped[row.worse], f"{key}: {row.worse} then {other.worse}"
        assert abs(row.ratio * other.ratio - 1) < 1e-9, f"{key}: {row.ratio} and {other.ratio}"
    assert forward[("delay fall", "5 fF")].worse == "kit"
    assert forward[("energy cycle", "5 fF")].worse == "library"
    assert forward[("leakage", "A=1 B=1 Q=1")].worse == "equal"


def test_the_worse_of_two_rows():
    slow = kit_compare.Row("delay rise", "tt_025C_1v80", "5 fF", 2.0, 1.0, "ps")
    fast = kit_compare.Row("delay rise", "tt_025C_1v80", "5 fF", 1.0, 2.0, "ps")
    assert (slow.worse, slow.ratio) == ("library", 2.0), slow
    assert (fast.worse, fast.ratio) == ("kit", 0.5), fast


def bounds(comparison, delay, energy):
    rows = [kit_compare.Row("delay rise", "tt_025C_1v80", "5 fF", 0.5, 1.0, "ps"),
            kit_compare.Row("delay fall", "ss_100C_1v60", "20 fF", delay, 1.0, "ps"),
            kit_compare.Row("energy cycle", "tt_025C_1v80", "5 fF", energy, 1.0, "fJ"),
            kit_compare.Row("energy DATA", "tt_025C_1v80", "5 fF", 9.0, 1.0, "fJ")]
    return {bound.figure: bound for bound in kit_compare.judge(comparison, rows)}


def test_a_figure_just_past_its_bound_is_unmet_and_one_just_inside_is_met():
    for comparison, delay, energy in [(TH22, 0.8, 0.75), (TH12, 1.0, 1.0)]:
        past = bounds(comparison, delay + 1e-4, energy + 1e-4)
        inside = bounds(comparison, delay - 1e-4, energy - 1e-4)
        at = bounds(comparison, delay, energy)
        for figure in ("delay", "energy"):
            assert not past[figure].met, f"{comparison.key} {figure} past: {kit_compare.verdict(past[figure])}"
            assert inside[figure].met, f"{comparison.key} {figure} inside: {kit_compare.verdict(inside[figure])}"
            assert at[figure].met, f"{comparison.key} {figure} at: {kit_compare.verdict(at[figure])}"
            assert ": unmet," in kit_compare.verdict(past[figure]), kit_compare.verdict(past[figure])
            assert ": met," in kit_compare.verdict(inside[figure]), kit_compare.verdict(inside[figure])
        assert past["delay"].worst.corner == "ss_100C_1v60", past["delay"].worst
        # energy is held on the cycle, not on one wavefront
        assert past["energy"].worst.figure == "energy cycle", past["energy"].worst


def run(netlists):
    return subprocess.run([sys.executable, SCRIPT, "--netlists", netlists, "--run", os.path.join(work, "run")],
                          cwd=ROOT, capture_output=True, text=True)


def test_a_missing_netlist_fails():
    empty = os.path.join(work, "empty")
    os.makedirs(empty)
    result = run(empty)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "sky130_fd_sc_hd__inv_1.spice" in result.stdout and "run signoff extract" in result.stdout, result.stdout
    assert result.stdout.splitlines()[-1] == "kit: ERROR, no comparison", result.stdout

    partial = os.path.join(work, "partial")
    os.makedirs(partial)
    for cell in ("sky130_fd_sc_hd__inv_1", "ncl_th22_1"):
        with open(os.path.join(partial, f"{cell}.spice"), "w") as stream:
            stream.write(f"* stub\n.subckt {cell} A VGND VNB VPB VPWR Y\n.ends\n")
    result = run(partial)
    assert result.returncode == 2, result.stdout
    assert "sky130_fd_sc_hd__maj3_1.spice missing" in result.stdout, result.stdout
    assert "ncl_th22_1.spice missing" not in result.stdout, result.stdout
    assert not os.path.exists(os.path.join(work, "run")), "ngspice was started"


def test_a_liberty_without_the_cell_fails():
    loads, states = kit_compare.read_output(case(), "case")
    try:
        kit_compare.checks(loads, states, CORNER, TH22, 14.386, os.path.join(CASES, "no_th22.lib"), "case")
    except kit_compare.Fault as fault:
        assert "no cell ncl_th22_1" in str(fault), fault
        return
    raise AssertionError("no fault for a Liberty without ncl_th22_1")


SLOW = {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
FACTS = {"devices": 12, "pfets": "pfet_01v8", "inner": "qb", "inner devices": 4, "output": "Q", "input width": 0.42,
         "output nfet": 0.65, "output pfet": 1.3, "inner wiring": 1.5, "output wiring": 1.8, "A wiring": 1.1,
         "B wiring": 1.5, "A gate": 1.68, "B gate": 1.68}


def page_from_case(folder):
    """Writes the page and its summary from the case for both pairings at two corners, without ngspice."""
    loads, states = kit_compare.read_output(case(), "case")
    corners = [CORNER, SLOW]
    results, facts, areas, logs = {}, {}, {}, {}
    for comparison in kit_compare.COMPARISONS:
        for corner in corners:
            results[(comparison.key, corner["name"])] = kit_compare.compare(loads, states, corner, comparison, "case")
            logs[(comparison.key, corner["name"])] = f"case.{corner['name']}.log"
        facts[comparison.key] = ({**FACTS, "cell": comparison.library}, {**FACTS, "cell": comparison.kit})
        areas[comparison.key] = ((4.32, 3.33), (3.68, 2.72))
    found = [kit_compare.Check(kind, "case", 1.01, 1.0) for kind in kit_compare.TOLERANCES]
    page = os.path.join(folder, "kit.rst")
    kit_compare.write_page(page, "scripts/kit_compare.py --page kit.rst", "0123abcd4567", corners, results, facts,
                           areas, logs, found)
    return page


def page_figures(path):
    """The page's figure, area and bound tables, keyed as the summary keys them."""
    figures, areas, bounds = {}, {}, {}
    cell = corner = None
    rows = []
    with open(path) as stream:
        lines = stream.read().splitlines() + [""]
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
        elif rows:
            head, body = rows[0], rows[1:]
            if head[:2] == ["figure", cell]:
                areas[cell] = body[0][1:]
            elif head[:2] == ["figure", "condition"]:
                for row in body:
                    figures[(cell, row[0].split(" (")[0], corner, row[1])] = row[2:5]
            elif head[0] == "bound":
                for row in body:
                    bounds[(cell, row[0])] = row[1:]
            rows = []
        for comparison in kit_compare.COMPARISONS:
            if line == f"{comparison.library} against {comparison.kit_label}":
                cell, corner = comparison.library, None
        if line.startswith("At ") and line.endswith(":"):
            corner = line[3:-1]
    return figures, areas, bounds


def test_the_summary_gives_the_numbers_of_the_page():
    folder = os.path.join(work, "summary")
    os.makedirs(folder)
    page = page_from_case(folder)
    with open(os.path.join(folder, "kit.toml")) as stream:
        first = stream.readline()
    assert first == "# generated by scripts/kit_compare.py --page kit.rst at commit 0123abcd4567\n", first
    with open(os.path.join(folder, "kit.toml"), "rb") as stream:
        summary = tomllib.load(stream)
    assert sorted(os.listdir(folder)) == ["kit.rst", "kit.toml"], os.listdir(folder)

    figures, areas, bounds = page_figures(page)
    assert summary["corners"] == ["tt_025C_1v80", "ss_100C_1v60"] and summary["loads"] == [5.0], summary
    assert [cell["name"] for cell in summary["cell"]] == ["ncl_th22_1", "ncl_th12_1"], summary["cell"]
    compared = 0
    for cell in summary["cell"]:
        area = cell["area"]
        assert [area["library"], area["kit"], area["ratio"]] == [float(text) for text in areas[cell["name"]][:3]], area
        shown = {key[1:]: numbers for key, numbers in figures.items() if key[0] == cell["name"]}
        assert len(cell["figures"]) == len(shown), f"{len(cell['figures'])} rows in the summary, {len(shown)} on the page"
        for row in cell["figures"]:
            entry = dict(zip(summary["columns"], row))
            numbers = shown[(entry["figure"], entry["corner"], entry["condition"])]
            assert [entry["library"], entry["kit"], entry["ratio"]] == [float(text) for text in numbers], (row, numbers)
            compared += 1
        for bound in cell["bounds"]:
            limit, ratio, place, met = bounds[(cell["name"], bound["figure"])]
            assert (bound["limit"], bound["ratio"], bound["where"]) == (float(limit), float(ratio), place), (bound, limit, ratio, place)
            assert bound["met"] == (met == "yes"), (bound, met)
        assert len(cell["bounds"]) == len([key for key in bounds if key[0] == cell["name"]]), cell["bounds"]
    # th22: 9 figures at one load and 6 states, th12: 9 and 4, each at two corners
    assert compared == 2 * (9 + 6) + 2 * (9 + 4), compared


runner.run(globals(), work)
