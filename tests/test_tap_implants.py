import os
import subprocess
import sys
import tempfile

import klayout.db as db

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "tap_implants.py")
REAL = os.path.join(ROOT, "build", "gds", "ncl_tap_1.gds")

TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

PTAP = (TAP, 0.155, 0.545, 0.325, 1.315)
NTAP = (TAP, 0.155, 2.015, 0.325, 2.785)
WELL = (NWELL, -0.19, 1.695, 0.67, 3.52)
PSDM_WINDOW = (PSDM, 0.0, 0.4, 0.48, 1.46)
NSDM_WINDOW = (NSDM, 0.0, 1.46, 0.48, 2.93)
GOOD = [PTAP, NTAP, WELL, PSDM_WINDOW, NSDM_WINDOW]

work = tempfile.mkdtemp()


def gds(name, shapes, child=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    for (layer, datatype), left, bottom, right, top_edge in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    if child:
        sub = layout.create_cell("sub")
        for (layer, datatype), left, bottom, right, top_edge in child:
            index = layout.layer(layer, datatype)
            sub.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    path = os.path.join(work, name)
    layout.write(path)
    return path


def run(*paths):
    result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def expect_pass(path, count=2):
    code, out = run(path)
    assert code == 0, out
    noun = "tap" if count == 1 else "taps"
    assert out.strip() == f"{os.path.basename(path)}: {count} {noun}, each with its own implant only", out


def expect_fail(path, *pieces):
    code, out = run(path)
    assert code == 1, f"exit {code}: {out}"
    assert os.path.basename(path) in out, out
    for piece in pieces:
        assert piece in out, f"{piece!r} not in {out!r}"
    return out


# good layouts

def test_good_pair():
    expect_pass(gds("good.gds", GOOD))


def test_good_pair_in_child_cell():
    expect_pass(gds("child.gds", [WELL, PSDM_WINDOW, NSDM_WINDOW], child=[PTAP, NTAP]))


def test_ntap_exactly_covered():
    expect_pass(gds("exact.gds", [NTAP, WELL, (NSDM, 0.155, 2.015, 0.325, 2.785)]), count=1)


def test_psdm_abutting_ntap():
    expect_pass(gds("abut.gds", [PTAP, NTAP, WELL, (PSDM, 0.0, 0.4, 0.48, 2.015), (NSDM, 0.0, 2.015, 0.48, 2.93)]))


# counter-doped taps

def test_ptap_with_nsdm():
    path = gds("ptap_nsdm.gds", GOOD + [(NSDM, 0.1, 1.2, 0.4, 1.4)])
    expect_fail(path, "P+ tap at (0.155, 0.545)-(0.325, 1.315) overlaps nsdm")


def test_ntap_with_psdm():
    path = gds("ntap_psdm.gds", [PTAP, NTAP, WELL, (PSDM, 0.0, 0.4, 0.48, 2.02), NSDM_WINDOW])
    out = expect_fail(path, "N+ tap at (0.155, 2.015)-(0.325, 2.785) overlaps psdm by 0.00085 um2")
    assert "P+" not in out, out


# implant short of the tap

def test_ntap_nsdm_short():
    path = gds("ntap_short.gds", [NTAP, WELL, (NSDM, 0.0, 1.46, 0.48, 2.78)])
    expect_fail(path, "N+ tap at (0.155, 2.015)-(0.325, 2.785) has 0.00085 um2 outside nsdm")


def test_ptap_psdm_short():
    path = gds("ptap_short.gds", [PTAP, (PSDM, 0.16, 0.4, 0.48, 1.46)])
    expect_fail(path, "P+ tap at (0.155, 0.545)-(0.325, 1.315) has 0.00385 um2 outside psdm")


# several faults

BOTH = [PTAP, NTAP, WELL, PSDM_WINDOW, (NSDM, 0.0, 1.46, 0.48, 2.78), (NSDM, 0.1, 1.2, 0.4, 1.4)]
BOTH_LINES = [
    "both.gds: P+ tap at (0.155, 0.545)-(0.325, 1.315) overlaps nsdm",
    "both.gds: N+ tap at (0.155, 2.015)-(0.325, 2.785) has 0.00085 um2 outside nsdm",
]


def test_both_faults_forward():
    out = expect_fail(gds("both.gds", BOTH), *BOTH_LINES)
    assert len(out.strip().splitlines()) == 2, out


def test_both_faults_reversed():
    out = expect_fail(gds("both.gds", BOTH[::-1]), *BOTH_LINES)
    assert len(out.strip().splitlines()) == 2, out


def test_one_tap_both_faults():
    shapes = [NTAP, WELL, (NSDM, 0.0, 1.46, 0.48, 2.78), (PSDM, 0.0, 0.4, 0.48, 2.02)]
    expect_fail(gds("one_tap.gds", shapes), "outside nsdm", "overlaps psdm")
    expect_fail(gds("one_tap.gds", shapes[::-1]), "outside nsdm", "overlaps psdm")


def test_tap_straddling_nwell():
    path = gds("straddle.gds", [(TAP, 0.155, 1.6, 0.325, 1.8), WELL, NSDM_WINDOW])
    expect_fail(path, "straddles the nwell edge")


def test_good_and_bad_files():
    good = gds("good.gds", GOOD)
    code, out = run(good, os.path.join(work, "absent.gds"))
    assert code == 1, out
    assert "good.gds: 2 taps, each with its own implant only" in out, out
    assert "absent.gds: no such file" in out, out


# bad input

def test_missing_file():
    expect_fail(os.path.join(work, "absent.gds"), "no such file")


def test_garbled_file():
    path = os.path.join(work, "garbled.gds")
    with open(path, "wb") as stream:
        stream.write(b"not a stream file\n" * 20)
    expect_fail(path, "unreadable")


def test_truncated_file():
    with open(gds("whole.gds", GOOD), "rb") as stream:
        data = stream.read()
    path = os.path.join(work, "truncated.gds")
    with open(path, "wb") as stream:
        stream.write(data[: len(data) // 2])
    expect_fail(path, "unreadable")


def test_empty_file():
    path = os.path.join(work, "empty.gds")
    open(path, "wb").close()
    expect_fail(path, "unreadable")


def test_no_top_cell():
    layout = db.Layout()
    path = os.path.join(work, "nocell.gds")
    layout.write(path)
    expect_fail(path, "0 top cells")


def test_two_top_cells():
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*TAP)).insert(db.Box(0, 0, 170, 170))
    path = os.path.join(work, "twotops.gds")
    layout.write(path)
    expect_fail(path, "2 top cells")


def test_no_tap():
    expect_fail(gds("notap.gds", [WELL, PSDM_WINDOW, NSDM_WINDOW]), "no tap")


def test_no_arguments():
    code, out = run()
    assert code == 2, out
    assert "usage" in out, out


# built cell

def test_real_tap_cell():
    assert os.path.isfile(REAL), f"{REAL} missing, build the cell first"
    expect_pass(REAL)


if __name__ == "__main__":
    runner.run(globals(), work)
