drt::begin drt__inv_1 3 {A Y VDD VSS VPB VNB}

set w [drt::get least_width]
set half [expr {[drt::get contact] / 2.0}]
set pad [expr {$half + [drt::get li_encl_end]}]
set shut [drt::get closed_gate]
set lap [drt::get poly_over]

set yn [drt::get n0_contact]
set yp [drt::get p0_contact]
set bn [drt::get n0_bottom]
set bp [expr {[drt::get p0_top] - $w}]

# one gate column between the supply slot s0 and the output slot s1
set s0 [expr {[drt::get diff_side] + $half + [drt::get diff_encl_end]}]
set c [expr {$s0 + $shut}]
set s1 [expr {$c + $shut}]

# n0: VSS A Y    p0: VDD A Y
drt::segment n $bn $w $yn [list $s0 $s1]
drt::segment p $bp $w $yp [list $s0 $s1]
drt::gate $c [expr {$bn - $lap}] [expr {[drt::get p0_top] + $lap}]

# A's contact in the third site, its npc at npc_side from the right side,
# reached by a poly arm that passes under the Y line
set xa [expr {$drt::width - [drt::get npc_side] - [drt::get npc_encl] - $half}]
set ya [drt::get a_pads]
drt::wire poly [drt::get gate_length] $c $ya $xa $ya
drt::pcon $xa $ya h v

# supplies
drt::to_rail $s0 $yn VSS
drt::to_rail $s0 $yp VDD

# output: one li line from the n0 drain to the p0 drain, widened left onto pin column 1
drt::pin Y [expr {[drt::pin_x 1] - $half}] [expr {$yn - $pad}] [expr {$s1 + $half}] [expr {$yp + $pad}] output
drt::pin A [expr {$xa - $half}] [expr {[drt::pin_y 4] - $half}] [expr {[drt::pin_x 2] + $half}] \
    [expr {[drt::pin_y 6] + $half}] input
