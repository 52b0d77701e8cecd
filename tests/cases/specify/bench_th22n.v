`timescale 1ns / 1ps
module bench_th22n;
    reg A = 0;
    reg B = 0;
    reg RST = 1;
    wire Q;

    test_th22n dut (.A(A), .B(B), .RST(RST), .Q(Q));

    // stagger the inputs so that each change of Q has one cause
    initial begin
        #2 RST = 0;
        #1 A = 1;
        #1 B = 1;
        #2 RST = 1;
        #2 RST = 0;
        #2 A = 0;
        #1 B = 0;
        #2 $finish;
    end

    always @(Q) if ($realtime > 1) $display("Q=%b at %0t", Q, $realtime);
    initial $timeformat(-12, 0, "", 0);
endmodule
