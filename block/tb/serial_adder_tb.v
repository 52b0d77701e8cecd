`timescale 1ns / 1ps

module serial_adder_tb;
    parameter integer SEED = 32'h5eed_5e41;
    parameter integer WORDS = 256;
    parameter integer WIDTH = 4;

    // delays in ps, limits in ns
    parameter integer GAP_MIN = 1000;
    parameter integer GAP_SPREAD = 5000;
    parameter integer SETTLE = 20000;
    parameter integer SINK_MIN = 500;
    parameter integer SINK_SPREAD = 4500;
    parameter integer STALL_MIN = 300000;
    parameter integer STALL_SPREAD = 300000;
    parameter integer STALL_ONE_IN = 32;
    parameter integer RESET_TIME = 20;
    parameter integer WAIT_LIMIT = 2000;
    parameter integer RUN_LIMIT = 1000000;
    parameter integer REPORT_LIMIT = 20;

    localparam integer BITS = WORDS * WIDTH;
    localparam integer WAVEFRONTS = 2 * BITS;

    // source and sink
    reg [1:0] in_t, in_f;
    reg ki, rst;
    wire s_t, s_f, ko;

    // adder4 beside it rests at NULL with its receiver asking for NULL
    adder_block dut (
        .a_t(4'b0), .a_f(4'b0), .b_t(4'b0), .b_f(4'b0), .cin_t(1'b0), .cin_f(1'b0),
        .s_t(), .s_f(), .cout_t(), .cout_f(), .ki(1'b0), .ko(),
        .serial_a_t(in_t[0]), .serial_a_f(in_f[0]), .serial_b_t(in_t[1]), .serial_b_f(in_f[1]),
        .serial_s_t(s_t), .serial_s_f(s_f), .serial_ki(ki), .serial_ko(ko), .rst(rst)
    );

    // schedule drawn before time 0 moves
    integer word [0:WORDS-1];
    reg [1:0] operand [0:BITS-1];
    reg expected [0:BITS-1];
    integer order [0:WAVEFRONTS-1];
    integer gap [0:2*WAVEFRONTS-1];
    integer ki_delay [0:WAVEFRONTS-1];
    reg stalled [0:WAVEFRONTS-1];
    reg [31:0] state;

    // progress and figures
    reg running;
    reg expect_data;
    reg previous_t, previous_f;
    reg word_right;
    reg covered [0:WORDS-1];
    integer inputs_arrived, outputs_completed, results_taken, bits_sent;
    integer ko_falls;
    integer errors, data_stalls, null_stalls;
    realtime arrival [0:WAVEFRONTS-1];
    realtime ki_changed, latency, latency_max;
    integer pair_checks, early_checks, sum_checks, ko_checks, ki_checks, order_checks;

    function [31:0] xorshift(input [31:0] value);
        reg [31:0] next;
        begin
            next = value ^ (value << 13);
            next = next ^ (next >> 17);
            xorshift = next ^ (next << 5);
        end
    endfunction

    task draw(input integer range, output integer value);
        begin
            state = xorshift(state);
            value = state % range;
        end
    endtask

    // error kinds, counted apart
    localparam integer KINDS = 11;
    reg [8*12-1:0] kind_name [0:KINDS-1];
    integer kind_count [0:KINDS-1];

    initial begin : kinds
        integer index;
        kind_name[0] = "reset";
        kind_name[1] = "illegal";
        kind_name[2] = "unknown";
        kind_name[3] = "monotonic";
        kind_name[4] = "early";
        kind_name[5] = "sum";
        kind_name[6] = "order";
        kind_name[7] = "ko";
        kind_name[8] = "timeout";
        kind_name[9] = "settle";
        kind_name[10] = "ki";
        for (index = 0; index < KINDS; index = index + 1)
            kind_count[index] = 0;
    end

    task error(input [8*12-1:0] kind, input [8*160-1:0] text);
        integer index;
        begin
            for (index = 0; index < KINDS; index = index + 1)
                if (kind_name[index] == kind)
                    kind_count[index] = kind_count[index] + 1;
            errors = errors + 1;
            if (errors <= REPORT_LIMIT)
                $display("tb: error %0s %0.3f %0s", kind, $realtime, text);
        end
    endtask

    task schedule;
        integer index, bit_index, wavefront, pick, swap, stall, carry, a, b;
        begin
            state = SEED;

            // every pair of operands once, in a shuffled order
            for (index = 0; index < WORDS; index = index + 1)
                word[index] = index;
            for (index = WORDS - 1; index > 0; index = index - 1) begin
                draw(index + 1, pick);
                swap = word[index];
                word[index] = word[pick];
                word[pick] = swap;
            end

            // bits least significant first, with the carry running on from one word into the next
            carry = 0;
            for (index = 0; index < WORDS; index = index + 1)
                for (bit_index = 0; bit_index < WIDTH; bit_index = bit_index + 1) begin
                    a = (word[index] >> bit_index) & 1;
                    b = (word[index] >> (WIDTH + bit_index)) & 1;
                    operand[index*WIDTH + bit_index] = {b[0], a[0]};
                    expected[index*WIDTH + bit_index] = a ^ b ^ carry;
                    carry = (a + b + carry) >> 1;
                end

            // which of a and b arrives first, the gap before it, and the long gap before the other
            for (wavefront = 0; wavefront < WAVEFRONTS; wavefront = wavefront + 1) begin
                draw(2, pick);
                order[wavefront] = pick;
                draw(GAP_SPREAD + 1, pick);
                gap[2*wavefront] = GAP_MIN + pick;
                gap[2*wavefront + 1] = SETTLE;
            end

            // the sink's delay before each change of ki, even entries before DATA and odd ones before NULL
            data_stalls = 0;
            null_stalls = 0;
            for (index = 0; index < WAVEFRONTS; index = index + 1) begin
                draw(STALL_ONE_IN, stall);
                stalled[index] = stall == 0 || index == 0;
                if (stalled[index]) begin
                    draw(STALL_SPREAD + 1, pick);
                    ki_delay[index] = STALL_MIN + pick;
                    if (index % 2 == 0)
                        data_stalls = data_stalls + 1;
                    else
                        null_stalls = null_stalls + 1;
                end else begin
                    draw(SINK_SPREAD + 1, pick);
                    ki_delay[index] = SINK_MIN + pick;
                end
            end
        end
    endtask

    task describe(input integer index, output [8*64-1:0] text);
        integer value;
        begin
            value = word[index / WIDTH];
            $sformat(text, "bit %0d of word %0d (a %0d b %0d)", index % WIDTH, index / WIDTH, value % 16, value / 16);
        end
    endtask

    task conclude;
        integer index, combinations;
        begin
            combinations = 0;
            for (index = 0; index < WORDS; index = index + 1)
                if (covered[index])
                    combinations = combinations + 1;
            $display("tb: count seed %0d", SEED);
            $display("tb: count words_right %0d", combinations);
            $display("tb: count bits_sent %0d", bits_sent);
            $display("tb: count results_taken %0d", results_taken);
            $display("tb: count data_stalls %0d", data_stalls);
            $display("tb: count null_stalls %0d", null_stalls);
            $display("tb: count pair_checks %0d", pair_checks);
            $display("tb: count early_checks %0d", early_checks);
            $display("tb: count sum_checks %0d", sum_checks);
            $display("tb: count order_checks %0d", order_checks);
            $display("tb: count ko_checks %0d", ko_checks);
            $display("tb: count ki_checks %0d", ki_checks);
            $display("tb: count simulated_ns %0d", $time);
            $display("tb: count latency_max_ps %0d", latency_max * 1000);
            $display("tb: count settle_ps %0d", SETTLE);
            for (index = 0; index < KINDS; index = index + 1)
                $display("tb: count errors_%0s %0d", kind_name[index], kind_count[index]);
            $display("tb: count errors %0d", errors);
            $display("tb: done");
            $finish(0);
        end
    endtask

    // dual-rail pairs
    task check_pair(input [8*8-1:0] name, input rail_t, input rail_f);
        reg [8*64-1:0] text;
        begin
            pair_checks = pair_checks + 1;
            if (rail_t === 1'b1 && rail_f === 1'b1) begin
                $sformat(text, "%0s shows 11", name);
                error("illegal", text);
            end else if (^{rail_t, rail_f} === 1'bx) begin
                $sformat(text, "%0s shows %b%b", name, rail_t, rail_f);
                error("unknown", text);
            end
        end
    endtask

    always @(in_t or in_f)
        if (running) begin
            check_pair("a", in_t[0], in_f[0]);
            check_pair("b", in_t[1], in_f[1]);
        end

    // time from the later of the wavefront's last input and ki to the completion of the output
    task measure;
        realtime start;
        begin
            if (inputs_arrived > outputs_completed) begin
                start = arrival[outputs_completed] > ki_changed ? arrival[outputs_completed] : ki_changed;
                latency = $realtime - start;
                if (latency > latency_max)
                    latency_max = latency;
            end
        end
    endtask

    // output wavefronts as the sink sees them
    always @(s_t or s_f) begin : outputs
        integer index;
        reg [8*64-1:0] what;
        reg [8*160-1:0] text;
        if (running) begin
            check_pair("s", s_t, s_f);
            index = outputs_completed / 2;
            if (index < BITS)
                describe(index, what);
            else
                what = "no bit";

            // the sum register moves only as ki asks, because the sink never changes ki inside a wavefront
            ki_checks = ki_checks + 1;
            if (ki === 1'b0 && ((!previous_t && s_t) || (!previous_f && s_f))) begin
                $sformat(text, "a sum rail rose while ki was low, at %0s", what);
                error("ki", text);
            end
            if (ki === 1'b1 && ((previous_t && !s_t) || (previous_f && !s_f))) begin
                $sformat(text, "a sum rail fell while ki was high, at %0s", what);
                error("ki", text);
            end

            if (expect_data) begin
                if ((previous_t && !s_t) || (previous_f && !s_f)) begin
                    $sformat(text, "a sum rail fell before the DATA of %0s completed", what);
                    error("monotonic", text);
                end
                if ((s_t ^ s_f) === 1'b1) begin
                    early_checks = early_checks + 1;
                    if (inputs_arrived <= outputs_completed) begin
                        $sformat(text, "the sum completed DATA before a and b of %0s arrived", what);
                        error("early", text);
                    end
                    measure;
                    sum_checks = sum_checks + 1;
                    order_checks = order_checks + 1;
                    if (index >= BITS) begin
                        error("order", "the sum completed DATA after the last bit");
                    end else begin
                        if (index % WIDTH == 0)
                            word_right = 1;
                        if (s_t !== expected[index]) begin
                            $sformat(text, "%0s gave %0d against %0d", what, s_t, expected[index]);
                            error("sum", text);
                            word_right = 0;
                        end
                        if (index % WIDTH == WIDTH - 1 && word_right)
                            covered[word[index / WIDTH]] = 1;
                    end
                    results_taken = results_taken + 1;
                    outputs_completed = outputs_completed + 1;
                    expect_data = 0;
                end
            end else begin
                if ((!previous_t && s_t) || (!previous_f && s_f)) begin
                    $sformat(text, "a sum rail rose before the NULL after %0s completed", what);
                    error("monotonic", text);
                end
                if (s_t === 1'b0 && s_f === 1'b0) begin
                    early_checks = early_checks + 1;
                    if (inputs_arrived <= outputs_completed) begin
                        $sformat(text, "the sum completed NULL before a and b of the NULL after %0s arrived", what);
                        error("early", text);
                    end
                    measure;
                    outputs_completed = outputs_completed + 1;
                    expect_data = 1;
                end
            end
            previous_t = s_t;
            previous_f = s_f;
        end
    end

    // ko against the source's progress and the sink's
    always @(ko) begin : acknowledge
        reg [8*64-1:0] what;
        reg [8*160-1:0] text;
        if (running) begin
            ko_checks = ko_checks + 1;
            if (ko_falls < BITS)
                describe(ko_falls, what);
            else
                what = "no bit";
            if (ko === 1'b0) begin
                if (inputs_arrived < 2*ko_falls + 1) begin
                    $sformat(text, "ko fell before a and b of %0s arrived", what);
                    error("ko", text);
                end
                ko_falls = ko_falls + 1;
            end else if (ko === 1'b1) begin
                if (inputs_arrived < 2*ko_falls) begin
                    $sformat(text, "ko rose before the NULL after %0s arrived", what);
                    error("ko", text);
                end

                // the operand register takes NULL only after the sum of its DATA is out
                order_checks = order_checks + 1;
                if (results_taken < ko_falls) begin
                    $sformat(text, "ko rose after %0s while the sink had taken %0d sums", what, results_taken);
                    error("order", text);
                end
            end else begin
                error("unknown", "ko is unknown");
            end
        end
    end

    task wait_ko(input level, output ok);
        begin
            fork
                wait (ko === level);
                #(WAIT_LIMIT);
            join_any
            disable fork;
            ok = (ko === level);
        end
    endtask

    task wait_outputs(input integer count, output ok);
        begin
            fork
                wait (outputs_completed >= count);
                #(WAIT_LIMIT);
            join_any
            disable fork;
            ok = (outputs_completed >= count);
        end
    endtask

    // one wavefront, a then b or b then a
    task send(input integer wavefront, input [1:0] value);
        integer step, position;
        begin
            for (step = 0; step < 2; step = step + 1) begin
                #(gap[2*wavefront + step] / 1000.0);
                position = step == 0 ? order[wavefront] : 1 - order[wavefront];
                if (wavefront % 2 == 0) begin
                    in_t[position] = value[position];
                    in_f[position] = !value[position];
                end else begin
                    in_t[position] = 0;
                    in_f[position] = 0;
                end
            end
            arrival[wavefront] = $realtime;
            inputs_arrived = inputs_arrived + 1;
        end
    endtask

    task source;
        integer index;
        reg ok;
        reg [8*64-1:0] what;
        reg [8*160-1:0] text;
        begin
            for (index = 0; index < BITS; index = index + 1) begin
                describe(index, what);

                send(2*index, operand[index]);
                bits_sent = bits_sent + 1;
                wait_ko(1'b0, ok);
                if (!ok) begin
                    $sformat(text, "ko did not fall within %0d ns after a and b of %0s arrived", WAIT_LIMIT, what);
                    error("timeout", text);
                    conclude;
                end

                send(2*index + 1, 0);
                wait_ko(1'b1, ok);
                if (!ok) begin
                    $sformat(text, "ko did not rise within %0d ns after the NULL of %0s arrived", WAIT_LIMIT, what);
                    error("timeout", text);
                    conclude;
                end
            end
        end
    endtask

    // the sink holds ki for a drawn delay before each change, a long one where the schedule stalls
    task sink;
        integer index;
        reg ok;
        reg [8*64-1:0] what;
        reg [8*160-1:0] text;
        begin
            for (index = 0; index < BITS; index = index + 1) begin
                describe(index, what);
                #(ki_delay[2*index] / 1000.0);
                ki = 1;
                ki_changed = $realtime;
                wait_outputs(2*index + 1, ok);
                if (!ok) begin
                    $sformat(text, "the sum did not complete DATA within %0d ns of ki for %0s", WAIT_LIMIT, what);
                    error("timeout", text);
                    conclude;
                end

                #(ki_delay[2*index + 1] / 1000.0);
                ki = 0;
                ki_changed = $realtime;
                wait_outputs(2*index + 2, ok);
                if (!ok) begin
                    $sformat(text, "the sum did not complete NULL within %0d ns of ki after %0s", WAIT_LIMIT, what);
                    error("timeout", text);
                    conclude;
                end
            end
        end
    endtask

    initial begin : run
        integer index;
        schedule;
        for (index = 0; index < WORDS; index = index + 1)
            covered[index] = 0;
        running = 0;
        expect_data = 1;
        inputs_arrived = 0;
        outputs_completed = 0;
        results_taken = 0;
        bits_sent = 0;
        word_right = 0;
        ko_falls = 0;
        ki_changed = 0;
        latency_max = 0;
        errors = 0;
        pair_checks = 0;
        early_checks = 0;
        sum_checks = 0;
        ko_checks = 0;
        ki_checks = 0;
        order_checks = 0;

        // reset with NULL on the inputs and ki low
        in_t = 0;
        in_f = 0;
        ki = 0;
        rst = 1;
        #(RESET_TIME);
        if (s_t !== 1'b0 || s_f !== 1'b0)
            error("reset", "the sum is not NULL after reset");
        if (ko !== 1'b1)
            error("reset", "ko is not high after reset");
        rst = 0;
        previous_t = s_t;
        previous_f = s_f;
        running = 1;

        fork
            source;
            sink;
        join

        // the run ends with every sum taken and the output back at NULL
        #(RESET_TIME);
        if (s_t !== 1'b0 || s_f !== 1'b0 || ko !== 1'b1)
            error("order", "the sum and ko did not stay at rest after the last bit");
        if (results_taken != BITS)
            error("order", "the sink did not take one sum for each bit");
        if (latency_max * 1000 >= SETTLE)
            error("settle", "the sum took longer than the gap before each last input, so an early completion could hide");
        conclude;
    end

    initial begin
        #(RUN_LIMIT);
        error("timeout", "the run passed its limit of simulated time");
        conclude;
    end
endmodule
