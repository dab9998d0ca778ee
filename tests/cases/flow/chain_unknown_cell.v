// Test input for amstick.flow: the am_chain block's ports with one cell the library does not have
// (am_nand_9), so the flow must stop at its first step that links the netlist.
module am_chain (a, en0, en1, y, z);
  input a;
  input en0;
  input en1;
  output y;
  output z;
  wire n1;
  am_inv_1 u0 (.A(a), .Y(n1));
  am_nand_9 u1 (.A(n1), .B(n1), .Y(y));
  am_einvp_1 t0 (.A(n1), .TE(en0), .Z(z));
  am_einvp_1 t1 (.A(n1), .TE(en1), .Z(z));
endmodule
