`timescale 1ns / 1ps
// RST clears the held output
primitive test_th22n_state (Q, RST, A, B);
    output Q;
    reg Q;
    input RST, A, B;

    table
    //  RST A  B  : Q : Q+
        1   ?  ?  : ? : 0 ;
        0   0  0  : ? : 0 ;
        0   1  1  : ? : 1 ;
        0   0  1  : ? : - ;
        0   1  0  : ? : - ;
    endtable
endprimitive

module test_th22n (A, B, RST, Q);
    input A, B, RST;
    output Q;

    test_th22n_state state (Q, RST, A, B);
endmodule
