* deliberate test case: the OR3B fixture with 0.3 fF added from C to pa, which charge_or3b must refuse; written by planted() in tests/test_charge.py
* copy of build/extracted/drt__or3b_1.spice of the redrawn cell, written by Magic through signoff extract, held here so that the tests stay put when the layout changes
* drt__or3b_1, extracted by Magic
.subckt drt__or3b_1 A B C Y VDD VSS VPB VNB
X0 VDD n Y VPB sky130_fd_pr__pfet_01v8 ad=0.1155 pd=0.97 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 VSS n Y VNB sky130_fd_pr__nfet_01v8 ad=0.1155 pd=0.97 as=0.1197 ps=1.41 w=0.42 l=0.15
X2 VSS B n VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X3 n A VSS VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1155 ps=0.97 w=0.42 l=0.15
X4 pa A VDD VPB sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1155 ps=0.97 w=0.42 l=0.15
X5 pab B pa VPB sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X6 n C VSS VNB sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0693 ps=0.75 w=0.42 l=0.15
X7 n C pab VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0693 ps=0.75 w=0.42 l=0.15
X8 pb A pab VPB sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1197 ps=1.41 w=0.42 l=0.15
X9 VDD B pb VPB sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X10 pc C VDD VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0693 ps=0.75 w=0.42 l=0.15
X11 n A pbc VPB sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1197 ps=1.41 w=0.42 l=0.15
X12 pca B n VPB sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X13 pa C pca VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0693 ps=0.75 w=0.42 l=0.15
X14 pc A pca VPB sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.1197 ps=1.41 w=0.42 l=0.15
X15 pbc B pc VPB sky130_fd_pr__pfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X16 pb C pbc VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0693 ps=0.75 w=0.42 l=0.15
Cw0 A B 3.9497e-16
Cw1 A C 4.12e-17
Cw2 A VDD 3.014e-17
Cw3 A VNB 2.7364e-16
Cw4 A VPB 1.9598e-16
Cw5 A VSS 1.5366e-16
Cw6 A Y 4.68e-18
Cw7 A n 1.5534e-16
Cw8 A pa 6.41e-18
Cw9 A pab 3.94e-18
Cw10 A pb 8.45e-18
Cw11 A pbc 3.166e-17
Cw12 A pc 6.78e-18
Cw13 A pca 7.02e-18
Cw14 B C 4.0427e-16
Cw15 B VDD 2.312e-17
Cw16 B VNB 2.0813e-16
Cw17 B VPB 1.689e-16
Cw18 B VSS 5.325e-17
Cw19 B n 4.701e-17
Cw20 B pa 1.02e-17
Cw21 B pab 3.9e-18
Cw22 B pb 2.1e-17
Cw23 B pbc 3.376e-17
Cw24 B pc 1.036e-17
Cw25 B pca 1.005e-17
Cw26 C VDD 2.252e-17
Cw27 C VNB 2.4637e-16
Cw28 C VPB 2.0742e-16
Cw29 C VSS 3.4252e-16
Cw30 C Y 2.71e-18
Cw31 C n 3.975e-17
Cw32 C pa 8.26e-18
Cw33 C pab 6.34e-18
Cw34 C pb 2.093e-17
Cw35 C pbc 2.768e-17
Cw36 C pc 1.128e-17
Cw37 C pca 9.08e-18
Cw38 VDD VNB 4.2596e-16
Cw39 VDD VPB 1.3396e-16
Cw40 VDD VSS 1.602e-17
Cw41 VDD Y 7.084e-17
Cw42 VDD n 1.1291e-16
Cw43 VDD pa 8.81e-17
Cw44 VDD pab 1.7913e-16
Cw45 VDD pb 7.322e-17
Cw46 VDD pbc 2.145e-17
Cw47 VDD pc 1.783e-16
Cw48 VNB VPB 1.43424e-15
Cw49 VNB VSS 7.7833e-16
Cw50 VNB Y 1.8083e-16
Cw51 VNB n 2.6439e-16
Cw52 VNB pb 2.71e-17
Cw53 VNB pbc 5.348e-17
Cw54 VNB pc 3.319e-17
Cw55 VPB VSS 9.248e-17
Cw56 VPB Y 4.379e-17
Cw57 VPB n 1.7014e-16
Cw58 VPB pa 2.189e-17
Cw59 VPB pab 1.728e-17
Cw60 VPB pb 3.089e-17
Cw61 VPB pbc 4.386e-17
Cw62 VPB pc 2.379e-17
Cw63 VPB pca 2.419e-17
Cw64 VSS Y 7.088e-17
Cw65 VSS n 4.7291e-16
Cw66 VSS pa 1.233e-17
Cw67 VSS pab 1.07e-18
Cw68 VSS pb 2.857e-17
Cw69 VSS pbc 9.732e-17
Cw70 VSS pc 1.919e-17
Cw71 VSS pca 2.192e-17
Cw72 Y n 3.8209e-16
Cw73 Y pa 1.498e-17
Cw74 Y pbc 2.08e-18
Cw75 n pa 8.782e-17
Cw76 n pab 7.117e-17
Cw77 n pb 1.187e-17
Cw78 n pbc 1.7891e-16
Cw79 n pca 4.432e-17
Cw80 pa pab 1.0644e-16
Cw81 pa pbc 2.024e-17
Cw82 pa pc 1.673e-17
Cw83 pa pca 1.639e-16
Cw84 pab pb 2.297e-17
Cw85 pab pc 1.845e-17
Cw86 pab pca 3.304e-17
Cw87 pb pbc 4.907e-17
Cw88 pb pc 7.121e-17
Cw89 pbc pc 1.0513e-16
Cw90 pbc pca 1.871e-16
Cw91 pc pca 4.803e-17
Cplanted C pa 0.3f
.ends drt__or3b_1
