`timescale 1ns / 1ps
// the fill has supply ports only and no model in cells/, as the tap
module ncl_fill_1 (VGND, VNB, VPB, VPWR);
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
endmodule
