* the OR3B network and inverter, whose B and C rest low through copies of the C2 output stage held by a tie pair
.SUBCKT drt__or3dummy_1 A Y VDD VSS VPB VNB
* pull-down
Mna n A VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnb n db VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnc n dc VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up lattice, as in drt__or3b_1
Mpa pa A VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpb pb db VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpc pc dc VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpab_b pab db pa VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpca_c pca dc pa VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpab_a pab A pb VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpbc_c pbc dc pb VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpca_a pca A pc VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpbc_b pbc db pc VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpnab n dc pab VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpnbc n A pbc VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpnca n db pca VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* output inverter
Mni Y n VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mpi Y n VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* resting stages on db and dc
Mnrb db hi VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mprb db hi VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mnrc dc hi VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mprc dc hi VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* tie pair: hi rests at VDD and lo at VSS
Mpt hi lo VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mnt lo hi VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS drt__or3dummy_1
