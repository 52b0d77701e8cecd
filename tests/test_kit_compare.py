import itertools
import os
import re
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

TH22, TH12, TH22_2, BUF_2 = kit_compare.COMPARISONS
CORNER = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}

work = tempfile.mkdtemp()


def case(name="th22.out"):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def rows_of(text, comparison=TH22):
    loads, states = kit_compare.read_output(text, "case")
    return {(row.figure, row.condition): row for row in kit_compare.compare(loads, states, CORNER, comparison, "case")}


def expect_fault(text, *pieces, comparison=TH22):
    try:
        rows_of(text, comparison)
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
    expect_fault(without(case(), "qf2_k"), "no measure qf2_k", comparison=TH22_2)
    expect_fault(without(case("buf_2.out"), "qr2_l"), "load 5e-15 F has no measure qr2_l", comparison=BUF_2)
    expect_fault(without(case("buf_2.out"), "ca6_k"), "no measure ca6_k", comparison=BUF_2)
    # the buffer's B crossings are measured though B is open, so that a bench that drops them is caught
    expect_fault(without(case("buf_2.out"), "bf1_l"), "no measure bf1_l", comparison=BUF_2)


def test_the_drive_2_th22_pair_reads_the_case_as_the_drive_1_pair():
    drive_1 = rows_of(case())
    drive_2 = rows_of(case(), TH22_2)
    assert drive_1.keys() == drive_2.keys(), drive_2.keys()
    for key, row in drive_1.items():
        assert (row.library, row.kit) == (drive_2[key].library, drive_2[key].kit), key


def test_the_buffer_takes_the_worse_order_for_each_figure():
    rows = rows_of(case("buf_2.out"), BUF_2)
    # A leads in the first order and is last in the second; rise is worse in the second and fall in the first
    assert abs(rows[("delay rise", "5 fF")].library - 200) < 1e-6, rows[("delay rise", "5 fF")]
    assert abs(rows[("delay fall", "5 fF")].library - 300) < 1e-6, rows[("delay fall", "5 fF")]
    # the kit side the other way about
    assert abs(rows[("delay rise", "5 fF")].kit - 250) < 1e-6, rows[("delay rise", "5 fF")]
    assert abs(rows[("delay fall", "5 fF")].kit - 350) < 1e-6, rows[("delay fall", "5 fF")]
    assert abs(rows[("slew fall", "5 fF")].library - 90) < 1e-6, rows[("slew fall", "5 fF")]
    # DATA is worse in the second order and the cycle in the first
    assert abs(rows[("energy DATA", "5 fF")].library - (2.3e-14 * 1.8 - 5e-15 * 1.8 ** 2) * 1e15) < 1e-6
    assert abs(rows[("energy cycle", "5 fF")].library - ((2.2e-14 + 1.5e-14) * 1.8 - 5e-15 * 1.8 ** 2) * 1e15) < 1e-6
    assert abs(rows[("capacitance A", "5 fF")].library - 3.9 / 1.8) < 1e-6, rows[("capacitance A", "5 fF")]
    assert abs(rows[("capacitance A", "5 fF")].kit - 4.3 / 1.8) < 1e-6, rows[("capacitance A", "5 fF")]
    assert ("capacitance B", "5 fF") not in rows
    assert sorted(key[1] for key in rows if key[0] == "leakage") == ["A=0 X=0", "A=1 X=1"], rows.keys()
    assert abs(rows[("leakage", "A=1 X=1")].library - 50) < 1e-6, rows[("leakage", "A=1 X=1")]


def test_the_buffer_case_read_as_a_two_input_pair_fails():
    expect_fault(case("buf_2.out"), "no rising edge of B switches Q")


