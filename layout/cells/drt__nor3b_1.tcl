source [file join [file dirname [info script]] .. or3.tcl]

drt::begin drt__nor3b_1 9 {A B C Y VDD VSS VPB VNB}
drt::or3 {A B C} 0
