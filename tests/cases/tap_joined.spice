* drt__tap_1 as Magic writes it with ext2spice short voltage: each body port is its rail's node
.subckt drt__tap_1 VDD VSS VPB VNB
V0 VPB VDD 0.0
V1 VNB VSS 0.0
C0 VPB VNB 0.39114f
.ends
