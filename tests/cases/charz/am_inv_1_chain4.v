// Structural chain of four am_inv_1 (written as text for the OpenSTA read check).
module am_inv_1_chain4 (in, out);
  input in;
  output out;
  wire n1, n2, n3;
  am_inv_1 u1 (.A(in), .Y(n1));
  am_inv_1 u2 (.A(n1), .Y(n2));
  am_inv_1 u3 (.A(n2), .Y(n3));
  am_inv_1 u4 (.A(n3), .Y(out));
endmodule
