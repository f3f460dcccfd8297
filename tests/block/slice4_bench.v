`timescale 1ns/1ps

module slice4_bench;
    localparam CASES = 512, LIMIT = 100;
    localparam CLEARED = 0, RELEASED = 1, TAKEN_DATA = 2, TAKEN_NULL = 3;
    localparam OUTPUT_DATA = 4, OUTPUT_NULL = 5;

    reg [3:0] a0, a1, b0, b1;
    reg cin0, cin1, ack1, ack2, ko;
    wire [3:0] s0, s1;
    wire cout0, cout1;
    integer checks = 0, failed = 0, cases = 0, sent;
    reg running = 1'b0, stopped = 1'b0, done;
    reg [4:0] expected;

`ifdef TIED_CARRY
    // design review case S1, which must fail
    wire carry_in0 = 1'b1;
`else
    wire carry_in0 = cin0;
`endif

    slice4 dut (.a0(a0), .a1(a1), .b0(b0), .b1(b1), .cin0(carry_in0), .cin1(cin1),
        .s0(s0), .s1(s1), .cout0(cout0), .cout1(cout1), .ack1(ack1), .ack2(ack2));

    // rails of both register stages, carry above the bits
    wire [8:0] stage1_rail0 = {dut.carry0[0], dut.rb0, dut.ra0};
    wire [8:0] stage1_rail1 = {dut.carry1[0], dut.rb1, dut.ra1};
    wire [4:0] stage2_rail0 = {cout0, s0};
    wire [4:0] stage2_rail1 = {cout1, s1};

    wire stage1_data = &(stage1_rail0 | stage1_rail1) === 1'b1;
    wire stage1_null = {stage1_rail0, stage1_rail1} === 18'b0;
    wire stage2_data = &(stage2_rail0 | stage2_rail1) === 1'b1;
    wire stage2_null = {stage2_rail0, stage2_rail1} === 10'b0;

    // completion of stage 1, the acknowledge to the sender
    always @(stage1_data, stage1_null)
        if (stage1_data)
            ko <= #1 1'b1;
        else if (stage1_null)
            ko <= #1 1'b0;

    // completion of stage 2, the acknowledge into stage 1
    always @(stage2_data, stage2_null, running)
        if (running && stage2_data)
            ack1 <= #1 1'b1;
        else if (running && stage2_null)
            ack1 <= #1 1'b0;

    // both rails high
    always @(stage1_rail0, stage1_rail1, stage2_rail0, stage2_rail1) begin
        if (|(stage1_rail0 & stage1_rail1) === 1'b1) begin
            failed = failed + 1;
            $display("%0t: stage 1 has both rails high, rail 0 %b rail 1 %b",
                $time, stage1_rail0, stage1_rail1);
        end
        if (|(stage2_rail0 & stage2_rail1) === 1'b1) begin
            failed = failed + 1;
            $display("%0t: stage 2 has both rails high, rail 0 %b rail 1 %b",
                $time, stage2_rail0, stage2_rail1);
        end
    end

    function reached(input integer condition);
        case (condition)
            CLEARED: reached = stage1_null && stage2_null;
            RELEASED: reached = ack1 === 1'b0 && ko === 1'b0;
            TAKEN_DATA: reached = ko === 1'b1;
            TAKEN_NULL: reached = ko === 1'b0;
            OUTPUT_DATA: reached = stage2_data;
            OUTPUT_NULL: reached = stage2_null;
            default: reached = 1'b0;
        endcase
    endfunction

    // The limit counts steps of 1 ns, so a stalled pipeline ends the run
    // whatever the speed of the machine. The receiver waits twice as long,
    // so that the sender names a wave that stalls in stage 1.
    task automatic await(input integer condition, input integer limit, output reg reached_in_time);
        integer steps;
        begin
            for (steps = 0; steps < limit && !reached(condition); steps = steps + 1)
                #1;
            reached_in_time = reached(condition);
        end
    endtask

    task stop;
        if (!stopped) begin
            stopped = 1'b1;
            $display("cases %0d checks %0d failed %0d", cases, checks, failed);
            $finish(0);
        end
    endtask

    // Every later wave waits behind a stalled one, so the run ends here.
    task automatic stall(input string what);
        begin
            failed = failed + 1;
            $display("%0t: %0s never completes", $time, what);
            stop;
        end
    endtask

    initial begin
        // power-up
        #1 checks = checks + 1;
        if ({stage1_rail0, stage1_rail1, stage2_rail0, stage2_rail1} !== 28'bx) begin
            failed = failed + 1;
            $display("power-up: stage 1 rail 0 %b rail 1 %b, stage 2 rail 0 %b rail 1 %b, not all x",
                stage1_rail0, stage1_rail1, stage2_rail0, stage2_rail1);
        end

        // clear
        {a0, a1, b0, b1, cin0, cin1} = 18'b0;
        ack1 = 1'b1;
        ack2 = 1'b1;
        await(CLEARED, LIMIT, done);
        checks = checks + 1;
        if (!done) begin
            failed = failed + 1;
            $display("%0t: clear leaves stage 1 rail 0 %b rail 1 %b, stage 2 rail 0 %b rail 1 %b",
                $time, stage1_rail0, stage1_rail1, stage2_rail0, stage2_rail1);
        end

        // release, the receiver first
        #1 ack2 = 1'b0;
        #1 running = 1'b1;
        await(RELEASED, LIMIT, done);
        if (!done)
            stall("release of ack1");

        fork
            // sender
            for (sent = 0; sent < CASES; sent = sent + 1) begin
                #1 {a1, b1, cin1} = sent[8:0];
                {a0, b0, cin0} = ~sent[8:0];
                await(TAKEN_DATA, LIMIT, done);
                if (!done)
                    stall($sformatf("DATA wave %0d into stage 1", sent));
                #1 {a0, a1, b0, b1, cin0, cin1} = 18'b0;
                await(TAKEN_NULL, LIMIT, done);
                if (!done)
                    stall($sformatf("NULL wave %0d into stage 1", sent));
            end

            // receiver
            while (cases < CASES) begin : receiver
                reg output_done;
                await(OUTPUT_DATA, 2 * LIMIT, output_done);
                if (!output_done)
                    stall($sformatf("DATA wave %0d out of stage 2", cases));
                expected = cases[8:5] + cases[4:1] + cases[0];
                checks = checks + 1;
                if ({cout1, s1} !== expected || {cout0, s0} !== ~expected) begin
                    failed = failed + 1;
                    $display("%0t: %0d + %0d + %0d gives rail 0 %b rail 1 %b, not %0d",
                        $time, cases[8:5], cases[4:1], cases[0], {cout0, s0}, {cout1, s1}, expected);
                end
                cases = cases + 1;
                #1 ack2 = 1'b1;
                await(OUTPUT_NULL, 2 * LIMIT, output_done);
                if (!output_done)
                    stall($sformatf("NULL wave %0d out of stage 2", cases - 1));
                #1 ack2 = 1'b0;
            end
        join
        stop;
    end
endmodule
