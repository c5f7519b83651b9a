* drt__tap_1 whose nwell is joined to nothing: VPB reaches VDD and VNB only through capacitors
.subckt drt__tap_1 VDD VSS VPB VNB
V0 VNB VSS 0.0
C0 VPB VNB 0.25033f
C1 VDD VPB 0.03364f
C2 VPB well_li 0.00612f
.ends