def test_a_buffer_that_does_not_follow_a_fails():
    before, after = case("buf_2.out").split("state 1 0 1\n")
    expect_fault(before + "state 1 0 1\n" + after.replace("out_k = 1.800000e+00", "out_k = 2.000000e-03", 1),
                 "kit side does not hold X=1 with A=1", comparison=BUF_2)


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
    flipped = {"library": "kit", "kit": "library", "equal": "equal"}
    for comparison, name in ((TH22, "th22.out"), (TH22_2, "th22.out"), (BUF_2, "buf_2.out")):
        forward = rows_of(case(name), comparison)
        backward = rows_of(swapped(case(name)), comparison)
        for key, row in forward.items():
            other = backward[key]
            assert other.worse == flipped[row.worse], f"{comparison.key} {key}: {row.worse} then {other.worse}"
            assert abs(row.ratio * other.ratio - 1) < 1e-9, f"{comparison.key} {key}: {row.ratio} and {other.ratio}"
    forward = rows_of(case())
    assert forward[("delay fall", "5 fF")].worse == "kit"
    assert forward[("energy cycle", "5 fF")].worse == "library"
    assert forward[("leakage", "A=1 B=1 Q=1")].worse == "equal"
    forward = rows_of(case("buf_2.out"), BUF_2)
    assert forward[("delay rise", "5 fF")].worse == "kit"
    assert forward[("delay fall", "5 fF")].worse == "kit"
    assert forward[("energy cycle", "5 fF")].worse == "library"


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
    for comparison, delay, energy in [(TH22, 0.8, 0.75), (TH12, 1.0, 1.0), (TH22_2, 1.0, 1.0), (BUF_2, 1.0, 1.0)]:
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


def run(netlists, *options):
    return subprocess.run([sys.executable, SCRIPT, "--netlists", netlists, "--run", os.path.join(work, "run"), *options],
                          cwd=ROOT, capture_output=True, text=True)


def test_only_the_drive_1_pairs_run_unless_others_are_named():
    assert [comparison.name for comparison in kit_compare.choose(kit_compare.DEFAULT_PAIRS)] == ["th22_maj3", "th12_or2"]
    assert kit_compare.choose(["all"]) == kit_compare.COMPARISONS
    assert kit_compare.choose(["buf_2_buf_2", "th22_2_maj3_2"]) == [TH22_2, BUF_2]
    for names, piece in ((["th22_maj4"], "no pair th22_maj4"), ([], "no pair given")):
        try:
            kit_compare.choose(names)
        except kit_compare.Fault as fault:
            assert piece in str(fault) and "th22_2_maj3_2" in str(fault), fault
        else:
            raise AssertionError(f"no fault for {names}")


def test_a_drive_2_pair_without_its_netlists_fails():
    partial = os.path.join(work, "partial_drive_2")
    os.makedirs(partial)
    for cell in ("sky130_fd_sc_hd__inv_1", "ncl_buf_2"):
        with open(os.path.join(partial, f"{cell}.spice"), "w") as stream:
            stream.write(f"* stub\n.subckt {cell} A VGND VNB VPB VPWR X\n.ends\n")
    result = run(partial, "--pairs", "buf_2_buf_2")
    assert result.returncode == 2, result.stdout
    assert "sky130_fd_sc_hd__buf_2.spice missing" in result.stdout, result.stdout
    assert "ncl_buf_2.spice missing" not in result.stdout, result.stdout
    result = run(partial, "--pairs", "th22_2_maj3_2")
    assert result.returncode == 2, result.stdout
    assert "ncl_th22_2.spice, " in result.stdout and "sky130_fd_sc_hd__maj3_2.spice missing" in result.stdout, result.stdout
    result = run(partial, "--pairs", "th22_2_maj4")
    assert result.returncode == 2 and "--pairs: no pair th22_2_maj4" in result.stdout, result.stdout
    assert not os.path.exists(os.path.join(work, "run")), "ngspice was started"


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


def test_a_limits_file_without_the_kit_corner_fails():
    limits = os.path.join(work, "slow_only.toml")
    with open(limits, "w") as stream:
        stream.write('[[corner]]\nname = "ss_100C_1v60"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n')
    result = run(os.path.join(work, "nowhere"), "--limits", limits)
    assert result.returncode == 2, result.stdout
    assert f"{limits}: no corner tt_025C_1v80" in result.stdout, result.stdout


