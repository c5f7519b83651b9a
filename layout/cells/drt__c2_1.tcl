drt::begin drt__c2_1 11 {A B Y VDD VSS VPB VNB}

set w [drt::get least_width]
set shut [drt::get closed_gate]
set open [drt::get open_gate]
set half [expr {[drt::get contact] / 2.0}]
set pad [expr {$half + [drt::get li_encl_end]}]

# gates c1..c9 and slots s0..s9; where an inner row stops, its next gate is further away
set s0 [expr {[drt::get diff_side] + $half + [drt::get diff_encl_end]}]
set c1 [expr {$s0 + $shut}]
set s1 [expr {$c1 + $shut}]
set c2 [expr {$s1 + $open}]
set s2 [expr {$c2 + $shut}]
set c3 [expr {$s2 + $open}]
set s3 [expr {$c3 + $open}]
set c4 [expr {$s3 + $shut}]
set s4 [expr {$c4 + $open}]
set c5 [expr {$s4 + $shut}]
set s5 [expr {$c5 + $shut}]
set c6 [expr {$s5 + $open}]
set s6 [expr {$c6 + $shut}]
set c7 [expr {$s6 + $shut}]
set s7 [expr {$c7 + $open}]
set c8 [expr {$s7 + $shut}]
set s8 [expr {$c8 + $shut}]
set c9 [expr {$s8 + $open}]
set s9 [expr {$c9 + $shut}]

set yn0 [drt::get n0_contact]
set yn1 [drt::get n1_contact]
set yp1 [drt::get p1_contact]
set yp0 [drt::get p0_contact]
set bn0 [drt::get n0_bottom]
set bn1 [drt::get n1_bottom]
set bp1 [drt::get p1_bottom]
set bp0 [expr {[drt::get p0_top] - $w}]
set ya [drt::get a_pads]
set yb [drt::get b_pads]
set ylow [drt::get low_channel]
set yup [drt::get up_channel]
set mn0 [drt::get n0_mcon]
set mp0 [drt::get p0_mcon]

# met1 is kept clear around one pin-grid point of A and of B, so that a router
# can land a via there and leave it by a short met1 stub; the risers beside
# them step aside between the low and the upper channel
set gap [expr {[drt::get m1_space] + [drt::get m1_width] / 2.0}]
set land [expr {[drt::get land_width] / 2.0}]
set xa [drt::pin_x 3]
set xb [drt::pin_x 7]
set a_right [expr {$xa + $land + $gap}]
set b_left [expr {$xb - $land - $gap}]
set b_right [expr {$xb + $land + $gap}]
set aside_high [expr {$yp1 - [drt::get contact]}]

# outer rows: VSS A m1 B n A m2 B VSS A m3 Y n Y m4 B VSS n Y, and the dual
set all [list $s0 $s1 $s2 $s3 $s4 $s5 $s6 $s7 $s8 $s9]
drt::segment n $bn0 $w $yn0 $all
drt::segment p $bp0 $w $yp0 $all

# inner rows: the Z-removal devices
drt::segment n $bn1 $w $yn1 [list $s0 $s1 $s2]
drt::segment n $bn1 $w $yn1 [list $s4 $s5]
drt::segment n $bn1 $w $yn1 [list $s7 $s8]
drt::segment p $bp1 $w $yp1 [list $s0 $s1]
drt::segment p $bp1 $w $yp1 [list $s3 $s4 $s5]
drt::segment p $bp1 $w $yp1 [list $s7 $s8]

# gates across all four rows
set lap [drt::get poly_over]
foreach x [list $c1 $c2 $c3 $c4 $c5 $c6 $c7 $c8 $c9] {
    drt::gate $x [expr {$bn0 - $lap}] [expr {[drt::get p0_top] + $lap}]
}

