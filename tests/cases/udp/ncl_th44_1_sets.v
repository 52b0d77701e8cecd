`timescale 1ns / 1ps
// Q rises when all four inputs are 1, falls when all are 0, and holds otherwise
primitive ncl_th44_udp (Q, A, B, C, D);
    output Q;
    reg Q;
    input A, B, C, D;

    table
    //  A  B  C  D  : Q : Q+
        1  1  1  1  : ? : 1 ;
        0  0  0  0  : ? : 0 ;
        1  1  1  0  : ? : 1 ;
        1  1  0  1  : ? : - ;
        1  1  0  0  : ? : - ;
        1  0  1  1  : ? : - ;
        1  0  1  0  : ? : - ;
        1  0  0  1  : ? : - ;
        1  0  0  0  : ? : - ;
        0  1  1  1  : ? : - ;
        0  1  1  0  : ? : - ;
        0  1  0  1  : ? : - ;
        0  1  0  0  : ? : - ;
        0  0  1  1  : ? : - ;
        0  0  1  0  : ? : - ;
        0  0  0  1  : ? : - ;
    endtable
endprimitive

`celldefine
module ncl_th44_1 (A, B, C, D, Q, VGND, VNB, VPB, VPWR);
    input A;
    input B;
    input C;
    input D;
    output Q;
    input VGND;
    input VNB;
    input VPB;
    input VPWR;

    ncl_th44_udp th44 (Q, A, B, C, D);
endmodule
`endcelldefine
