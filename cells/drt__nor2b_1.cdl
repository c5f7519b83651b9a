* balanced NOR2: the pull-up stacks A over B and B over A in parallel
.SUBCKT drt__nor2b_1 A B Y VDD VSS VPB VNB
Mpa1 VDD A pa VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpb1 pa B Y VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpb2 VDD B pb VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpa2 pb A Y VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mna Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnb Y B VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS drt__nor2b_1
