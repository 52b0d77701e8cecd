import os
import subprocess
import sys
import tempfile

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "pin_access.py")
CASES = os.path.join(ROOT, "tests", "cases", "pins")
SITE = os.path.join(ROOT, "lef", "ncl_site.lef")
ORIENTS = ["R0", "MX", "MY", "R180"]

INV = os.path.join(CASES, "ncl_inv_1.lef")
COVERED = os.path.join(CASES, "ncl_inv_1_covered.lef")
ONE = os.path.join(CASES, "one_spot.lef")
TWO = os.path.join(CASES, "two_spots.lef")
GARBLED = os.path.join(CASES, "garbled.lef")

work = tempfile.mkdtemp()


def run(*lefs, site=SITE, page=None, env=None, extra=()):
    command = [sys.executable, SCRIPT, "--site", site, "--run", os.path.join(work, "run"), *extra]
    if page:
        command += ["--page", page]
    result = subprocess.run(command + list(lefs), capture_output=True, text=True, env=env)
    return result.returncode, result.stdout + result.stderr


def expect(code, *lefs, pieces=(), **options):
    got, out = run(*lefs, **options)
    assert got == code, f"exit {got}, expected {code}: {out}"
    last = out.strip().splitlines()[-1]
    assert last.startswith("pins: PASS" if code == 0 else "pins: FAIL"), out
    for piece in pieces:
        assert piece in out, f"{piece!r} not in {out!r}"
    return out


def write(name, text):
    path = os.path.join(work, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def inv_text():
    with open(INV) as stream:
        return stream.read()


def fake_openroad(body):
    folder = os.path.join(work, "bin")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "openroad")
    with open(path, "w") as stream:
        stream.write("#!/bin/sh\n" + body + "\n")
    os.chmod(path, 0o755)
    return dict(os.environ, PATH=os.pathsep.join([folder, "/usr/bin", "/bin"]))


def report_of(lef, *lines):
    return "\n".join([f"lef {lef} two_spots", "layer li1 0.170"] + list(lines) + ["end"])


def whole_cell():
    lines = []
    for orient in ORIENTS:
        lines += [
            f"cell two_spots {orient} 1 0.960 3.330",
            f"pin two_spots {orient} A 2",
            f"ap two_spots {orient} A 0.240 1.295 li1",
            f"ap two_spots {orient} A 0.240 1.665 li1",
        ]
    return lines


def with_report(text):
    path = write("fake.rpt", text)
    return fake_openroad(f'cp "{path}" "$PIN_REPORT"')


# copies of a built cell

def test_copy_passes():
    expect(0, INV, pieces=["pins: PASS, 2 signal pins of 1 cell"])


def test_copy_with_met1_over_a():
    out = expect(1, COVERED, pieces=[f"pins: ncl_inv_1 A {orient} has 0 access point(s)" for orient in ORIENTS])
    assert "ncl_inv_1 Y" not in out, out
    assert "pins: FAIL, 4 of 8 pin orientations" in out, out


# made-up cells either side of the limit

def test_one_spot_fails():
    out = expect(1, ONE, pieces=[f"pins: one_spot A {orient} has 1 access point(s)" for orient in ORIENTS])
    assert "pins: FAIL, 4 of 4 pin orientations" in out, out


def test_two_spots_pass():
    expect(0, TWO, pieces=["pins: PASS, 1 signal pin of 1 cell"])


def test_one_and_two_in_one_run():
    out = expect(1, TWO, ONE, pieces=[f"pins: one_spot A {orient} has 1 access point(s)" for orient in ORIENTS])
    assert "two_spots" not in out, out


def test_cell_without_signal_pins():
    path = write("supplies.lef", inv_text().replace("USE SIGNAL", "USE POWER"))
    expect(0, path, pieces=["pins: PASS, 0 signal pins of 1 cell"])


# bad input

def test_missing_lef():
    expect(1, INV, os.path.join(work, "absent.lef"), pieces=["absent.lef: no such file"])


def test_garbled_lef():
    expect(1, GARBLED, pieces=["openroad exited with 1", "ODB-0292"])


