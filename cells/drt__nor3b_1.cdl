* balanced NOR3: the p-lattice of drt__or3b_1, the same under every permutation of A, B and C, with Y its output
.SUBCKT drt__nor3b_1 A B C Y VDD VSS VPB VNB
* pull-down
Mna Y A VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnb Y B VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnc Y C VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up lattice: VDD to pa, pb, pc; these to the pair nodes; the pair nodes to Y
Mpa pa A VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpb pb B VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpc pc C VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpab_b pab B pa VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpca_c pca C pa VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpab_a pab A pb VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpbc_c pbc C pb VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpca_a pca A pc VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpbc_b pbc B pc VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpnab Y C pab VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpnbc Y A pbc VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpnca Y B pca VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS drt__nor3b_1
