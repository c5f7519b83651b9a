* drt__tap_1 with 10 ohm from VPB to VDD, and 20 + 27 ohm from VNB to VSS through an inner net, in another port order
.subckt drt__tap_1 VNB VPB VSS VDD
R0 VPB VDD 10
R1 VNB sub 20
R2 sub VSS 27
C0 VPB VNB 0.39114f
C1 sub VDD 0.1f
.ends drt__tap_1
