// Drives grpadff_sdfrsbp_1 through its set/reset priority (reset wins); prints q at each step.
`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0, sce = 0, scd = 0, rst_n = 0, set_n = 0;
  wire q, qn;
  grpadff_sdfrsbp_1 dut (.Q(q), .Q_N(qn), .CLK(clk), .D(d), .RESET_B(rst_n), .SCD(scd), .SCE(sce), .SET_B(set_n));
  initial begin
    #2 $display("q=%b", q);       // both low: reset wins, 0
    rst_n = 1;                    // reset released, set still low: 1 at once, no clock
    #2 $display("q=%b", q);
    set_n = 1;                    // set released: keeps 1
    #2 $display("q=%b", q);
    clk = 1;                      // edge with D = 0: 0
    #2 $display("q=%b", q);
    clk = 0; set_n = 0;           // set alone: 1
    #2 $display("q=%b", q);
    rst_n = 0;                    // reset joins: 0
    #2 $display("q=%b", q);
    $finish;
  end
endmodule