KIT_LIBERTY = os.path.join(CASES, "or2.lib")
# delays of the case in ps, with 50 ps in at 5 fF and 80 ps in at 20 fF
KIT_DELAYS = {("5 fF", "rise from A"): 85, ("5 fF", "fall from B"): 185, ("5 fF", "rise from B"): 75,
              ("5 fF", "fall from A"): 195, ("20 fF", "rise from A"): 166, ("20 fF", "fall from B"): 284,
              ("20 fF", "rise from B"): 156, ("20 fF", "fall from A"): 294}
# the crossing of the kit side's output that ends each arc, and the input crossing that starts it
KIT_CROSSINGS = {"rise from A": ("qr1_k", 2.1), "fall from B": ("qf1_k", 8.1), "rise from B": ("qr2_k", 10.1),
                 "fall from A": ("qf2_k", 16.1)}
numbered = itertools.count()


def kit_checks(text=None, liberty=KIT_LIBERTY, models="combined"):
    loads, _ = kit_compare.read_output(text or case("th12.out"), "case")
    library, derate = kit_compare.kit_liberty(liberty, CORNER, kit_compare.bench_thresholds())
    return kit_compare.kit_checks(loads, CORNER, TH12, library, derate, liberty, models, "case")


def with_kit_delays(delays):
    """The th12 case with the kit side's output crossings moved to give each (load, arc) its delay in ps."""
    out = []
    load = None
    for line in case("th12.out").splitlines():
        words = line.split()
        if words[:1] == ["load"]:
            load = f"{float(words[1]) * 1e15:g} fF"
        for arc, (name, start) in KIT_CROSSINGS.items():
            if words[:1] == [name] and (load, arc) in delays:
                line = f"{name:<19} =  {(start * 1e3 + delays[(load, arc)]) * 1e-12:.6e}"
        out.append(line)
    return "\n".join(out) + "\n"


def kit_liberty(*edits):
    """The or2 case with each (old, new) edit made, written to a file of its own."""
    text = case("or2.lib")
    for old, new in edits:
        assert old in text, f"{old!r} is not in the case"
        text = text.replace(old, new)
    path = os.path.join(work, f"or2_{next(numbered)}.lib")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def group_text(text, kind, indent):
    """Each group of a kind in the case's text, from its opening line to its closing brace."""
    pad = " " * indent
    return re.findall(rf"^{pad}{kind} \(.*?\) \{{\n.*?^{pad}\}}\n", text, re.M | re.S)


def timing_of(pin):
    found = [group for group in group_text(case("or2.lib"), "timing", 12) if f'related_pin : "{pin}";' in group]
    assert len(found) == 1, f"{len(found)} timing groups from {pin}"
    return found[0]


def expect_kit_fault(*pieces, **options):
    try:
        kit_checks(**options)
    except kit_compare.Fault as fault:
        for piece in pieces:
            assert piece in str(fault), f"{piece!r} not in {fault}"
        return
    raise AssertionError(f"no fault, expected one with {pieces}")


def test_the_kit_side_agrees_with_the_kit_liberty():
    found = kit_checks()
    assert [(f"{check.load * 1e15:g} fF", check.arc) for check in found] == list(KIT_DELAYS), found
    for check in found:
        wanted = KIT_DELAYS[(f"{check.load * 1e15:g} fF", check.arc)]
        assert abs(check.liberty * 1e12 - wanted) < 1e-6 and abs(check.bench * 1e12 - wanted) < 1e-6, check
    assert kit_compare.disagreements(found) == [], found


def test_a_kit_delay_just_past_the_tolerance_fails_and_one_just_inside_passes():
    assert kit_compare.KIT_TOLERANCES == {"combined": 0.2, "ngspice": 0.1}, kit_compare.KIT_TOLERANCES
    for (models, tolerance), arc, sign in itertools.product(kit_compare.KIT_TOLERANCES.items(), KIT_CROSSINGS, (1, -1)):
        key = ("5 fF", arc)
        past = kit_checks(with_kit_delays({key: KIT_DELAYS[key] * (1 + sign * (tolerance + 0.001))}), models=models)
        inside = kit_checks(with_kit_delays({key: KIT_DELAYS[key] * (1 + sign * (tolerance - 0.001))}), models=models)
        wrong = kit_compare.disagreements(past)
        assert [(check.load, check.arc) for check in wrong] == [(5e-15, arc)], (models, arc, sign, wrong)
        assert kit_compare.disagreements(inside) == [], (models, arc, sign, inside)


