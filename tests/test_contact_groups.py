import os
import subprocess
import sys
import tempfile
import tomllib

import klayout.db as db

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "contact_groups.py")
CASES = os.path.join(ROOT, "tests", "cases", "contact_groups")

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)

LOWER = (LICON, 0.10, 0.20, 0.27, 0.37)
UPPER = (LICON, 0.10, 0.60, 0.27, 0.77)
COLUMN_LI = (LI, 0.05, 0.12, 0.32, 0.85)

work = tempfile.mkdtemp()


def gds(name, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for cell, shapes in cells.items():
        top = layout.create_cell(cell)
        for (layer, datatype), left, bottom, right, top_edge in shapes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))
    path = os.path.join(work, f"{name}.gds")
    layout.write(path)
    return path


def run(*groups):
    out = os.path.join(work, "groups.toml")
    with open(out, "w") as handle:
        handle.write("# left by an earlier run\n")
    command = [sys.executable, SCRIPT, "--out", out]
    for path, *cells in groups:
        command += ["--gds", path, *cells]
    result = subprocess.run(command, capture_output=True, text=True)
    written = None
    if os.path.exists(out):
        with open(out, "rb") as handle:
            written = tomllib.load(handle)
    return result.returncode, result.stdout + result.stderr, written


def counted(written, cell):
    found = [c for c in written["cell"] if c["name"] == cell]
    assert len(found) == 1, f"{cell} counted {len(found)} times: {written}"
    entry = found[0]
    assert entry["groups"] == len(entry.get("group", [])), entry
    assert entry["doubled"] == sum(1 for g in entry.get("group", []) if g["licons"] >= 2), entry
    return entry


def expect_failure(groups, *pieces):
    code, out, written = run(*groups)
    assert code == 1, f"exit {code}, expected 1: {out}"
    assert written is None, f"a groups file was written: {written}"
    for piece in pieces:
        assert piece in out, f"{piece!r} not in {out!r}"


# small cells drawn here, each beside a gate on its right

def column(li):
    return [(DIFF, 0.0, 0.0, 0.6, 1.0), (POLY, 0.40, -0.13, 0.55, 1.13), LOWER, UPPER, *li]


def test_one_column_under_one_li_is_one_doubled_group():
    path = gds("column", {"column": column([COLUMN_LI])})
    code, out, written = run((path, "column"))
    assert code == 0, out
    entry = counted(written, "column")
    assert (entry["groups"], entry["doubled"]) == (1, 1), entry
    assert entry["group"][0] == {"region": "diff", "x": 0.185, "y": 0.485, "licons": 2}, entry
    assert "column: 1 of 1 diffusion contact groups doubled" in out, out


def test_gate_between_makes_two_groups():
    shapes = [(DIFF, 0.0, 0.0, 1.0, 0.6), (POLY, 0.42, -0.13, 0.57, 0.73), LOWER, (LICON, 0.72, 0.20, 0.89, 0.37), (LI, 0.05, 0.12, 0.95, 0.45)]
    path = gds("across_gate", {"across_gate": shapes})
    code, out, written = run((path, "across_gate"))
    assert code == 0, out
    entry = counted(written, "across_gate")
    assert (entry["groups"], entry["doubled"]) == (2, 0), entry


def test_two_li_shapes_make_two_groups():
    path = gds("two_li", {"two_li": column([(LI, 0.05, 0.12, 0.32, 0.42), (LI, 0.05, 0.55, 0.32, 0.85)])})
    code, out, written = run((path, "two_li"))
    assert code == 0, out
    entry = counted(written, "two_li")
    assert (entry["groups"], entry["doubled"]) == (2, 0), entry


def test_poly_contact_is_not_a_group():
    pad = [(POLY, 0.35, 1.13, 0.60, 1.60), (LICON, 0.39, 1.30, 0.56, 1.47), (LI, 0.36, 1.25, 0.59, 1.52)]
    path = gds("with_pad", {"with_pad": column([COLUMN_LI]) + pad})
    code, out, written = run((path, "with_pad"))
    assert code == 0, out
    entry = counted(written, "with_pad")
    assert (entry["groups"], entry["doubled"]) == (1, 1), entry


