* drt__tiehi_1 as cells/drt__tiehi_1.cdl gives it, with a little wire capacitance on each net
.subckt drt__tiehi_1 HI VDD VSS VPB VNB
X0 HI lo VDD VPB sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 lo HI VSS VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 HI VNB 2e-16
Cw1 HI VPB 2e-16
Cw2 lo VDD 3e-17
.ends
