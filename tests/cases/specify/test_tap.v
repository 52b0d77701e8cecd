`timescale 1ns / 1ps
module test_tap (VPWR, VGND);
    input VPWR;
    input VGND;
endmodule
