* drt__nor2b_1 as extracted, cut off in the middle of a device line
.subckt drt__nor2b_1 A B Y VDD VSS VPB VNB
X0 VDD B pb VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 Y B pa VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 VSS B Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 pa A VDD VPB sky130_fd_pr__pf
