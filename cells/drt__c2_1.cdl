* memoryless symmetric C-element: n is Y inverted; every branch has its mirror
* under A and B, and each branch mid node has a Z-removal device zr1..zr8 to n
.SUBCKT drt__c2_1 A B Y VDD VSS VPB VNB
* pull-down: set branches A-B and B-A, keeper branches A-Y and B-Y
Mn1a VSS A m1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mn1b m1 B n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mn2b VSS B m2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mn2a m2 A n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mn3a VSS A m3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mn3y m3 Y n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mn4b VSS B m4 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mn4y m4 Y n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up, the dual
Mp5a VDD A m5 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mp5b m5 B n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mp6b VDD B m6 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mp6a m6 A n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mp7a VDD A m7 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mp7y m7 Y n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mp8b VDD B m8 VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mp8y m8 Y n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* Z removal: each device joins a mid node to n while its rail-side device is off
Mzr1 m1 A n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mzr2 m2 B n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mzr3 m3 A n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mzr4 m4 B n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mzr5 m5 A n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mzr6 m6 B n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mzr7 m7 A n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mzr8 m8 B n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter
Mni Y n VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mpi Y n VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS drt__c2_1
