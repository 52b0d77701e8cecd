import os
import subprocess
import sys
import tempfile

import klayout.db as db

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "tap_ties.py")
TAP = os.path.join(ROOT, "build", "gds", "ncl_tap_1.gds")

NWELL = (64, 20)
LICON = (66, 44)

work = tempfile.mkdtemp()


def run(gds, cell="ncl_tap_1", *options):
    result = subprocess.run([sys.executable, SCRIPT, "--gds", gds, "--cell", cell, *options], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, figures


def without_licons(name, inside_nwell):
    # the tap with the licons of one well tie taken out
    layout = db.Layout()
    layout.read(TAP)
    top = layout.top_cell()
    nwell = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    licons = top.shapes(layout.layer(*LICON))
    for shape in list(licons.each()):
        if (not db.Region(shape.bbox()).interacting(nwell).is_empty()) == inside_nwell:
            licons.erase(shape)
    path = os.path.join(work, f"{name}.gds")
    layout.write(path)
    return path


def test_the_built_tap_has_both_ties():
    result, figures = run(TAP)
    assert result.returncode == 0, result.stderr
    assert figures == {"nwell_tied": "1", "substrate_tied": "1"}, figures


def test_a_tap_without_its_nwell_tie_gives_zero():
    result, figures = run(without_licons("no_nwell_tie", True))
    assert result.returncode == 0, result.stderr
    assert figures == {"nwell_tied": "0", "substrate_tied": "1"}, figures


def test_a_tap_without_its_substrate_tie_gives_zero():
    result, figures = run(without_licons("no_substrate_tie", False))
    assert result.returncode == 0, result.stderr
    assert figures == {"nwell_tied": "1", "substrate_tied": "0"}, figures


def test_a_required_tie_that_is_missing_fails():
    result, _ = run(without_licons("no_nwell_tie", True), "ncl_tap_1", "--require")
    assert result.returncode == 1 and "VPWR is not tied to VPB" in result.stderr, result.stderr
    result, _ = run(without_licons("no_substrate_tie", False), "ncl_tap_1", "--require")
    assert result.returncode == 1 and "VGND is not tied to VNB" in result.stderr, result.stderr
    result, _ = run(TAP, "ncl_tap_1", "--require")
    assert result.returncode == 0, result.stderr


def test_a_missing_gds_fails():
    result, _ = run(os.path.join(work, "absent.gds"))
    assert result.returncode == 1 and "absent.gds is missing" in result.stderr, result.stderr


def test_a_cell_that_the_gds_lacks_fails():
    result, _ = run(TAP, "nokit_tap")
    assert result.returncode == 1 and "nokit_tap" in result.stderr, result.stderr


runner.run(globals(), work)
