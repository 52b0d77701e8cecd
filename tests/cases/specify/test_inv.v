`timescale 1ns / 1ps
module test_inv (A, Y, VPWR, VGND);
    input A;
    output Y;
    input VPWR;
    input VGND;

    not inverter (Y, A);
endmodule