def test_doubled_kit_delays_fail():
    for models in kit_compare.KIT_TOLERANCES:
        found = kit_checks(with_kit_delays({key: 2 * delay for key, delay in KIT_DELAYS.items()}), models=models)
        wrong = kit_compare.disagreements(found)
        assert len(wrong) == len(KIT_DELAYS), wrong
        assert all(abs(check.deviation - 1) < 1e-6 for check in wrong), wrong


def test_swapped_kit_edges_fail():
    opposite = {"rise": "fall", "fall": "rise"}
    exchanged = {(load, arc): KIT_DELAYS[(load, f"{opposite[arc.split()[0]]} {arc.split(' ', 1)[1]}")]
                 for load, arc in KIT_DELAYS}
    liberty = kit_liberty(("cell_rise (", "cell_other ("), ("cell_fall (", "cell_rise ("), ("cell_other (", "cell_fall ("))
    for models in kit_compare.KIT_TOLERANCES:
        found = kit_checks(with_kit_delays(exchanged), models=models)
        assert len(kit_compare.disagreements(found)) == len(KIT_DELAYS), found
        found = kit_checks(liberty=liberty, models=models)
        assert len(kit_compare.disagreements(found)) == len(KIT_DELAYS), found


def test_the_slower_when_group_gives_the_delay_in_either_order():
    group = timing_of("A")
    table_rows = re.compile(r'^( *(?:values\()?)(".*")', re.M)
    doubled = table_rows.sub(lambda match: match.group(1) + ", ".join(
        f"{2 * float(number):.10f}" for number in match.group(2).strip('"').split(", ")).join('""'), group)
    slower = doubled.replace('related_pin : "A";', 'related_pin : "A";\n                when : "!B";')
    assert slower.count("when") == 1 and slower != group, slower
    for edit in ((group, slower + group), (group, group + slower)):
        for check in kit_checks(liberty=kit_liberty(edit)):
            factor = 2 if check.arc.endswith("from A") else 1
            wanted = factor * KIT_DELAYS[(f"{check.load * 1e15:g} fF", check.arc)]
            assert abs(check.liberty * 1e12 - wanted) < 1e-6, (edit is (group, slower + group), check)


def test_the_second_run_loads_the_ngspice_models():
    paths = {cell: f"/netlists/{cell}.spice" for cell in (kit_compare.DRIVER, TH12.library, TH12.kit)}
    combined = kit_compare.setup_text(CORNER, TH12, paths)
    ngspice = kit_compare.setup_text(CORNER, TH12, paths, "ngspice")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/ngspice/sky130.lib.spice")
    assert f".lib {library} tt\n" in ngspice and "libs.tech/combined" not in ngspice, ngspice
    assert ".lib " not in combined and "libs.tech/combined/corners/tt.spice" in combined, combined
    for text in (combined, ngspice):
        assert text.endswith(f".include {paths[TH12.kit]}\n.include {os.path.join(ROOT, 'benches', 'kit', 'th12.sp')}\n"), text
    root = os.environ["PDK_ROOT"]
    os.environ["PDK_ROOT"] = os.path.join(work, "no_pdk")
    try:
        kit_compare.setup_text(CORNER, TH12, paths, "ngspice")
    except kit_compare.Fault as fault:
        assert str(fault) == f"{os.path.join(work, 'no_pdk', kit_compare.NGSPICE_MODELS)} is missing", fault
    else:
        raise AssertionError("no fault for a PDK without the ngspice models")
    finally:
        os.environ["PDK_ROOT"] = root


def test_slew_derating_scales_the_table_index():
    found = kit_checks(liberty=kit_liberty(("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : 0.5")))
    # 50 ps over 0.5 reads the rise from A at 0.1 ns: 0.05 + 0.2 * 0.1 + 5 * 0.005 ns
    assert abs(found[0].liberty * 1e12 - 95) < 1e-6, found[0]
    assert found[0].derate == 0.5, found[0]


