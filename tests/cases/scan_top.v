module top (clk, d, rst_n, q);
  input clk, d, rst_n;
  output q;
  wire qn;
  grpadff_dfrbp_1 ff0 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(qn));
endmodule
