// am_chain: a chain of am_inv_1 and two am_einvp_1 driving one net, instantiated by name (gate-level
// netlist). The library has no buffer or tie cell and yosys/ABC cannot map to it, so the block is written
// in cells; the flow takes it as its synthesised netlist.
// The chain runs from input a to output y. The tri-state inverters t0 and t1 both drive net z (output z):
// t0 inverts chain node n8 when en0 is 1, t1 inverts chain node n12 when en1 is 1; with both enables 0 z
// floats. The flow places and routes z as one net with two drivers; OpenSTA times it through both cells'
// A->Z and TE->Z (three-state enable and disable) arcs.
module am_chain (a, en0, en1, y, z);
  input a;
  input en0;
  input en1;
  output y;
  output z;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15;
  am_inv_1 u0 (.A(a), .Y(n1));
  am_inv_1 u1 (.A(n1), .Y(n2));
  am_inv_1 u2 (.A(n2), .Y(n3));
  am_inv_1 u3 (.A(n3), .Y(n4));
  am_inv_1 u4 (.A(n4), .Y(n5));
  am_inv_1 u5 (.A(n5), .Y(n6));
  am_inv_1 u6 (.A(n6), .Y(n7));
  am_inv_1 u7 (.A(n7), .Y(n8));
  am_inv_1 u8 (.A(n8), .Y(n9));
  am_inv_1 u9 (.A(n9), .Y(n10));
  am_inv_1 u10 (.A(n10), .Y(n11));
  am_inv_1 u11 (.A(n11), .Y(n12));
  am_inv_1 u12 (.A(n12), .Y(n13));
  am_inv_1 u13 (.A(n13), .Y(n14));
  am_inv_1 u14 (.A(n14), .Y(n15));
  am_inv_1 u15 (.A(n15), .Y(y));
  am_einvp_1 t0 (.A(n8), .TE(en0), .Z(z));
  am_einvp_1 t1 (.A(n12), .TE(en1), .Z(z));
endmodule
