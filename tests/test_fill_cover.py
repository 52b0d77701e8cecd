import os
import subprocess
import sys
import tempfile

import klayout.db as db

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "fill_cover.py")
CASES = os.path.join(ROOT, "tests", "cases", "fill")

NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
DIFF = (65, 20)

FILL = [(NWELL, -0.19, 1.695, 0.67, 3.52), (NSDM, 0, 0, 0.48, 2.115), (PSDM, 0, 2.115, 0.48, 3.33)]
LOGIC = [(NWELL, -0.19, 1.695, 1.15, 3.52), (NSDM, 0, 0, 0.96, 2.115), (PSDM, 0, 2.115, 0.96, 3.33),
         (DIFF, 0.3, 0.41, 0.66, 1.06)]

work = tempfile.mkdtemp()


def gds(name, shapes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(tops):
        top = layout.create_cell(f"cell{number}")
        for (layer, datatype), left, bottom, right, top_edge in shapes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))
    path = os.path.join(work, name)
    layout.write(path)
    return path


def changed(shapes, layer, **edges):
    """The shapes with the one on the layer given other edges."""
    names = ("left", "bottom", "right", "top")
    out = []
    for shape in shapes:
        if shape[0] == layer:
            values = list(shape[1:])
            for name, value in edges.items():
                values[names.index(name)] = value
            shape = (layer, *values)
        out.append(shape)
    return out


LOGIC_GDS = None


def run(fill_gds, fill_lef=os.path.join(CASES, "fill.lef")):
    global LOGIC_GDS
    LOGIC_GDS = LOGIC_GDS or gds("logic.gds", LOGIC)
    result = subprocess.run([sys.executable, SCRIPT, "--gds", fill_gds, "--lef", fill_lef, "--beside-gds", LOGIC_GDS,
                             "--beside-lef", os.path.join(CASES, "logic.lef")], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def refused(shapes, *pieces, name="case.gds"):
    code, output = run(gds(name, shapes))
    assert code == 1, f"accepted:\n{output}"
    for piece in pieces:
        assert piece in output, f"{piece!r} not in:\n{output}"


def test_a_fill_of_wells_and_implants_passes():
    code, output = run(gds("good.gds", FILL))
    assert code == 0, output
    assert "no device layer" in output, output


def test_a_device_layer_fails():
    refused(FILL + [(DIFF, 0.1, 0.5, 0.38, 1.0)], "holds diff (65/20), so it has a device or a tie")


def test_an_implant_gap_just_over_nothing_fails():
    refused(changed(FILL, NSDM, top=2.110), "0.0024 um2 of the cell has neither nsdm nor psdm")


def test_an_implant_overlap_fails():
    refused(changed(FILL, NSDM, top=2.120), "nsdm and psdm overlap by 0.0024 um2")


def test_an_implant_line_off_its_neighbours_fails_in_either_direction():
    for line in (2.110, 2.120):
        shapes = changed(changed(FILL, NSDM, top=line), PSDM, bottom=line)
        refused(shapes, f"nsdm crosses its left edge at [(0.0, {line})] um, logic.gds at [(0.0, 2.115)] um")


def test_a_well_short_of_an_edge_fails():
    refused(changed(FILL, NWELL, right=0.478), "nwell crosses its right edge at [] um")
    refused(changed(FILL, NWELL, bottom=1.7), "nwell crosses its left edge at [(1.7, 3.52)] um")


def test_a_missing_or_garbled_input_fails():
    code, output = run(os.path.join(work, "absent.gds"))
    assert code == 1 and "absent.gds: missing" in output, output
    code, output = run(gds("two.gds", FILL, tops=2))
    assert code == 1 and "2 top cells, expected one" in output, output
    code, output = run(gds("good.gds", FILL), os.path.join(CASES, "garbled.lef"))
    assert code == 1 and "garbled.lef:2: cannot read 'SIZE 0.48 3.33 ;'" in output, output
    broken = os.path.join(work, "broken.gds")
    with open(broken, "wb") as stream:
        stream.write(b"not a layout")
    code, output = run(broken)
    assert code == 1 and "broken.gds: unreadable" in output, output


runner.run(globals(), work)
