drt::begin drt__c2_1 9 {A B Y VDD VSS VPB VNB}

set w [drt::get least_width]
set shut [drt::get closed_gate]
set open [drt::get open_gate]
set half [expr {[drt::get contact] / 2.0}]
set pad [expr {$half + [drt::get li_encl_end]}]
set pitch [drt::get pad_pitch]
set lap [drt::get poly_over]
set liw [drt::get li_width]
set lis [drt::get li_space]
set m1w [expr {[drt::get m1_width] / 2.0}]
set m1s [drt::get m1_space]
set narrow [expr {$half + [drt::get m1_encl]}]
set long [expr {$half + [drt::get m1_encl_end]}]
set height [drt::get height]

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

# gate columns c0..c5 = n A Y B B A, slots s0..s4, first inner slot t1,
# Z-removal slots z0..z2
set s0 [expr {[drt::get diff_side] + $half + [drt::get diff_encl_end]}]
set c0 [expr {$s0 + $shut}]
set s1 [expr {$c0 + $shut}]
set t1 [expr {$c0 + $open}]
set c1 [expr {$t1 + $shut}]
set c2 [expr {$c1 + $pitch}]
set s2 [expr {($c1 + $c2) / 2.0}]
set c3 [expr {$c2 + 2 * $pad + $lis}]
set s3 [expr {($c2 + $c3) / 2.0}]
set s4 [expr {$c3 + $shut}]

# risers right of the inner supply contacts, each clear of the one before
set step [expr {$half + $lis + $liw / 2.0}]
set xsupply [expr {$s4 + $step}]
set xpb $xsupply
set xmb [expr {$xpb + $m1w + $m1s + $narrow}]
set gap [expr {2 * ($half + [drt::get diff_encl_end]) + [drt::get diff_space]}]
set z0 [expr {max($s4 + $gap, $xmb + $step - $shut - $pitch / 2.0)}]
set c4 [expr {$z0 + $shut}]
set c5 [expr {$c4 + $pitch}]
set z1 [expr {($c4 + $c5) / 2.0}]
set z2 [expr {$c5 + $shut}]
set xma [expr {$z1 + $step}]
set xpa [expr {$xma + $narrow + $m1s + $m1w}]

# outer rows: Y n VSS A ma Y n B ma, and the dual
drt::segment n $bn0 $w $yn0 [list $s0 $s1 $s2 $s3 $s4]
drt::segment p $bp0 $w $yp0 [list $s0 $s1 $s2 $s3 $s4]

# inner rows: mb A n Y mb B VSS, then pb B n A pa; and the dual
drt::segment n $bn1 $w $yn1 [list $t1 $s2 $s3 $s4]
drt::segment p $bp1 $w $yp1 [list $t1 $s2 $s3 $s4]
drt::segment n $bn1 $w $yn1 [list $z0 $z1 $z2]
drt::segment p $bp1 $w $yp1 [list $z0 $z1 $z2]

# gates
set bottom [expr {$bn0 - $lap}]
set top [expr {[drt::get p0_top] + $lap}]
foreach x [list $c1 $c2 $c3] {
    drt::gate $x $bottom $top
}
foreach x [list $c4 $c5] {
    drt::gate $x [expr {$bn1 - $lap}] [expr {$bp1 + $w + $lap}]
}
foreach x [list $c1 $c5] { drt::pcon $x $ya v h }
foreach x [list $c2 $c3 $c4] { drt::pcon $x $yb v h }

# the inverter's gate is cut between its two devices, so that it runs beside
# the A column only in the outer rows; each half has its own contact in a
# channel, left of the inner rows
set xgate [expr {[drt::get npc_side] + [drt::get npc_encl] + $half}]
set ylowgate [expr {$bn0 + $w + [drt::get pcon_ndiff] + $half}]
set yupgate [expr {$bp0 - [drt::get pcon_pdiff] - $half}]
drt::gate $c0 $bottom $ylowgate
drt::gate $c0 $yupgate $top
drt::pcon $xgate $ylowgate v h
drt::pcon $xgate $yupgate v h

# supplies
drt::to_rail $s1 $yn0 VSS
drt::to_rail $s1 $yp0 VDD
drt::li $s4 $yn1 $s4 [expr {$ylow - $half}]
drt::li [expr {$s4 - $half}] $ylow [expr {$xsupply + $half}] $ylow
drt::li $xsupply 0 $xsupply $ylow
drt::li $s4 $yp1 $s4 [expr {$yup + $half}]
drt::li [expr {$s4 - $half}] $yup [expr {$xsupply + $half}] $yup
drt::li $xsupply $yup $xsupply $height

