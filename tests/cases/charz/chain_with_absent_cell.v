// A chain whose third stage is a cell the library does not have (the OpenSTA check must fail).
module am_inv_1_chain4 (in, out);
  input in;
  output out;
  wire n1, n2, n3;
  am_inv_1 u1 (.A(in), .Y(n1));
  am_inv_1 u2 (.A(n1), .Y(n2));
  nokit_buf_1 u3 (.A(n2), .X(n3));
  am_inv_1 u4 (.A(n3), .Y(out));
endmodule
