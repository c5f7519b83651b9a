* drt__tap_1 as Magic's ext2spice lvs writes it, with each shorted pair of ports merged into one
.subckt drt__tap_1 VSS VPB
.ends
