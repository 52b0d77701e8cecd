import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "block_second.py")
CASES = "tests/cases/block_second"
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import block_second
from liberty import Failure, parse_liberty, read_table

work = tempfile.mkdtemp()


def case(name):
    return os.path.join(CASES, name)


def text_of(name):
    with open(os.path.join(ROOT, case(name))) as stream:
        return stream.read()


def written(name, text):
    path = os.path.join(work, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def with_figure(name, value, source="timing.log"):
    lines = [f"{name} = {value}" if line.startswith(name + " = ") else line for line in text_of(source).splitlines()]
    return written(f"timing_{name}_{value}.log", "\n".join(lines) + "\n")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, capture_output=True, text=True)


def paths(timing=case("timing.log"), data=case("data_path.rpt"), null=case("null_path.rpt"), lib=case("ncl.lib")):
    return run("paths", "--lib", lib, "--timing", timing, "--data", data, "--null", null)


def area(timing=case("timing.log"), def_file=case("adder.def"), lefs=(case("ncl_site.lef"), case("cells.lef"))):
    return run("area", "--timing", timing, "--def", def_file, "--lef", *lefs)


def devices(report=case("report.json"), schematics=case("cells"), def_file=case("adder.def"), odb=case("adder.odb")):
    return run("devices", "--def", def_file, "--schematics", schematics, "--report", report, "--odb", odb)


def fails(result, *pieces):
    assert result.returncode == 1, f"exit {result.returncode}\n{result.stdout}{result.stderr}"
    for piece in pieces:
        assert piece in result.stderr, f"{piece!r} not in {result.stderr}"


def passes(result):
    assert result.returncode == 0, result.stdout + result.stderr


# the path's last arc lengthened or shortened so that OpenSTA's figure is the given one, the Liberty sum staying put
def arriving(report, arrival, figure, timing="timing.log"):
    lines = text_of(report).splitlines()
    at = next(index for index, line in enumerate(lines) if line.endswith("data arrival time"))
    last = lines[at - 1]
    delay = float(last[23:35]) + arrival - float(last[35:47])
    lines[at - 1] = f"{last[:23]}{delay:12.6f}{arrival:12.6f}{last[47:]}"
    lines[at] = f"{'':35}{arrival:12.6f}{lines[at][47:]}"
    return written(f"{arrival}_{report}", "\n".join(lines) + "\n"), with_figure(figure, arrival, timing)


def test_the_case_agrees():
    result = paths()
    passes(result)
    assert "data | 3 | 0.0040 | 0.5440 | 1.1940 | 0.544 | 0.0027" in result.stdout, result.stdout
    assert "null | 3 | 0.0040 | 0.9040 | 0.3840 | 0.904 | 0.0045" in result.stdout, result.stdout
    result = area()
    passes(result)
    assert "logic_area_um2 | 36.7632 | 36.8 | 0.0515" in result.stdout, result.stdout
    assert "core_area_um2 | 47.9520 | 48 | 0.0500" in result.stdout, result.stdout
    result = devices()
    passes(result)
    assert "block | 26 from the DEF, 26 in lvs" in result.stdout, result.stdout


def test_each_figure_doubled_fails():
    fails(paths(timing=with_figure("data_to_completion_ns", 1.088)), "data: the Liberty arcs sum to 0.5440 ns")
    fails(paths(timing=with_figure("null_to_completion_ns", 1.808)), "null: the Liberty arcs sum to 0.9040 ns")
    for name, doubled in [("logic_cells", 6), ("taps", 14), ("logic_area_um2", 73.6), ("core_area_um2", 96.0),
                          ("utilisation_pct", 153.4)]:
        fails(area(timing=with_figure(name, doubled)), f"{name}: ")
    fails(devices(report=written("report_doubled.json", text_of("report.json").replace("26 devices", "52 devices"))),
          "hold 26 devices, the lvs of")


