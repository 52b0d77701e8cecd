`timescale 1ns / 1ps
module test_inv (A, Z);
    input A;
    output Z;

    not (Z, A);
endmodule
