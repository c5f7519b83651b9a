* drt__tap_1 cut off before its .ends
.subckt drt__tap_1 VDD VSS VPB VNB
R0 VPB VDD 0
