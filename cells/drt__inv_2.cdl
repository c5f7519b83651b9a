* inverter of twice the drive of drt__inv_1, each device folded into two fingers stacked in the cell's height
.SUBCKT drt__inv_2 A Y VDD VSS VPB VNB
Mn0 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mn1 Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mp0 Y A VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mp1 Y A VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS drt__inv_2
