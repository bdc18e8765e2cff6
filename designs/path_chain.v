// A chain of AOI and inverting stages, one stage a module, so that abc maps each alone.

(* keep_hierarchy *)
module aoi_stage (a1, a2, b1, y);
  input a1, a2, b1;
  output y;
  assign y = ~((a1 & a2) | b1);
endmodule

(* keep_hierarchy *)
module inv_stage (a, y);
  input a;
  output y;
  assign y = ~a;
endmodule

module path_chain (in, a1, a2, b1, b2, c1, c2, out);
  input in, a1, a2, b1, b2, c1, c2;
  output out;
  wire n1, n2, n3, n4, n5, n6;

  aoi_stage s1 (.a1(a1), .a2(a2), .b1(in), .y(n1));
  inv_stage s2 (.a(n1), .y(n2));
  aoi_stage s3 (.a1(n2), .a2(b2), .b1(b1), .y(n3));
  aoi_stage s4 (.a1(c1), .a2(c2), .b1(n3), .y(n4));
  inv_stage s5 (.a(n4), .y(n5));
  inv_stage s6 (.a(n5), .y(n6));
  inv_stage s7 (.a(n6), .y(out));
endmodule
