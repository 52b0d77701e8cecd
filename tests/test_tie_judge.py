import os
import subprocess
import sys
import tempfile
import tomllib

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "tie")
JUDGE = os.path.join(ROOT, "benches", "tie_judge.py")
CONFIG = os.path.join(ROOT, "signoff", "ncl.toml")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tie_judge

with open(CONFIG, "rb") as stream:
    BOUNDS = {row["name"]: row["max"] for row in tomllib.load(stream)["spec"] if row["name"].startswith("tie_")}
MARGIN_MV = BOUNDS["tie_levels"]
STARTUP_US = BOUNDS["tie_startup"]
RELEASE = 10.001e-6

work = tempfile.mkdtemp()


def case(name):
    return os.path.join(CASES, name)


def written(text, name):
    path = os.path.join(work, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def levels(hi=1.79425, lo=0.0014065, vpwr=1.8):
    return {"hi": hi, "lo": lo, "vpwr": vpwr, "release": RELEASE}


def correct_rows():
    return tie_judge.read_waves(case("correct.waves"))


def settling_at(time):
    """The correct run with the last approach to the rails moved to the given time, and samples to 2.1 times it."""
    rows = [row for row in correct_rows() if row["time"] <= 1.4e-5]
    rows.append({"time": time - 4e-7, "hi": 1.7, "lo": 0.1, "vpwr": 1.8})
    rows.append({"time": time, "hi": 1.798, "lo": 0.0005, "vpwr": 1.8})
    rows.append({"time": 2.1 * time, "hi": 1.8, "lo": 0.0, "vpwr": 1.8})
    return rows


def judged(levels_=None, rows=None):
    return tie_judge.judge(levels_ or levels(), rows or correct_rows(), MARGIN_MV * 1e-3)


def close(value, expected):
    return abs(value - expected) < 1e-6


def expect_unreadable(action, *pieces):
    try:
        action()
    except tie_judge.Unreadable as error:
        for piece in pieces:
            assert piece in str(error), f"{piece!r} not in {error}"
        return
    raise AssertionError(f"accepted, expected a refusal naming {pieces}")


def test_a_correct_run_gives_each_figure_within_its_row():
    figures = tie_judge.judge(tie_judge.read_levels(case("correct.levels")), correct_rows(), MARGIN_MV * 1e-3)
    assert close(figures["hi_drop_mv"], 5.75), figures
    assert close(figures["lo_rise_mv"], 1.4065), figures
    assert close(figures["level_error_mv"], 5.75), figures
    assert close(figures["startup_us"], 16.4 - 10.001), figures
    assert figures["level_error_mv"] <= MARGIN_MV and figures["startup_us"] <= STARTUP_US, figures


def test_an_output_just_past_the_margin_fails():
    past = (MARGIN_MV + 0.1) * 1e-3
    inside = (MARGIN_MV - 0.1) * 1e-3
    for loaded in (levels(hi=1.8 - past), levels(lo=past)):
        assert judged(loaded)["level_error_mv"] > MARGIN_MV, loaded
    for loaded in (levels(hi=1.8 - inside), levels(lo=inside)):
        assert judged(loaded)["level_error_mv"] <= MARGIN_MV, loaded


def test_the_greater_error_is_taken_in_either_order():
    assert close(judged(levels(hi=1.793, lo=0.003))["level_error_mv"], 7), "HI's drop"
    assert close(judged(levels(hi=1.797, lo=0.007))["level_error_mv"], 7), "LO's rise"


def test_a_start_up_just_slower_than_the_bound_fails():
    late = RELEASE + (STARTUP_US + 0.1) * 1e-6
    early = RELEASE + (STARTUP_US - 0.1) * 1e-6
    assert judged(rows=settling_at(late))["startup_us"] > STARTUP_US
    assert judged(rows=settling_at(early))["startup_us"] <= STARTUP_US


def test_a_start_up_counts_from_the_last_return_to_the_rails():
    rows = correct_rows()
    rows.insert(-1, {"time": 1.2e-4, "hi": 1.75, "lo": 0.0, "vpwr": 1.8})
    assert close(judged(rows=rows)["startup_us"], 210 - 10.001), judged(rows=rows)


def test_a_cell_that_never_starts_is_refused():
    rows = [row for row in correct_rows() if row["time"] <= 1.4e-5]
    rows.append({"time": 2.1e-4, "hi": 0.3, "lo": 1.8, "vpwr": 1.8})
    expect_unreadable(lambda: judged(rows=rows), f"not within {MARGIN_MV:g} mV of its rails by the end of the run")


def test_missing_or_garbled_output_is_refused():
    expect_unreadable(lambda: tie_judge.read_levels(os.path.join(work, "absent.levels")), "absent.levels: missing")
    expect_unreadable(lambda: tie_judge.read_levels(case("garbled.levels")), "garbled.levels:2", "'0.00x14065' is not a number")
    expect_unreadable(lambda: tie_judge.read_levels(written("hi 1.79\nlo 0.001\nvpwr 1.8\n", "short.levels")), "short.levels: no release")
    expect_unreadable(lambda: tie_judge.read_levels(written("hi 1.79\nhi 1.78\n", "twice.levels")), "twice.levels:2", "hi given twice")
    expect_unreadable(lambda: tie_judge.read_waves(os.path.join(work, "absent.waves")), "absent.waves: missing")
    expect_unreadable(lambda: tie_judge.read_waves(case("garbled.waves")), "garbled.waves:3", "3 values, the header names 4")
    expect_unreadable(lambda: tie_judge.read_waves(case("empty.waves")), "empty.waves:1", "no header")
    expect_unreadable(lambda: tie_judge.read_waves(written(" time v(hi) v(vpwr)\n 0 0 0\n 1 1 1\n", "column.waves")), "no column for lo")
    expect_unreadable(lambda: tie_judge.read_waves(written(" time v(hi) v(lo) v(vpwr)\n 0 0 0 0\n nan 1 0 1\n", "nan.waves")), "nan.waves:3")
    expect_unreadable(lambda: judged(rows=[row for row in correct_rows() if row["time"] < RELEASE]), "end before the release")


def test_the_command_prints_each_figure():
    run = subprocess.run([sys.executable, JUDGE, "--levels", case("correct.levels"), "--waves", case("correct.waves"), "--config", CONFIG],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["hi_drop_mv = 5.7500", "lo_rise_mv = 1.4065", "level_error_mv = 5.7500", "startup_us = 6.3990"], run.stdout


def test_the_command_fails_on_an_unreadable_run_or_row():
    run = subprocess.run([sys.executable, JUDGE, "--levels", case("garbled.levels"), "--waves", case("correct.waves"), "--config", CONFIG],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "garbled.levels:2" in run.stderr, (run.returncode, run.stderr)
    assert "=" not in run.stdout, run.stdout
    config = written('[[spec]]\nname = "tie_startup"\nfigure = "tie.startup_us"\nmax = 100\n', "rowless.toml")
    run = subprocess.run([sys.executable, JUDGE, "--levels", case("correct.levels"), "--waves", case("correct.waves"), "--config", config],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "no single [[spec]] row tie_levels" in run.stderr, (run.returncode, run.stderr)


runner.run(globals(), work)
