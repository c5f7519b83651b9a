* memoryless symmetric C-element: n is Y inverted, the majority of A, B and Y
* pulls it; each branch mid node has a Z-removal device zr1..zr4 to n
.SUBCKT drt__c2_1 A B Y VDD VSS VPB VNB
* pull-down: A then (B or Y), and B then (A or Y)
Mna ma A VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnab n B ma VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnay n Y ma VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnb mb B VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnba n A mb VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mnby n Y mb VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up, the dual
Mpa pa A VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpab n B pa VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpay n Y pa VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpb pb B VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpba n A pb VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mpby n Y pb VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
* Z removal: a mid node follows n while its rail-side device is off
Mzr1 ma A n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mzr2 mb B n VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
Mzr3 pa A n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mzr4 pb B n VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter
Mni Y n VSS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Mpi Y n VDD VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ENDS drt__c2_1
