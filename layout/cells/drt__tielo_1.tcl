source [file join [file dirname [info script]] .. small.tcl]

drt::begin drt__tielo_1 3 {LO VDD VSS VPB VNB}
drt::tie LO
