source [file join [file dirname [info script]] .. or3.tcl]

drt::begin drt__or3b_1 10 {A B C Y VDD VSS VPB VNB}
drt::or3
