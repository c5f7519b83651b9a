source [file join [file dirname [info script]] .. or3.tcl]

drt::begin drt__or3dummy_1 14 {A Y VDD VSS VPB VNB}
set or3 [drt::or3 {A db dc}]

set w [drt::get least_width]
set half [expr {[drt::get contact] / 2.0}]
set pad [expr {$half + [drt::get li_encl_end]}]
set shut [drt::get closed_gate]
set lap [drt::get poly_over]
set lis [drt::get li_space]

set yn0 [drt::get n0_contact]
set yn1 [drt::get n1_contact]
set yp1 [drt::get p1_contact]
set yp0 [drt::get p0_contact]
set bn0 [drt::get n0_bottom]
set bn1 [drt::get n1_bottom]
set bp1 [drt::get p1_bottom]
set bp0 [expr {[drt::get p0_top] - $w}]
set mn0 [drt::get n0_mcon]
set mp0 [drt::get p0_mcon]
lassign [dict get $or3 rows] ya yb yc
lassign [dict get $or3 ends] bend cend

# resting stages and tie pair, right of the OR3 drawing:
# n0: db hi VSS hi lo    p0: db hi VDD lo hi
# n1: dc hi VSS          p1: dc hi VDD
# the first column carries all four stage devices; the second is cut, hi
# gating the tie's n-device and lo its p-device
set e0 [expr {[dict get $or3 edge] + [drt::get diff_space] + $half + [drt::get diff_encl_end]}]
set x0 [expr {$e0 + $shut}]
set e1 [expr {$x0 + $shut}]
set x1 [expr {$e1 + [drt::get open_gate]}]
set e2 [expr {$x1 + $shut}]

drt::segment n $bn0 $w $yn0 [list $e0 $e1 $e2]
drt::segment p $bp0 $w $yp0 [list $e0 $e1 $e2]
drt::segment n $bn1 $w $yn1 [list $e0 $e1]
drt::segment p $bp1 $w $yp1 [list $e0 $e1]

set bottom [expr {$bn0 - $lap}]
set top [expr {[drt::get p0_top] + $lap}]
set ylowgate [expr {$bn0 + $w + [drt::get pcon_ndiff] + $half}]
set yupgate [expr {$bp0 - [drt::get pcon_pdiff] - $half}]
set xgate [expr {$e1 + $half + [drt::get diff_encl_end] + [drt::get pcon_pdiff] + $half}]
drt::gate $x0 $bottom $top
drt::gate $x1 $bottom $ylowgate
drt::gate $x1 $yupgate $top
drt::pcon $xgate $ylowgate v h
drt::pcon $xgate $yupgate v h

# the first column's contact sits right of it, clear of the dc riser
set xhi [expr {$e0 + [drt::get li_width] + $lis}]
drt::pcon $xhi $yc v v

# supplies
drt::to_rail $e1 $yn0 VSS
drt::to_rail $e1 $yp0 VDD
drt::li $e1 $yn1 $e1 $yn0
drt::li $e1 $yp1 $e1 $yp0

# dc: li riser joining the n1 and p1 drains, the C line runs into it
drt::li $e0 $yn1 $e0 $yp1
drt::li $cend $yc $e0 $yc

# db: met1 riser joining the n0 and p0 drains, reached from the B line on met1
set xb [expr {$e0 - $half - $lis - $pad}]
drt::li [expr {$bend - $pad}] $yb [expr {$xb + $half}] $yb
drt::mcon $xb $yb h
drt::mcon $e0 $mn0 h
drt::mcon $e0 $mp0 h
drt::m1 $e0 $mn0 $e0 $mp0
drt::m1 $xb $yb $e0 $yb

# hi: the tie's p drain, the lower cut gate and the first column, on li round the right
set xright [expr {$xgate + $pad + $lis + $half}]
drt::li $xhi $yc $xright $yc
drt::li $xgate $ylowgate [expr {$xright + $half}] $ylowgate
drt::li $xright [expr {$ylowgate - $half}] $xright [expr {$yp0 + $half}]
drt::li $e2 $yp0 [expr {$xright + $half}] $yp0

# lo: the tie's n drain up to the cut gate's upper contact, on met1
drt::mcon $e2 $mn0 h
drt::mcon $xgate $yupgate v
drt::m1 $e2 $mn0 $xgate $mn0
drt::m1 $xgate $mn0 $xgate $yupgate

# inner nets, read by the benches
drt::name db [expr {($bend + $xb) / 2.0}] $yb
drt::name dc [expr {($cend + $e0) / 2.0}] $yc
drt::name hi $xright $yc
drt::name lo $e2 [expr {$yn0 - $pad + 0.02}]
