# one site of rails, wells and implants only, for the empty sites of a row:
# a gap of one to three sites would break nwell.2a and a wider one nwell.4 and LU.3
drt::begin drt__fill_1 1 {VDD VSS VPB VNB}
property LEFclass "CORE SPACER"
