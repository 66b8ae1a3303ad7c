// Three-state buffer as a value, with x where the output is not driven.
(* techmap_celltype = "$tribuf" *)
module map_tribuf #(parameter WIDTH = 1) (input [WIDTH-1:0] A, input EN, output [WIDTH-1:0] Y);
  assign Y = EN ? A : {WIDTH{1'bx}};
endmodule
