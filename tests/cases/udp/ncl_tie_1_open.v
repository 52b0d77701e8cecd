`timescale 1ns / 1ps
`celldefine
module ncl_tie_1 (HI, LO, VGND, VNB, VPB, VPWR);
    output HI;
    output LO;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    assign HI = 1'b1;
endmodule
`endcelldefine