def test_a_kit_liberty_without_an_arc_or_table_fails():
    expect_kit_fault("no cell_fall of sky130_fd_sc_hd__or2_1 from B", liberty=kit_liberty((timing_of("B"), "")))
    tables = group_text(timing_of("A"), "cell_fall", 16)
    assert len(tables) == 1, tables
    expect_kit_fault("no cell_fall of sky130_fd_sc_hd__or2_1 from A", liberty=kit_liberty((tables[0], "")))
    expect_kit_fault("no cell sky130_fd_sc_hd__or2_1",
                     liberty=kit_liberty(('cell ("sky130_fd_sc_hd__or2_1")', 'cell ("sky130_fd_sc_hd__or2_2")')))
    absent = os.path.join(work, "absent.lib")
    expect_kit_fault(f"{absent}: missing", liberty=absent)


def test_a_garbled_kit_liberty_fails_with_file_and_line():
    liberty = kit_liberty(('"0.0650000000, 0.1100000000', '"0.06S0000000, 0.1100000000'))
    expect_kit_fault(f"{liberty}:", "holds '0.06S0000000', not a number", liberty=liberty)
    liberty = kit_liberty(("slew_derate_from_library : 1.0000000000", "slew_derate_from_library : one"))
    expect_kit_fault(f"{liberty}:32: slew_derate_from_library is 'one', not a number", liberty=liberty)
    liberty = kit_liberty(('related_pin : "A";', 'related_pin : "A"'))
    expect_kit_fault(f"{liberty}:", "expected ;", liberty=liberty)


def test_a_kit_liberty_of_other_thresholds_or_corner_fails():
    for edit, piece in [
        (("slew_lower_threshold_pct_rise : 20.000000000", "slew_lower_threshold_pct_rise : 10.000000000"),
         ":34: slew_lower_threshold_pct_rise is 10, the bench measures at 20%"),
        (("slew_upper_threshold_pct_fall :  80.00000000", "slew_upper_threshold_pct_fall :  90.00000000"),
         ":35: slew_upper_threshold_pct_fall is 90, the bench measures at 80%"),
        (("output_threshold_pct_rise : 50.000000000", "output_threshold_pct_rise : 40.000000000"),
         ":31: output_threshold_pct_rise is 40, the bench measures at 50%"),
        (("input_threshold_pct_fall : 50.000000000;", ""), ":4: the library has no input_threshold_pct_fall"),
        (("nom_voltage : 1.8000000000", "nom_voltage : 1.6000000000"), ":29: nom_voltage is 1.6, tt_025C_1v80 has 1.8"),
        (('default_operating_conditions : "tt_025C_1v80"', 'default_operating_conditions : "ss_100C_1v60"'),
         ":12: default_operating_conditions is ss_100C_1v60, not tt_025C_1v80"),
        (("capacitive_load_unit(1.0000000000, \"pf\")", "capacitive_load_unit(1.0000000000, \"ff\")"),
         ":11: capacitive_load_unit is not (1, pf)"),
    ]:
        liberty = kit_liberty(edit)
        expect_kit_fault(liberty + piece, liberty=liberty)


