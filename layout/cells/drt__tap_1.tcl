drt::begin drt__tap_1 [drt::get tap_sites] {VDD VSS VPB VNB}

set w [expr {[drt::get tap_sites] * [drt::get site]}]
set h [drt::get height]
set past [drt::get implant_over]
set encl [drt::get implant_encl]
set x [drt::pin_x 0]
set c [drt::get contact]
set tall [expr {$c + 2 * [drt::get tap_encl] + 0.01}]

# substrate tap under VSS, well tap under VDD; the extra 10 nm meets psd.10b and nsd.10b
set y_sub [expr {$past + $encl + $tall / 2.0}]
set y_well [expr {$h - $y_sub}]
drt::centred psubstratepdiff $x $y_sub $c $tall
drt::centred psubstratepcontact $x $y_sub $c $c
drt::centred nsubstratendiff $x $y_well $c $tall
drt::centred nsubstratencontact $x $y_well $c $c
drt::to_rail $x $y_sub VSS
drt::to_rail $x $y_well VDD

# the row-edge bands keep the neighbours' implants, and each tap gets an island
# of the other implant, far enough from the neighbours' own to meet nsdm.1 and psdm.1
drt::clear_implants
set island [expr {$tall / 2.0 + $encl}]
drt::implants 0 -$past $w $past nsdm
drt::implants 0 [expr {$h - $past}] $w [expr {$h + $past}] psdm
drt::implants 0 $past $w [expr {$y_sub + $island}] psdm
drt::implants 0 [expr {$y_well - $island}] $w [expr {$h - $past}] nsdm
