* drt__tap_1 with 99.9 ohm from VPB to VDD and 100.1 ohm from VNB to VSS
.subckt drt__tap_1 VDD VSS VPB VNB
R0 VPB VDD 99.9
R1 VNB VSS 100.1
.ends drt__tap_1