SLOW = {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
FACTS = {"devices": 12, "pfets": "pfet_01v8", "inner": "qb", "inner devices": 4, "output": "Q", "input width": 0.42,
         "output nfet": 0.65, "output pfet": 1.3, "inner wiring": 1.5, "output wiring": 1.8, "A wiring": 1.1,
         "B wiring": 1.5, "A gate": 1.68, "B gate": 1.68}


def page_from_case(folder, comparisons=(TH22, TH12, TH22_2, BUF_2)):
    """Writes the page and its summary from the cases for each pairing at two corners, without ngspice."""
    corners = [CORNER, SLOW]
    results, facts, areas, logs = {}, {}, {}, {}
    for comparison in comparisons:
        loads, states = kit_compare.read_output(case("buf_2.out" if comparison is BUF_2 else "th22.out"), "case")
        for corner in corners:
            results[(comparison.key, corner["name"])] = kit_compare.compare(loads, states, corner, comparison, "case")
            logs[(comparison.key, corner["name"])] = f"case.{corner['name']}.log"
        facts[comparison.key] = ({**FACTS, "cell": comparison.library}, {**FACTS, "cell": comparison.kit})
        areas[comparison.key] = ((4.32, 3.33), (3.68, 2.72))
    found = [kit_compare.Check(kind, "case", 1.01, 1.0) for kind in kit_compare.TOLERANCES]
    page = os.path.join(folder, "kit.rst")
    kit_compare.write_page(page, "scripts/kit_compare.py --page kit.rst", "0123abcd4567", corners, results, facts,
                           areas, logs, found, kit_checks() + kit_checks(models="ngspice"), KIT_LIBERTY,
                           ["case.combined.log", "case.ngspice.log"])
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
    assert [cell["name"] for cell in summary["cell"]] == ["ncl_th22_1", "ncl_th12_1", "ncl_th22_2", "ncl_buf_2"], \
        summary["cell"]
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
    # th22 and th22_2: 9 figures at one load and 6 states, th12: 9 and 4, the buffer 8 and 2, each at two corners
    assert compared == 2 * (9 + 6) + 2 * (9 + 4) + 2 * (9 + 6) + 2 * (8 + 2), compared


def test_a_page_of_the_drive_1_pairs_names_no_other():
    folder = os.path.join(work, "drive_1_page")
    os.makedirs(folder)
    with open(page_from_case(folder, (TH22, TH12))) as stream:
        text = stream.read()
    with open(os.path.join(folder, "kit.toml"), "rb") as stream:
        summary = tomllib.load(stream)
    assert [cell["name"] for cell in summary["cell"]] == ["ncl_th22_1", "ncl_th12_1"], summary["cell"]
    assert "ncl_th22_2" not in text and "ncl_buf_2" not in text and "buffer" not in text, text
    assert ("For TH22 that input is the last to arrive in both directions, and for TH12 it is the first to rise and "
            "the last to fall.") in " ".join(text.split()), text


def test_the_buffer_is_described_with_its_one_input():
    folder = os.path.join(work, "buffer_page")
    os.makedirs(folder)
    with open(page_from_case(folder)) as stream:
        text = stream.read()
    joined = " ".join(text.split())
    assert "ncl_buf_2 is compared with sky130_fd_sc_hd__buf_2." in joined, joined
    assert ("ncl_th22_2 is compared with sky130_fd_sc_hd__maj3_2 whose output X is fed back to its input C") in joined
    assert "and for the buffer it is A, its only input." in joined, joined
    assert "ncl_buf_2 has the input A alone" in joined, joined
    section = text.split("ncl_buf_2 against sky130_fd_sc_hd__buf_2\n")[1]
    assert "gate width on A (um)" in section and "on B" not in section, section
    assert "capacitance B" not in section and "A=1 X=1" in section, section


def test_the_page_gives_each_kit_delay_beside_the_kit_liberty():
    folder = os.path.join(work, "kit_page")
    os.makedirs(folder)
    with open(page_from_case(folder)) as stream:
        lines = stream.read().splitlines()
    start = lines.index("   * - models")
    rows = []
    for line in lines[start:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        elif rows and not line.startswith("   "):
            break
    assert rows[0] == ["models", "cell", "load", "arc", "input slew (ps)", "bench (ps)", "Liberty (ps)", "deviation",
                       "tolerance"], rows[0]
    assert [tuple(row[:4]) for row in rows[1:]] == [(models, TH12.kit, *key) for models in ("combined", "ngspice")
                                                    for key in KIT_DELAYS], rows
    for row in rows[1:]:
        wanted = KIT_DELAYS[(row[2], row[3])]
        assert float(row[5]) == float(row[6]) == wanted and row[7] in ("+0.0%", "-0.0%"), row
        assert row[4] == ("50.0" if row[2] == "5 fF" else "80.0"), row
        assert row[8] == {"combined": "20%", "ngspice": "10%"}[row[0]], row
    assert "case.combined.log and case.ngspice.log" in "\n".join(lines), "no ngspice output named"


runner.run(globals(), work)
