* drt__tap_1 with its body ports tied to the wrong rails
.subckt drt__tap_1 VDD VSS VPB VNB
R0 VPB VSS 5
R1 VNB VDD 5
.ends drt__tap_1
