import os
import re
import shutil
import subprocess
import sys
import tempfile

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "hold_second.py")
CASES = os.path.join(ROOT, "tests", "cases", "hold_second")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import hold_second
from hold_second import Fault, Pair

TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
SS = {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}
STATIC = 0.8240
CAPACITANCE = 5e-15

work = tempfile.mkdtemp()


def case(*parts):
    return os.path.join(CASES, *parts)


def text_of(*parts):
    with open(case(*parts)) as stream:
        return stream.read()


def written(name, text):
    path = os.path.join(work, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def expect_fault(call, *pieces):
    try:
        call()
    except Fault as fault:
        for piece in pieces:
            assert piece in str(fault), f"{piece!r} not in {fault}"
        return
    raise AssertionError(f"no fault, expected one with {pieces}")


def disturbance(project, static=STATIC):
    return Pair("disturbance", "case", project, static).agrees


def retention(project, hand):
    return Pair("drift_mv", "case", project, hand).agrees


def test_the_bench_figure_just_above_the_static_trip_agrees():
    # ncl_th22_1 at tt_025C_1v80, Q low with A high: the bench's 0.8262 V against the ramp's 0.8240 V
    assert disturbance(0.8262), Pair("disturbance", "case", 0.8262, STATIC).line()


def test_a_doubled_or_halved_disturbance_disagrees():
    assert not disturbance(2 * 0.8262)
    assert not disturbance(0.8262 / 2)


def test_the_figure_of_the_other_pulse_sense_disagrees():
    # the least of the two states pulsed down, where the least of those pulsed up was expected
    assert not disturbance(0.9738)
    # a pulse driven past the rail never upsets, so the bisection ends at vdd
    assert not disturbance(1.8)
    # a held state read the wrong way counts every pulse as an upset, so it ends one step above 0
    assert not disturbance(1.8 / 512)


def test_the_disturbance_window_at_each_edge():
    for edge, inside in [(hold_second.ABOVE, True), (-hold_second.BELOW, False)]:
        outward = 1 if inside else -1
        assert not disturbance(STATIC + edge + outward * 1e-4), edge
        assert disturbance(STATIC + edge - outward * 1e-4), edge


def test_an_agreeing_drift_passes_and_a_doubled_or_halved_one_fails():
    # ncl_th22_1 without its hold network at ss_100C_1v60, Q high with A low: 470.5 mV against 446.2 mV by hand
    assert retention(470.5, 446.2)
    assert not retention(2 * 470.5, 446.2)
    assert not retention(470.5 / 2, 446.2)


def test_the_drift_ratio_at_each_edge():
    for ratio in (hold_second.RATIO, 1 / hold_second.RATIO):
        outward = 1.001 if ratio > 1 else 0.999
        assert not retention(100 * ratio * outward, 100), ratio
        assert retention(100 * ratio / outward, 100), ratio
    assert not retention(0.002, 0), "a hand figure of zero judges nothing"


def test_the_least_and_the_greatest_in_both_orders():
    assert hold_second.least([0.9879, 0.8262]) == 0.8262
    assert hold_second.least([0.8262, 0.9879]) == 0.8262
    assert hold_second.greatest([39.46, 470.5]) == 470.5
    assert hold_second.greatest([470.5, 39.46]) == 470.5
    expect_fault(lambda: hold_second.least([]), "no value")
    expect_fault(lambda: hold_second.greatest([]), "no value")


def test_the_states_are_the_bench_states_in_its_order():
    for bench in hold_second.CELLS.values():
        text = text_of("..", "..", "..", "benches", f"{bench}.sp")
        vectors = {name: [int(word) for word in values.split()]
                   for name, values in re.findall(r"^compose (\w+) values ([01 ]+)$", text, re.M)}
        assert vectors["held"] == [state[0] for state in hold_second.STATES], (bench, vectors)
        assert vectors["hold_a"] == [state[1] for state in hold_second.STATES], (bench, vectors)
        assert vectors["hold_b"] == [state[2] for state in hold_second.STATES], (bench, vectors)
        assert vectors["pulse_a"] == [int(state[3] == "a") for state in hold_second.STATES], (bench, vectors)
        assert vectors["pulse_b"] == [int(state[3] == "b") for state in hold_second.STATES], (bench, vectors)


def test_each_ramp_runs_from_q_rail_to_the_other():
    ports = ["A", "B", "Q", "VGND", "VNB", "VPB", "VPWR"]
    for state in hold_second.STATES:
        held, a, b, pulsed = state
        deck = hold_second.trip_deck("ncl_th22_1", ports, TT, state, case("th22.spice"))
        sources = {pin: [float(word) for word in re.search(rf"^v{pin} {pin} 0 pwl\((.*)\)$", deck, re.M).group(1).split()]
                   for pin in "ab"}
        other = "b" if pulsed == "a" else "a"
        assert sources[pulsed][1] == held * 1.8 and sources[pulsed][-1] == (1 - held) * 1.8, (state, sources)
        assert sources[other][-1] == (1 - held) * 1.8 and sources[other][1] == held * 1.8, (state, sources)
        assert sources["a"][5] == a * 1.8 and sources["b"][5] == b * 1.8, (state, sources)
        edge = "fall" if held else "rise"
        assert f"meas tran trip find v({pulsed}) when v(q)=0.9 {edge}=1" in deck, deck


def test_the_height_is_taken_from_the_pulsed_input_rail():
    high = hold_second.read_values(text_of("trip_high.log"), "trip_high.log", ["trip", "q_start", "q_end"])
    low = hold_second.read_values(text_of("trip_low.log"), "trip_low.log", ["trip", "q_start", "q_end"])
    assert abs(hold_second.trip_height(high, hold_second.STATES[0], 1.8, "case") - 0.9845) < 1e-9
    assert abs(hold_second.trip_height(low, hold_second.STATES[2], 1.8, "case") - 0.8240) < 1e-9
    expect_fault(lambda: hold_second.trip_height(high, hold_second.STATES[2], 1.8, "case"), "not held low")


def test_a_state_not_held_or_never_flipped_fails():
    for name, piece in [("trip_not_held.log", "not held low"), ("trip_unflipped.log", "never flipped")]:
        values = hold_second.read_values(text_of(name), name, ["trip", "q_start", "q_end"])
        expect_fault(lambda: hold_second.trip_height(values, hold_second.STATES[2], 1.8, name), piece)


def test_a_garbled_or_failed_ngspice_output_fails():
    names = ["trip", "q_start", "q_end"]
    expect_fault(lambda: hold_second.read_values(text_of("trip_garbled.log"), "trip_garbled.log", names),
                 "trip_garbled.log:2:", "cannot read the value '8.24e-O1'")
    expect_fault(lambda: hold_second.read_values(text_of("trip_failed.log"), "trip_failed.log", names),
                 "trip_failed.log:2:", "out of interval")
    expect_fault(lambda: hold_second.read_values("trip = nan\n", "case", names), "case:1:", "'nan'")
    expect_fault(lambda: hold_second.read_values("trip = 0.8 V\n", "case", names), "case:1: cannot read")
    values = hold_second.read_values(text_of("trip_low.log").replace("trip", "tripped"), "case", names)
    expect_fault(lambda: hold_second.trip_height(values, hold_second.STATES[2], 1.8, "case"), "0 values of trip")


def test_the_project_figures_come_in_state_order():
    figures = hold_second.project_disturbance(case("signoff"), "hold_th22", "tt_025C_1v80")
    assert figures == [0.987891, 0.973828, 0.826172, 0.829688], figures


def test_a_missing_project_figure_fails():
    expect_fault(lambda: hold_second.project_disturbance(case("signoff"), "hold_th22", "ss_100C_1v60"),
                 "3 disturbance figures, not 4")
    expect_fault(lambda: hold_second.project_disturbance(case("signoff"), "hold_th22n", "tt_025C_1v80"),
                 "report.json: no figure spec.th22n_disturbance")
    folder = os.path.join(work, "no_log")
    shutil.copytree(case("signoff"), folder)
    os.remove(os.path.join(folder, "spec", "hold_th22", "tt_025C_1v80", "run.log"))
    expect_fault(lambda: hold_second.project_disturbance(folder, "hold_th22", "tt_025C_1v80"), "run.log: No such file")


def test_a_missing_or_garbled_report_fails():
    folder = os.path.join(work, "no_report")
    shutil.copytree(case("signoff"), folder)
    os.remove(os.path.join(folder, "report.json"))
    expect_fault(lambda: hold_second.project_disturbance(folder, "hold_th22", "tt_025C_1v80"),
                 "report.json: No such file", "signoff run")
    written("no_report/report.json", '{"figures": {"spec.th22_disturbance": 0.79')
    expect_fault(lambda: hold_second.project_disturbance(folder, "hold_th22", "tt_025C_1v80"), "cannot read it")
    written("no_report/report.json", '{"figures": {"spec.th22_disturbance": "0.79"}}')
    expect_fault(lambda: hold_second.project_disturbance(folder, "hold_th22", "tt_025C_1v80"), "no figure")


def test_the_hold_network_is_taken_out():
    text = text_of("th22.spice")
    variant = hold_second.without_hold_network(text, "th22.spice")
    assert not re.search(r"\b(nhold|phold)\b", variant), variant
    assert len(re.findall(r"^X", variant, re.M)) == 6, variant
    assert abs(hold_second.wiring(text, "case", "qb") - 1.05e-15) < 1e-21
    assert abs(hold_second.wiring(variant, "case", "qb") - 0.75e-15) < 1e-21
    expect_fault(lambda: hold_second.without_hold_network(text_of("th22_five_hold.spice"), "th22_five_hold.spice"),
                 "th22_five_hold.spice: 5 devices on nhold and phold, not 6")


def test_a_garbled_netlist_fails():
    text = text_of("th22.spice")
    expect_fault(lambda: hold_second.wiring(text.replace("Cw3 VGND qb 1.5e-16", "Cw3 VGND qb"), "case", "qb"),
                 "case:18: cannot read the capacitor")
    expect_fault(lambda: hold_second.wiring(text.replace("Cw1 Q qb 5e-16", "Cw1 Q qb 5e-1G"), "case", "qb"),
                 "case:16: cannot read the value '5e-1G'")
    expect_fault(lambda: hold_second.subckt_ports(text.replace(" VPWR\n", " VPWR Y\n", 1), "case", "ncl_th22_1"),
                 "case:2: unknown port Y")
    expect_fault(lambda: hold_second.subckt_ports(text, "case", "ncl_th22n_1"), "no .subckt ncl_th22n_1")


def test_the_hand_drift_follows_the_current():
    sweep = hold_second.read_sweep(case("retention", "current_0"))
    assert abs(hold_second.drift_by_hand(sweep, 0.0, CAPACITANCE, "case") - 0.4) < 1e-9
    # a current that falls linearly to zero at 1.55 V halves the distance in the window
    sweep = hold_second.read_sweep(case("retention", "current_3"))
    assert abs(hold_second.drift_by_hand(sweep, 1.65, CAPACITANCE, "case") - 0.05) < 1e-6
    expect_fault(lambda: hold_second.drift_by_hand(hold_second.read_sweep(case("retention", "current_0")), 1.5,
                                                   CAPACITANCE, "case"), "outside the sweep")


def test_a_garbled_sweep_fails():
    text = text_of("retention", "current_0")
    path = written("garbled/current_0", text.replace(" 6.00000000e-01 ", " 6.00000000e-01 1 "))
    expect_fault(lambda: hold_second.read_sweep(path), "current_0:3: cannot read")
    path = written("garbled/current_1", text.replace(" 6.00000000e-01 ", " 6.0000000O-01 "))
    expect_fault(lambda: hold_second.read_sweep(path), "current_1:3: cannot read the value")
    path = written("garbled/current_2", text.splitlines()[0] + "\n")
    expect_fault(lambda: hold_second.read_sweep(path), "no sweep")
    expect_fault(lambda: hold_second.read_sweep(os.path.join(work, "garbled", "absent")), "No such file")


def retention_logs(bench_text):
    folder = os.path.join(work, "retention")
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    shutil.copytree(case("retention"), folder)
    bench = os.path.join(folder, "bench.log")
    with open(bench, "w") as stream:
        stream.write(bench_text)
    return {"retention.bench": (folder, bench), "retention.current": (folder, os.path.join(folder, "current.log"))}


def test_the_retention_pairs_by_state_and_the_greatest():
    pairs = hold_second.retention_pairs(retention_logs(text_of("retention", "bench.log")), CAPACITANCE, SS)
    assert [round(pair.second, 6) for pair in pairs] == [400, 200, 100, 50, 400], [pair.line() for pair in pairs]
    assert all(pair.agrees for pair in pairs), [pair.line() for pair in pairs]
    assert pairs[-1].where.endswith("greatest over the states"), pairs[-1]


def test_a_doubled_bench_drift_fails():
    text = re.sub(r"^drift_mv = (\S+)$", lambda match: f"drift_mv = {2 * float(match.group(1)):g}",
                  text_of("retention", "bench.log"), flags=re.M)
    pairs = hold_second.retention_pairs(retention_logs(text), CAPACITANCE, SS)
    assert not any(pair.agrees for pair in pairs), [pair.line() for pair in pairs]


def test_a_missing_bench_drift_fails():
    text = text_of("retention", "bench.log").replace("drift_mv = 100\n", "")
    expect_fault(lambda: hold_second.retention_pairs(retention_logs(text), CAPACITANCE, SS),
                 "bench.log: 3 values of drift_mv, not 4")


def test_the_bench_deck_keeps_its_title_first():
    deck = hold_second.bench_deck(os.path.join(ROOT, "benches", "hold_th22.sp"), SS, case("th22.spice"))
    lines = deck.splitlines()
    assert lines[0].startswith("* ncl_th22_1 state holding"), lines[0]
    assert ".temp 100" in lines and ".param vdd=1.6" in lines, lines[:25]
    assert lines.index(f".include {case('th22.spice')}") < lines.index(".control"), lines
    expect_fault(lambda: hold_second.bench_deck(written("untitled.sp", ".param vdd=1\n"), SS, case("th22.spice")),
                 "untitled.sp:1: no title line")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, "--run", os.path.join(work, "run"), *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_missing_inputs_fail_before_ngspice():
    empty = os.path.join(work, "empty")
    os.makedirs(empty)
    result = run("--netlists", empty)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "ncl_th22_1.spice missing" in result.stdout, result.stdout
    assert result.stdout.splitlines()[-1] == "hold: ERROR, no comparison", result.stdout

    netlists = os.path.join(work, "netlists")
    os.makedirs(netlists)
    shutil.copy(case("th22.spice"), os.path.join(netlists, "ncl_th22_1.spice"))
    result = run("--netlists", netlists, "--signoff", empty, "--cells", "ncl_th22_1")
    assert result.returncode == 2, result.stdout + result.stderr
    assert "report.json: No such file" in result.stdout, result.stdout
    assert not os.path.exists(os.path.join(work, "run")), "ngspice was started"


runner.run(globals(), work)
