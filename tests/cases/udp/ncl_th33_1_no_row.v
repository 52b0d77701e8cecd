`timescale 1ns / 1ps
// Q rises when all three inputs are 1, falls when all are 0, and holds otherwise
primitive ncl_th33_udp (Q, A, B, C);
    output Q;
    reg Q;
    input A, B, C;

    table
    //  A  B  C  : Q : Q+
        1  1  1  : ? : 1 ;
        0  0  0  : ? : 0 ;
        1  1  0  : ? : - ;
        1  0  1  : ? : - ;
        1  0  0  : ? : - ;
        0  1  0  : ? : - ;
        0  0  1  : ? : - ;
    endtable
endprimitive

`celldefine
module ncl_th33_1 (A, B, C, Q, VGND, VNB, VPB, VPWR);
    input A;
    input B;
    input C;
    output Q;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    ncl_th33_udp th33 (Q, A, B, C);
endmodule
`endcelldefine
