`timescale 1ns / 1ps

module adder4_tb;
    parameter integer SEED = 32'h5eed_ad04;
    parameter integer OPERANDS = 512;
    parameter integer INPUTS = 9;
    parameter integer OUTPUTS = 5;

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

    localparam integer WAVEFRONTS = 2 * OPERANDS;

    // source and sink
    reg [INPUTS-1:0] in_t, in_f;
    reg ki, rst;
    wire [3:0] s_t, s_f;
    wire cout_t, cout_f, ko;
    wire [OUTPUTS-1:0] out_t = {cout_t, s_t};
    wire [OUTPUTS-1:0] out_f = {cout_f, s_f};

`ifdef BLOCK_TOP
    // the serial adder beside it rests at NULL with its receiver asking for NULL
    adder_block dut (
        .a_t(in_t[3:0]), .a_f(in_f[3:0]), .b_t(in_t[7:4]), .b_f(in_f[7:4]), .cin_t(in_t[8]), .cin_f(in_f[8]),
        .s_t(s_t), .s_f(s_f), .cout_t(cout_t), .cout_f(cout_f), .ki(ki), .ko(ko),
        .serial_a_t(1'b0), .serial_a_f(1'b0), .serial_b_t(1'b0), .serial_b_f(1'b0), .serial_s_t(), .serial_s_f(),
        .serial_ki(1'b0), .serial_ko(), .rst(rst)
    );
`else
    adder4 dut (
        .a_t(in_t[3:0]), .a_f(in_f[3:0]), .b_t(in_t[7:4]), .b_f(in_f[7:4]), .cin_t(in_t[8]), .cin_f(in_f[8]),
        .s_t(s_t), .s_f(s_f), .cout_t(cout_t), .cout_f(cout_f), .ki(ki), .ko(ko), .rst(rst)
    );
`endif

`ifdef REGISTER_PROBES
    // held_t and held_f, from cin down to a0, by the names that block/icarus.py found in the netlist
    `include "probes.vh"
    localparam PROBES = 1;
`else
    wire [INPUTS-1:0] held_t = 0;
    wire [INPUTS-1:0] held_f = 0;
    localparam PROBES = 0;
`endif

    // schedule drawn before time 0 moves
    integer operand [0:OPERANDS-1];
    integer order [0:WAVEFRONTS*INPUTS-1];
    integer gap [0:WAVEFRONTS*INPUTS-1];
    integer ki_delay [0:WAVEFRONTS-1];
    reg stalled [0:WAVEFRONTS-1];
    reg [31:0] state;

    // progress and figures
    reg running;
    reg [8*24-1:0] stall_phase;
    reg expect_data;
    reg [OUTPUTS-1:0] previous_t, previous_f;
    reg covered [0:OPERANDS-1];
    integer inputs_arrived, outputs_completed, results_taken, operands_sent;
    integer ko_falls;
    integer errors, data_stalls, null_stalls;
    realtime arrival [0:WAVEFRONTS-1];
    realtime ki_changed, latency, latency_max;
    integer pair_checks, early_checks, sum_checks, ko_checks, ki_checks, order_checks, register_checks;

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

    function [OUTPUTS-1:0] sum_of(input integer value);
        sum_of = value[3:0] + value[7:4] + value[8];
    endfunction

    // error kinds, counted apart
    localparam integer KINDS = 12;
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
        kind_name[7] = "overrun";
        kind_name[8] = "ko";
        kind_name[9] = "timeout";
        kind_name[10] = "settle";
        kind_name[11] = "ki";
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
        integer index, wavefront, step, pick, swap, stall;
        begin
            state = SEED;

            // operands in a shuffled order
            for (index = 0; index < OPERANDS; index = index + 1)
                operand[index] = index;
            for (index = OPERANDS - 1; index > 0; index = index - 1) begin
                draw(index + 1, pick);
                swap = operand[index];
                operand[index] = operand[pick];
                operand[pick] = swap;
            end

            // arrival order and gaps of every wavefront
            for (wavefront = 0; wavefront < WAVEFRONTS; wavefront = wavefront + 1) begin
                for (step = 0; step < INPUTS; step = step + 1)
                    order[wavefront*INPUTS + step] = step;
                for (step = INPUTS - 1; step > 0; step = step - 1) begin
                    draw(step + 1, pick);
                    swap = order[wavefront*INPUTS + step];
                    order[wavefront*INPUTS + step] = order[wavefront*INPUTS + pick];
                    order[wavefront*INPUTS + pick] = swap;
                end
                for (step = 0; step < INPUTS - 1; step = step + 1) begin
                    draw(GAP_SPREAD + 1, pick);
                    gap[wavefront*INPUTS + step] = GAP_MIN + pick;
                end

                // the last input waits longer than any path through the block, so an output set that does not
                // need it completes first and is caught
                gap[wavefront*INPUTS + INPUTS - 1] = SETTLE;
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

    task describe(input integer index, output [8*48-1:0] text);
        integer value;
        begin
            value = operand[index];
            $sformat(text, "operand %0d (a %0d b %0d cin %0d)", index, value[3:0], value[7:4], value[8]);
        end
    endtask

    task conclude;
        integer index, combinations;
        begin
            combinations = 0;
            for (index = 0; index < OPERANDS; index = index + 1)
                if (covered[index])
                    combinations = combinations + 1;
            $display("tb: count seed %0d", SEED);
            $display("tb: count probes %0d", PROBES);
            $display("tb: count combinations %0d", combinations);
            $display("tb: count operands_sent %0d", operands_sent);
            $display("tb: count results_taken %0d", results_taken);
            $display("tb: count data_stalls %0d", data_stalls);
            $display("tb: count null_stalls %0d", null_stalls);
            $display("tb: count pair_checks %0d", pair_checks);
            $display("tb: count early_checks %0d", early_checks);
            $display("tb: count sum_checks %0d", sum_checks);
            $display("tb: count order_checks %0d", order_checks);
            $display("tb: count ko_checks %0d", ko_checks);
            $display("tb: count ki_checks %0d", ki_checks);
            $display("tb: count register_checks %0d", register_checks);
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
    task check_pairs(input [8*8-1:0] name, input integer width, input [INPUTS-1:0] rail_t, input [INPUTS-1:0] rail_f);
        integer position;
        reg [8*64-1:0] text;
        begin
            for (position = 0; position < width; position = position + 1) begin
                pair_checks = pair_checks + 1;
                if (rail_t[position] === 1'b1 && rail_f[position] === 1'b1) begin
                    $sformat(text, "%0s pair %0d shows 11", name, position);
                    error("illegal", text);
                end else if (^{rail_t[position], rail_f[position]} === 1'bx) begin
                    $sformat(text, "%0s pair %0d shows %b%b", name, position, rail_t[position], rail_f[position]);
                    error("unknown", text);
                end
            end
        end
    endtask

    always @(in_t or in_f)
        if (running)
            check_pairs("input", INPUTS, in_t, in_f);

    always @(held_t or held_f)
        if (running && PROBES)
            check_pairs("register", INPUTS, held_t, held_f);

    // time from the later of the wavefront's last input and ki to the completion of the outputs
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
    always @(out_t or out_f) begin : outputs
        integer index;
        reg [8*48-1:0] what;
        reg [8*160-1:0] text;
        if (running) begin
            check_pairs("output", OUTPUTS, {4'b0, out_t}, {4'b0, out_f});
            index = outputs_completed / 2;
            if (index < OPERANDS)
                describe(index, what);
            else
                what = "no operand";

            // the output register moves only as ki asks, because the sink never changes ki inside a wavefront
            ki_checks = ki_checks + 1;
            if (ki === 1'b0 && ((~previous_t & out_t) || (~previous_f & out_f))) begin
                $sformat(text, "an output rail rose while ki was low, at %0s", what);
                error("ki", text);
            end
            if (ki === 1'b1 && ((previous_t & ~out_t) || (previous_f & ~out_f))) begin
                $sformat(text, "an output rail fell while ki was high, at %0s", what);
                error("ki", text);
            end

            if (expect_data) begin
                if ((previous_t & ~out_t) || (previous_f & ~out_f)) begin
                    $sformat(text, "an output rail fell before the DATA of %0s completed", what);
                    error("monotonic", text);
                end
                if ((out_t ^ out_f) === {OUTPUTS{1'b1}}) begin
                    early_checks = early_checks + 1;
                    if (inputs_arrived <= outputs_completed) begin
                        $sformat(text, "outputs completed DATA before every input of %0s arrived", what);
                        error("early", text);
                    end
                    measure;
                    sum_checks = sum_checks + 1;
                    order_checks = order_checks + 1;
                    if (index >= OPERANDS) begin
                        error("order", "outputs completed DATA after the last operand");
                    end else if (out_t !== sum_of(operand[index])) begin
                        $sformat(text, "%0s gave %0d against %0d", what, out_t, sum_of(operand[index]));
                        error("sum", text);
                    end else begin
                        covered[operand[index]] = 1;
                    end
                    results_taken = results_taken + 1;
                    outputs_completed = outputs_completed + 1;
                    expect_data = 0;
                end
            end else begin
                if ((~previous_t & out_t) || (~previous_f & out_f)) begin
                    $sformat(text, "an output rail rose before the NULL after %0s completed", what);
                    error("monotonic", text);
                end
                if (out_t === 0 && out_f === 0) begin
                    early_checks = early_checks + 1;
                    if (inputs_arrived <= outputs_completed) begin
                        $sformat(text, "outputs completed NULL before every input of the NULL after %0s arrived", what);
                        error("early", text);
                    end
                    measure;
                    outputs_completed = outputs_completed + 1;
                    expect_data = 1;
                end
            end
            previous_t = out_t;
            previous_f = out_f;
        end
    end

    // ko against the source's progress and the input register
    always @(ko) begin : acknowledge
        reg [8*48-1:0] what;
        reg [8*160-1:0] text;
        if (running) begin
            ko_checks = ko_checks + 1;
            if (ko_falls < OPERANDS)
                describe(ko_falls, what);
            else
                what = "no operand";
            if (ko === 1'b0) begin
                if (inputs_arrived < 2*ko_falls + 1) begin
                    $sformat(text, "ko fell before every input of %0s arrived", what);
                    error("ko", text);
                end
                order_checks = order_checks + 1;
                if (results_taken < ko_falls) begin
                    if (stall_phase != "")
                        $sformat(text, "ko took %0s while the sink, stalled %0s, had taken %0d results, so an operand was lost", what, stall_phase, results_taken);
                    else
                        $sformat(text, "ko took %0s while the sink had taken %0d results, so an operand was lost", what, results_taken);
                    error("overrun", text);
                end
                if (PROBES) begin
                    register_checks = register_checks + 1;
                    if ((held_t ^ held_f) !== {INPUTS{1'b1}} || ko_falls >= OPERANDS || held_t !== operand[ko_falls]) begin
                        $sformat(text, "ko fell while the input register held %b %b for %0s", held_t, held_f, what);
                        error("ko", text);
                    end
                end
                ko_falls = ko_falls + 1;
            end else if (ko === 1'b1) begin
                if (inputs_arrived < 2*ko_falls) begin
                    $sformat(text, "ko rose before every input of the NULL after %0s arrived", what);
                    error("ko", text);
                end
                if (PROBES) begin
                    register_checks = register_checks + 1;
                    if (held_t !== 0 || held_f !== 0) begin
                        $sformat(text, "ko rose while the input register held %b %b after %0s", held_t, held_f, what);
                        error("ko", text);
                    end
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

    // one wavefront, an input at a time
    task send(input integer wavefront, input integer value);
        integer step, position;
        begin
            for (step = 0; step < INPUTS; step = step + 1) begin
                #(gap[wavefront*INPUTS + step] / 1000.0);
                position = order[wavefront*INPUTS + step];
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
        reg [8*48-1:0] what;
        reg [8*160-1:0] text;
        begin
            for (index = 0; index < OPERANDS; index = index + 1) begin
                describe(index, what);

                send(2*index, operand[index]);
                operands_sent = operands_sent + 1;
                wait_ko(1'b0, ok);
                if (!ok) begin
                    $sformat(text, "ko did not fall within %0d ns after every input of %0s arrived", WAIT_LIMIT, what);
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
        reg [8*48-1:0] what;
        reg [8*160-1:0] text;
        begin
            for (index = 0; index < OPERANDS; index = index + 1) begin
                describe(index, what);
                stall_phase = stalled[2*index] ? "with ki held low" : "";
                #(ki_delay[2*index] / 1000.0);
                stall_phase = "";
                ki = 1;
                ki_changed = $realtime;
                wait_outputs(2*index + 1, ok);
                if (!ok) begin
                    $sformat(text, "outputs did not complete DATA within %0d ns of ki for %0s", WAIT_LIMIT, what);
                    error("timeout", text);
                    conclude;
                end

                stall_phase = stalled[2*index + 1] ? "with ki held high" : "";
                #(ki_delay[2*index + 1] / 1000.0);
                stall_phase = "";
                ki = 0;
                ki_changed = $realtime;
                wait_outputs(2*index + 2, ok);
                if (!ok) begin
                    $sformat(text, "outputs did not complete NULL within %0d ns of ki after %0s", WAIT_LIMIT, what);
                    error("timeout", text);
                    conclude;
                end
            end
        end
    endtask

    initial begin : run
        integer index;
        schedule;
        for (index = 0; index < OPERANDS; index = index + 1)
            covered[index] = 0;
        running = 0;
        expect_data = 1;
        inputs_arrived = 0;
        outputs_completed = 0;
        results_taken = 0;
        operands_sent = 0;
        ko_falls = 0;
        ki_changed = 0;
        stall_phase = "";
        latency_max = 0;
        errors = 0;
        pair_checks = 0;
        early_checks = 0;
        sum_checks = 0;
        ko_checks = 0;
        ki_checks = 0;
        order_checks = 0;
        register_checks = 0;

        // reset with NULL on the inputs and ki low
        in_t = 0;
        in_f = 0;
        ki = 0;
        rst = 1;
        #(RESET_TIME);
        if (out_t !== 0 || out_f !== 0)
            error("reset", "outputs are not NULL after reset");
        if (ko !== 1'b1)
            error("reset", "ko is not high after reset");
        if (PROBES && (held_t !== 0 || held_f !== 0))
            error("reset", "the input register is not NULL after reset");
        rst = 0;
        previous_t = out_t;
        previous_f = out_f;
        running = 1;

        fork
            source;
            sink;
        join

        // the run ends with every result taken and the outputs back at NULL
        #(RESET_TIME);
        if (out_t !== 0 || out_f !== 0 || ko !== 1'b1)
            error("order", "the outputs and ko did not stay at rest after the last operand");
        if (results_taken != OPERANDS)
            error("order", "the sink did not take one result for each operand");
        if (latency_max * 1000 >= SETTLE)
            error("settle", "the outputs took longer than the gap before each last input, so an early completion could hide");
        conclude;
    end

    initial begin
        #(RUN_LIMIT);
        error("timeout", "the run passed its limit of simulated time");
        conclude;
    end
endmodule
