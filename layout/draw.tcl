source [file join [file dirname [info script]] rules.tcl]

namespace eval drt {
    variable cell ""
    variable width 0
    variable ports {}
}

# internal units of 5 nm
proc drt::u {x} {
    expr {int(round($x * 200.0))}
}

proc drt::rect {layer x0 y0 x1 y1} {
    if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
    if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
    box values [drt::u $x0] [drt::u $y0] [drt::u $x1] [drt::u $y1]
    paint $layer
}

proc drt::centred {layer x y w h} {
    drt::rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc drt::pin_x {i} { expr {[drt::get pin_x0] + $i * [drt::get site]} }
proc drt::pin_y {j} { expr {[drt::get pin_y0] + $j * [drt::get track]} }

# cell frame: rails with their li1 straps and mcons, wells, implants, supply ports
proc drt::begin {name sites order} {
    variable cell $name
    variable width
    variable ports $order
    variable hints {}
    set site [drt::get site]
    set height [drt::get height]
    set width [expr {$sites * $site}]

    units internal
    snap internal
    load $name -silent
    select top cell
    erase *
    property FIXED_BBOX "0 0 [drt::u $width] [drt::u $height]"
    property LEFclass CORE
    property LEFsite unit12t
    property LEFsymmetry "X Y"

    set rail [expr {[drt::get rail_width] / 2.0}]
    set strap [expr {[drt::get strap_width] / 2.0}]
    set contact [drt::get contact]
    foreach y [list 0 $height] {
        drt::rect metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        drt::rect locali 0 [expr {$y - $strap}] $width [expr {$y + $strap}]
        for {set i 0} {$i < $sites} {incr i} {
            drt::centred viali [drt::pin_x $i] $y $contact $contact
        }
    }

    set edge [drt::get nwell_y]
    set over [drt::get nwell_over]
    drt::rect nwell -$over $edge [expr {$width + $over}] [expr {$height + $over}]
    drt::rect pwell 0 0 $width $edge
    set past [drt::get implant_over]
    drt::implants 0 -$past $width $edge nsdm
    drt::implants 0 $edge $width [expr {$height + $past}] psdm

    drt::port VDD metal1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] power inout
    drt::port VSS metal1 0 -$rail $width $rail ground inout
    drt::port VPB nwell 0 $edge $width $height power inout
    drt::port VNB pwell 0 0 $width $edge ground inout
}

# implant areas written by Magic's mask hints, so that every cell's band
# reaches its sides and abuts its neighbour's
proc drt::implants {x0 y0 x1 y1 type} {
    variable hints
    dict lappend hints $type [drt::u $x0] [drt::u $y0] [drt::u $x1] [drt::u $y1]
    property MASKHINTS_[string toupper $type] {*}[dict get $hints $type]
}

proc drt::clear_implants {} {
    variable hints
    foreach type [dict keys $hints] {
        property MASKHINTS_[string toupper $type] {}
    }
    set hints {}
}

# a port label on a drawn shape, numbered in the order given to drt::begin
proc drt::port {name layer x0 y0 x1 y1 use class} {
    variable ports
    set index [lsearch -exact $ports $name]
    if {$index < 0} {
        error "port $name is not in the port order $ports"
    }
    box values [drt::u $x0] [drt::u $y0] [drt::u $x1] [drt::u $y1]
    label $name c $layer
    magic::port make [expr {$index + 1}]
    magic::port use $use
    magic::port class $class
}

# inner net label, read by the benches through the extracted netlist
proc drt::name {net x y {layer locali}} {
    box values [drt::u $x] [drt::u $y] [drt::u $x] [drt::u $y]
    label $net c $layer
}

# signal pin on li1; it must cover two points of the pin grid
proc drt::pin {name x0 y0 x1 y1 class} {
    drt::rect locali $x0 $y0 $x1 $y1
    set half [expr {[drt::get li_width] / 2.0}]
    set points 0
    variable width
    set rows [expr {int(round([drt::get height] / [drt::get track]))}]
    for {set i 0} {[drt::pin_x $i] < $width} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [drt::pin_x $i]
            set y [drt::pin_y $j]
            if {$x - $half >= $x0 - 1e-9 && $x + $half <= $x1 + 1e-9
                && $y - $half >= $y0 - 1e-9 && $y + $half <= $y1 + 1e-9} {
                incr points
            }
        }
    }
    if {$points < [drt::get pin_points]} {
        error "pin $name covers $points grid points"
    }
    drt::port $name locali $x0 $y0 $x1 $y1 signal $class
}

# diffusion strip of one device row; every device in it has the strip's width
proc drt::diff {type x0 x1 ybot w} {
    drt::check_width $w
    set layer [dict get {n ndiffusion p pdiffusion} $type]
    drt::rect $layer $x0 $ybot $x1 [expr {$ybot + $w}]
}

