`timescale 1ns/1ps

module th22_bench;
    reg A, B;
    wire Y;
    integer checks = 0, failed = 0;

    TH22_1 dut (.A(A), .B(B), .Y(Y));

    task apply(input a, input b, input expected, input [8*40-1:0] step);
        begin
            A = a;
            B = b;
            #1;
            checks = checks + 1;
            if (Y !== expected) begin
                failed = failed + 1;
                $display("%0s: A=%b B=%b gives Y=%b, not %b", step, A, B, Y, expected);
            end
        end
    endtask

    // The last step could only hold 0, but the model goes to x on any
    // unknown input.
    initial begin
        apply(1'bx, 1'bx, 1'bx, "power-up");
        apply(1'b1, 1'b0, 1'bx, "hold x on 10");
        apply(1'b0, 1'b0, 1'b0, "reset");
        apply(1'b1, 1'b0, 1'b0, "hold 0 on 10");
        apply(1'b0, 1'b1, 1'b0, "hold 0 on 01");
        apply(1'b1, 1'b1, 1'b1, "set");
        apply(1'b1, 1'b0, 1'b1, "hold 1 on 10");
        apply(1'b0, 1'b1, 1'b1, "hold 1 on 01");
        apply(1'b1, 1'bx, 1'bx, "x input from 1");
        apply(1'b1, 1'b1, 1'b1, "set from x");
        apply(1'b0, 1'bz, 1'bx, "z input from 1");
        apply(1'b0, 1'b0, 1'b0, "reset from x");
        apply(1'b0, 1'bx, 1'bx, "x input from 0");
        $display("checks %0d failed %0d", checks, failed);
    end
endmodule
