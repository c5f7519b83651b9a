// written by dualrail/verilog.py from drt__tt_025C_1v80.lib
// path delays are cell_rise and cell_fall at index_1[2] and index_2[2] of each table,
// the third input slew and the third output load

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module drt__tielo_1 (
    LO
`ifdef USE_POWER_PINS
    ,
    VDD,
    VSS,
    VPB,
    VNB
`endif
);

    output LO;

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

    buf buf0 (LO, 1'b0);

endmodule
`endcelldefine

`default_nettype wire
