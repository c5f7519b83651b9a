# inverter and tie drawings: one gate column between a supply slot s0 and an
# output slot s1, in the outer rows and, for a folded inverter, the inner ones
proc drt::small_columns {} {
    set half [expr {[drt::get contact] / 2.0}]
    set s0 [expr {[drt::get diff_side] + $half + [drt::get diff_encl_end]}]
    set c [expr {$s0 + [drt::get closed_gate]}]
    list $s0 $c [expr {$c + [drt::get closed_gate]}]
}

# fingers is 1, or 2 to stack a second finger of each device in n1 and p1
proc drt::inverter {fingers} {
    variable width
    set w [drt::get least_width]
    set half [expr {[drt::get contact] / 2.0}]
    set pad [expr {$half + [drt::get li_encl_end]}]
    set lap [drt::get poly_over]
    lassign [drt::small_columns] s0 c s1

    # n0 (n1): VSS A Y    (p1) p0: VDD A Y
    set rows [list [list n [drt::get n0_bottom] [drt::get n0_contact]] \
                  [list p [expr {[drt::get p0_top] - $w}] [drt::get p0_contact]]]
    if {$fingers == 2} {
        lappend rows [list n [drt::get n1_bottom] [drt::get n1_contact]] \
            [list p [drt::get p1_bottom] [drt::get p1_contact]]
    } elseif {$fingers != 1} {
        error "an inverter of $fingers fingers is not drawn"
    }
    foreach row $rows {
        lassign $row type bottom contact
        drt::segment $type $bottom $w $contact [list $s0 $s1]
    }
    drt::gate $c [expr {[drt::get n0_bottom] - $lap}] [expr {[drt::get p0_top] + $lap}]

    # A's contact in the third site, its npc at npc_side from the right side,
    # reached by a poly arm that passes under the Y line
    set xa [expr {$width - [drt::get npc_side] - [drt::get npc_encl] - $half}]
    set ya [drt::get a_pads]
    drt::wire poly [drt::get gate_length] $c $ya $xa $ya
    drt::pcon $xa $ya h v

    # supplies, one li line to each rail through every source of its type
    set inner [expr {$fingers == 2}]
    drt::to_rail $s0 [drt::get [expr {$inner ? "n1_contact" : "n0_contact"}]] VSS
    drt::to_rail $s0 [drt::get [expr {$inner ? "p1_contact" : "p0_contact"}]] VDD

    # output: one li line through the drains, widened left onto pin column 1
    drt::pin Y [expr {[drt::pin_x 1] - $half}] [expr {[drt::get n0_contact] - $pad}] [expr {$s1 + $half}] \
        [expr {[drt::get p0_contact] + $pad}] output
    drt::pin A [expr {$xa - $half}] [expr {[drt::pin_y 4] - $half}] [expr {[drt::pin_x 2] + $half}] \
        [expr {[drt::pin_y 6] + $half}] input
}

# tie pair with the gate column cut between its devices; output HI comes
# through the p-device gated by lo, LO through the n-device gated by hi
proc drt::tie {output} {
    set w [drt::get least_width]
    set half [expr {[drt::get contact] / 2.0}]
    set pad [expr {$half + [drt::get li_encl_end]}]
    set lap [drt::get poly_over]
    lassign [drt::small_columns] s0 c s1

    set yn [drt::get n0_contact]
    set yp [drt::get p0_contact]
    set bn [drt::get n0_bottom]
    set ptop [drt::get p0_top]
    set bp [expr {$ptop - $w}]

    # n0: lo HI VSS    p0: VDD lo HI    (LO and hi for the low tie)
    drt::segment n $bn $w $yn [list $s0 $s1]
    drt::segment p $bp $w $yp [list $s0 $s1]

    # the n-device's gate contact right of its column, licon.14 above n0,
    # over the second slot; the p-device's left of it, licon.9 below p0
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

    # the first column joins the n drain to the p-device's gate contact, the
    # second the p drain to the n-device's; the output's column is widened
    # onto a pin column
    set first [list [expr {$yn - $pad}] [expr {$yup + $pad}]]
    set second [list [expr {$ylow - $half}] [expr {$yp + $pad}]]
    switch -- $output {
        HI {
            drt::li $s0 [lindex $first 0] $s0 [lindex $first 1]
            drt::pin HI [expr {[drt::pin_x 1] - $half}] [lindex $second 0] [expr {$s1 + $half}] [lindex $second 1] output
            drt::name lo $s0 [expr {($yn + $yup) / 2.0}]
        }
        LO {
            drt::li $s1 [lindex $second 0] $s1 [lindex $second 1]
            drt::pin LO [expr {[drt::pin_x 0] - $half}] [lindex $first 0] [expr {$s0 + $half}] [lindex $first 1] output
            drt::name hi $s1 [expr {($ylow + $yp) / 2.0}]
        }
        default {
            error "a tie has output HI or LO, not $output"
        }
    }
}
