// written by dualrail/verilog.py from drt__tt_025C_1v80.lib
// path delays are cell_rise and cell_fall at index_1[2] and index_2[2] of each table,
// the third input slew and the third output load

`timescale 1ns / 1ps
`default_nettype none

`ifndef DRT__C2_UDP_V
`define DRT__C2_UDP_V
primitive drt__c2_udp (IQ, A, B);
    output IQ;
    input A, B;
    reg IQ;

    table
    // A  B : IQ : IQ+
       1  1 : ?  : 1 ;
       1  ? : 1  : 1 ;
       ?  1 : 1  : 1 ;
       0  0 : ?  : 0 ;
       0  ? : 0  : 0 ;
       ?  0 : 0  : 0 ;
    endtable
endprimitive
`endif

`celldefine
module drt__c2_1 (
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

    wire IQ;

    drt__c2_udp udp0 (IQ, A, B);
    buf buf0 (Y, IQ);

    specify
        (A +=> Y) = (0.228265688, 0.3025417129);  // slew 0.0531329 ns, load 0.00338867 pF; rise when B, fall when !B
        (B +=> Y) = (0.2269099963, 0.3001190573);  // slew 0.0531329 ns, load 0.00338867 pF; rise when A, fall when !A
    endspecify

endmodule
`endcelldefine

`default_nettype wire
