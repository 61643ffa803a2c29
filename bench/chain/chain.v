// The 16T carry chain of lexadd_block's ripple adder, between its registers.
module carry_chain (clk, cin_d, a_d, b_d, sum_q, cout_q, cmos_sum_q, cmos_cout_q);
  input clk;
  input cin_d;
  input [7:0] a_d;
  input [7:0] b_d;
  output [7:0] sum_q;
  output cout_q;
  output cmos_sum_q;
  output cmos_cout_q;

  wire [8:0] carry;
  wire [7:0] a;
  wire [7:0] b;
  wire [7:0] sum;
  wire cmos_sum;
  wire cmos_cout;

  // CIN REGISTER
  sky130_fd_sc_hd__dfxtp_1 cin_reg (.CLK(clk), .D(cin_d), .Q(carry[0]));

  // OPERAND REGISTERS
  sky130_fd_sc_hd__dfxtp_1 a_reg_0 (.CLK(clk), .D(a_d[0]), .Q(a[0]));
  sky130_fd_sc_hd__dfxtp_1 a_reg_1 (.CLK(clk), .D(a_d[1]), .Q(a[1]));
  sky130_fd_sc_hd__dfxtp_1 a_reg_2 (.CLK(clk), .D(a_d[2]), .Q(a[2]));
  sky130_fd_sc_hd__dfxtp_1 a_reg_3 (.CLK(clk), .D(a_d[3]), .Q(a[3]));
  sky130_fd_sc_hd__dfxtp_1 a_reg_4 (.CLK(clk), .D(a_d[4]), .Q(a[4]));
  sky130_fd_sc_hd__dfxtp_1 a_reg_5 (.CLK(clk), .D(a_d[5]), .Q(a[5]));
  sky130_fd_sc_hd__dfxtp_1 a_reg_6 (.CLK(clk), .D(a_d[6]), .Q(a[6]));
  sky130_fd_sc_hd__dfxtp_1 a_reg_7 (.CLK(clk), .D(a_d[7]), .Q(a[7]));
  sky130_fd_sc_hd__dfxtp_1 b_reg_0 (.CLK(clk), .D(b_d[0]), .Q(b[0]));
  sky130_fd_sc_hd__dfxtp_1 b_reg_1 (.CLK(clk), .D(b_d[1]), .Q(b[1]));
  sky130_fd_sc_hd__dfxtp_1 b_reg_2 (.CLK(clk), .D(b_d[2]), .Q(b[2]));
  sky130_fd_sc_hd__dfxtp_1 b_reg_3 (.CLK(clk), .D(b_d[3]), .Q(b[3]));
  sky130_fd_sc_hd__dfxtp_1 b_reg_4 (.CLK(clk), .D(b_d[4]), .Q(b[4]));
  sky130_fd_sc_hd__dfxtp_1 b_reg_5 (.CLK(clk), .D(b_d[5]), .Q(b[5]));
  sky130_fd_sc_hd__dfxtp_1 b_reg_6 (.CLK(clk), .D(b_d[6]), .Q(b[6]));
  sky130_fd_sc_hd__dfxtp_1 b_reg_7 (.CLK(clk), .D(b_d[7]), .Q(b[7]));

  // ADDER
  lexadd__fa_hybrid16_1 bit_0 (.A(a[0]), .B(b[0]), .CIN(carry[0]), .COUT(carry[1]), .SUM(sum[0]));
  lexadd__fa_hybrid16_1 bit_1 (.A(a[1]), .B(b[1]), .CIN(carry[1]), .COUT(carry[2]), .SUM(sum[1]));
  lexadd__fa_hybrid16_1 bit_2 (.A(a[2]), .B(b[2]), .CIN(carry[2]), .COUT(carry[3]), .SUM(sum[2]));
  lexadd__fa_hybrid16_1 bit_3 (.A(a[3]), .B(b[3]), .CIN(carry[3]), .COUT(carry[4]), .SUM(sum[3]));
  lexadd__fa_hybrid16_1 bit_4 (.A(a[4]), .B(b[4]), .CIN(carry[4]), .COUT(carry[5]), .SUM(sum[4]));
  lexadd__fa_hybrid16_1 bit_5 (.A(a[5]), .B(b[5]), .CIN(carry[5]), .COUT(carry[6]), .SUM(sum[5]));
  lexadd__fa_hybrid16_1 bit_6 (.A(a[6]), .B(b[6]), .CIN(carry[6]), .COUT(carry[7]), .SUM(sum[6]));
  lexadd__fa_hybrid16_1 bit_7 (.A(a[7]), .B(b[7]), .CIN(carry[7]), .COUT(carry[8]), .SUM(sum[7]));

  // 28T BIT 0, which the cin register also feeds in lexadd_block
  lexadd__fa_cmos28_1 cmos_0 (.A(a[0]), .B(b[0]), .CIN(carry[0]), .COUT(cmos_cout), .SUM(cmos_sum));
  sky130_fd_sc_hd__dfxtp_1 cmos_cout_reg (.CLK(clk), .D(cmos_cout), .Q(cmos_cout_q));
  sky130_fd_sc_hd__dfxtp_1 cmos_sum_reg (.CLK(clk), .D(cmos_sum), .Q(cmos_sum_q));

  // RESULT REGISTERS
  sky130_fd_sc_hd__dfxtp_1 sum_reg_0 (.CLK(clk), .D(sum[0]), .Q(sum_q[0]));
  sky130_fd_sc_hd__dfxtp_1 sum_reg_1 (.CLK(clk), .D(sum[1]), .Q(sum_q[1]));
  sky130_fd_sc_hd__dfxtp_1 sum_reg_2 (.CLK(clk), .D(sum[2]), .Q(sum_q[2]));
  sky130_fd_sc_hd__dfxtp_1 sum_reg_3 (.CLK(clk), .D(sum[3]), .Q(sum_q[3]));
  sky130_fd_sc_hd__dfxtp_1 sum_reg_4 (.CLK(clk), .D(sum[4]), .Q(sum_q[4]));
  sky130_fd_sc_hd__dfxtp_1 sum_reg_5 (.CLK(clk), .D(sum[5]), .Q(sum_q[5]));
  sky130_fd_sc_hd__dfxtp_1 sum_reg_6 (.CLK(clk), .D(sum[6]), .Q(sum_q[6]));
  sky130_fd_sc_hd__dfxtp_1 sum_reg_7 (.CLK(clk), .D(sum[7]), .Q(sum_q[7]));
  sky130_fd_sc_hd__dfxtp_1 cout_reg (.CLK(clk), .D(carry[8]), .Q(cout_q));
endmodule
