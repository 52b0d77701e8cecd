`timescale 1ns / 1ps
`celldefine
module ncl_inv_1 (A, VGND, VNB, VPB, VPWR, Y);
    input A;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
