// a21oi into a flop, which no library of ours can map
module path_with_flop (clk, in, a1, a2, out);
  input clk, in, a1, a2;
  output reg out;
  wire n1;

  assign n1 = ~((a1 & a2) | in);
  always @(posedge clk) out <= n1;
endmodule
