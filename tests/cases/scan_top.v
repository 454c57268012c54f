module top (clk, d, rst_n, q, q_h);
  input clk, d, rst_n;
  output q, q_h;
  wire qn, qn_h;
  grpadff_dfrbp_1 ff0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(qn));
  grpadff_dfrbp_1_h ff1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_h), .Q_N(qn_h));
endmodule