def test_tap_contact():
    path = gds("tap", {"tap": [(TAP, 0.0, 0.0, 0.6, 1.0), LOWER, UPPER, COLUMN_LI]})
    code, out, written = run((path, "tap"))
    assert code == 0, out
    entry = counted(written, "tap")
    assert [g["region"] for g in entry["group"]] == ["tap"], entry
    assert entry["doubled"] == 1, entry


def test_several_cells_of_one_library():
    path = gds("library", {"column": column([COLUMN_LI]), "two_li": column([(LI, 0.05, 0.12, 0.32, 0.42), (LI, 0.05, 0.55, 0.32, 0.85)])})
    other = gds("single", {"single": column([COLUMN_LI])})
    code, out, written = run((path, "two_li", "column"), (other, "single"))
    assert code == 0, out
    assert [c["name"] for c in written["cell"]] == ["two_li", "column", "single"], written
    assert counted(written, "column")["doubled"] == 1
    assert counted(written, "two_li")["groups"] == 2
    assert counted(written, "single")["gds"] == other


# what the count cannot judge

def test_licon_without_li():
    path = gds("bare", {"bare": column([])})
    expect_failure([(path, "bare")], "bare: licon at (0.185, 0.285) on diff has no li1 over it")


def test_licon_on_a_gate():
    path = gds("on_gate", {"on_gate": column([COLUMN_LI]) + [(LICON, 0.39, 0.40, 0.56, 0.57), (LI, 0.36, 0.35, 0.59, 0.62)]})
    expect_failure([(path, "on_gate")], "on_gate: licon at (0.475, 0.485) lies on a gate")


def test_cell_not_in_gds():
    path = gds("library_without", {"column": column([COLUMN_LI])})
    expect_failure([(path, "column", "sky130_fd_sc_hd__maj3_1")], f"{path}: no cell sky130_fd_sc_hd__maj3_1")


def test_cell_named_twice():
    path = gds("twice", {"column": column([COLUMN_LI])})
    expect_failure([(path, "column"), (path, "column")], "cell column is named twice")


def test_missing_gds():
    path = os.path.join(work, "absent.gds")
    expect_failure([(path, "absent")], f"{path}: no such file")


def test_garbled_gds():
    path = os.path.join(CASES, "garbled.gds.txt")
    expect_failure([(path, "garbled")], f"{path}: unreadable")


def test_truncated_gds():
    whole = gds("whole", {"whole": column([COLUMN_LI])})
    path = os.path.join(work, "truncated.gds")
    with open(whole, "rb") as source, open(path, "wb") as target:
        target.write(source.read()[:200])
    expect_failure([(path, "whole")], f"{path}: unreadable")


def test_no_diffusion():
    path = gds("no_diffusion", {"no_diffusion": [(POLY, 0.35, 1.13, 0.60, 1.60)]})
    expect_failure([(path, "no_diffusion")], "no diffusion or tap in no_diffusion, which is not a fill cell")


def test_fill_without_diffusion_has_no_group():
    path = gds("fill", {"test_fill_1": [(LI, 0.0, -0.17, 0.48, 0.17)]})
    code, out, written = run((path, "test_fill_1"))
    assert code == 0, out
    assert counted(written, "test_fill_1")["groups"] == 0, written


def test_file_without_cells():
    path = gds("nameless", {"column": column([COLUMN_LI])})
    result = subprocess.run([sys.executable, SCRIPT, "--out", os.path.join(work, "groups.toml"), "--gds", path], capture_output=True, text=True)
    assert result.returncode != 0, result.stdout + result.stderr


def test_no_gds():
    result = subprocess.run([sys.executable, SCRIPT, "--out", os.path.join(work, "groups.toml")], capture_output=True, text=True)
    assert result.returncode == 2, result.stdout + result.stderr


if __name__ == "__main__":
    runner.run(globals(), work)
