// Test input for amstick.block.spec.check_ports_against_spec: the am_chain block with a third tri-state
// inverter t2 on the shared net z, enabled by a new input en2 that the block specification has no rows for
// (no input delay max or min, no input transition), so the check must name en2 three times and the run
// must stop before the flow.
module am_chain (a, en0, en1, en2, y, z);
  input a;
  input en0;
  input en1;
  input en2;
  output y;
  output z;
  wire n1, n2;
  am_inv_1 u0 (.A(a), .Y(n1));
  am_inv_1 u1 (.A(n1), .Y(n2));
  am_inv_1 u2 (.A(n2), .Y(y));
  am_einvp_1 t0 (.A(n1), .TE(en0), .Z(z));
  am_einvp_1 t1 (.A(n2), .TE(en1), .Z(z));
  am_einvp_1 t2 (.A(a), .TE(en2), .Z(z));
endmodule
