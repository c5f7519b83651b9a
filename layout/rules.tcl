namespace eval drt {
    variable rule
    variable reason
    array set rule {}
    array set reason {}
}

proc drt::rule {name value why} {
    variable rule
    variable reason
    if {![string is double -strict $value]} {
        error "rule $name: '$value' is not a number"
    }
    if {[info exists rule($name)]} {
        error "rule $name is stated twice"
    }
    set rule($name) $value
    set reason($name) $why
}

proc drt::get {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "rule $name is not in the rule table"
    }
    return $rule($name)
}

# template
drt::rule track        0.34  "routing track of met1 and li1"
drt::rule height       4.08  "12 tracks"
drt::rule site         0.46  "site unit12t, one li1 and met1 pitch plus contact room"
drt::rule pin_x0       0.23  "first pin column, at the site centre"
drt::rule pin_y0       0.17  "first pin row, half a track"
drt::rule pin_points   2     "grid points that every pin covers"

# supply rails
drt::rule rail_width   0.48  "met1 rail, centred on the cell edge and shared with the row above or below"
drt::rule strap_width  0.17  "li1 strap under each rail (li.1)"

# wells and implants
drt::rule nwell_y      1.87  "lower nwell edge, also the nsdm and psdm boundary"
drt::rule nwell_over   0.19  "nwell past the top and side edges, so that a one-site cell meets nwell.1 and rows merge"
drt::rule implant_over 0.19  "nsdm and psdm past the row edges, so that the tap's bands at the row edges meet nsdm.2"

# devices
drt::rule gate_length  0.15  "every device has the least L of sky130_fd_pr__nfet_01v8 and pfet_01v8"
drt::rule least_width  0.42  "least model bin of libs.tech/combined at L = 0.15 for both types"

# device rows, gate contact rows and li1 channels, bottom to top; n0 and p0
# lie next to their rails, n1 and p1 inside
drt::rule n0_bottom    0.235 "gates end 0.105 from the row edge, half of poly.2"
drt::rule n0_contact   0.445 "n0 contacts, their li1 pads li.3 clear of the VSS strap"
drt::rule n0_mcon      0.495 "mcons on n0 pads, their met1 met1.2 clear of the VSS rail"
drt::rule low_channel  0.865 "li1 channel between the pads of n0 and n1"
drt::rule n1_bottom    1.08  "n1 diffusion, leaving room for the low channel"
drt::rule n1_contact   1.29  "n1 contacts"
drt::rule a_pads       1.87  "first row of poly contacts, licon.14 above n1, on pin row 5"
drt::rule b_pads       2.21  "second row of poly contacts, li.3 above the first, on pin row 6"
drt::rule low_pads     1.53  "third row of poly contacts, li.3 below the first, on pin row 4, where n1 is empty"
drt::rule lowest_pads  1.19  "fourth row of poly contacts, li.3 below the third, on pin row 3, where n1 is empty"
drt::rule p1_bottom    2.53  "p1 diffusion, licon.9 above the second pad row"
drt::rule p1_contact   2.74  "p1 contacts"
drt::rule up_channel   3.16  "li1 channel between the pads of p1 and p0"
drt::rule p0_contact   3.635 "p0 contacts, their li1 pads li.3 clear of the VDD strap"
drt::rule p0_mcon      3.585 "mcons on p0 pads, their met1 met1.2 clear of the VDD rail"
drt::rule p0_top       3.845 "gates end 0.105 from the row edge"
drt::rule pad_pitch    0.48  "least pitch of two gates whose contacts sit in the two pad rows, poly.2"
drt::rule open_gate    0.295 "contact centre to a gate that passes the end of its strip, licon.5c and poly.4"
drt::rule closed_gate  0.215 "contact centre to the gate beside it, licon.11"

# small cells with a single p row, under a top pad row
drt::rule p0_low_contact 3.04 "p0 contacts under the top pads"
drt::rule p0_low_top   3.25  "p0 diffusion, licon.9 below the top pads"
drt::rule top_pads     3.57  "top row of poly contacts, on pin row 10"

