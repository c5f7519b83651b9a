// written by dualrail/verilog.py from drt__tt_025C_1v80.lib
// path delays are cell_rise and cell_fall at index_1[2] and index_2[2] of each table,
// the third input slew and the third output load

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module drt__inv_1 (
    Y,
    A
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

    not not0 (Y, A);

    specify
        (A -=> Y) = (0.0905403419, 0.048070906);  // slew 0.0531329 ns, load 0.00356533 pF
    endspecify

endmodule
`endcelldefine

`default_nettype wire
