`timescale 1ns / 1ps
// the output follows A and B when they agree
primitive test_th22_state (Q, A, B);
    output Q;
    reg Q;
    input A, B;

    table
    //  A  B  : Q : Q+
        0  0  : ? : 0 ;
        1  1  : ? : 1 ;
        0  1  : ? : - ;
        1  0  : ? : - ;
    endtable
endprimitive

module test_th22 (A, B, Q);
    input A, B;
    output Q;

    test_th22_state state (Q, A, B);
endmodule
