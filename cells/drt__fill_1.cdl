* filler: rails, wells and implants of one site, with no device
.SUBCKT drt__fill_1 VDD VSS VPB VNB
.ENDS drt__fill_1
