`timescale 1ns / 1ps
module test_inv (A, Y);
    input A;
    output Y;

    not (Y, A);

    specify
        (A => Y) = (0.05, 0.05);
    endspecify
endmodule
