// written by dualrail/verilog.py from drt__tt_025C_1v80.lib
// path delays are cell_rise and cell_fall at index_1[2] and index_2[2] of each table,
// the third input slew and the third output load

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module drt__or3b_1 (
    Y,
    A,
    B,
    C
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
    input  C;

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

    or or0 (Y, A, B, C);

    specify
        (A +=> Y) = (0.1624627741, 0.1717648198);  // slew 0.0531329 ns, load 0.00347293 pF; rise when !B&!C, fall when !B&!C
        (B +=> Y) = (0.1627559882, 0.1740826518);  // slew 0.0531329 ns, load 0.00347293 pF; rise when !A&!C, fall when !A&!C
        (C +=> Y) = (0.1621709685, 0.1730432046);  // slew 0.0531329 ns, load 0.00347293 pF; rise when !A&!B, fall when !A&!B
    endspecify

endmodule
`endcelldefine

`default_nettype wire