def test_the_data_path_with_rise_and_fall_swapped_fails():
    # OpenSTA's figure taken from the fall tables where the path rises
    fails(paths(timing=with_figure("data_to_completion_ns", 1.194), data=case("data_swapped.rpt")),
          "data: the Liberty arcs sum to 0.5440 ns")
    fails(paths(data=case("null_path.rpt"), null=case("data_path.rpt")), "the DATA path starts with a fall")


def test_the_adder4_paths_tell_doubled_and_swapped_figures_apart():
    # the reports of make block with the committed typical Liberty; they must be renewed with it
    inputs = {"timing": case("adder4_timing.log"), "data": case("adder4_data_path.rpt"),
              "null": case("adder4_null_path.rpt"), "lib": "lib/ncl_tt_025C_1v80.lib"}
    result = paths(**inputs)
    passes(result)
    rows = {line.split(" | ")[0]: [float(word) for word in line.split(" | ")[1:]]
            for line in result.stdout.splitlines() if line.startswith(("data |", "null |"))}
    for name, figure in [("data", "data_to_completion_ns"), ("null", "null_to_completion_ns")]:
        arcs, wires, total, swapped, reported, tolerance = rows[name]
        assert abs(total - reported) <= tolerance < abs(swapped - reported), rows[name]
        report = f"adder4_{name}_path.rpt"
        for other in (round(swapped, 3), round(2 * reported, 3)):
            moved, timing = arriving(report, other, figure, "adder4_timing.log")
            fails(paths(**dict(inputs, timing=timing, **{name: moved})), f"{name}: the Liberty arcs sum to {total:.4f} ns")


def test_a_sum_that_cannot_tell_the_edges_apart_fails():
    saved = block_second.PATH_SHARE
    block_second.PATH_SHARE = 2.0
    try:
        arguments = type("Arguments", (), {"lib": os.path.join(ROOT, case("ncl.lib")),
                                           "timing": os.path.join(ROOT, case("timing.log")),
                                           "data": os.path.join(ROOT, case("data_path.rpt")),
                                           "null": os.path.join(ROOT, case("null_path.rpt"))})
        with contextlib.redirect_stdout(io.StringIO()):
            failures = block_second.check_paths(arguments)
    finally:
        block_second.PATH_SHARE = saved
    assert any("with rise and fall swapped" in failure for failure in failures), failures


def test_the_path_tolerance_just_past_each_side():
    # 0.5% of the figure: 0.0027 ns around 0.544
    for arrival, agrees in [(0.541, False), (0.542, True), (0.546, True), (0.547, False)]:
        data, timing = arriving("data_path.rpt", arrival, "data_to_completion_ns")
        result = paths(timing=timing, data=data)
        if agrees:
            passes(result)
        else:
            fails(result, "data: the Liberty arcs sum to 0.5440 ns")


def test_the_area_tolerances_just_past_each_side():
    cases = [("logic_area_um2", 36.71, False), ("logic_area_um2", 36.72, True), ("logic_area_um2", 36.81, True),
             ("logic_area_um2", 36.82, False), ("core_area_um2", 47.90, False), ("core_area_um2", 47.91, True),
             ("core_area_um2", 48.01, False), ("utilisation_pct", 76.50, False), ("utilisation_pct", 76.51, True),
             ("utilisation_pct", 76.82, True), ("utilisation_pct", 76.83, False), ("logic_cells", 2, False),
             ("logic_cells", 4, False), ("taps", 6, False), ("taps", 8, False)]
    for name, value, agrees in cases:
        result = area(timing=with_figure(name, value))
        if agrees:
            passes(result)
        else:
            fails(result, f"{name}: ")


def test_a_device_count_one_off_fails():
    for count in (25, 27):
        report = written(f"report_{count}.json", text_of("report.json").replace("26 devices", f"{count} devices"))
        fails(devices(report=report), "hold 26 devices")


