import os
import subprocess
import sys
import tempfile

import klayout.db as db

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "relaxed_deck.py")
CASES = os.path.join(ROOT, "tests", "cases", "relaxed")
RULES = os.path.join(ROOT, "template", "rules.toml")
TEMPLATE = os.path.join(ROOT, "template", "template.toml")

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)

FAR_DIFF = (DIFF, 3.0, 0.4, 4.0, 1.0)
CUT = (LICON, 0.6, 0.6, 0.77, 0.77)

work = tempfile.mkdtemp()


def gds(cell, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (layer, datatype), left, bottom, right, top_edge in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(os.path.join(work, f"{cell}.gds"))


def polys(space):
    return [FAR_DIFF, (POLY, 0.75, 1.5, 0.9, 2.5), (POLY, 0.9 + space, 1.5, 1.05 + space, 2.5)]


def diffusion(bottom, top):
    return [(DIFF, 0.5, 0.6 - bottom, 0.87, 0.77 + top), CUT]


def local(left, bottom):
    return [(DIFF, 0.5, 0.5, 0.87, 0.87), CUT, (LI, 0.6 - left, 0.6 - bottom, 0.97, 0.97)]


def run(cell, rules=RULES):
    command = [sys.executable, SCRIPT, "--rules", rules, "--template", TEMPLATE, "--gds", work, "--reports", CASES, cell]
    result = subprocess.run(command, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def expect(cell, code, *pieces, rules=RULES):
    got, out = run(cell, rules)
    assert got == code, f"exit {got}, expected {code}: {out}"
    for piece in pieces:
        assert piece in out, f"{piece!r} not in {out!r}"
    return out


# a spacing and an enclosure, just under and exactly at the relaxed value

def test_poly_spacing_under():
    gds("poly2_under", polys(0.225))
    expect("poly2_under", 1, "not in the report: poly2_under poly.2 at x=1.0125 y=2.0000, measured 0.225 um (relaxed 0.230)")


def test_poly_spacing_at():
    gds("poly2_at", polys(0.23))
    expect("poly2_at", 0, "poly2_at: 0 spots", "relaxed: PASS")


def test_diffusion_enclosure_under():
    gds("enclosure_under", diffusion(0.055, 0.10))
    out = expect("enclosure_under", 1, "licon.5a", "measured 0.055 um (relaxed 0.060)")
    assert "licon.5c" not in out, out


def test_diffusion_enclosure_at():
    gds("enclosure_at", diffusion(0.06, 0.10))
    expect("enclosure_at", 0, "enclosure_at: 0 spots", "relaxed: PASS")


# matching against the yield report

def test_reported_spot_passes():
    gds("poly2_claimed", polys(0.225))
    expect("poly2_claimed", 0, "poly2_claimed: 1 spots under a relaxed value, 1 in the yield report", "relaxed: PASS")


def test_claim_one_grid_step_off_passes():
    gds("poly2_claimed_edge", polys(0.225))
    expect("poly2_claimed_edge", 0, "relaxed: PASS")


def test_claim_two_grid_steps_off_fails():
    gds("poly2_claimed_off", polys(0.225))
    expect("poly2_claimed_off", 1, "not in the report: poly2_claimed_off poly.2", "claimed by the report, not found: poly2_claimed_off poly.2 at x=1.135 y=2.000")


def test_claim_with_nothing_under_it_is_printed():
    gds("claim_not_found", polys(0.23))
    expect("claim_not_found", 0, "claimed by the report, not found: claim_not_found poly.2 at x=1.015 y=2.000")


# the least enclosure of a flagged cut, short edges given both ways round

def test_corner_least_enclosure_bottom():
    gds("corner_bottom", local(0.07, 0.05))
    expect("corner_bottom", 1, "li.5 at x=0.6850 y=0.6850, measured 0.050 um")


def test_corner_least_enclosure_left():
    gds("corner_left", local(0.05, 0.07))
    expect("corner_left", 1, "li.5 at x=0.6850 y=0.6850, measured 0.050 um")


# missing and garbled inputs

RAILS = [(LI, 0.0, -0.17, 0.48, 0.17), (LI, 0.0, 3.16, 0.48, 3.5)]


def test_fill_without_diffusion_passes():
    gds("test_fill_1", RAILS)
    expect("test_fill_1", 0, "test_fill_1: 0 spots under a relaxed value", "relaxed: PASS")


def test_cell_without_diffusion_that_is_not_a_fill_fails():
    gds("empty_cell", RAILS)
    expect("empty_cell", 1, "no diffusion or tap in empty_cell, which is not a fill cell", "relaxed: FAIL")


def test_missing_gds():
    expect("no_gds", 1, "no_gds.gds: no such file", "relaxed: FAIL")


def test_garbled_gds():
    with open(os.path.join(work, "garbled_gds.gds"), "w") as handle:
        handle.write("not a stream file\n")
    expect("garbled_gds", 1, "garbled_gds.gds: unreadable", "relaxed: FAIL")


def test_missing_report():
    gds("no_report", polys(0.23))
    expect("no_report", 1, "no_report.yield.toml: no such file", "relaxed: FAIL")


def test_garbled_report():
    gds("garbled_report", polys(0.23))
    expect("garbled_report", 1, "garbled_report.yield.toml:", "relaxed: FAIL")


def test_report_claims_unknown_rule():
    gds("unknown_rule_claim", polys(0.23))
    expect("unknown_rule_claim", 1, "unreadable [[relaxed]] entry", "relaxed: FAIL")


def test_missing_rules_table():
    gds("clean", polys(0.23))
    expect("clean", 1, "no such file", rules=os.path.join(CASES, "absent.rules.toml"))


def test_garbled_rules_table():
    gds("clean", polys(0.23))
    expect("clean", 1, "garbled.rules.toml:", rules=os.path.join(CASES, "garbled.rules.toml"))


def test_rule_without_check():
    gds("clean", polys(0.23))
    expect("clean", 1, "no check is written for rule poly.99", rules=os.path.join(CASES, "unchecked.rules.toml"))


def test_no_cells():
    result = subprocess.run([sys.executable, SCRIPT, "--rules", RULES, "--template", TEMPLATE, "--gds", work, "--reports", CASES], capture_output=True, text=True)
    assert result.returncode == 2, result.stdout + result.stderr


if __name__ == "__main__":
    runner.run(globals(), work)
