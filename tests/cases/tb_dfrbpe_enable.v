// Drives grpadff_dfrbpe_1: DE = 0 keeps Q against D, DE = 1 loads D; prints q after each edge.
`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0, de = 0, rst_n = 0;
  wire q, qn;
  grpadff_dfrbpe_1 dut (.Q(q), .Q_N(qn), .CLK(clk), .D(d), .DE(de), .RESET_B(rst_n));
  always #5 clk = ~clk;  // rising edges at 5, 15, 25, 35
  initial begin
    #2 rst_n = 1; d = 1;          // edge 5: DE = 0, q keeps the reset 0
    #6 $display("q=%b", q);
    #1 de = 1;                    // edge 15: loads 1
    #8 $display("q=%b", q);
    #1 d = 0; de = 0;             // edge 25: keeps 1 against D = 0
    #9 $display("q=%b", q);
    #1 de = 1;                    // edge 35: loads 0
    #9 $display("q=%b", q);
    $finish;
  end
endmodule
