source [file join [file dirname [info script]] .. small.tcl]

drt::begin drt__inv_2 3 {A Y VDD VSS VPB VNB}
drt::inverter 2
