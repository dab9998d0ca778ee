// am_inv_1: behavioural model with path delays, written by amstick.formats.verilog.
// Path delays (input => output) = (rise, fall), in ns, are the Liberty amstick__tt_025C_1v80 cell_rise and cell_fall
// values at one table point: input transition 0.1 ns (index_1 entry 1), output load
// 0.005 pF (index_2 entry 1), counting entries from 0. Other loads and transitions are
// not modelled here; use the Liberty for timing.
// specify point: input transition 0.1 ns, output load 0.005 pF, Liberty amstick__tt_025C_1v80
`timescale 1ns / 1fs
`celldefine
module am_inv_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input A,
    output Y
);
    assign Y = ~A;
    specify
        (A => Y) = (0.099867, 0.058743);
    endspecify
endmodule
`endcelldefine
