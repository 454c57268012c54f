// Drives grpadff_dfrbp_1 with D changing DELTA ns before the rising CLK edge at 20 ns.
`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0, rst_n = 0;
  wire q, qn;
  grpadff_dfrbp_1 dut (.Q(q), .Q_N(qn), .CLK(clk), .D(d), .RESET_B(rst_n));
  initial begin
    #2 rst_n = 1;
    #(18 - `DELTA) d = 1;
    #(`DELTA) clk = 1;
    #5 $display("q=%b", q);
    $finish;
  end
endmodule
