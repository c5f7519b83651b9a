# OR3B network and inverter, the same in drt__or3b_1 and drt__or3dummy_1,
# and without the inverter in drt__nor3b_1, whose output Y is the node n;
# nets names the gates of the A, B and C columns, and a name that is not a
# port of the cell gets a plain wire with an inner label
proc drt::or3 {{nets {A B C}} {inverter 1}} {
    variable ports
    variable width
    set w [drt::get least_width]
    set site [drt::get site]
    set half [expr {[drt::get contact] / 2.0}]
    set pad [expr {$half + [drt::get li_encl_end]}]
    set long [expr {$half + [drt::get m1_encl_end]}]
    set narrow [expr {$half + [drt::get m1_encl]}]
    set m1w [expr {[drt::get m1_width] / 2.0}]
    set m1s [drt::get m1_space]
    set shut [drt::get closed_gate]
    set pitch [drt::get pad_pitch]
    set lap [drt::get poly_over]

    set yn0 [drt::get n0_contact]
    set yp1 [drt::get p1_contact]
    set yp0 [drt::get p0_contact]
    set bn0 [drt::get n0_bottom]
    set bp1 [drt::get p1_bottom]
    set bp0 [expr {[drt::get p0_top] - $w}]
    set yup [drt::get up_channel]
    set mn0 [drt::get n0_mcon]
    set mp0 [drt::get p0_mcon]
    set bottom [expr {$bn0 - $lap}]
    set top [expr {[drt::get p0_top] + $lap}]
    set rows [list [drt::get lowest_pads] [drt::get low_pads] [drt::get a_pads]]

    # inverter slot s0 and gate c0, then two halves of slots 0..3 under the
    # gate columns A B C; the room left in the last site goes before the
    # first half, away from the A column. Without the inverter that room
    # holds the Y pin
    set s0 [expr {[drt::get diff_side] + $half + [drt::get diff_encl_end]}]
    set c0 [expr {$s0 + $shut}]
    set lead [expr {$inverter ? $c0 + [drt::get open_gate] : $s0}]
    set gap [expr {2 * ($half + [drt::get diff_encl_end]) + [drt::get diff_space]}]
    set span [expr {2 * $shut + 2 * $pitch}]
    set end [expr {$lead + 2 * $span + $gap + $half + [drt::get diff_encl_end] + [drt::get diff_side]}]
    set sites [expr {int(ceil($end / $site - 1e-9))}]
    if {$sites * $site > $width + 1e-9} {
        error "the OR3 drawing needs $sites sites"
    }
    set start [expr {$lead + $sites * $site - $end}]
    foreach side {left right} {
        set first [expr {$start + $shut}]
        set column($side) [list $first [expr {$first + $pitch}] [expr {$first + 2 * $pitch}]]
        set slot($side) [list $start [expr {$first + $pitch / 2.0}] [expr {$first + 1.5 * $pitch}] \
            [expr {$first + 2 * $pitch + $shut}]]
        set start [expr {[lindex $slot($side) end] + $gap}]
    }
    lassign $slot(left) l0 l1 l2 l3
    lassign $slot(right) r0 r1 r2 r3
    lassign $column(left) a1 b1 c1
    lassign $column(right) a2 b2 c2

    # n0: Y n VSS A n B VSS C n; the pads of n are cut short and widened, to
    # leave room for a VSS line under the A line
    set nstart [expr {$inverter ? $s0 : $l0}]
    drt::strip n $nstart $l3 $bn0 $w
    foreach x [list {*}[expr {$inverter ? $s0 : ""}] $l0 $l2] {
        drt::dcon n $x $yn0
    }
    set c [drt::get contact]
    foreach x [list $l1 $l3] {
        drt::centred ndcontact $x $yn0 $c $c
        drt::rect locali [expr {$x - $pad}] [expr {$yn0 - $pad}] [expr {$x + $pad}] [expr {$mn0 + $half}]
    }

    # p0: Y n VDD A pa B pab C n | pab A pb B VDD C pc
    # p1:          pbc A n B pca C pa | pca A pc B pbc C pb
    drt::segment p $bp0 $w $yp0 [list {*}[expr {$inverter ? $s0 : ""}] {*}$slot(left)]
    drt::segment p $bp0 $w $yp0 $slot(right)
    drt::segment p $bp1 $w $yp1 $slot(left)
    drt::segment p $bp1 $w $yp1 $slot(right)

    # gates: the left columns cross every row, the right ones only the p rows;
    # the inverter's gate is cut between its devices, so that it runs beside
    # the A column only in the outer rows, and each half has its own contact
    set xgate [expr {[drt::get npc_side] + [drt::get npc_encl] + $half}]
    set ylowgate [expr {$bn0 + $w + [drt::get pcon_ndiff] + $half}]
    set yupgate [expr {$bp0 - [drt::get pcon_pdiff] - $half}]
    if {$inverter} {
        drt::gate $c0 $bottom $ylowgate
        drt::gate $c0 $yupgate $top
        drt::pcon $xgate $ylowgate v h
        drt::pcon $xgate $yupgate v h
    }
    foreach x $column(left) {
        drt::gate $x $bottom $top
    }
    foreach x $column(right) y $rows {
        drt::gate $x $y $top
    }

    # inputs, one pad row each, climbing from A to C; the C line runs on to
    # the last pin column, past the end of the pbc lane, and turns down there
    # to the A row, which gives it landings clear of met1. The B line runs on
    # beside it to the column before, which matches the three loads
    set last [expr {int(($sites * $site - [drt::get pin_x0]) / $site)}]
    foreach left $column(left) right $column(right) y $rows net $nets {
        drt::pcon $left $y v h
        drt::pcon $right $y v h
        set x0 [expr {$left - $pad}]
        set x1 [expr {$right + $pad}]
        if {$y == [lindex $rows 1]} {
            set x1 [expr {[drt::pin_x [expr {$last - 1}]] + $half}]
        }
        if {$y == [lindex $rows end]} {
            set x0 [expr {$c1 - $pad}]
            set x1 [expr {[drt::pin_x $last] + $half}]
        }
        if {[lsearch -exact $ports $net] >= 0} {
            drt::pin $net $x0 [expr {$y - $half}] $x1 [expr {$y + $half}] input
            if {$y == [lindex $rows end]} {
                drt::li [drt::pin_x $last] $y [drt::pin_x $last] [expr {[lindex $rows 0] - $half}]
            }
        } else {
            drt::li $x0 $y $x1 $y
            drt::name $net [expr {$x0 + $pad}] $y
        }
    }

    # supplies
    drt::to_rail $l0 $yn0 VSS
    drt::to_rail $l2 $yn0 VSS
    drt::to_rail $l0 $yp0 VDD
    drt::to_rail $r2 $yp0 VDD

    # neighbours of the outer input lines. An input's coupling to a node that
    # stays at VDD while the input rises hands supply charge from one phase
    # to the other, so the C line gets a VSS line above it, taken down to the
    # rail by a poly jumper in the gap between the halves. The pbc lane runs
    # over that line, so the lattice nodes of B and C draw more in the return
    # phase than those of A; the A line gets a short n line below it, which
    # the supply charges with n in every return, to make up the difference
    set nend [expr {$l3 + $half + [drt::get diff_encl_end]}]
    set xjump [expr {$nend + [drt::get poly_diff] + [drt::get gate_length] / 2.0}]
    set xdrop [expr {$nend + [drt::get pcon_ndiff] + $half}]
    set yfloor [expr {$mn0 + $half + [drt::get li_space] + [drt::get li_width] / 2.0}]
    drt::li $l3 $yn0 $l3 $yfloor
    drt::li [expr {$l3 - $half}] $yfloor $xdrop $yfloor

    set yceiling [drt::get b_pads]
    set ydrop [expr {$yfloor - [drt::get li_width] / 2.0 - [drt::get li_space] - $pad}]
    set gl [expr {[drt::get gate_length] / 2.0}]
    drt::li [expr {$c1 - $pad}] $yceiling [expr {$r3 + $half}] $yceiling
    drt::gate $xjump $ydrop $yceiling
    drt::rect poly [expr {$xjump - $gl}] [expr {$ydrop - $gl}] $xdrop [expr {$ydrop + $gl}]
    drt::pcon $xjump $yceiling v h
    drt::pcon $xdrop $ydrop v v
    drt::to_rail $xdrop $ydrop VSS

    # n: upper channel from the inverter gate, down at the left edge, where it
    # crosses no input line, and along the n0 mcons
    drt::li $l3 $yp0 $l3 $yup
    drt::li $l1 $yp1 $l1 $yup
    drt::mcon $l1 $mn0 h
    drt::mcon $l3 $mn0 h
    if {$inverter} {
        set xn [expr {$s0 + $long + $m1s + $m1w}]
        set xtap [expr {$s0 + $m1w + $m1s + $narrow}]
        drt::li [expr {$xgate - $half}] $yup [expr {$l3 + $half}] $yup
        drt::mcon $xtap $yup v
        drt::m1 $xn $yup $xn $mn0
        drt::li [expr {$xgate - $half}] $ylowgate [expr {$xtap + $half}] $ylowgate
        drt::mcon $xtap $ylowgate v
        drt::m1 $xn $mn0 $l3 $mn0
    } else {
        # the channel comes down the left edge on li to the Y pin, and met1
        # takes the pin on to the n0 mcons
        set xleft [expr {[drt::get li_side] + [drt::get li_width] / 2.0}]
        set xpin [drt::pin_x 0]
        set ypin [drt::get low_pads]
        drt::li $xleft $yup [expr {$l3 + $half}] $yup
        drt::li $xleft $ypin $xleft [expr {$yup + $half}]
        drt::pin Y [expr {$xpin - $half}] [expr {[drt::get lowest_pads] - $half}] [expr {$xpin + $half}] \
            [expr {[drt::get b_pads] + $half}] output
        drt::mcon $xpin $ypin v
        drt::m1 $xpin $ypin $xpin $mn0
        drt::m1 $xpin $mn0 $l3 $mn0
    }

    # p1 mcons sit at the top of their pads, to leave a met1 lane below
    set ym1 [expr {$yp1 + $pad - $half}]
    set lane [expr {$ym1 - $narrow - $m1s - $m1w}]

    # pa: met1 between the channels
    drt::mcon $l1 $mp0 h
    drt::mcon $l3 $ym1 h
    drt::m1 $l1 $mp0 $l1 $yup
    drt::m1 $l1 $yup $l3 $yup
    drt::m1 $l3 $yup $l3 $ym1

    # pab: along the p0 mcons
    drt::mcon $l2 $mp0 h
    drt::mcon $r0 $mp0 h
    drt::m1 $l2 $mp0 $r0 $mp0

    # pca on a lane under the p1 mcons, pbc on a second lane around it and
    # over the VSS line; past the pca lane pbc climbs to the first lane, to
    # keep off the VSS line
    drt::mcon $l2 $ym1 h
    drt::mcon $r0 $ym1 h
    drt::m1 $l2 $ym1 $l2 $lane
    drt::m1 $l2 $lane $r0 $lane
    drt::m1 $r0 $lane $r0 $ym1
    set outer [expr {$lane - 2 * $m1w - $m1s}]
    drt::mcon $l0 $ym1 v
    drt::mcon $r2 $ym1 h
    drt::m1 $l0 $ym1 $l0 $outer
    set xrise [expr {$r0 + 2 * $m1w + $m1s}]
    drt::m1 $l0 $outer $xrise $outer
    drt::m1 $xrise $outer $xrise $lane
    drt::m1 $xrise $lane $r2 $lane
    drt::m1 $r2 $lane $r2 $ym1

    # pb in the upper channel, pc on met1 along the p0 mcons, where its
    # coupling to the VDD rail brings C's evaluation charge up to A's
    drt::li [expr {$r1 - $half}] $yup [expr {$r3 + $half}] $yup
    drt::li $r1 $yp0 $r1 $yup
    drt::li $r3 $yp1 $r3 $yup
    drt::mcon $r3 $mp0 h
    drt::mcon $r1 $ym1 h
    drt::m1 $r3 $mp0 $r1 $mp0
    drt::m1 $r1 $mp0 $r1 $ym1

    # output: met1 up the left edge
    if {$inverter} {
        set ymid [expr {([drt::get a_pads] + [drt::get b_pads]) / 2.0}]
        drt::mcon $s0 $mn0 h
        drt::mcon $s0 $mp0 h
        drt::m1 $s0 $mn0 $s0 $mp0
        drt::mcon $s0 $ymid v
        drt::pin Y [expr {[drt::pin_x 0] - $half}] [expr {[drt::get a_pads] - $half}] [expr {$s0 + $pad - $half}] \
            [expr {[drt::get b_pads] + $half}] output
        drt::name n [expr {($l1 + $l2) / 2.0}] $yup
    }

    # inner nets, read by the benches
    set below [expr {$yp1 - $pad + 0.02}]
    set above [expr {$yp0 + $pad - 0.02}]
    drt::name pa $l1 $above
    drt::name pab $l2 $above
    drt::name pb $r1 $above
    drt::name pc $r3 $above
    drt::name pbc $l0 $below
    drt::name pca $l2 $below

    return [dict create sites $sites rows $rows edge [expr {$r3 + $half + [drt::get diff_encl_end]}] \
        ends [list [expr {$b2 + $pad}] [expr {[drt::pin_x $last] + $half}]]]
}
