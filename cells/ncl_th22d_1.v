`timescale 1ns / 1ps
// as TH22, and RST high forces Q to 1 whatever A and B do
primitive ncl_th22d_udp (Q, A, B, RST);
    output Q;
    reg Q;
    input A, B, RST;

    table
    //  A  B  RST : Q : Q+
        ?  ?  1   : ? : 1 ;
        1  1  0   : ? : 1 ;
        0  0  0   : ? : 0 ;
        1  0  0   : ? : - ;
        0  1  0   : ? : - ;
    endtable
endprimitive

`celldefine
module ncl_th22d_1 (A, B, RST, Q, VGND, VNB, VPB, VPWR);
    input A;
    input B;
    input RST;
    output Q;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    ncl_th22d_udp th22d (Q, A, B, RST);
endmodule
`endcelldefine
