`timescale 1ns / 1ps
// Q rises when both inputs are 1, falls when both are 0, and holds otherwise
primitive ncl_th22_udp (Q, A, B);
    output Q;
    reg Q;
    input A, B;

    table
    //  A  B  : Q : Q+
        1  1  : ? : 1 ;
        0  0  : ? : 0 ;
        1  0  : ? : - ;
        0  1  : ? : - ;
    endtable
endprimitive

`celldefine
module ncl_th22_1 (A, B, Q, VGND, VNB, VPB, VPWR);
    input A;
    input B;
    output Q;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    ncl_th22_udp th22 (Q, A, B);
endmodule
`endcelldefine