# strip from contact centre xa to contact centre xb, with the end enclosure
proc drt::strip {type xa xb ybot w} {
    set end [expr {[drt::get contact] / 2.0 + [drt::get diff_encl_end]}]
    drt::diff $type [expr {$xa - $end}] [expr {$xb + $end}] $ybot $w
}

# diffusion contact with its li1 pad stretched along dir (h or v)
proc drt::dcon {type x y {dir v}} {
    set layer [dict get {n ndcontact p pdcontact} $type]
    set c [drt::get contact]
    drt::centred $layer $x $y $c $c
    drt::lipad $x $y $dir
}

proc drt::lipad {x y dir} {
    set c [drt::get contact]
    set long [expr {$c + 2 * [drt::get li_encl_end]}]
    if {$dir eq "h"} {
        drt::centred locali $x $y $long $c
    } else {
        drt::centred locali $x $y $c $long
    }
}

# vertical gate poly
proc drt::gate {x y0 y1} {
    drt::rect poly [expr {$x - [drt::get gate_length] / 2.0}] $y0 \
        [expr {$x + [drt::get gate_length] / 2.0}] $y1
}

# poly contact; its poly pad is stretched along dir and its li1 pad along lidir
proc drt::pcon {x y {dir h} {lidir ""}} {
    if {$lidir eq ""} { set lidir $dir }
    set c [drt::get contact]
    set narrow [expr {$c + 2 * [drt::get poly_encl]}]
    set long [expr {$c + 2 * [drt::get poly_encl_end]}]
    if {$dir eq "h"} {
        drt::centred poly $x $y $long $narrow
    } else {
        drt::centred poly $x $y $narrow $long
    }
    drt::centred polycont $x $y $c $c
    drt::lipad $x $y $lidir
}

# mcon with a met1 pad
proc drt::mcon {x y {dir v}} {
    set c [drt::get contact]
    set narrow [expr {$c + 2 * [drt::get m1_encl]}]
    set long [expr {$c + 2 * [drt::get m1_encl_end]}]
    drt::centred viali $x $y $c $c
    if {$dir eq "h"} {
        drt::centred metal1 $x $y $long $narrow
    } else {
        drt::centred metal1 $x $y $narrow $long
    }
}

# straight wires between centres; square ends extend each end by half the width
proc drt::wire {layer w x0 y0 x1 y1 {square 0}} {
    set h [expr {$w / 2.0}]
    set e [expr {$square ? $h : 0}]
    if {$x0 == $x1} {
        drt::rect $layer [expr {$x0 - $h}] [expr {min($y0, $y1) - $e}] \
            [expr {$x0 + $h}] [expr {max($y0, $y1) + $e}]
    } elseif {$y0 == $y1} {
        drt::rect $layer [expr {min($x0, $x1) - $e}] [expr {$y0 - $h}] \
            [expr {max($x0, $x1) + $e}] [expr {$y0 + $h}]
    } else {
        error "wire from ($x0, $y0) to ($x1, $y1) is not straight"
    }
}

proc drt::li {x0 y0 x1 y1} { drt::wire locali [drt::get li_width] $x0 $y0 $x1 $y1 }
proc drt::m1 {x0 y0 x1 y1} { drt::wire metal1 [drt::get m1_width] $x0 $y0 $x1 $y1 1 }

# vertical met1 that steps aside to x2 between ya and yb, to keep a pin's access window clear
proc drt::riser {x y0 y1 {x2 ""} {ya ""} {yb ""}} {
    if {$x2 eq ""} {
        drt::m1 $x $y0 $x $y1
        return
    }
    drt::m1 $x $y0 $x $ya
    drt::m1 $x $ya $x2 $ya
    drt::m1 $x2 $ya $x2 $yb
    drt::m1 $x2 $yb $x $yb
    drt::m1 $x $yb $x $y1
}

# li1 from a contact to the rail strap, past the contact by the li.5 enclosure
proc drt::to_rail {x y rail} {
    set past [expr {[drt::get contact] / 2.0 + [drt::get li_encl_end]}]
    if {$rail eq "VDD"} {
        drt::li $x [expr {$y - $past}] $x [drt::get height]
    } else {
        drt::li $x 0 $x [expr {$y + $past}]
    }
}

proc drt::finish {outdir} {
    variable cell
    select top cell
    set outdir [file normalize $outdir]
    foreach dir {mag gds lef} {
        file mkdir [file join $outdir $dir]
    }
    gds write [file join $outdir gds $cell.gds]
    lef write [file join $outdir lef $cell.lef]
    set here [pwd]
    cd [file join $outdir mag]
    save $cell
    cd $here
}

# one strip of a device row: diffusion from the first to the last slot, a contact at each
proc drt::segment {type ybot w ycontact xs} {
    drt::strip $type [lindex $xs 0] [lindex $xs end] $ybot $w
    foreach x $xs {
        drt::dcon $type $x $ycontact
    }
}
