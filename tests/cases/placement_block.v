module placement_block (clk, rst_n, en, d, y, q);
  input clk;
  input rst_n;
  input en;
  input [5:0] d;
  output [5:0] y;
  output q;

  wire rst_b;
  wire [5:0] s;
  wire [5:0] n;
  wire [5:0] a;

  sg13g2_buf_1 reset_buffer (.A(rst_n), .X(rst_b));

  sg13g2_dfrbpq_1 stage_0 (.CLK(clk), .RESET_B(rst_b), .D(d[0]), .Q(s[0]));
  sg13g2_dfrbpq_1 stage_1 (.CLK(clk), .RESET_B(rst_b), .D(d[1]), .Q(s[1]));
  sg13g2_dfrbpq_1 stage_2 (.CLK(clk), .RESET_B(rst_b), .D(d[2]), .Q(s[2]));
  sg13g2_dfrbpq_1 stage_3 (.CLK(clk), .RESET_B(rst_b), .D(d[3]), .Q(s[3]));
  sg13g2_dfrbpq_1 stage_4 (.CLK(clk), .RESET_B(rst_b), .D(d[4]), .Q(s[4]));
  sg13g2_dfrbpq_1 stage_5 (.CLK(clk), .RESET_B(rst_b), .D(d[5]), .Q(s[5]));

  sg13g2_nand2_1 gate_0 (.A(s[0]), .B(en), .Y(n[0]));
  sg13g2_nand2_1 gate_1 (.A(s[1]), .B(en), .Y(n[1]));
  sg13g2_nand2_1 gate_2 (.A(s[2]), .B(en), .Y(n[2]));
  sg13g2_nor2_1 gate_3 (.A(s[3]), .B(en), .Y(n[3]));
  sg13g2_nor2_1 gate_4 (.A(s[4]), .B(en), .Y(n[4]));
  sg13g2_nor2_1 gate_5 (.A(s[5]), .B(en), .Y(n[5]));

  sg13g2_inv_1 drive_0 (.A(n[0]), .Y(a[0]));
  sg13g2_inv_1 drive_1 (.A(n[1]), .Y(a[1]));
  sg13g2_inv_1 drive_2 (.A(n[2]), .Y(a[2]));
  sg13g2_inv_1 drive_3 (.A(n[3]), .Y(a[3]));
  sg13g2_inv_1 drive_4 (.A(n[4]), .Y(a[4]));
  sg13g2_inv_1 drive_5 (.A(n[5]), .Y(a[5]));

  MOLT_LSHV_X1 shift_0 (.A(a[0]), .Y(y[0]));
  MOLT_LSHV_X1 shift_1 (.A(a[1]), .Y(y[1]));
  MOLT_LSHV_X1 shift_2 (.A(a[2]), .Y(y[2]));
  MOLT_LSHV_X1 shift_3 (.A(a[3]), .Y(y[3]));
  MOLT_LSHV_X1 shift_4 (.A(a[4]), .Y(y[4]));
  MOLT_LSHV_X1 shift_5 (.A(a[5]), .Y(y[5]));

  MOLT_TAPH tap_0 ();
  MOLT_TAPH tap_1 ();
  MOLT_TAPH tap_2 ();

  sg13g2_buf_1 core_buffer (.A(s[5]), .X(q));
endmodule
