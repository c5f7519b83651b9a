* drt__tap_1 with a resistor that names one net
.subckt drt__tap_1 VDD VSS VPB VNB
R0 VPB
R1 VNB VSS 0
.ends drt__tap_1
