// Test input for amstick.flow: the am_chain block with one cell the library does not have
// (am_nand_9), so the flow must stop at its first step that links the netlist.
module am_chain (a, y);
  input a;
  output y;
  wire n1;
  am_inv_1 u0 (.A(a), .Y(n1));
  am_nand_9 u1 (.A(n1), .B(n1), .Y(y));
endmodule
