// written by dualrail/verilog.py from drt__tt_025C_1v80.lib
// path delays are cell_rise and cell_fall at index_1[2] and index_2[2] of each table,
// the third input slew and the third output load

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module drt__nor2b_1 (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VDD,
    VSS,
    VPB,
    VNB
`endif
);

    output Y;
    input  A;
    input  B;

`ifdef USE_POWER_PINS
    input  VDD;
    input  VSS;
    input  VPB;
    input  VNB;
`else
    supply1 VDD;
    supply0 VSS;
    supply1 VPB;
    supply0 VNB;
`endif

    nor nor0 (Y, A, B);

    specify
        (A -=> Y) = (0.0960552572, 0.0515414385);  // slew 0.0531329 ns, load 0.0027814 pF; rise when !B, fall when !B
        (B -=> Y) = (0.0954039234, 0.0512318412);  // slew 0.0531329 ns, load 0.0027814 pF; rise when !A, fall when !A
    endspecify

endmodule
`endcelldefine

`default_nettype wire
