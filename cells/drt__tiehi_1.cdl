* constant 1: HI comes through a p-device whose gate lo the n-device gated by HI holds low
.SUBCKT drt__tiehi_1 HI VDD VSS VPB VNB
Mp HI lo VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mn lo HI VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS drt__tiehi_1
