* well and substrate tap: VPB is tied to VDD and VNB to VSS inside the cell
.SUBCKT drt__tap_1 VDD VSS VPB VNB
.ENDS drt__tap_1
