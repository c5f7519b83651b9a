drt::begin drt__nor2b_1 5 {A B Y VDD VSS VPB VNB}

set w 0.42
set lap [drt::get poly_over]
set yn [drt::get n0_contact]
set yp [drt::get p0_low_contact]
# A's pads sit a track above the lowest pad row, away from the Y line
set ymid [drt::get b_pads]
set ytop [drt::get top_pads]
set nb [drt::get n0_bottom]
set pb [expr {[drt::get p0_low_top] - $w}]

# slots s0..s4 and gate columns c1..c4, mirror symmetric about the cell centre
set s {0.29 0.72 1.15 1.58 2.01}
set c {0.505 0.935 1.365 1.795}
lassign $s s0 s1 s2 s3 s4
lassign $c c1 c2 c3 c4

# p0: VDD A pa B Y A pb B VDD
drt::strip p $s0 $s4 $pb $w
foreach x $s { drt::dcon p $x $yp }

# n0: Y B VSS A Y
drt::strip n $s1 $s3 $nb $w
foreach x [list $s1 $s2 $s3] { drt::dcon n $x $yn }

# gates: A contacts in the middle row, B contacts in the top row
drt::gate $c1 [expr {$ymid - 0.165}] [expr {[drt::get p0_low_top] + $lap}]
drt::gate $c3 [expr {$nb - $lap}] [expr {[drt::get p0_low_top] + $lap}]
drt::gate $c2 [expr {$nb - $lap}] [expr {$ytop + 0.165}]
drt::gate $c4 [expr {$pb - $lap}] [expr {$ytop + 0.165}]
drt::pcon $c1 $ymid v
drt::pcon $c3 $ymid v
drt::pcon $c2 $ytop v
drt::pcon $c4 $ytop v

# supplies
drt::to_rail $s2 $yn VSS
# vdd stubs step out to the cell sides; one at s4 would run beside the B pin
# and load B more than A
set side [expr {[drt::get met1_side] + [drt::get m1_width] / 2.0}]
foreach {x aside} [list $s0 $side $s4 [expr {$drt::width - $side}]] {
    drt::mcon $x $yp
    drt::m1 $x $yp $aside $yp
    drt::m1 $aside $yp $aside [drt::get height]
}

# output: li1 line over n0, met1 up to p0
set yy [drt::pin_y 3]
drt::li $s1 $yn $s1 $yy
drt::li $s3 $yn $s3 $yy
drt::mcon $s2 $yy
drt::mcon $s2 $yp
drt::m1 $s2 $yy $s2 $yp

drt::pin A [expr {$c1 - 0.085}] [expr {$ymid - 0.085}] [expr {$c3 + 0.085}] [expr {$ymid + 0.085}] input
drt::pin B [expr {$c2 - 0.085}] [expr {$ytop - 0.085}] [expr {$c4 + 0.085}] [expr {$ytop + 0.085}] input
drt::pin Y 0.60 [expr {$yy - 0.085}] 1.70 [expr {$yy + 0.085}] output
drt::name pa $s1 $yp
drt::name pb $s3 $yp
