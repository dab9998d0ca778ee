// am_einvp_1: behavioural model with path delays, written by amstick.formats.verilog.
// Path delays (input => output) = (rise, fall), in ns, are the Liberty amstick__tt_025C_1v80 cell_rise and cell_fall
// values at one table point: input transition 0.1 ns (index_1 entry 1), output load
// 0.005 pF (index_2 entry 1), counting entries from 0. Other loads and transitions are
// not modelled here; use the Liberty for timing.
// A path from a three-state enable pin lists six delays (01, 10, 0z, z1, 1z, z0): z1 and z0 are
// the three_state_enable arc's cell_rise and cell_fall, 0z and 1z the three_state_disable arc's
// cell_rise and cell_fall (scalar tables taken as they are); 01 and 10 repeat z1 and z0.
// specify point: input transition 0.1 ns, output load 0.005 pF, Liberty amstick__tt_025C_1v80
`timescale 1ns / 1fs
`celldefine
module am_einvp_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input A,
    input TE,
    output Z
);
    // Z = ~A where the Liberty three_state condition (!TE) is false, else z
    bufif1 (Z, ~A, TE);
    specify
        (A => Z) = (0.154995, 0.077755);
        (TE => Z) = (0.170451, 0.075851, 0.014837, 0.170451, 0.103564, 0.075851);
    endspecify
endmodule
`endcelldefine
