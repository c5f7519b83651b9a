source [file join [file dirname [info script]] .. small.tcl]

drt::begin drt__tiehi_1 3 {HI VDD VSS VPB VNB}
drt::tie HI