def test_truncated_lef():
    text = inv_text()
    expect(1, write("truncated.lef", text[: len(text) // 2]), pieces=["openroad exited with 1", "ODB-0292"])


def test_empty_lef():
    expect(1, write("empty.lef", ""), pieces=["empty.lef: no macro read"])


def test_garbled_site_lef():
    expect(1, INV, site=GARBLED, pieces=["openroad exited with 1", "ODB-0292"])


def test_missing_tech_lef():
    expect(1, INV, extra=["--tech", os.path.join(work, "absent.tlef")], pieces=["absent.tlef: no such file"])


def test_cell_off_the_row():
    path = write("tall.lef", inv_text().replace("SIZE 1.92 BY 3.33", "SIZE 1.92 BY 3.7"))
    expect(1, path, pieces=["ncl_inv_1 is not on whole sites of ncl_site"])


def test_same_lef_twice():
    expect(1, TWO, TWO, pieces=["a cell LEF is given twice"])


def test_no_arguments():
    code, out = run()
    assert code == 2, out
    assert "usage" in out, out


# openroad failures

def test_no_openroad():
    env = dict(os.environ, PATH=os.path.join(work, "empty"))
    expect(1, TWO, env=env, pieces=["openroad not found"])


def test_openroad_crash():
    expect(1, TWO, env=fake_openroad("kill -SEGV $$"), pieces=["openroad exited with -11"])


def test_openroad_error_exit():
    expect(1, TWO, env=fake_openroad("echo 'Error: pins.tcl, 1 broken'; exit 1"), pieces=["exited with 1", "broken"])


def test_no_report():
    expect(1, TWO, env=fake_openroad("exit 0"), pieces=["wrote no report"])


def test_error_in_log_with_zero_exit():
    body = "echo '[ERROR DRT-0001] something' ; touch \"$PIN_REPORT\""
    expect(1, TWO, env=fake_openroad(body), pieces=["openroad reported [ERROR DRT-0001]"])


# report checks

def test_good_report():
    expect(0, TWO, env=with_report(report_of(TWO, *whole_cell())), pieces=["pins: PASS"])


def test_report_without_end():
    text = report_of(TWO, *whole_cell()).rsplit("\n", 1)[0]
    expect(1, TWO, env=with_report(text), pieces=["no end line"])


def test_report_unparsed_line():
    lines = whole_cell()
    lines[2] = "ap two_spots R0 A 0.240 one li1"
    expect(1, TWO, env=with_report(report_of(TWO, *lines)), pieces=["unparsed line"])


def test_report_missing_orientation():
    expect(1, TWO, env=with_report(report_of(TWO, *whole_cell()[:12])), pieces=["no line for two_spots in R180"])


def test_report_count_mismatch():
    lines = whole_cell()
    del lines[3]
    expect(1, TWO, env=with_report(report_of(TWO, *lines)), pieces=["two_spots R0 A has 1 access point lines of 2"])


def test_report_pin_count_mismatch():
    lines = whole_cell()
    lines[0] = "cell two_spots R0 2 0.960 3.330"
    expect(1, TWO, env=with_report(report_of(TWO, *lines)), pieces=["two_spots R0 has 1 pin lines of 2"])


def test_report_point_outside_cell():
    lines = whole_cell()
    lines[2] = "ap two_spots R0 A 1.240 1.295 li1"
    expect(1, TWO, env=with_report(report_of(TWO, *lines)), pieces=["outside the cell"])


def test_report_without_given_cell():
    text = report_of(TWO, *whole_cell())
    expect(1, TWO, ONE, env=with_report(text), pieces=["no line for", "one_spot.lef"])


def test_report_points_at_one_spot():
    lines = whole_cell()
    lines[3] = "ap two_spots R0 A 0.280 1.295 li1"
    expect(1, TWO, env=with_report(report_of(TWO, *lines)), pieces=["two_spots A R0 has 1 access point(s) (2 found"])


# page

def test_page():
    page = os.path.join(work, "pins.rst")
    expect(1, ONE, TWO, page=page)
    with open(page) as stream:
        text = stream.read()
    assert text.startswith(".. generated by scripts/pin_access.py\n"), text
    assert "``pins: FAIL, 4 of 8 pin orientations" in text, text
    for cell in ("one_spot", "two_spots"):
        for orient in ORIENTS:
            assert f"   * - {cell}\n     - A\n     - {orient} (" in text, text
    assert "(0.240, 1.295) li1; (0.240, 1.665) li1" in text, text


def test_no_page_on_fault():
    page = os.path.join(work, "faulty.rst")
    expect(1, GARBLED, page=page)
    assert not os.path.exists(page)


if __name__ == "__main__":
    runner.run(globals(), work)
