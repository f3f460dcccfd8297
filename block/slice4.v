`timescale 1ns/1ps

// No instance names VPWR or VGND. block/flow.tcl joins them to the supply pins of every cell.
module slice4 (a0, a1, b0, b1, cin0, cin1, s0, s1, cout0, cout1, ack1, ack2, VPWR, VGND);
    input [3:0] a0, a1, b0, b1;
    input cin0, cin1;
    output [3:0] s0, s1;
    output cout0, cout1;
    input ack1, ack2;
    inout VPWR, VGND;

    wire request1, request2;
    wire [3:0] ra0, ra1, rb0, rb1, sum0, sum1;
    wire [4:0] carry0, carry1;

    // requests
    INV_1 request1_inverter (.A(ack1), .Y(request1));
    INV_1 request2_inverter (.A(ack2), .Y(request2));

    // register stage 1
    TH22_1 stage1_a0_0 (.A(a0[0]), .B(request1), .Y(ra0[0]));
    TH22_1 stage1_b0_0 (.A(b0[0]), .B(request1), .Y(rb0[0]));
    TH22_1 stage1_a1_0 (.A(a1[0]), .B(request1), .Y(ra1[0]));
    TH22_1 stage1_b1_0 (.A(b1[0]), .B(request1), .Y(rb1[0]));
    TH22_1 stage1_a0_1 (.A(a0[1]), .B(request1), .Y(ra0[1]));
    TH22_1 stage1_b0_1 (.A(b0[1]), .B(request1), .Y(rb0[1]));
    TH22_1 stage1_a1_1 (.A(a1[1]), .B(request1), .Y(ra1[1]));
    TH22_1 stage1_b1_1 (.A(b1[1]), .B(request1), .Y(rb1[1]));
    TH22_1 stage1_a0_2 (.A(a0[2]), .B(request1), .Y(ra0[2]));
    TH22_1 stage1_b0_2 (.A(b0[2]), .B(request1), .Y(rb0[2]));
    TH22_1 stage1_a1_2 (.A(a1[2]), .B(request1), .Y(ra1[2]));
    TH22_1 stage1_b1_2 (.A(b1[2]), .B(request1), .Y(rb1[2]));
    TH22_1 stage1_a0_3 (.A(a0[3]), .B(request1), .Y(ra0[3]));
    TH22_1 stage1_b0_3 (.A(b0[3]), .B(request1), .Y(rb0[3]));
    TH22_1 stage1_a1_3 (.A(a1[3]), .B(request1), .Y(ra1[3]));
    TH22_1 stage1_b1_3 (.A(b1[3]), .B(request1), .Y(rb1[3]));
    TH22_1 stage1_cin0 (.A(cin0), .B(request1), .Y(carry0[0]));
    TH22_1 stage1_cin1 (.A(cin1), .B(request1), .Y(carry1[0]));

    // adder
    TH23_1 carry0_0 (.A(ra0[0]), .B(rb0[0]), .C(carry0[0]), .Y(carry0[1]));
    TH23_1 carry1_0 (.A(ra1[0]), .B(rb1[0]), .C(carry1[0]), .Y(carry1[1]));
    TH34W2_1 sum0_0 (.A(carry1[1]), .B(ra0[0]), .C(rb0[0]), .D(carry0[0]), .Y(sum0[0]));
    TH34W2_1 sum1_0 (.A(carry0[1]), .B(ra1[0]), .C(rb1[0]), .D(carry1[0]), .Y(sum1[0]));
    TH23_1 carry0_1 (.A(ra0[1]), .B(rb0[1]), .C(carry0[1]), .Y(carry0[2]));
    TH23_1 carry1_1 (.A(ra1[1]), .B(rb1[1]), .C(carry1[1]), .Y(carry1[2]));
    TH34W2_1 sum0_1 (.A(carry1[2]), .B(ra0[1]), .C(rb0[1]), .D(carry0[1]), .Y(sum0[1]));
    TH34W2_1 sum1_1 (.A(carry0[2]), .B(ra1[1]), .C(rb1[1]), .D(carry1[1]), .Y(sum1[1]));
    TH23_1 carry0_2 (.A(ra0[2]), .B(rb0[2]), .C(carry0[2]), .Y(carry0[3]));
    TH23_1 carry1_2 (.A(ra1[2]), .B(rb1[2]), .C(carry1[2]), .Y(carry1[3]));
    TH34W2_1 sum0_2 (.A(carry1[3]), .B(ra0[2]), .C(rb0[2]), .D(carry0[2]), .Y(sum0[2]));
    TH34W2_1 sum1_2 (.A(carry0[3]), .B(ra1[2]), .C(rb1[2]), .D(carry1[2]), .Y(sum1[2]));
    TH23_1 carry0_3 (.A(ra0[3]), .B(rb0[3]), .C(carry0[3]), .Y(carry0[4]));
    TH23_1 carry1_3 (.A(ra1[3]), .B(rb1[3]), .C(carry1[3]), .Y(carry1[4]));
    TH34W2_1 sum0_3 (.A(carry1[4]), .B(ra0[3]), .C(rb0[3]), .D(carry0[3]), .Y(sum0[3]));
    TH34W2_1 sum1_3 (.A(carry0[4]), .B(ra1[3]), .C(rb1[3]), .D(carry1[3]), .Y(sum1[3]));

    // register stage 2
    TH22_1 stage2_s0_0 (.A(sum0[0]), .B(request2), .Y(s0[0]));
    TH22_1 stage2_s1_0 (.A(sum1[0]), .B(request2), .Y(s1[0]));
    TH22_1 stage2_s0_1 (.A(sum0[1]), .B(request2), .Y(s0[1]));
    TH22_1 stage2_s1_1 (.A(sum1[1]), .B(request2), .Y(s1[1]));
    TH22_1 stage2_s0_2 (.A(sum0[2]), .B(request2), .Y(s0[2]));
    TH22_1 stage2_s1_2 (.A(sum1[2]), .B(request2), .Y(s1[2]));
    TH22_1 stage2_s0_3 (.A(sum0[3]), .B(request2), .Y(s0[3]));
    TH22_1 stage2_s1_3 (.A(sum1[3]), .B(request2), .Y(s1[3]));
    TH22_1 stage2_cout0 (.A(carry0[4]), .B(request2), .Y(cout0));
    TH22_1 stage2_cout1 (.A(carry1[4]), .B(request2), .Y(cout1));
endmodule
