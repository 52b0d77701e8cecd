`timescale 1ns / 1ps
// stands in until cells/ncl_tap_1.v exists, the tap has supply ports only
module ncl_tap_1 (VGND, VNB, VPB, VPWR);
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
endmodule
