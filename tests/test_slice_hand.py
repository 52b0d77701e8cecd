import os
import subprocess
import sys
import tempfile

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "slice_hand.py")
CASES = os.path.join(ROOT, "tests", "cases", "slice")
LIB = os.path.join(ROOT, "lib", "ncl_tt_025C_1v80.lib")
SLICE = os.path.join(ROOT, "block", "slice.spice")
CELLS = os.path.join(ROOT, "cells")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import slice_hand
from liberty import Failure

work = tempfile.mkdtemp()


def written(name, text):
    path = os.path.join(work, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def figures(value):
    with open(os.path.join(CASES, "tt.figures")) as stream:
        text = stream.read()
    lines = [f"data_cycle_ns = {value:.4f}" if line.startswith("data_cycle_ns") else line for line in text.splitlines()]
    return written("tt.figures", "\n".join(lines) + "\n")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def expect_failure(function, *pieces):
    try:
        function()
    except Failure as error:
        for piece in pieces:
            assert piece in str(error), f"{piece!r} not in {error}"
        return
    raise AssertionError(f"no failure, expected one with {pieces}")


def test_the_path_runs_through_six_rising_arcs():
    stages, total = slice_hand.hand_sum(LIB, SLICE, CELLS)
    assert [(stage["master"], stage["pin"]) for stage in stages] == [
        ("ncl_th22n_1", "A"), ("ncl_th12_1", "B"), ("ncl_th22_1", "A"), ("ncl_th12_1", "A"), ("ncl_th22_1", "A"),
        ("ncl_th22n_1", "A")], stages
    assert [stage["fanout"] for stage in stages] == [4, 1, 3, 1, 1, 1], stages
    assert stages[0]["slew"] == slice_hand.INPUT_SLEW
    assert all(later["slew"] == earlier["transition"] for earlier, later in zip(stages, stages[1:]))
    assert abs(total - sum(stage["delay"] for stage in stages)) < 1e-12


def test_each_load_is_the_pins_it_drives_and_the_wire():
    stages, _ = slice_hand.hand_sum(LIB, SLICE, CELLS)
    # x0_t drives A of two TH12 and B of one TH22
    library = slice_hand.parse_liberty(LIB)
    pins = 2 * slice_hand.pin_capacitance(LIB, library, "ncl_th12_1", "A") + slice_hand.pin_capacitance(LIB, library, "ncl_th22_1", "B")
    assert abs(stages[2]["load"] - (pins + slice_hand.WIRE)) < 1e-12, stages[2]
    # s_f drives the output completion and the bench's own load
    pins = slice_hand.pin_capacitance(LIB, library, "ncl_th12_1", "B")
    assert abs(stages[5]["load"] - (pins + slice_hand.WIRE + slice_hand.BENCH_LOAD)) < 1e-12, stages[5]


def test_the_lookup_is_bilinear_and_straight_past_the_edges():
    table = {"slew_first": True, "indices": [["0.1", "0.3"], ["0.001", "0.003"]], "rows": [["1", "2"], ["3", "5"]]}
    assert abs(slice_hand.lookup(table, 0.1, 0.001) - 1) < 1e-12
    assert abs(slice_hand.lookup(table, 0.2, 0.002) - 2.75) < 1e-12
    assert abs(slice_hand.lookup(table, 0.5, 0.003) - 8) < 1e-12
    flipped = {"slew_first": False, "indices": [["0.001", "0.003"], ["0.1", "0.3"]], "rows": [["1", "3"], ["2", "5"]]}
    assert abs(slice_hand.lookup(flipped, 0.2, 0.002) - 2.75) < 1e-12


def test_the_figure_passes_near_the_hand_sum_and_a_doubled_one_fails():
    _, total = slice_hand.hand_sum(LIB, SLICE, CELLS)
    assert run("--figures", figures(total)).returncode == 0
    doubled = run("--figures", figures(2 * total))
    assert doubled.returncode == 1 and "FAIL: the DATA cycle is 2.00 times the hand sum" in doubled.stderr, doubled.stderr
    assert run("--figures", figures(total / 2)).returncode == 1


def test_the_bound_on_either_side():
    assert slice_hand.within(1.39, 1.0)[1] and not slice_hand.within(1.41, 1.0)[1]
    assert slice_hand.within(0.72, 1.0)[1] and not slice_hand.within(0.70, 1.0)[1]


def test_the_committed_case_reads_its_figure():
    assert slice_hand.read_figure(os.path.join(CASES, "tt.figures")) == 1.6056


def test_an_unreadable_figure_fails():
    expect_failure(lambda: slice_hand.read_figure(os.path.join(work, "absent.figures")), "absent.figures: missing")
    expect_failure(lambda: slice_hand.read_figure(written("slow.figures", "wavefronts = 4\ndata_cycle_ns = slow\n")),
                   "slow.figures:2: data_cycle_ns is 'slow'")
    expect_failure(lambda: slice_hand.read_figure(written("twice.figures", "data_cycle_ns = 1.2\ndata_cycle_ns = 1.3\n")),
                   "2 values of data_cycle_ns")
    expect_failure(lambda: slice_hand.read_figure(written("none.figures", "wavefronts = 2\n")), "0 values of data_cycle_ns")
    result = run("--figures", os.path.join(work, "absent.figures"))
    assert result.returncode == 1 and "absent.figures: missing" in result.stderr, result.stderr


def test_a_liberty_without_the_arc_fails():
    with open(LIB) as stream:
        text = stream.read()
    start = text.index("cell (ncl_th12_1)")
    end = text.index("cell (", start + 1)
    broken = text[:start] + text[start:end].replace('related_pin : "B"', 'related_pin : "C"') + text[end:]
    path = written("no_b.lib", broken)
    expect_failure(lambda: slice_hand.hand_sum(path, SLICE, CELLS), "ncl_th12_1 has no rising arc from B")
    expect_failure(lambda: slice_hand.hand_sum(os.path.join(work, "absent.lib"), SLICE, CELLS), "absent.lib: missing")


def test_a_slice_off_the_path_fails():
    with open(SLICE) as stream:
        text = stream.read()
    path = written("slice.spice", text.replace("Xx0_t_0 x0_tt x0_ff x0_t", "Xx0_t_0 x0_ff x0_tt x0_t"))
    expect_failure(lambda: slice_hand.hand_sum(LIB, path, CELLS), "x0_tt_0 drives x0_tt, not the next stage's A (x0_ff)")
    path = written("short.spice", text.replace("Xs0_f_0 s0_tf s0_ft s0_f VGND VGND VPWR VPWR", "Xs0_f_0 s0_tf s0_ft s0_f VGND VPWR"))
    expect_failure(lambda: slice_hand.hand_sum(LIB, path, CELLS), "short.spice:20: 5 nets for the 7 ports of ncl_th22_1")


runner.run(globals(), work)
