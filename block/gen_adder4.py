#!/usr/bin/env python3
"""Writes block/adder4.v, the structural Verilog of the 4-bit dual-rail NCL ripple adder, and with --bits 1 the 1-bit
slice of the same logic (block/slice.v) with its transistor-level schematic of cell instances (block/slice.spice), and
with --block the block's top (block/adder_block.v), which places adder4 beside the bit-serial adder and the spare gates.

The logic follows "NULL Convention Logic from first principles", section "Building Logic from Threshold Gates":
AND is TH22 on the true rail and TH12 on the false rail, OR is the dual. The article's XOR gives XNOR, so XOR keeps
its four TH12 and two TH22 with the rails exchanged (design review R8). The carry is (a AND b) OR (cin AND (a XOR b)).
The input register is gated by the output register's inverted completion, the output register by ki, and ko is the
input register's inverted completion (second review, case 2).
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUPPLIES = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class Netlist:
    def __init__(self, bits):
        self.bits = bits
        self.wires = []
        self.cells = []
        self.counts = {}
        self.kept = set()

    # a width of one has scalar ports
    def port(self, name, bit):
        return f"{name}[{bit}]" if self.bits > 1 else name

    def wire(self, name):
        self.wires.append(name)
        return name

    def cell(self, master, prefix, keep=False, **pins):
        self.counts[prefix] = self.counts.get(prefix, 0) + 1
        self.cells.append((master, f"{prefix}_{self.counts[prefix] - 1}", pins))
        if keep:
            self.kept.add(self.cells[-1][1])

    def th12(self, prefix, a, b, q):
        self.cell("ncl_th12_1", prefix, A=a, B=b, Q=self.wire(q))
        return q

    def th22(self, prefix, a, b, q):
        self.cell("ncl_th22_1", prefix, A=a, B=b, Q=self.wire(q))
        return q

    # dual-rail gates: a value is a pair (true rail, false rail)
    def and2(self, name, x, y):
        return (self.th22(f"{name}_t", x[0], y[0], f"{name}_t"), self.th12(f"{name}_f", x[1], y[1], f"{name}_f"))

    def or2(self, name, x, y):
        return (self.th12(f"{name}_t", x[0], y[0], f"{name}_t"), self.th22(f"{name}_f", x[1], y[1], f"{name}_f"))

    # the true rail pairs like rails, the false rail unlike ones
    def xor2(self, name, x, y):
        both_true = self.th12(f"{name}_tt", x[0], y[0], f"{name}_tt")
        both_false = self.th12(f"{name}_ff", x[1], y[1], f"{name}_ff")
        true_false = self.th12(f"{name}_tf", x[0], y[1], f"{name}_tf")
        false_true = self.th12(f"{name}_ft", x[1], y[0], f"{name}_ft")
        return (self.th22(f"{name}_t", both_true, both_false, f"{name}_t"), self.th22(f"{name}_f", true_false, false_true, f"{name}_f"))

    # a TH12 for each dual-rail bit, then a tree of TH44 gates, with a TH33 or TH22 for a group of three or two.
    # Where the inverted completion drives a register, the last TH22 takes the inverted signals and is ncl_th22_2,
    # which gives the same request because a TH22 with both inputs inverted is the inverse of the TH22
    def completion(self, name, pairs, request=None):
        level = [self.th12(f"{name}_bit", t, f, f"{name}_bit{index}") for index, (t, f) in enumerate(pairs)]
        depth = 0
        while len(level) > 1:
            if request and len(level) <= 4:
                if len(level) != 2:
                    raise SystemExit(f"gen_adder4: the last level of {name} has {len(level)} signals, not the two of a TH22")
                inverted = []
                for index, signal in enumerate(level):
                    out = self.wire(f"{name}_inverted{index}")
                    self.cell("ncl_inv_1", "request_inverter", A=signal, Y=out)
                    inverted.append(out)
                self.cell("ncl_th22_2", "request_gate", A=inverted[0], B=inverted[1], Q=request)
                return request
            next_level = []
            for index in range(0, len(level), 4):
                group = level[index:index + 4]
                if len(group) == 1:
                    next_level.append(group[0])
                    continue
                master = {2: "ncl_th22_1", 3: "ncl_th33_1", 4: "ncl_th44_1"}[len(group)]
                out = self.wire(f"{name}_tree{depth}_{index // 4}")
                self.cell(master, f"{name}_tree", **dict(zip("ABCD", group)), Q=out)
                next_level.append(out)
            level = next_level
            depth += 1
        return level[0]

    def register(self, name, data, request, out, master="ncl_th22n_1"):
        self.cell(master, name, A=data, B=request, RST="rst", Q=out)
        return out

    def inverter(self, name, signal, out):
        self.cell("ncl_inv_1", name, A=signal, Y=out)
        return out


def build(bits):
    netlist = Netlist(bits)
    input_request = netlist.wire("input_request")

    # input register
    def held(port):
        inner = netlist.wire(f"{port.replace('[', '').replace(']', '')}_held")
        return netlist.register("input_register", port, input_request, inner)

    a = [(held(netlist.port("a_t", bit)), held(netlist.port("a_f", bit))) for bit in range(bits)]
    b = [(held(netlist.port("b_t", bit)), held(netlist.port("b_f", bit))) for bit in range(bits)]
    carry = (held("cin_t"), held("cin_f"))
    inputs = a + b + [carry]

    # ripple adder
    sums = []
    for bit in range(bits):
        half = netlist.xor2(f"x{bit}", a[bit], b[bit])
        sums.append(netlist.xor2(f"s{bit}", half, carry))
        generate = netlist.and2(f"g{bit}", a[bit], b[bit])
        propagate = netlist.and2(f"p{bit}", carry, half)
        carry = netlist.or2(f"c{bit + 1}", generate, propagate)

    # output register, gated by the receiver's request through a drive-2 buffer
    ki = netlist.wire("ki_buffered")
    netlist.cell("ncl_buf_2", "ki_buffer", A="ki", X=ki)
    outputs = []
    for bit, (true, false) in enumerate(sums):
        outputs.append((netlist.register("output_register", true, ki, netlist.port("s_t", bit)), netlist.register("output_register", false, ki, netlist.port("s_f", bit))))
    outputs.append((netlist.register("output_register", carry[0], ki, "cout_t"), netlist.register("output_register", carry[1], ki, "cout_f")))

    # completions and requests
    input_done = netlist.completion("input_completion", inputs)
    netlist.completion("output_completion", outputs, request=input_request)
    netlist.cell("ncl_inv_1", "ko_inverter", A=input_done, Y="ko")
    return netlist


# The DATA0 stage is the one before carry_in_register, so that every gate of the logic sees NULL on all its inputs
# during reset and starts at NULL. A DATA0 stage next to the logic would leave the carry and sum gates that mix it
# with the NULL operands in an undefined hold state.
def build_serial():
    netlist = Netlist(1)
    operand_request = netlist.wire("operand_request")
    carry_out_request = netlist.wire("carry_out_request")
    carry_reset_request = netlist.wire("carry_reset_request")

    # operand register and the ring stage beside it, on one request
    def held(port):
        return netlist.register("operand_register", port, operand_request, netlist.wire(f"{port}_held"))

    a = (held("a_t"), held("a_f"))
    b = (held("b_t"), held("b_f"))
    carry_reset = (netlist.wire("carry_reset_t"), netlist.wire("carry_reset_f"))
    carry = tuple(netlist.register("carry_in_register", carry_reset[rail], operand_request, netlist.wire(f"carry_{name}"))
                  for rail, name in enumerate("tf"))

    # sum and majority carry
    half = netlist.xor2("half", a, b)
    total = netlist.xor2("sum", half, carry)
    carry_next = []
    for rail, name in enumerate("tf"):
        out = netlist.wire(f"carry_next_{name}")
        netlist.cell("ncl_th23_1", f"carry_next_{name}", A=a[rail], B=b[rail], C=carry[rail], Q=out)
        carry_next.append(out)

    # sum register, gated by the receiver
    sum_out = (netlist.register("sum_register", total[0], "ki", "s_t"), netlist.register("sum_register", total[1], "ki", "s_f"))

    # carry ring
    carry_out = tuple(netlist.register("carry_out_register", carry_next[rail], carry_out_request, netlist.wire(f"carry_out_{name}"))
                      for rail, name in enumerate("tf"))
    netlist.register("carry_reset_register", carry_out[0], carry_reset_request, carry_reset[0])
    netlist.register("carry_reset_register", carry_out[1], carry_reset_request, carry_reset[1], master="ncl_th22d_1")

    # completions and requests
    netlist.inverter("ko_inverter", netlist.completion("operand_completion", [a, b]), "ko")
    netlist.inverter("operand_request_inverter", netlist.completion("output_completion", [sum_out, carry_out]), operand_request)
    netlist.inverter("carry_out_request_inverter", netlist.completion("carry_reset_completion", [carry_reset]), carry_out_request)
    netlist.inverter("carry_reset_request_inverter", netlist.completion("carry_in_completion", [carry]), carry_reset_request)
    return netlist


# one spare of each gate, every input on the tie cell's LO and every output open
SPARES = {
    "ncl_th12_1": ("AB", "Q"),
    "ncl_th22_1": ("AB", "Q"),
    "ncl_th22_2": ("AB", "Q"),
    "ncl_th22n_1": ("AB", "Q"),
    "ncl_th22d_1": ("AB", "Q"),
    "ncl_th23_1": ("ABC", "Q"),
    "ncl_th33_1": ("ABC", "Q"),
    "ncl_th44_1": ("ABCD", "Q"),
    "ncl_inv_1": ("A", "Y"),
    "ncl_buf_2": ("A", "X"),
}
RESETS = ("ncl_th22n_1", "ncl_th22d_1")


def build_spares():
    netlist = Netlist(1)
    low = netlist.wire("spare_low")
    netlist.cell("ncl_tie_1", "spare_tie", keep=True, HI="", LO=low)
    for master, (inputs, output) in SPARES.items():
        pins = {pin: low for pin in inputs}
        if master in RESETS:
            pins["RST"] = low
        pins[output] = ""
        netlist.cell(master, f"spare_{master.removeprefix('ncl_')}", keep=True, **pins)
    return netlist


PORTS = ["a_t", "a_f", "b_t", "b_f", "cin_t", "cin_f", "ki", "rst", "s_t", "s_f", "cout_t", "cout_f", "ko"]


def verilog(netlist, top):
    width = f"[{netlist.bits - 1}:0] " if netlist.bits > 1 else ""
    lines = [
        "// generated by block/gen_adder4.py; do not edit",
        f"module {top} (a_t, a_f, b_t, b_f, cin_t, cin_f, s_t, s_f, cout_t, cout_f, ki, ko, rst);",
        f"    input {width}a_t, a_f, b_t, b_f;",
        "    input cin_t, cin_f, ki, rst;",
        f"    output {width}s_t, s_f;",
        "    output cout_t, cout_f, ko;",
        "",
    ]
    lines += [f"    wire {name};" for name in netlist.wires if "[" not in name and name not in PORTS]
    lines.append("")
    for master, name, pins in netlist.cells:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"    {master} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


SERIAL_PORTS = ["a_t", "a_f", "b_t", "b_f", "s_t", "s_f", "ki", "ko", "rst"]


def instances(netlist):
    lines = []
    for master, name, pins in netlist.cells:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        keep = "(* keep *) " if name in netlist.kept else ""
        lines.append(f"    {keep}{master} {name} ({connections});")
    return lines


# the block's top: adder4 from its own file, the serial adder and the spare gates, sharing rst
def block_verilog(top):
    serial = build_serial()
    lines = [
        "// generated by block/gen_adder4.py; do not edit",
        '`include "adder4.v"',
        "",
        "module serial_adder (a_t, a_f, b_t, b_f, s_t, s_f, ki, ko, rst);",
        "    input a_t, a_f, b_t, b_f, ki, rst;",
        "    output s_t, s_f, ko;",
        "",
    ]
    lines += [f"    wire {name};" for name in serial.wires if name not in SERIAL_PORTS]
    lines.append("")
    lines += instances(serial)
    lines += [
        "endmodule",
        "",
        f"module {top} (a_t, a_f, b_t, b_f, cin_t, cin_f, s_t, s_f, cout_t, cout_f, ki, ko,",
        "    serial_a_t, serial_a_f, serial_b_t, serial_b_f, serial_s_t, serial_s_f, serial_ki, serial_ko, rst);",
        "    input [3:0] a_t, a_f, b_t, b_f;",
        "    input cin_t, cin_f, ki, serial_a_t, serial_a_f, serial_b_t, serial_b_f, serial_ki, rst;",
        "    output [3:0] s_t, s_f;",
        "    output cout_t, cout_f, ko, serial_s_t, serial_s_f, serial_ko;",
        "",
    ]
    adder = ", ".join(f".{port}({port})" for port in PORTS)
    lines.append(f"    adder4 adder ({adder});")
    connections = ", ".join(f".{port}({port if port == 'rst' else 'serial_' + port})" for port in SERIAL_PORTS)
    lines.append(f"    serial_adder serial ({connections});")
    spares = build_spares()
    lines += ["", *[f"    wire {name};" for name in spares.wires], ""]
    lines += instances(spares)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def subckt_ports(master):
    path = os.path.join(ROOT, "cells", f"{master}.spice")
    with open(path) as file:
        for number, line in enumerate(file, 1):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                if words[1] != master:
                    raise SystemExit(f"{path}:{number}: .subckt {words[1]}, not {master}")
                return words[2:]
    raise SystemExit(f"{path}: no .subckt {master}")


# the schematic that lvs holds the routed slice to: the library cells' own subcircuits, wells on the supplies
def spice(netlist, top):
    if netlist.bits != 1:
        raise SystemExit("gen_adder4: the schematic is written for a width of one only")
    lines = [
        f"* {top}: generated by block/gen_adder4.py; do not edit",
        f".subckt {top} {' '.join(PORTS)} VGND VPWR",
    ]
    for master, name, pins in netlist.cells:
        nets = []
        for port in subckt_ports(master):
            if port in SUPPLIES:
                nets.append(SUPPLIES[port])
            elif port in pins:
                nets.append(pins[port])
            else:
                raise SystemExit(f"gen_adder4: {name} leaves port {port} of {master} open")
        lines.append(f"X{name} {' '.join(nets)} {master}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write(path, text):
    temporary = path + ".partial"
    with open(temporary, "w") as file:
        file.write(text)
    os.replace(temporary, path)
    print(f"gen_adder4: wrote {path}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--bits", type=int, default=4)
    parser.add_argument("--top", default="adder4")
    parser.add_argument("--spice")
    parser.add_argument("--block", action="store_true", help="write the block's top, which includes adder4.v")
    args = parser.parse_args()
    if args.bits < 1 or not re.fullmatch(r"[a-z][a-z0-9_]*", args.top):
        parser.error("--bits must be at least 1 and --top a plain Verilog name")
    if args.block:
        if args.spice or args.bits != 4:
            parser.error("--block takes neither --spice nor --bits")
        write(args.out, block_verilog(args.top))
        return
    netlist = build(args.bits)
    write(args.out, verilog(netlist, args.top))
    if args.spice:
        write(args.spice, spice(netlist, args.top))


if __name__ == "__main__":
    main()
