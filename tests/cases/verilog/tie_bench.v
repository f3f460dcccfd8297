`timescale 1ns/1ps

module tie_bench;
    wire HI, LO;
    integer checks = 0, failed = 0;

    TIEHI high (.HI(HI));
    TIELO low (.LO(LO));

    task check(input value, input expected, input [8*8-1:0] name);
        begin
            checks = checks + 1;
            if (value !== expected) begin
                failed = failed + 1;
                $display("%0s is %b, not %b", name, value, expected);
            end
        end
    endtask

    initial begin
        #1;
        check(HI, 1'b1, "HI");
        check(LO, 1'b0, "LO");
        $display("checks %0d failed %0d", checks, failed);
    end
endmodule