# A in the first pad row, B in the second, Y and n beside them
foreach x [list $c1 $c3 $c5] { drt::pcon $x $ya v h }
foreach x [list $c2 $c4 $c8] { drt::pcon $x $yb v h }
set tall [expr {[drt::get contact] / 2.0 + [drt::get poly_encl_end]}]
drt::rect poly $c6 [expr {$ya - $tall}] $c7 [expr {$ya + $tall}]
drt::pcon $s6 $ya v h
drt::pcon $c9 $yb v h
drt::li [expr {$c1 - $pad}] $ya [expr {$c5 + $pad}] $ya
drt::li [expr {$c2 - $pad}] $yb [expr {$c8 + $pad}] $yb
drt::li [expr {$s6 - $pad}] $ya [expr {$s9 + $half}] $ya

# supplies
foreach x [list $s0 $s4 $s8] {
    drt::to_rail $x $yn0 VSS
    drt::to_rail $x $yp0 VDD
}

# n: li1 in both channels, one met1 riser between them, and the inverter's gate
drt::li [expr {$s1 - $half}] $ylow [expr {$s7 + $half}] $ylow
foreach x [list $s2 $s6] { drt::li $x $yn0 $x $ylow }
foreach x [list $s1 $s5 $s7] { drt::li $x $yn1 $x $ylow }
drt::li [expr {$s0 - $half}] $yup [expr {$s8 + $half}] $yup
foreach x [list $s0 $s4 $s8] { drt::li $x $yp1 $x $yup }
foreach x [list $s2 $s6] { drt::li $x $yp0 $x $yup }
drt::mcon $s6 $mn0 h
drt::mcon $s6 $mp0 h
drt::riser $s6 $mn0 $mp0 $b_left $ylow $yup
drt::li $c9 $yb $c9 $yp1
drt::rect locali [expr {$s8 - $half}] [expr {$yp1 - $pad}] [expr {$c9 + $half}] [expr {$yp1 + $pad}]

# mid nodes of the pull-down rise to their Z-removal devices in p1
foreach x [list $s1 $s3 $s5 $s7] {
    drt::mcon $x $mn0 h
    drt::mcon $x $yp1
}
drt::riser $s1 $mn0 $yp1
drt::riser $s3 $mn0 $yp1 $a_right $ylow $aside_high
drt::riser $s5 $mn0 $yp1
drt::riser $s7 $mn0 $yp1 $b_right $ylow $aside_high

# mid nodes of the pull-up step sideways in the upper channel and drop to n1
foreach {from to} [list $s1 $s0 $s3 $s2 $s5 $s4 $s7 $s8] {
    drt::mcon $from $mp0 h
    drt::m1 $from $mp0 $from $yup
    drt::m1 $from $yup $to $yup
    drt::m1 $to $yup $to $yn1
    drt::mcon $to $yn1
}

# output, wide enough for a via1 anywhere along it
drt::mcon $s9 $mn0 h
drt::mcon $s9 $mp0 h
drt::mcon $s9 $ya
drt::wire metal1 [drt::get land_width] $s9 $mn0 $s9 $mp0

drt::pin A [expr {$c1 - $pad}] [expr {$ya - $half}] [expr {$c5 + $pad}] [expr {$ya + $half}] input
drt::pin B [expr {$c2 - $pad}] [expr {$yb - $half}] [expr {$c8 + $pad}] [expr {$yb + $half}] input
drt::pin Y [expr {$s6 - $pad}] [expr {$ya - $half}] [expr {$s9 + $half}] [expr {$ya + $half}] output

# inner nets, read by the benches, on the li1 of their pads clear of any contact
set below [expr {$yn0 - $pad + 0.02}]
set above [expr {$yp0 + $pad - 0.02}]
drt::name n $s3 $ylow
foreach {net x y} [list m1 $s1 $below m2 $s3 $below m3 $s5 $below m4 $s7 $below \
                        m5 $s1 $above m6 $s3 $above m7 $s5 $above m8 $s7 $above] {
    drt::name $net $x $y
}
