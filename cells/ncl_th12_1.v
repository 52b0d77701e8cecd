`timescale 1ns / 1ps
`celldefine
module ncl_th12_1 (A, B, Q, VGND, VNB, VPB, VPWR);
    input A;
    input B;
    output Q;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    or (Q, A, B);
endmodule
`endcelldefine
