drt::begin drt__inv_2 3 {A Y VDD VSS VPB VNB}

set w [drt::get least_width]
set half [expr {[drt::get contact] / 2.0}]
set pad [expr {$half + [drt::get li_encl_end]}]
set shut [drt::get closed_gate]
set lap [drt::get poly_over]

set yn0 [drt::get n0_contact]
set yn1 [drt::get n1_contact]
set yp1 [drt::get p1_contact]
set yp0 [drt::get p0_contact]
set bn0 [drt::get n0_bottom]
set bn1 [drt::get n1_bottom]
set bp1 [drt::get p1_bottom]
set bp0 [expr {[drt::get p0_top] - $w}]

# one gate column between the supply slot s0 and the output slot s1, through all four rows
set s0 [expr {[drt::get diff_side] + $half + [drt::get diff_encl_end]}]
set c [expr {$s0 + $shut}]
set s1 [expr {$c + $shut}]

# n0, n1: VSS A Y    p1, p0: VDD A Y
drt::segment n $bn0 $w $yn0 [list $s0 $s1]
drt::segment n $bn1 $w $yn1 [list $s0 $s1]
drt::segment p $bp1 $w $yp1 [list $s0 $s1]
drt::segment p $bp0 $w $yp0 [list $s0 $s1]
drt::gate $c [expr {$bn0 - $lap}] [expr {[drt::get p0_top] + $lap}]

# A's contact in the third site between n1 and p1, its npc at npc_side from the
# right side, reached by a poly arm that passes under the Y line
set xa [expr {$drt::width - [drt::get npc_side] - [drt::get npc_encl] - $half}]
set ya [drt::get a_pads]
drt::wire poly [drt::get gate_length] $c $ya $xa $ya
drt::pcon $xa $ya h v

# supplies: one li line joins both sources of each type to its rail
drt::to_rail $s0 $yn1 VSS
drt::to_rail $s0 $yp1 VDD

# output: one li line through the four drains, widened left onto pin column 1
drt::pin Y [expr {[drt::pin_x 1] - $half}] [expr {$yn0 - $pad}] [expr {$s1 + $half}] [expr {$yp0 + $pad}] output
drt::pin A [expr {$xa - $half}] [expr {[drt::pin_y 4] - $half}] [expr {[drt::pin_x 2] + $half}] \
    [expr {[drt::pin_y 6] + $half}] input
