import os
import shutil
import subprocess
import sys
import tempfile

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "datasheet.py")
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
TYPICAL = os.path.join(CASES, "tt.lib")
SLOW = os.path.join(CASES, "ss.lib")
MODELS = os.path.join(CASES, "models")
EARLIER = "left by an earlier run\n"

work = tempfile.mkdtemp()


def run(*cells, libs=(TYPICAL, SLOW), reports="reports", schematics="cells", extra=()):
    out = os.path.join(work, "pages")
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    for cell in cells:
        with open(os.path.join(out, f"{cell}.rst"), "w") as page:
            page.write(EARLIER)
    command = [sys.executable, SCRIPT, "--reports", os.path.join(CASES, reports), "--lef", os.path.join(CASES, "lef"),
               "--schematics", os.path.join(CASES, schematics), "--library", os.path.join(CASES, "cells", "library.toml"),
               "--model-source", os.path.join(MODELS, "corner.rs"), "--out", out, *extra]
    for lib in libs:
        command += ["--lib", lib]
    result = subprocess.run(command + list(cells), capture_output=True, text=True)
    pages = {}
    for name in os.listdir(out):
        with open(os.path.join(out, name)) as page:
            pages[name] = page.read()
    return result.returncode, result.stdout + result.stderr, pages


def expect_failure(cells, pieces, **options):
    code, out, pages = run(*cells, **options)
    assert code == 1, f"exit {code}, expected 1: {out}"
    assert pages == {f"{cell}.rst": EARLIER for cell in cells}, f"pages changed or stray files left: {sorted(pages)}"
    for piece in pieces:
        assert piece in out, f"{piece!r} not in {out!r}"


def tables(page):
    """Each list-table of a page as its title and its rows of cells."""
    found = []
    for line in page.splitlines():
        if line.startswith(".. list-table::"):
            found.append((line[len(".. list-table::"):].strip(), []))
        elif found and line.startswith("   * -"):
            found[-1][1].append([line[len("   * -"):].strip()])
        elif found and line.startswith("     -"):
            found[-1][1][-1].append(line[len("     -"):].strip())
    return found


def table(page, title_piece, first_header):
    matches = [rows for title, rows in tables(page) if title_piece in title and rows and rows[0][0] == first_header]
    assert len(matches) == 1, f"{len(matches)} tables titled {title_piece!r} with {first_header!r} in {page}"
    return matches[0]


def good_page(*extra):
    code, out, pages = run("test_th22", extra=extra)
    assert code == 0, out
    return pages["test_th22.rst"]


# each entry is lead.SL, S and L the positions of its slew and load; the shown points lie at (1, 1), (2, 3) and (3, 4)

def test_picked_entries_slew_first():
    rows = table(good_page(), "tt_test", "input")
    assert rows[0] == ["input", "when", "edge", "transition in (ns)", "load (pF)", "delay (ns)", "transition out (ns)", "energy (pJ)"], rows[0]
    assert rows[1:] == [
        ["A", "B", "rise", "0.01", "0.0005", "1.11", "3.11", "5.11"],
        ["A", "B", "rise", "0.03", "0.006", "1.23", "3.23", "5.23"],
        ["A", "B", "rise", "0.12", "0.04", "1.34", "3.34", "5.34"],
        ["A", "!B", "fall", "0.01", "0.0005", "2.11", "4.11", "-6.11"],
        ["A", "!B", "fall", "0.03", "0.006", "2.23", "4.23", "-6.23"],
        ["A", "!B", "fall", "0.12", "0.04", "2.34", "4.34", "-6.34"],
    ], rows


def test_picked_entries_load_first():
    rows = table(good_page(), "ss_test", "input")
    assert [row[3:] for row in rows[1:4]] == [
        ["0.01", "0.0005", "11.11", "13.11", "15.11"],
        ["0.03", "0.006", "11.23", "13.23", "15.23"],
        ["0.12", "0.04", "11.34", "13.34", "15.34"],
    ], rows


def test_pins_leakage_and_size():
    page = good_page()
    pins = table(page, "", "pin")
    assert pins[1:4] == [["A", "input", "0.002", "10.002"], ["B", "input", "0.003", "10.003"], ["Q", "output", "", ""]], pins
    leakage = table(page, "", "state")
    assert leakage[1:] == [["!A&!B&!Q", "0.1", "10.1"], ["A&B&Q", "0.9", "10.9"], ["mean (``cell_leakage_power``)", "0.5", "10.5"]], leakage
    assert "1.44 um by 3.33 um, 3 sites of 0.48 um" in page, page
    assert "5 transistors (3 nfets and 2 pfets), counted as the devices are written there" in page, page
    assert "6 gate fingers" in page and "widened the cell by 1 empty gate column" in page, page


