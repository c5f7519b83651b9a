* drt__nor2b_1 as extracted, with the inner net pa renamed px
.subckt drt__nor2b_1 A B Y VDD VSS VPB VNB
X0 VDD B pb VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 Y B px VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X2 VSS B Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 px A VDD VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X4 Y A VSS VNB sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 pb A Y VPB sky130_fd_pr__pfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 A B 2.6541e-16
Cw1 A VDD 2.179e-17
Cw2 A VNB 2.4694e-16
Cw3 A VPB 1.9235e-16
Cw4 A VSS 2.361e-17
Cw5 A Y 1.0583e-16
Cw6 A px 7.72e-18
Cw7 A pb 2.98e-18
Cw8 B VDD 1.178e-16
Cw9 B VNB 1.8079e-16
Cw10 B VPB 2.0301e-16
Cw11 B VSS 2.058e-17
Cw12 B Y 5.448e-17
Cw13 B px 3.1e-18
Cw14 B pb 1.465e-17
Cw15 VDD VNB 3.3942e-16
Cw16 VDD VPB 1.3643e-16
Cw17 VDD VSS 3.234e-17
Cw18 VDD Y 4.348e-17
Cw19 VDD px 3.426e-17
Cw20 VDD pb 2.847e-17
Cw21 VNB VPB 7.7184e-16
Cw22 VNB VSS 3.4277e-16
Cw23 VNB Y 2.2596e-16
Cw24 VNB pb 1e-18
Cw25 VPB VSS 1.819e-17
Cw26 VPB Y 3.629e-17
Cw27 VPB px 6.31e-18
Cw28 VPB pb 5.08e-18
Cw29 VSS Y 1.2839e-16
Cw30 Y px 2.625e-17
Cw31 Y pb 2.901e-17
.ends drt__nor2b_1
