// A D flop with asynchronous active-low reset, behavioural: Yosys dfflibmap must map it onto grpadff_dfrbp_1.
module capture (input clk, input rst_n, input d, output reg q);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0; else q <= d;
endmodule
