// am_latz_1: behavioural model of a latch, written by amstick.formats.verilog.
// The latch (Liberty's latch group: enable GATE, data_in D): IQ follows D while GATE = 1
// and holds while GATE = 0; GATE neither 0 nor 1 makes IQ unknown unless D equals it.
// Z = IQ where the Liberty three_state condition (!RE) is false, else z.
// No specify block: its path delays and timing checks come with its Liberty, not built yet.
`timescale 1ns / 1fs
`celldefine
module am_latz_1 (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VNB,
    inout VPB,
    inout VPWR,
`endif
    input D,
    input GATE,
    input RE,
    output Z
);
    reg IQ;
    always @(D or GATE)
        if (GATE === 1'b1) IQ = D;
        else if (GATE !== 1'b0 && IQ !== D) IQ = 1'bx;
    bufif1 (Z, IQ, RE);
endmodule
`endcelldefine
