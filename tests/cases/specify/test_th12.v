`timescale 1ns / 1ps
module test_th12 (
    input A,
    input B,
    output Q
);
    assign Q = A | B;
endmodule