def test_leakage_names_the_characteriser_model_set():
    page = good_page()
    sentence = ("The figures are simulated on the kit's models in ``sky130A/libs.tech/test_models``, which the "
                f"characteriser includes (``{os.path.join(MODELS, 'corner.rs')}``). The kit's other model set, "
                "``sky130A/libs.tech/ngspice/sky130.lib.spice``, gives other leakage")
    assert sentence in page, page
    assert page.index(sentence) < page.index("   * - state"), "the model set is not named above the leakage table"


def test_the_characteriser_source_gives_the_combined_models():
    sys.path.insert(0, os.path.dirname(SCRIPT))
    import datasheet
    found = datasheet.read_model_set(os.path.join(ROOT, "characteriser", "src", "corner.rs"))
    assert found["folder"] == "sky130A/libs.tech/combined", found


def test_a_model_source_without_one_model_set_fails():
    for source, piece in [
        ("no_folder.rs", ":3: model_includes joins 0 libs.tech folders to the PDK root, not one"),
        ("two_folders.rs", ":3: model_includes joins 2 libs.tech folders to the PDK root, not one"),
        ("ngspice.rs", ":5: the characteriser's models are in sky130A/libs.tech/ngspice"),
        ("absent.rs", ": missing"),
    ]:
        path = os.path.join(MODELS, source)
        expect_failure(["test_th22", "test_tap"], [path + piece, "no page written"], extra=("--model-source", path))
    path = os.path.join(CASES, "cells", "library.toml")
    expect_failure(["test_th22"], [f"{path}: no fn model_includes"], extra=("--model-source", path))


def test_function_and_hold():
    page = good_page()
    assert "next IQ = A & B | IQ & (A | B)" in page, page
    state = table(page, "Statetable", "A")
    assert state[1:] == [["0", "0", "0"], ["0", "1", "holds"], ["1", "0", "holds"], ["1", "1", "1"]], state
    assert "keeps its previous output for A=0 B=1 and A=1 B=0" in page, page


def test_contacts_by_kind():
    page = good_page()
    contacts = table(page, "", "kind")
    assert contacts[1:] == [["diffusion", "2", "1", "1", "1"], ["poly", "1", "0", "0", "0"], ["pin", "2", "2", "1", "1"],
                            ["inner", "1", "0", "0", "1"]], contacts
    assert "2 of 3 got two" in page, page
    assert "The pin connection of net A at x = 0.960 um and y = 1.665 um has room for two cuts but got one." in page, page


def test_page_names_its_sources_and_run():
    page = good_page("--run", "make liberty at commit 0123abc")
    first = page.splitlines()[0]
    assert first.startswith(".. generated by scripts/datasheet.py from "), first
    for path in (TYPICAL, SLOW, "reports/test_th22.yield.toml", "reports/test_th22.order.toml", "lef/test_th22.lef",
                 "cells/test_th22.spice", "cells/library.toml"):
        assert path in first, f"{path} not in {first}"
    assert "The input files were made by make liberty at commit 0123abc." in page, page
    assert "scripts/datasheet.py --reports" in page and "test_th22\n" in page, page
    assert "commit" not in good_page(), "a page without --run names a commit"


def with_bound(source, bound, swaps=()):
    """A copy of a test Liberty file with a default_max_transition and some values replaced."""
    with open(source) as file:
        text = file.read().replace("  delay_model : table_lookup;", f"  delay_model : table_lookup;\n  default_max_transition : {bound};")
    for old, new in swaps:
        assert old in text, old
        text = text.replace(old, new)
    path = os.path.join(work, f"bound_{len(os.listdir(work))}_{os.path.basename(source)}")
    with open(path, "w") as file:
        file.write(text)
    return path


def largest_load_sentence(libs):
    code, out, pages = run("test_th22", libs=libs)
    assert code == 0, out
    return next(line for line in pages["test_th22.rst"].splitlines() if line.startswith("The largest load on Q"))


def test_an_edge_beyond_the_max_transition_at_every_corner_is_named():
    # the rise at 0.2 pF is 3.45 ns at tt and 13.45 ns at ss, the fall 4.45 and 14.45 ns
    sentence = largest_load_sentence([with_bound(TYPICAL, 3.4), with_bound(SLOW, 3.4)])
    assert sentence == ("The largest load on Q is 0.2 pF at every corner (``max_capacitance``), where Q rises in 3.45 ns "
                        "at tt_test and 13.4 ns at ss_test, and falls in 4.45 and 14.4 ns, beyond the library's "
                        "default_max_transition of 3.4 ns."), sentence
    # within the bound at tt: the rise is not named
    sentence = largest_load_sentence([with_bound(TYPICAL, 4), with_bound(SLOW, 4)])
    assert "where Q falls in 4.45 ns at tt_test and 14.4 ns at ss_test, beyond" in sentence and "rises" not in sentence, sentence
    assert largest_load_sentence([TYPICAL, SLOW]).endswith("(``max_capacitance``)."), "named without a bound"


