drt::begin drt__tielo_1 3 {LO VDD VSS VPB VNB}

set w [drt::get least_width]
set half [expr {[drt::get contact] / 2.0}]
set pad [expr {$half + [drt::get li_encl_end]}]
set shut [drt::get closed_gate]
set lap [drt::get poly_over]

set yn [drt::get n0_contact]
set yp [drt::get p0_contact]
set bn [drt::get n0_bottom]
set ptop [drt::get p0_top]
set bp [expr {$ptop - $w}]

# one gate column, cut between the devices: hi gates the n-device and LO the p-device
set s0 [expr {[drt::get diff_side] + $half + [drt::get diff_encl_end]}]
set c [expr {$s0 + $shut}]
set s1 [expr {$c + $shut}]

# n0: LO hi VSS    p0: VDD LO hi
drt::segment n $bn $w $yn [list $s0 $s1]
drt::segment p $bp $w $yp [list $s0 $s1]

# the n-device's gate contact right of its column, licon.14 above n0, over the hi slot;
# the p-device's gate contact left of its column, licon.9 below p0, its npc at npc_side
set ylow [expr {$bn + $w + [drt::get pcon_ndiff] + $half}]
set yup [expr {$bp - [drt::get pcon_pdiff] - $half}]
set xup [expr {[drt::get npc_side] + [drt::get npc_encl] + $half}]
set arm [expr {[drt::get poly_encl] + $half}]
drt::gate $c [expr {$bn - $lap}] [expr {$ylow + $arm}]
drt::gate $c [expr {$yup - $arm}] [expr {$ptop + $lap}]
drt::pcon $s1 $ylow h h
drt::pcon $xup $yup h v

# supplies
drt::to_rail $s1 $yn VSS
drt::to_rail $s0 $yp VDD

# hi: li down the second column from the p drain to the n-device's gate contact
drt::li $s1 [expr {$ylow - $half}] $s1 [expr {$yp + $pad}]

# LO: li up the first column from the n drain to the p-device's gate contact,
# widened left onto pin column 0
drt::pin LO [expr {[drt::pin_x 0] - $half}] [expr {$yn - $pad}] [expr {$s0 + $half}] [expr {$yup + $pad}] output
drt::name hi $s1 [expr {($ylow + $yp) / 2.0}]