# clearances to the cell sides, half of each spacing rule so that any two cells abut
drt::rule diff_side    0.135 "half of diff/tap.3 (0.27)"
drt::rule poly_side    0.105 "half of poly.2 (0.21)"
drt::rule npc_side     0.135 "half of npc.2 (0.27)"
drt::rule li_side      0.085 "half of li.3 (0.17)"
drt::rule met1_side    0.07  "half of met1.2 (0.14)"

# kit rules the drawing procedures follow
drt::rule contact      0.17  "licon.1 and mcon.1"
drt::rule diff_space   0.27  "diff/tap.3"
drt::rule diff_encl    0.04  "licon.5a"
drt::rule diff_encl_end 0.06 "licon.5c, towards the strip ends"
drt::rule tap_encl     0.12  "licon.7, in one direction"
drt::rule contact_gate 0.055 "licon.11"
drt::rule poly_space   0.21  "poly.2"
drt::rule poly_diff    0.075 "poly.4"
drt::rule poly_over    0.13  "poly.8, poly past the diffusion"
drt::rule poly_encl    0.05  "licon.8"
drt::rule poly_encl_end 0.08 "licon.8a, in one direction"
drt::rule npc_encl     0.1   "npc around a poly contact (licon.15)"
drt::rule pcon_ndiff   0.19  "licon.14"
drt::rule pcon_pdiff   0.235 "licon.9 with psdm.5a"
drt::rule li_width     0.17  "li.1"
drt::rule li_space     0.17  "li.3"
drt::rule li_encl_end  0.08  "li.5, in one direction"
drt::rule li_area      0.0561 "li.6"
drt::rule m1_width     0.14  "met1.1"
drt::rule m1_space     0.14  "met1.2"
drt::rule m1_encl      0.03  "met1.4"
drt::rule m1_encl_end  0.06  "met1.5, in one direction"
drt::rule m1_area      0.083 "met1.6"
drt::rule mcon_space   0.19  "mcon.2"
drt::rule land_width   0.32  "side of a square holding the met1 of the technology LEF's M1M2_PR via in either orientation, a router's landing on a pin"
drt::rule implant_encl 0.125 "nsd.5a and psd.5a"
drt::rule nwell_pdiff  0.18  "diff/tap.8"
drt::rule nwell_ndiff  0.34  "diff/tap.9"

# latch-up
drt::rule lu_limit     15.0  "LU.2 and LU.3, diffusion to the nearest tap of its well"
drt::rule lu_magic     14.9  "what Magic's full rules allow, measured from the tap contact"
drt::rule lu_margin    0.46  "one site kept in hand below Magic's reach"
drt::rule tap_sites    1     "width of drt__tap_1"

proc drt::check_width {w} {
    set least [drt::get least_width]
    if {![string is double -strict $w]} {
        error "device width '$w' is not a number"
    }
    if {$w < $least - 1e-9} {
        error "device width $w um is below the least width $least um: libs.tech/combined has no bin for it"
    }
    return $w
}

# largest distance from a diffusion to the tap contact of its own row
proc drt::tap_reach {} {
    expr {[drt::get lu_magic] - [drt::get lu_margin]}
}

# distance for tapcell -distance, in whole sites: tapcell leaves at most 2D
# between the centres of two taps of a row, endcaps included, so the farthest
# point lies D less half a contact from the nearest contact; no credit is
# taken for taps in the rows above and below
proc drt::tap_distance_sites {} {
    set site [drt::get site]
    expr {int(floor(([drt::tap_reach] + [drt::get contact] / 2.0) / $site + 1e-9))}
}

proc drt::tap_distance {} {
    expr {[drt::tap_distance_sites] * [drt::get site]}
}

proc drt::required {} {
    foreach name {height site track pin_x0 pin_y0 rail_width strap_width nwell_y nwell_over
                  gate_length least_width lu_limit lu_magic lu_margin tap_sites} {
        drt::get $name
    }
    if {abs([drt::get height] - 12 * [drt::get track]) > 1e-9} {
        error "height is not 12 tracks"
    }
}

drt::required