def test_the_rows_in_either_order_give_one_core():
    text = text_of("adder.def")
    rows = [line for line in text.splitlines() if line.startswith("ROW ")]
    others = [line for line in text.splitlines() if not line.startswith("ROW ")]
    at = others.index("COMPONENTS 10 ;")
    for order, name in [(rows[::-1], "reversed.def"), (sorted(rows), "sorted.def")]:
        result = area(def_file=written(name, "\n".join(others[:at] + order + others[at:]) + "\n"))
        passes(result)
        assert "core_area_um2 | 47.9520 |" in result.stdout, result.stdout


def test_interpolation_inside_and_past_either_end():
    library = parse_liberty(os.path.join(ROOT, case("ncl.lib")))
    rise = read_table("ncl.lib", library, library.find("cell", "ncl_inv_1")[0].find("pin", "Y")[0]
                      .find("timing")[0].find("cell_rise")[0])
    for slew, load, expected in [(0.05, 0.005, 0.11), (0.0, 0.0, 0.05), (0.2, 0.0, 0.09), (-0.1, 0.0, 0.03),
                                 (0.1, 0.02, 0.27), (0.0, -0.01, -0.05)]:
        value = block_second.interpolate("ncl.lib", rise, slew, load)
        assert abs(value - expected) < 1e-9, (slew, load, value, expected)


def test_either_template_order_reads_the_same():
    library = parse_liberty(os.path.join(ROOT, case("ncl.lib")))
    cell = library.find("cell", "ncl_th22_1")[0]
    from_a = block_second.arc_delay(library, "ncl.lib", cell, "A", "Q", "^", "^", 0.05, 0.004)
    from_b = block_second.arc_delay(library, "ncl.lib", cell, "B", "Q", "^", "^", 0.05, 0.004)
    assert abs(from_a - 0.15) < 1e-9 and abs(from_b - 0.15) < 1e-9, (from_a, from_b)


def test_the_longest_conditional_arc_is_taken_in_either_order():
    library = parse_liberty(os.path.join(ROOT, case("ncl.lib")))
    cell = library.find("cell", "ncl_th22n_1")[0]
    # A lists the longer arc first and B second
    for pin in ("A", "B"):
        delay = block_second.arc_delay(library, "ncl.lib", cell, pin, "Q", "^", "^", 0.05, 0.005)
        assert abs(delay - 0.40) < 1e-9, (pin, delay)


def test_an_arc_against_its_sense_fails():
    library = parse_liberty(os.path.join(ROOT, case("ncl.lib")))
    cell = library.find("cell", "ncl_inv_1")[0]
    try:
        block_second.arc_delay(library, "ncl.lib", cell, "A", "Y", "^", "^", 0.05, 0.005)
    except Failure as failure:
        assert "no cell_rise from A rise to Y" in str(failure), failure
        return
    raise AssertionError("a rising inverter output from a rising input was accepted")


def test_a_missing_file_fails():
    absent = os.path.join(work, "absent")
    fails(paths(timing=absent), f"{absent}: missing")
    fails(paths(data=absent), f"{absent}: missing")
    fails(paths(null=absent), f"{absent}: missing")
    fails(paths(lib=absent), f"{absent}: missing")
    fails(area(def_file=absent), f"{absent}: missing")
    fails(area(lefs=(case("ncl_site.lef"), absent)), f"{absent}: missing")
    fails(area(timing=absent), f"{absent}: missing")
    fails(devices(report=absent), f"{absent}: missing")
    fails(devices(schematics=work), f"{work}/ncl_th22_1.spice: missing")
    fails(devices(odb=absent), f"{absent}: missing")


