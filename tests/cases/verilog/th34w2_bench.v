`timescale 1ns/1ps

module th34w2_bench;
    reg A, B, C, D;
    wire Y;
    integer checks = 0, failed = 0, state, code, weight;
    reg expected;

    TH34W2_1 dut (.A(A), .B(B), .C(C), .D(D), .Y(Y));

    // each vector from x, 0 and 1
    initial begin
        for (state = 0; state < 3; state = state + 1)
            for (code = 0; code < 16; code = code + 1) begin
                {A, B, C, D} = state == 0 ? 4'bx000 : state == 1 ? 4'b0000 : 4'b1111;
                #1 {A, B, C, D} = code;
                weight = 2 * code[3] + code[2] + code[1] + code[0];
                expected = weight >= 3 ? 1'b1 : weight == 0 ? 1'b0 : state == 0 ? 1'bx : state == 1 ? 1'b0 : 1'b1;
                #1 checks = checks + 1;
                if (Y !== expected) begin
                    failed = failed + 1;
                    $display("from state %0d, ABCD=%b gives Y=%b, not %b", state, {A, B, C, D}, Y, expected);
                end
            end
        $display("checks %0d failed %0d", checks, failed);
    end
endmodule