def test_the_slowest_transition_is_taken_over_the_slews_in_either_order():
    # the greatest entry at 0.2 pF in the last slew row, then in the first
    last = largest_load_sentence([with_bound(TYPICAL, 3.4), with_bound(SLOW, 3.4)])
    first = largest_load_sentence([with_bound(TYPICAL, 3.4, [("3.11, 3.12, 3.13, 3.14, 3.15", "3.11, 3.12, 3.13, 3.14, 3.95")]),
                                   with_bound(SLOW, 3.4, [('"13.15, 13.25, 13.35, 13.45"', '"13.95, 13.25, 13.35, 13.45"')])])
    assert "rises in 3.45 ns at tt_test and 13.4 ns at ss_test" in last, last
    assert "rises in 3.95 ns at tt_test and 13.9 ns at ss_test" in first, first


def test_tap_page_without_timing():
    code, out, pages = run("test_tap")
    assert code == 0, out
    page = pages["test_tap.rst"]
    assert "no transistors" in page and "``dont_use``" in page and "no timing and no leakage" in page, page
    assert "Delay and energy" not in page and "Leakage\n" not in page, page
    assert table(page, "", "kind")[1] == ["diffusion", "2", "2", "2", "2"], page


def test_tie_page_with_its_outputs_and_leakage_and_no_timing():
    code, out, pages = run("test_tie")
    assert code == 0, out
    page = pages["test_tie.rst"]
    assert "   HI = 1\n   LO = 0\n" in page and "no inputs, so the Liberty files give it no timing" in page, page
    assert "Delay and energy" not in page and "``dont_use``" not in page, page
    assert table(page, "", "state")[1:] == [["mean (``cell_leakage_power``)", "0", "0"]], page
    assert [row[:2] for row in table(page, "", "pin")[1:3]] == [["HI", "output"], ["LO", "output"]], page


def test_a_cell_without_inputs_but_with_timing_fails():
    timed = os.path.join(work, "timed_tie.lib")
    with open(TYPICAL) as stream:
        text = stream.read()
    start = text.index("cell (test_tie)")
    at = text.index('function : "1";', start) + len('function : "1";')
    with open(timed, "w") as stream:
        stream.write(text[:at] + '\n      timing () {\n        related_pin : "LO";\n      }' + text[at:])
    expect_failure(["test_tie"], [f"{timed}:", "cell test_tie has no input but has timing", "no page written"], libs=(timed, SLOW))


def test_liberty_without_the_cell_fails():
    expect_failure(["test_th22"], [f"{os.path.join(CASES, 'no_cell.lib')}: no cell test_th22"], libs=(TYPICAL, os.path.join(CASES, "no_cell.lib")))


def test_garbled_liberty_fails_with_file_and_line():
    expect_failure(["test_th22"], [f"{os.path.join(CASES, 'garbled.lib')}:7: expected : or (, found '4.7952'"],
                   libs=(os.path.join(CASES, "garbled.lib"), SLOW))
    expect_failure(["test_th22"], [f"{os.path.join(CASES, 'unclosed.lib')}:1: group library is not closed"],
                   libs=(os.path.join(CASES, "unclosed.lib"),))
    expect_failure(["test_th22"], [f"{os.path.join(CASES, 'wrong_rows.lib')}:68: values of cell_rise are 3 rows"],
                   libs=(os.path.join(CASES, "wrong_rows.lib"),))


def test_missing_report_fails():
    for report in ("yield", "order"):
        reports = os.path.join(work, f"without_{report}")
        shutil.copytree(os.path.join(CASES, "reports"), reports)
        os.remove(os.path.join(reports, f"test_th22.{report}.toml"))
        expect_failure(["test_th22"], [f"{os.path.join(reports, f'test_th22.{report}.toml')}: missing"], reports=reports)


def test_garbled_report_fails_with_file_and_line():
    path = os.path.join(CASES, "garbled_reports", "test_th22.yield.toml")
    expect_failure(["test_th22"], [f"{path}: ", "line 5"], reports="garbled_reports")


def test_report_totals_must_match_its_connections():
    path = os.path.join(CASES, "miscounted_reports", "test_th22.yield.toml")
    expect_failure(["test_th22"], [f"{path}: room = 3 and doubled = 3, the connections give 3 and 2"], reports="miscounted_reports")


