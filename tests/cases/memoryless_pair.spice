* two C2 sharing input A: c1 is C(A, B) and c2 is C(A, C), flattened with their outputs inside
.subckt memoryless_pair A B C VDD VSS VPB VNB
Xc1_na c1_ma A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_nab c1_n B c1_ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_nay c1_n c1_Y c1_ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_nb c1_mb B VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_nba c1_n A c1_mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_nby c1_n c1_Y c1_mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_pa c1_pa A VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc1_pab c1_n B c1_pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc1_pay c1_n c1_Y c1_pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc1_pb c1_pb B VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc1_pba c1_n A c1_pb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc1_pby c1_n c1_Y c1_pb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc1_zr1 c1_ma A c1_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc1_zr2 c1_mb B c1_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc1_zr3 c1_pa A c1_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_zr4 c1_pb B c1_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_ni c1_Y c1_n VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1_pi c1_Y c1_n VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2_na c2_ma A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_nab c2_n C c2_ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_nay c2_n c2_Y c2_ma VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_nb c2_mb C VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_nba c2_n A c2_mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_nby c2_n c2_Y c2_mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_pa c2_pa A VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2_pab c2_n C c2_pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2_pay c2_n c2_Y c2_pa VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2_pb c2_pb C VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2_pba c2_n A c2_pb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2_pby c2_n c2_Y c2_pb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2_zr1 c2_ma A c2_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2_zr2 c2_mb C c2_n VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2_zr3 c2_pa A c2_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_zr4 c2_pb C c2_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_ni c2_Y c2_n VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2_pi c2_Y c2_n VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends memoryless_pair