def test_a_missing_figure_fails():
    for name in ("data_to_completion_ns", "null_to_completion_ns"):
        timing = written(f"no_{name}.log", "".join(line for line in text_of("timing.log").splitlines(True)
                                                   if not line.startswith(name)))
        fails(paths(timing=timing), f"{timing}: no {name}")
    timing = written("no_taps.log", text_of("timing.log").replace("taps = 7\n", ""))
    fails(area(timing=timing), f"{timing}: no taps")
    fails(paths(data=written("no_path.rpt", "No paths found.\n")), "no table with the columns")


def test_a_garbled_line_fails():
    timing = with_figure("taps", "seven")
    fails(area(timing=timing), f"{timing}:10: 'seven' is not a number")
    timing = written("taps_twice.log", text_of("timing.log") + "taps = 7\n")
    fails(area(timing=timing), f"{timing}:15: taps is given twice")
    data = written("garbled_point.rpt", text_of("data_path.rpt").replace("0.050000    0.002000", "0.05x000    0.002000"))
    fails(paths(data=data), f"{data}:12: '0.05x000' is not a number")
    data = written("shifted_point.rpt", text_of("data_path.rpt").replace("   0.010000    0.100000", "  0.010000    0.100000 "))
    fails(paths(data=data), f"{data}:13: cannot read")
    data = written("unknown_line.rpt", text_of("data_path.rpt").replace("^ g1/B (ncl_th22_1)", "^ g1/B"))
    fails(paths(data=data), f"{data}:12: cannot read")
    data = written("open_table.rpt", "\n".join(text_of("data_path.rpt").splitlines()[:16]) + "\n")
    fails(paths(data=data), "the table is not closed")
    def_file = written("garbled_row.def", text_of("adder.def").replace("ROW ROW_0 ncl_site 960 3330 N DO 10", "ROW ROW_0 ncl_site 960 3330 N 10"))
    fails(area(def_file=def_file), f"{def_file}:8: cannot read")
    def_file = written("short.def", text_of("adder.def").replace("COMPONENTS 10 ;", "COMPONENTS 11 ;"))
    fails(area(def_file=def_file), "COMPONENTS declares 11 and lists 10")
    lef = written("garbled.lef", text_of("cells.lef").replace("SIZE 2.4 BY 3.33 ;", "SIZE 2.4 3.33 ;"))
    fails(area(lefs=(case("ncl_site.lef"), lef)), f"{lef}:14: cannot read")
    schematics = os.path.join(work, "garbled_cells")
    shutil.copytree(os.path.join(ROOT, case("cells")), schematics)
    shutil.copy(os.path.join(ROOT, case("th22_garbled.spice")), os.path.join(schematics, "ncl_th22_1.spice"))
    fails(devices(schematics=schematics), f"{schematics}/ncl_th22_1.spice:4: cannot read")
    report = written("garbled.json", text_of("report.json").replace('"status": "pass", "text": "26', '"status": "pass" "text": "26'))
    fails(devices(report=report), f"{report}:8:")


def test_an_lvs_that_did_not_match_or_another_block_fails():
    report = written("lvs_fail.json", text_of("report.json").replace(
        '"status": "pass", "text": "26 devices match"', '"status": "fail", "text": "26 devices, 2 nets differ"'))
    fails(devices(report=report), "not a matched count")
    report = written("no_lvs.json", text_of("report.json").replace('"name": "lvs"', '"name": "drc/KLayout"'))
    fails(devices(report=report), "the routed check has 0 lvs items")
    fails(devices(odb=case("cells.lef")), f"is not of {case('cells.lef')} as it is now")


def test_a_cell_not_in_the_liberty_fails():
    data = written("unknown_cell.rpt", text_of("data_path.rpt").replace("(ncl_inv_1)", "(ncl_th33_1)"))
    fails(paths(data=data), "no cell ncl_th33_1, which")
    def_file = written("unknown_master.def", text_of("adder.def").replace("- inv ncl_inv_1", "- inv ncl_th33_1"))
    fails(area(def_file=def_file), "inv is a ncl_th33_1, which no LEF gives")


runner.run(globals(), work)
