import os
import subprocess
import sys
import tempfile

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "slice")
JUDGE = os.path.join(ROOT, "benches", "slice_judge.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import slice_judge

VDD = 1.8
NAMES = ["time", "a_t", "a_f", "b_t", "b_f", "cin_t", "cin_f", "ki", "rst", "s_t", "s_f", "cout_t", "cout_f", "ko",
         "xdut.a_t_held", "xdut.a_f_held", "xdut.b_t_held", "xdut.b_f_held", "xdut.cin_t_held", "xdut.cin_f_held",
         "xdut.s0_t", "xdut.s0_f", "xdut.c1_t", "xdut.c1_f", "xdut.xoutput_register_0.qb", "xdut.xoutput_register_1.qb",
         "xdut.xoutput_register_2.qb", "xdut.xoutput_register_3.qb"]

# samples every 0.1 ns through the four wavefronts, every 1 us through the hold and every 0.1 ns as it ends, with
# one more at and just before every event
TICK = 1e-10
GRID = list(range(0, 351)) + list(range(10000, 200001, 10000)) + list(range(205320, 205371))

work = tempfile.mkdtemp()


def events(name="correct.events"):
    found = []
    with open(os.path.join(CASES, name)) as stream:
        for line in stream:
            time, vector, volts = line.split()
            found.append((round(float(time) * 10), vector, float(volts)))
    return found


def moved(found, vector, old, new=None, volts=None):
    """The events with the one of vector at old ns moved to new ns or given other volts."""
    out = []
    hits = 0
    for tick, name, value in found:
        if name == vector and tick == round(old * 10):
            hits += 1
            tick = round(new * 10) if new is not None else tick
            value = volts if volts is not None else value
        out.append((tick, name, value))
    assert hits == 1, f"no single event of {vector} at {old} ns"
    return out


def added(found, *items):
    return found + [(round(time * 10), vector, volts) for time, vector, volts in items]


def waves(found, last_tick=None):
    ticks = sorted(set(GRID) | {tick for tick, _, _ in found} | {tick - 1 for tick, _, _ in found if tick > 0})
    state = {name: 0.0 for name in NAMES[1:]}
    changes = {}
    for tick, name, value in found:
        assert name in state, f"no vector {name}"
        changes.setdefault(tick, []).append((name, value))
    lines = [" ".join(NAMES)]
    for tick in ticks:
        if last_tick is not None and tick > last_tick:
            break
        for name, value in changes.get(tick, []):
            state[name] = value
        lines.append(" ".join([f"{tick * TICK:.10g}"] + [f"{state[name]:g}" for name in NAMES[1:]]))
    return "\n".join(lines) + "\n"


def written(text, name="run.waves"):
    path = os.path.join(work, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def judged(found, **options):
    return slice_judge.judge(slice_judge.read_waves(written(waves(found, **options))), VDD)


def close(value, expected):
    return abs(value - expected) < 1e-6


def expect_unreadable(path, *pieces):
    try:
        slice_judge.read_waves(path)
    except slice_judge.Unreadable as error:
        for piece in pieces:
            assert piece in str(error), f"{piece!r} not in {error}"
        return
    raise AssertionError(f"{path} was read, expected a refusal naming {pieces}")


def test_a_correct_run_passes_with_each_figure():
    result = judged(events())
    assert not result.failures, result.failures
    figures = result.figures
    assert figures["wavefronts"] == 4, figures
    # the last input of each wavefront and its last output cross half vdd half a sample before their events
    assert close(figures["data_cycle_ns"], 1.1), figures
    assert close(figures["null_cycle_ns"], 0.9), figures
    assert close(figures["ko_period_ns"], 15.5), figures
    assert close(figures["margin_mv"], 900), figures
    assert close(figures["drift_mv"], 0), figures


def test_a_rail_that_never_reaches_its_value_fails():
    result = judged(moved(events(), "s_t", 11.1, volts=0.85))
    assert result.figures["wavefronts"] < 4, result.figures
    assert any(failure.startswith("wavefront 1 (DATA): ") for failure in result.failures), result.failures


def test_the_wrong_rail_fails():
    found = moved(moved(events(), "s_t", 11.1, volts=0), "s_f", 26.3, new=11.1)
    found = added(found, (18.5, "s_f", 0), (26.3, "s_f", 1.8))
    result = judged(found)
    assert result.figures["wavefronts"] == 3, result.figures
    assert any("complete with s_f cout_f, not s_t cout_f" in failure for failure in result.failures), result.failures


def test_one_time_step_at_11_fails():
    result = judged(added(events(), (12.0, "s_f", 1.8), (12.1, "s_f", 0)))
    assert result.figures["wavefronts"] == 3, result.figures
    assert any("s is 11 at 12.000 ns" in failure for failure in result.failures), result.failures


def test_a_glitch_at_the_outputs_fails():
    result = judged(added(events(), (11.5, "cout_f", 0), (11.6, "cout_f", 1.8)))
    assert result.figures["wavefronts"] == 3, result.figures
    assert any("wavefront 2 (NULL): cout_f crosses half vdd 3 times, from 11.500 ns" in failure for failure in result.failures), result.failures


def test_outputs_complete_only_after_the_last_input():
    # b_f, the last input of the first wavefront, reaches its value at 10.0 ns
    def completing_at(time):
        return judged(moved(moved(events(), "s_t", 11.1, new=time), "cout_f", 11.0, new=time))

    early = completing_at(9.9)
    assert early.figures["wavefronts"] == 3, early.figures
    assert any("the outputs complete at 9.900 ns, not after its last input at 10.000 ns" in failure
               for failure in early.failures), early.failures
    same = completing_at(10.0)
    assert same.figures["wavefronts"] == 3, same.figures
    late = completing_at(10.1)
    assert late.figures["wavefronts"] == 4 and not late.failures, late.failures


def test_ko_falls_only_after_every_held_rail_is_set():
    # b_f_held, the last held rail of the first wavefront, is set at 10.3 ns
    early = judged(moved(events(), "ko", 10.6, new=10.2))
    assert early.figures["wavefronts"] == 3, early.figures
    assert any("ko falls at 10.200 ns, not after the input register holds" in failure for failure in early.failures), early.failures
    assert judged(moved(events(), "ko", 10.6, new=10.3)).figures["wavefronts"] == 3
    late = judged(moved(events(), "ko", 10.6, new=10.4))
    assert late.figures["wavefronts"] == 4 and not late.failures, late.failures


def test_ko_rises_only_after_every_held_rail_is_null():
    early = judged(moved(events(), "ko", 18.3, new=17.8))
    assert early.figures["wavefronts"] == 3, early.figures
    assert any("ko rises at 17.800 ns, not after the input register is NULL" in failure for failure in early.failures), early.failures


def test_outputs_returning_to_null_while_ki_asks_for_data_fail():
    found = moved(moved(events(), "s_f", 20534.1, new=10000), "cout_t", 20534.0, new=10000)
    result = judged(found)
    assert result.figures["wavefronts"] == 3, result.figures
    assert any("wavefront 4 (NULL): the outputs complete at 10000.000 ns while ki asks for DATA" in failure
               for failure in result.failures), result.failures


def test_operands_that_leave_a_rail_unexercised_count_no_wavefront():
    swap = {"cin_t": "cin_f", "a_f": "a_t", "b_t": "b_f", "s_f": "s_t", "cout_t": "cout_f", "xdut.cin_t_held": "xdut.cin_f_held",
            "xdut.a_f_held": "xdut.a_t_held", "xdut.b_t_held": "xdut.b_f_held", "xdut.s0_f": "xdut.s0_t", "xdut.c1_t": "xdut.c1_f",
            "xdut.xoutput_register_1.qb": "xdut.xoutput_register_0.qb", "xdut.xoutput_register_2.qb": "xdut.xoutput_register_3.qb"}
    found = [(tick, swap.get(name, name) if tick > 190 else name, value) for tick, name, value in events()]
    result = judged(found)
    assert result.figures["wavefronts"] == 0, result.figures
    assert any("unexercised" in failure for failure in result.failures), result.failures


def test_a_missing_file_fails():
    expect_unreadable(os.path.join(work, "absent.waves"), "absent.waves: missing")


def test_an_empty_file_fails():
    expect_unreadable(os.path.join(CASES, "empty.waves"), "empty.waves:1: empty")


def test_a_missing_column_fails():
    lines = waves(events()).splitlines()
    header = lines[0].replace("xdut.xoutput_register_3.qb", "xdut.xoutput_register_3.nhold")
    expect_unreadable(written("\n".join([header] + lines[1:]) + "\n"), ":1: no column for xoutput_register_3_qb")


def test_a_garbled_line_fails():
    lines = waves(events()).splitlines()
    lines[40] = lines[40].replace("1.8", "1.8x", 1)
    expect_unreadable(written("\n".join(lines) + "\n"), "run.waves:41: not a number")
    lines = waves(events()).splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    expect_unreadable(written("\n".join(lines) + "\n"), "run.waves:41: 27 values, the header names 28")


def test_a_truncated_run_fails():
    result = judged(events(), last_tick=300)
    assert result.figures["wavefronts"] == 3, result.figures
    assert "drift_mv" not in result.figures, result.figures
    assert any("3 wavefronts reach the inputs" in failure for failure in result.failures), result.failures
    text = waves(events())
    expect_unreadable(written(text[:len(text) - 40]), "values, the header names 28")


def test_signoff_names_of_the_inner_nodes_are_read():
    text = waves(events()).replace(".qb", "_qb")
    result = slice_judge.judge(slice_judge.read_waves(written(text)), VDD)
    assert result.figures["wavefronts"] == 4 and not result.failures, result.failures


def test_the_greatest_data_cycle_in_either_order():
    assert close(judged(events()).figures["data_cycle_ns"], 1.1)
    found = moved(moved(events(), "s_f", 26.3, new=26.6), "cout_t", 26.2, new=26.5)
    assert close(judged(found).figures["data_cycle_ns"], 1.3), judged(found).figures


def test_the_greatest_null_cycle_in_either_order():
    assert close(judged(events()).figures["null_cycle_ns"], 0.9)
    found = moved(moved(events(), "s_f", 20534.1, new=20535.0), "cout_t", 20534.0, new=20534.9)
    assert close(judged(found).figures["null_cycle_ns"], 1.3), judged(found).figures


def test_the_greatest_ko_period_in_either_order():
    # ko falls 15.4 ns apart and rises 15.5 ns apart; the later second fall makes the falls 15.6 ns apart
    assert close(judged(events()).figures["ko_period_ns"], 15.5)
    assert close(judged(moved(events(), "ko", 26.0, new=26.2)).figures["ko_period_ns"], 15.6)


def test_the_least_margin_in_either_order():
    def dipped(a_t_volts, s_f_volts):
        return judged(added(events(), (9.0, "a_t", a_t_volts), (9.1, "a_t", 1.8), (5000, "s_f", s_f_volts), (6000, "s_f", 1.8)))

    assert close(dipped(1.5, 1.4).figures["margin_mv"], 500)
    assert close(dipped(1.4, 1.5).figures["margin_mv"], 500)


def test_the_margin_leaves_out_a_nanosecond_either_side_of_a_crossing():
    # a_t crosses half vdd at 6.95 ns
    inside = judged(added(events(), (7.9, "a_t", 1.5), (8.0, "a_t", 1.8)))
    assert close(inside.figures["margin_mv"], 900), inside.figures
    outside = judged(added(events(), (8.0, "a_t", 1.5), (8.1, "a_t", 1.8)))
    assert close(outside.figures["margin_mv"], 600), outside.figures


def test_the_greatest_drift_in_either_order():
    def drifted(first, second):
        return judged(added(events(), (10000, "xdut.xoutput_register_1.qb", first), (10000, "xdut.xoutput_register_2.qb", second)))

    assert close(drifted(0.003, 0.005).figures["drift_mv"], 5)
    assert close(drifted(0.005, 0.003).figures["drift_mv"], 5)


def test_the_hold_must_last_its_whole_window():
    # the data inputs are NULL at 33.7 ns, so the window runs from 233.7 ns to 20233.7 ns
    short = judged(moved(events(), "ki", 20533.7, new=20233.6))
    assert "drift_mv" not in short.figures, short.figures
    assert any("drift: ki falls at 20233.600 ns, before the hold ends" in failure for failure in short.failures), short.failures
    enough = judged(moved(events(), "ki", 20533.7, new=20233.8))
    assert "drift_mv" in enough.figures and not enough.failures, enough.failures


def test_the_command_prints_each_figure():
    path = written(waves(events()))
    run = subprocess.run([sys.executable, JUDGE, "--waves", path, "--vdd", str(VDD)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines == ["wavefronts = 4", "data_cycle_ns = 1.1000", "null_cycle_ns = 0.9000", "ko_period_ns = 15.5000",
                     "margin_mv = 900.0", "drift_mv = 0.0000"], lines


def test_the_command_prints_each_failure_and_fewer_wavefronts():
    path = written(waves(moved(events(), "ko", 10.6, new=10.2)))
    run = subprocess.run([sys.executable, JUDGE, "--waves", path, "--vdd", str(VDD)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "wavefronts = 3" in run.stdout.splitlines(), run.stdout
    assert any(line.startswith("slice_judge: FAIL wavefront 1 (DATA): ko falls") for line in run.stdout.splitlines()), run.stdout


def test_the_command_fails_on_an_unreadable_run():
    run = subprocess.run([sys.executable, JUDGE, "--waves", os.path.join(work, "absent.waves"), "--vdd", str(VDD)],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "absent.waves: missing" in run.stderr, (run.returncode, run.stderr)
    assert "=" not in run.stdout, run.stdout
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_VDD"}
    run = subprocess.run([sys.executable, JUDGE, "--waves", written(waves(events()))], capture_output=True, text=True, env=environment)
    assert run.returncode == 1 and "no supply voltage" in run.stderr, (run.returncode, run.stderr)


runner.run(globals(), work)
