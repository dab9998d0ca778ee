// A bus with two am_einvp_1 drivers (written as text for the OpenSTA three-state check): u2 drives the bus
// with !d0 while en0 = 1, u3 with !d1 while en1 = 1; u1 and u4 are am_inv_1 before and after.
module am_einvp_1_bus (d0, d1, en0, en1, y);
  input d0, d1, en0, en1;
  output y;
  wire n1, bus;
  am_inv_1 u1 (.A(d0), .Y(n1));
  am_einvp_1 u2 (.A(n1), .TE(en0), .Z(bus));
  am_einvp_1 u3 (.A(d1), .TE(en1), .Z(bus));
  am_inv_1 u4 (.A(bus), .Y(y));
endmodule
