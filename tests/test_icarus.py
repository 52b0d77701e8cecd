import os
import shutil
import subprocess
import sys
import tempfile

import runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "block", "icarus.py")
NETLIST = os.path.join(ROOT, "block", "adder4.v")
BLOCK = os.path.join(ROOT, "block", "adder_block.v")
FAULTS = os.path.join(ROOT, "tests", "faults")

work = tempfile.mkdtemp()


def run(netlist, name):
    result = subprocess.run([sys.executable, SCRIPT, "--netlist", netlist, "--work", os.path.join(work, name, "run")],
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    return result.returncode, lines[-1] if lines else "", result.stdout + result.stderr


# the block's top includes adder4.v from its own folder, so a copy takes both
def copy(name, source=NETLIST):
    folder = os.path.join(work, name)
    os.makedirs(os.path.join(folder, "block"))
    for path in (NETLIST, BLOCK):
        shutil.copy(path, os.path.join(folder, "block"))
    return folder, os.path.join(folder, "block", os.path.basename(source))


def patched(name, patch=None, source=NETLIST):
    folder, path = copy(name, source)
    patch = patch or f"adder4_{name}.patch"
    result = subprocess.run(["git", "apply", os.path.join(FAULTS, patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"{patch} does not apply: {result.stderr}"
    return path


def edited(name, *changes, source=NETLIST):
    _, path = copy(name, source)
    with open(path) as handle:
        text = handle.read()
    for old, new in zip(changes[::2], changes[1::2]):
        assert old in text, f"{old!r} not in {source}"
        text = text.replace(old, new)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def expect_failure(netlist, name, *pieces):
    code, last, out = run(netlist, name)
    assert code == 1, f"exit {code}, expected 1: {out}"
    assert last.startswith("icarus: FAIL "), out
    for piece in pieces:
        assert piece in last, f"{piece!r} not in {last!r}"


def test_the_netlist_passes():
    code, last, out = run(NETLIST, "real")
    assert code == 0, out
    assert last == "icarus: PASS", out
    assert "512 of 512 combinations right, 512 operands sent, 512 results taken" in out, out
    assert "the input register probed by name" in out, out


def test_the_block_passes_both_benches():
    code, last, out = run(BLOCK, "block")
    assert code == 0, out
    assert last == "icarus: PASS", out
    assert "512 of 512 combinations right, 512 operands sent, 512 results taken" in out, out
    assert "the input register probed by name" in out, out
    assert "serial adder: 256 of 256 words right, 1024 bits sent, 1024 sums taken" in out, out


def test_serial_carry_reset_to_null_fails_at_the_first_bit():
    netlist = patched("serial_carry_null", "serial_carry_null.patch", BLOCK)
    expect_failure(netlist, "serial_carry_null", "FAIL serial ", "bit 0 of word 0")


def test_adder4_fault_reaches_the_block():
    netlist = patched("block_xnor", "adder4_xnor.patch", BLOCK)
    expect_failure(netlist, "block_xnor", "FAIL sum: ")


def test_serial_sum_rails_exchanged_fails():
    netlist = edited("serial_swapped", ".A(sum_t), .B(ki)", ".A(swapped), .B(ki)", ".A(sum_f), .B(ki)", ".A(sum_t), .B(ki)",
                     ".A(swapped), .B(ki)", ".A(sum_f), .B(ki)", source=BLOCK)
    expect_failure(netlist, "serial_swapped", "FAIL serial sum: ")


def test_serial_sum_register_off_ki_fails_on_ki():
    netlist = edited("serial_ungated", ".A(sum_t), .B(ki)", ".A(sum_t), .B(operand_request)", source=BLOCK)
    expect_failure(netlist, "serial_ungated", "FAIL serial ki: a sum rail rose while ki was low")


def test_netlist_of_neither_top_fails():
    netlist = edited("renamed_top", "module adder4 (", "module adder5 (")
    expect_failure(netlist, "renamed_top", "defines neither adder_block nor adder4")


def test_cin_t_open_deadlocks_at_cin_1():
    expect_failure(patched("cin_t_open"), "cin_t_open", "FAIL timeout: ", "cin 1)")


def test_xnor_fails_on_the_sum():
    expect_failure(patched("xnor"), "xnor", "FAIL sum: ")


def test_self_gated_register_loses_an_operand_under_the_stall():
    expect_failure(patched("self_gated"), "self_gated", "FAIL overrun: ", "stalled with ki held low", "an operand was lost")


def test_missing_netlist_fails():
    expect_failure(os.path.join(work, "absent.v"), "absent", "FAIL no netlist at ")


def test_garbled_netlist_fails():
    netlist = edited("garbled", "    wire input_request;\n", "    wire input_request\n")
    expect_failure(netlist, "garbled", "FAIL compile error: ")


def test_netlist_without_ko_fails():
    netlist = edited("no_ko", "ki, ko, rst);", "ki, rst);", "output cout_t, cout_f, ko;", "output cout_t, cout_f;\n    wire ko;")
    expect_failure(netlist, "no_ko", "FAIL compile error: ", "ko")


def test_netlist_with_a_port_too_narrow_fails():
    netlist = edited("narrow", "    input [3:0] a_t, a_f, b_t, b_f;\n", "    input [2:0] a_t;\n    input [3:0] a_f, b_t, b_f;\n")
    expect_failure(netlist, "narrow", "FAIL compile ")


def test_netlist_that_prints_is_unparsed():
    netlist = edited("prints", "endmodule", "    initial $display(\"hello\");\nendmodule")
    expect_failure(netlist, "prints", "FAIL unparsed output: hello")


def test_tap_and_fill_cells_are_tolerated():
    netlist = edited("taps", "endmodule", "    ncl_tap_1 tap_0 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));\n    ncl_tap_1 tap_1 ();\n    ncl_fill_1 fill_0 ();\nendmodule")
    code, last, out = run(netlist, "taps")
    assert code == 0, out
    assert last == "icarus: PASS", out


def test_renamed_register_is_run_without_probes():
    netlist = edited("renamed", "a_t0_held", "a_t0_kept")
    code, last, out = run(netlist, "renamed")
    assert code == 0, out
    assert "the input register not reachable by name" in out, out


if __name__ == "__main__":
    runner.run(globals(), work)