# n: li in both channels with the gate contacts, a met1 loop through the
# Z-removal contacts
drt::li [expr {$xgate - $half}] $ylow [expr {$s3 + $half}] $ylow
drt::li [expr {$xgate - $half}] $yup [expr {$s3 + $half}] $yup
drt::li $s2 $yn1 $s2 $ylow
drt::li $s3 $yn0 $s3 $ylow
drt::li $s2 $yp1 $s2 $yup
drt::li $s3 $yp0 $s3 $yup
drt::li $z1 $yn1 $z1 [expr {$ylow - $half}]
drt::li $z1 $yp1 $z1 [expr {$yup + $half}]
drt::mcon $s2 $ylow h
drt::mcon $s2 $yup h
drt::mcon $z1 $ylow v
drt::mcon $z1 $yup v
drt::m1 $s2 $ylow $z1 $ylow
drt::m1 $z1 $ylow $z1 $yup
drt::m1 $z1 $yup $s2 $yup

# ma: along the n0 contacts, then up to its Z-removal contact in p1
drt::mcon $s2 $mn0 h
drt::mcon $s4 $mn0 h
drt::m1 $s2 $mn0 $xma $mn0
drt::m1 $xma $mn0 $xma $yp1
drt::mcon $xma $yp1 v
drt::li [expr {$xma - $half}] $yp1 $z2 $yp1

# pa: the dual, down to n1
drt::mcon $s2 $mp0 h
drt::mcon $s4 $mp0 h
drt::m1 $s2 $mp0 $xpa $mp0
drt::m1 $xpa $mp0 $xpa $yn1
drt::mcon $xpa $yn1 v
drt::li $z2 $yn1 [expr {$xpa + $half}] $yn1

# pb lands on li just under the A pins, and mb passes below that landing
set ymb [expr {$yn1 - [drt::get li_encl_end]}]
set ypb [expr {$ya - $liw - $lis}]
set ylane [expr {$ypb - $long - $m1s - $m1w}]

# mb: along the n1 contacts, then up to p1
drt::mcon $t1 $ymb h
drt::mcon $s3 $ymb h
drt::m1 $t1 $ymb $s3 $ymb
drt::m1 $s3 $ylane $xmb $ylane
drt::m1 $xmb $ylane $xmb $yp1
drt::mcon $xmb $yp1 v
drt::li $z0 $yp1 [expr {$xmb + $half}] $yp1

# pb: along the p1 contacts, then down to n1
drt::mcon $t1 $yp1 h
drt::mcon $s3 $yp1 h
drt::m1 $t1 $yp1 $xpb $yp1
drt::m1 $xpb $yp1 $xpb $ypb
drt::mcon $xpb $ypb v
drt::li [expr {$xpb - $half}] $ypb [expr {$z0 + $half}] $ypb
drt::li $z0 $yn1 $z0 $ypb

# output: wide met1 at the left edge, and a lane to the gate contact of Y
set xy [expr {$c2 + $pad - $half}]
set ylink [expr {$yp1 - $narrow - $m1s - $m1w}]
drt::mcon $s0 $mn0 h
drt::mcon $s0 $mp0 h
drt::wire metal1 [drt::get land_width] $s0 $mn0 $s0 $mp0
drt::mcon $xy $yb v
drt::m1 $xy $yb $xy $ylink
drt::m1 $xy $ylink $s0 $ylink
drt::mcon $s0 [expr {($ya + $yb) / 2.0}] v

drt::pin A [expr {$c1 - $pad}] [expr {$ya - $half}] [expr {$c5 + $pad}] [expr {$ya + $half}] input
drt::pin Y [expr {[drt::pin_x 0] - $half}] [expr {$ya - $half}] [expr {$s0 + $pad - $half}] [expr {$yb + $half}] output

# B's li is shorter than A's and does not pass the inverter gate, so it runs
# on to the cell edge, down to the first pad row, and is widened up to the p1
# pads until the extracted loads of A and B match
set bend [expr {$drt::width - [drt::get li_side]}]
drt::pin B [expr {$c3 - $pad}] [expr {$yb - $half}] $bend [expr {$yb + $half}] input
drt::rect locali [expr {$c3 - $pad}] $yb $bend [expr {$yp1 - $pad - $lis}]
drt::li [expr {$bend - $half}] [expr {$ya - $half}] [expr {$bend - $half}] $yb

# inner nets, read by the benches
set below [expr {$yn0 - $pad + 0.02}]
set above [expr {$yp0 + $pad - 0.02}]
drt::name n [expr {($t1 + $s2) / 2.0}] $ylow
drt::name ma $s2 $below
drt::name pa $s2 $above
drt::name mb $t1 [expr {$yn1 + $pad - 0.02}]
drt::name pb $t1 [expr {$yp1 - $pad + 0.02}]
