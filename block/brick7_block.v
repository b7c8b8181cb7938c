// four filter channels, one for each delay code: an inverter drives the node X, which feeds a
// C-element directly and through a delay cell whose code comes from a tie cell; a buffer drives
// a flip-flop, which registers the channel's output on clk. Channels 2 and 3, whose delay cells
// are of drive 2, use the inverter and buffer of drive 2.
module brick7_block (clk, x, y, en, code, dco);
    input        clk;
    input  [3:0] x;
    output [3:0] y;

    wire [3:0] node;
    wire [3:0] delayed;
    wire [3:0] filtered;
    wire [3:0] buffered;
    wire [3:0] hi;
    wire [3:0] lo;

    // channel 0: code 0
    brick7__tie_1  tie0 (.HI(hi[0]), .LO(lo[0]));
    brick7__inv_1  inv0 (.A(x[0]), .Y(node[0]));
    brick7__dly2_1 dly0 (.A(node[0]), .S0(lo[0]), .S1(lo[0]), .Y(delayed[0]));
    brick7__cel2_1 cel0 (.A(node[0]), .B(delayed[0]), .Y(filtered[0]));
    brick7__buf_1  buf0 (.A(filtered[0]), .X(buffered[0]));
    brick7__dff_1  reg0 (.CLK(clk), .D(buffered[0]), .Q(y[0]));

    // channel 1: code 1
    brick7__tie_1  tie1 (.HI(hi[1]), .LO(lo[1]));
    brick7__inv_1  inv1 (.A(x[1]), .Y(node[1]));
    brick7__dly2_1 dly1 (.A(node[1]), .S0(hi[1]), .S1(lo[1]), .Y(delayed[1]));
    brick7__cel2_1 cel1 (.A(node[1]), .B(delayed[1]), .Y(filtered[1]));
    brick7__buf_1  buf1 (.A(filtered[1]), .X(buffered[1]));
    brick7__dff_1  reg1 (.CLK(clk), .D(buffered[1]), .Q(y[1]));

    // channel 2: code 2
    brick7__tie_1  tie2 (.HI(hi[2]), .LO(lo[2]));
    brick7__inv_2  inv2 (.A(x[2]), .Y(node[2]));
    brick7__dly2_2 dly2 (.A(node[2]), .S0(lo[2]), .S1(hi[2]), .Y(delayed[2]));
    brick7__cel2_1 cel2 (.A(node[2]), .B(delayed[2]), .Y(filtered[2]));
    brick7__buf_2  buf2 (.A(filtered[2]), .X(buffered[2]));
    brick7__dff_1  reg2 (.CLK(clk), .D(buffered[2]), .Q(y[2]));

    // channel 3: code 3
    brick7__tie_1  tie3 (.HI(hi[3]), .LO(lo[3]));
    brick7__inv_2  inv3 (.A(x[3]), .Y(node[3]));
    brick7__dly2_2 dly3 (.A(node[3]), .S0(hi[3]), .S1(hi[3]), .Y(delayed[3]));
    brick7__cel2_1 cel3 (.A(node[3]), .B(delayed[3]), .Y(filtered[3]));
    brick7__buf_2  buf3 (.A(filtered[3]), .X(buffered[3]));
    brick7__dff_1  reg3 (.CLK(clk), .D(buffered[3]), .Q(y[3]));

    // DCO: a NAND2 closes a ring of four delay cells, each with its own two bits of the code word
    input        en;
    input  [7:0] code;
    output       dco;

    wire   [4:0] ring;

    brick7__nand2_1 dco_nand (.A(en), .B(ring[4]), .Y(ring[0]));
    brick7__dly2_1  dco_stage1 (.A(ring[0]), .S0(code[0]), .S1(code[1]), .Y(ring[1]));
    brick7__dly2_1  dco_stage2 (.A(ring[1]), .S0(code[2]), .S1(code[3]), .Y(ring[2]));
    brick7__dly2_1  dco_stage3 (.A(ring[2]), .S0(code[4]), .S1(code[5]), .Y(ring[3]));
    brick7__dly2_1  dco_stage4 (.A(ring[3]), .S0(code[6]), .S1(code[7]), .Y(ring[4]));
    brick7__buf_1   dco_buf (.A(ring[4]), .X(dco));
endmodule
