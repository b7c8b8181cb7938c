// four filter channels, one for each delay code: an inverter drives the node X, which feeds a
// C-element directly and through a delay cell whose code comes from tie cells; a buffer drives
// each output
module brick7_block (x, y);
    input  [3:0] x;
    output [3:0] y;

    wire [3:0] node;
    wire [3:0] delayed;
    wire [3:0] filtered;
    wire [3:0] s0;
    wire [3:0] s1;

    // channel 0: code 0
    brick7__tielo  tie0_s0 (.LO(s0[0]));
    brick7__tielo  tie0_s1 (.LO(s1[0]));
    brick7__inv_1  inv0 (.A(x[0]), .Y(node[0]));
    brick7__dly2_1 dly0 (.A(node[0]), .S0(s0[0]), .S1(s1[0]), .Y(delayed[0]));
    brick7__cel2_1 cel0 (.A(node[0]), .B(delayed[0]), .Y(filtered[0]));
    brick7__buf_1  buf0 (.A(filtered[0]), .X(y[0]));

    // channel 1: code 1
    brick7__tiehi  tie1_s0 (.HI(s0[1]));
    brick7__tielo  tie1_s1 (.LO(s1[1]));
    brick7__inv_1  inv1 (.A(x[1]), .Y(node[1]));
    brick7__dly2_1 dly1 (.A(node[1]), .S0(s0[1]), .S1(s1[1]), .Y(delayed[1]));
    brick7__cel2_1 cel1 (.A(node[1]), .B(delayed[1]), .Y(filtered[1]));
    brick7__buf_1  buf1 (.A(filtered[1]), .X(y[1]));

    // channel 2: code 2
    brick7__tielo  tie2_s0 (.LO(s0[2]));
    brick7__tiehi  tie2_s1 (.HI(s1[2]));
    brick7__inv_1  inv2 (.A(x[2]), .Y(node[2]));
    brick7__dly2_2 dly2 (.A(node[2]), .S0(s0[2]), .S1(s1[2]), .Y(delayed[2]));
    brick7__cel2_1 cel2 (.A(node[2]), .B(delayed[2]), .Y(filtered[2]));
    brick7__buf_1  buf2 (.A(filtered[2]), .X(y[2]));

    // channel 3: code 3
    brick7__tiehi  tie3_s0 (.HI(s0[3]));
    brick7__tiehi  tie3_s1 (.HI(s1[3]));
    brick7__inv_1  inv3 (.A(x[3]), .Y(node[3]));
    brick7__dly2_2 dly3 (.A(node[3]), .S0(s0[3]), .S1(s1[3]), .Y(delayed[3]));
    brick7__cel2_1 cel3 (.A(node[3]), .B(delayed[3]), .Y(filtered[3]));
    brick7__buf_1  buf3 (.A(filtered[3]), .X(y[3]));
endmodule
