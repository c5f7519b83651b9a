* balanced OR3: a NOR3 whose p-lattice is the same under every permutation of A, B and C, then an inverter
.SUBCKT drt__or3b_1 A B C Y VDD VSS VPB VNB
* pull-down
Mna n A VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnb n B VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnc n C VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up lattice: VDD to pa, pb, pc; these to the pair nodes; the pair nodes to n
Mpa pa A VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpb pb B VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpc pc C VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpab_b pab B pa VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpca_c pca C pa VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpab_a pab A pb VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpbc_c pbc C pb VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpca_a pca A pc VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpbc_b pbc B pc VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpnab n C pab VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpnbc n A pbc VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpnca n B pca VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* output inverter
Mni Y n VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mpi Y n VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS drt__or3b_1
