* drt__nor2b_1 as signoff hands it to a bench, devices as subcircuit instances
.subckt drt__nor2b_1 A B Y VDD VSS VPB VNB
XMpa1 VDD A pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMpb1 pa B Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMpb2 VDD B pb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMpa2 pb A Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMna Y A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMnb Y B VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends drt__nor2b_1
