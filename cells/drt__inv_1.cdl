* inverter
.SUBCKT drt__inv_1 A Y VDD VSS VPB VNB
Mn Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mp Y A VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS drt__inv_1