def test_garbled_schematic_fails_with_file_and_line():
    path = os.path.join(CASES, "garbled_cells", "test_th22.spice")
    expect_failure(["test_th22"], [f"{path}:4: cannot count"], schematics="garbled_cells")


def test_one_failed_cell_leaves_every_page_untouched():
    reports = os.path.join(work, "without_tap")
    shutil.copytree(os.path.join(CASES, "reports"), reports)
    os.remove(os.path.join(reports, "test_tap.yield.toml"))
    expect_failure(["test_th22", "test_tap"], ["test_tap.yield.toml: missing", "no page written"], reports=reports)


STUDY = os.path.join(CASES, "study")


def study_page(cell="test_th22", study="good.toml"):
    code, out, pages = run(cell, extra=("--study", os.path.join(STUDY, study)))
    assert code == 0, out
    return pages[f"{cell}.rst"]


def test_a_cell_in_the_study_is_beside_its_kit_cell():
    page = study_page()
    assert "Beside the kit\n" in page, page
    made = "study at commit 0123abcd4567"
    ratios = table(page, f"Ratios to test_maj3, {made}", "figure")
    assert ratios == [["figure", "tt_test, 5 fF", "tt_test, 20 fF", "ss_test, 5 fF", "ss_test, 20 fF"],
                      ["delay rise", "0.11", "0.12", "0.21", "0.22"],
                      ["delay fall", "0.11", "0.12", "0.21", "0.22"],
                      ["energy per cycle", "0.11", "0.12", "0.21", "0.22"]], ratios
    leakage = table(page, f"Leakage ratios to test_maj3, {made}", "held state")
    assert leakage == [["held state", "tt_test", "ss_test"], ["A=0 B=0 Q=0", "100.00", "300.00"],
                       ["A=1 B=1 Q=1", "0.50", "10.00"]], leakage
    bounds = table(page, f"Bounds against test_maj3, {made}", "bound")
    assert bounds[1:] == [["delay", "0.8", "0.222", "delay fall, ss_test, 20 fF", "yes"],
                          ["energy", "0.2", "0.224", "energy cycle, ss_test, 20 fF", "no"]], bounds
    assert "4.795 um2 against 3.500 um2, a ratio of 1.37" in page, page
    assert "test_maj3 with X fed back to C" in page, page
    assert "``scripts/kit_compare.py --page kit.rst`` at commit 0123abcd4567" in page, page
    assert os.path.join(STUDY, "good.toml") in page.splitlines()[0], page.splitlines()[0]


def test_ratios_are_taken_from_their_own_corner_and_load():
    # the third decimal of each case ratio names its row, which the page rounds away; the first two name the place
    page = study_page()
    rows = table(page, "Ratios to test_maj3", "figure")
    for row in rows[1:]:
        for heading_text, ratio in zip(rows[0][1:], row[1:]):
            corner = "1" if heading_text.startswith("tt") else "2"
            load = "1" if heading_text.endswith(" 5 fF") else "2"
            assert ratio == f"0.{corner}{load}", (row, heading_text, ratio)


def test_a_cell_not_in_the_study_has_no_section():
    page = study_page("test_tap")
    assert "Beside the kit" not in page and "ratios to the kit cell" not in page, page
    assert "good.toml" not in page.splitlines()[0], page.splitlines()[0]
    assert "Beside the kit" not in good_page(), "a page without --study has the section"


def test_garbled_study_fails_with_file_and_line():
    expect_failure(["test_th22", "test_tap"], [f"{os.path.join(STUDY, 'garbled.toml')}:17: Unclosed array", "no page written"],
                   extra=("--study", os.path.join(STUDY, "garbled.toml")))


def test_incomplete_study_fails_with_file_and_line():
    for study, pieces in [
        ("missing_row.toml", [":14: figures of test_th22 have no delay fall at ss_test, 20 fF"]),
        ("no_met.toml", [":33: bound 2 of test_th22 lacks its figure, limit, ratio, where or met"]),
        ("no_header.toml", [":1: the first line does not name the command and commit that made the study"]),
        ("other_area.toml", [":13: area 5.2 of test_th22 is not the 1.44 by 3.33 of"]),
    ]:
        path = os.path.join(STUDY, study)
        expect_failure(["test_th22", "test_tap"], [path + piece for piece in pieces] + ["no page written"],
                       extra=("--study", path))


def test_missing_study_fails():
    path = os.path.join(STUDY, "absent.toml")
    expect_failure(["test_th22"], [f"{path}: missing"], extra=("--study", path))


runner.run(globals(), work)
