# Small input-pair layout for the layout check's tests
#
# Two rows of 5 V PMOS, ABBA over BAAB, a dummy at each row end, in an
# n-well inside an n-tap ring on TAIL and a p-tap ring on VSS. A gates are
# on INP, B gates on INN. The case files set the options and call draw.

namespace eval ::pair {
    variable options {shift_x 0 widen 0 ring_gap 0 right_dummy 1 stray 0 rings 1}
}

proc ::pair::Rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc ::pair::Label {text layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $text c $layer
}

# Contact with li over it, centred on a point
proc ::pair::Contact {type x y} {
    Rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    Rect locali [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# One 2/0.5 um device with its source at x0 and diffusion from y0, widened
# by grow about its centre; the gate runs to a poly contact at bus, above or
# below. Returns the gate centre x.
proc ::pair::Device {x0 y0 bus {grow 0}} {
    Rect mvpdiff $x0 [expr {$y0 - $grow / 2.0}] [expr {$x0 + 1.7}] [expr {$y0 + 2.0 + $grow / 2.0}]
    set gate [expr {$x0 + 0.85}]
    if {$bus > $y0} {
        Rect poly [expr {$x0 + 0.6}] [expr {$y0 - 0.3}] [expr {$x0 + 1.1}] [expr {$bus + 0.25}]
    } else {
        Rect poly [expr {$x0 + 0.6}] [expr {$bus - 0.25}] [expr {$x0 + 1.1}] [expr {$y0 + 2.3}]
    }
    Contact mvpdc [expr {$x0 + 0.3}] [expr {$y0 + 1.0}]
    Contact mvpdc [expr {$x0 + 1.4}] [expr {$y0 + 1.0}]
    Contact polycont $gate $bus
    return $gate
}

# A dummy: gate, source and drain joined by li
proc ::pair::Dummy {x0 y0 bus} {
    set gate [Device $x0 $y0 $bus]
    set top [expr {max($y0 + 1.0, $bus)}]
    set bottom [expr {min($y0 + 1.0, $bus)}]
    Rect locali [expr {$x0 + 0.13}] [expr {$bottom - 0.17}] [expr {$x0 + 0.47}] [expr {$top + 0.17}]
    Rect locali [expr {$x0 + 1.23}] [expr {$bottom - 0.17}] [expr {$x0 + 1.57}] [expr {$top + 0.17}]
    Rect locali [expr {$x0 + 0.13}] [expr {$bus - 0.17}] [expr {$x0 + 1.57}] [expr {$bus + 0.17}]
}

# A row: dummy, four devices, dummy; sides gives INP or INN per device
proc ::pair::Row {y0 sides near far} {
    variable options
    set gates {INP {} INN {}}
    set dummies [list 0 5]
    if {![dict get $options right_dummy] && $y0 > 0} {
        set dummies [list 0]
    }
    foreach k $dummies {
        Dummy [expr {$k * 2.5}] $y0 $near
    }
    for {set k 1} {$k <= 4} {incr k} {
        set side [lindex $sides [expr {$k - 1}]]
        set bus [expr {$side eq "INP" ? $near : $far}]
        set x0 [expr {$k * 2.5}]
        set grow 0
        if {$y0 > 0 && $k == 1} {
            set x0 [expr {$x0 + [dict get $options shift_x]}]
        }
        if {$y0 == 0 && $side eq "INP"} {
            set grow [dict get $options widen]
        }
        dict lappend gates $side [Device $x0 $y0 $bus $grow]
    }

    # Gate buses of each input, each on its own height
    foreach side {INP INN} height [list $near $far] {
        set xs [lsort -real [dict get $gates $side]]
        Rect locali [expr {[lindex $xs 0] - 0.17}] [expr {$height - 0.17}] [expr {[lindex $xs end] + 0.17}] [expr {$height + 0.17}]
        Label $side locali [expr {[lindex $xs 0] - 0.1}] [expr {$height - 0.1}] [expr {[lindex $xs 0] + 0.1}] [expr {$height + 0.1}]
    }
}

# A tap ring of diffusion, contact and li, inner edge at x0 y0 x1 y1
proc ::pair::Ring {diffusion contact x0 y0 x1 y1 net} {
    set strips [list \
        [list [expr {$x0 - 0.41}] $y1 [expr {$x1 + 0.41}] [expr {$y1 + 0.41}]] \
        [list [expr {$x0 - 0.41}] [expr {$y0 - 0.41}] [expr {$x1 + 0.41}] $y0] \
        [list [expr {$x0 - 0.41}] [expr {$y0 - 0.41}] $x0 [expr {$y1 + 0.41}]] \
        [list $x1 [expr {$y0 - 0.41}] [expr {$x1 + 0.41}] [expr {$y1 + 0.41}]]]
    foreach strip $strips {
        lassign $strip a b c d
        Rect $diffusion $a $b $c $d
        Rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        Rect locali [expr {$a + 0.04}] [expr {$b + 0.04}] [expr {$c - 0.04}] [expr {$d - 0.04}]
    }
    Label $net locali [expr {$x0 - 0.3}] [expr {$y0 + 1.0}] [expr {$x0 - 0.1}] [expr {$y0 + 1.2}]
}

# Draw the pair and write the GDS
proc ::pair::draw {path changes} {
    variable options
    set options [dict merge $options $changes]
    cellname create pair
    load pair

    # Rows: ABBA over BAAB, gate buses outside the array
    Row 5.0 {INP INN INN INP} 8.0 9.0
    Row 0.0 {INN INP INP INN} -1.0 -2.0

    # A device on no input inside the ring, between the rows' heights
    if {[dict get $options stray]} {
        Device 14.9 2.5 2.0
    }

    # Well, n-tap ring on TAIL, p-tap ring on VSS
    Rect nwell -4.0 -5.0 18.0 12.5
    if {[dict get $options rings]} {
        Ring mvnsd mvnsc -3.0 -3.0 17.0 10.5 TAIL
        Ring mvpsd mvpsc -5.5 -6.5 19.5 14.0 VSS
    }
    set gap [dict get $options ring_gap]
    if {$gap > 0} {
        box values 17.0um 3.0um [expr {17.41 + 0.1}]um [expr {3.0 + $gap}]um
        erase mvnsd
        erase mvnsc
        erase locali
    }

    file delete $path
    gds write $path
    if {![file exists $path]} {
        error "pair: no GDS written to $path"
    }
}
