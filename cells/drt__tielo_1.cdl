* constant 0: LO comes through an n-device whose gate hi the p-device gated by LO holds high
.SUBCKT drt__tielo_1 LO VDD VSS VPB VNB
Mn LO hi VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mp hi LO VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS drt__tielo_1
