# Transmission gate layout

source lib/sweda/netlist.tcl
source lib/sweda/layout.tcl

namespace eval ::sweda::layout::tgate {
    namespace path ::sweda::layout

    # Tracks above the devices, bottom up: A and B span the cell, each
    # gate net runs over its own device
    variable tracks {A B {G GB}}
}

# Sizes of the switch from the modulator spec dict
proc ::sweda::layout::tgate::Sizes {spec} {
    foreach key {switch_wn_um switch_wp_um switch_l_um} {
        if {![dict exists $spec $key]} {
            error "layout: the modulator spec has no $key"
        }
    }
    return [dict create \
        nfet [dict create w [dict get $spec switch_wn_um] l [dict get $spec switch_l_um]] \
        pfet [dict create w [dict get $spec switch_wp_um] l [dict get $spec switch_l_um]]]
}

# Both devices facing up, the nfet on the left on VSS, the pfet on VDD
proc ::sweda::layout::tgate::Blocks {sizes} {
    set blocks {}
    foreach {kind gate bulk} {nfet G VSS pfet GB VDD} {
        set slot [dict create name XM$kind kind $kind w [dict get $sizes $kind w] \
            l [dict get $sizes $kind l] nf 1 nets [list A $gate B] bulk $bulk flip 0]
        lappend blocks [Block $kind [list [list gate up [list $slot]]]]
    }
    return $blocks
}

# Draw the devices, wells and rings side by side; returns the pins, the
# rings and the top of the blocks
proc ::sweda::layout::tgate::Draw {top blocks} {
    set pins {}
    set rings {}
    set x 0.0
    set height 0.0
    foreach block $blocks {
        set plan [BlockPlan $top $block]
        lassign [dict get $plan extent] ex0 ey0 ex1 ey1
        set dx [expr {$x - $ex0}]
        set dy [expr {-$ey0}]
        foreach device [dict get $plan devices] {
            dict set device x [expr {[dict get $device x] + $dx}]
            dict set device y [expr {[dict get $device y] + $dy}]
            Place [dict get $device cell] [dict get $device x] [dict get $device y]
            GateBar $device
            lappend pins {*}[DevicePins $device]
        }
        set well [Shift [dict get $plan well] $dx $dy]
        if {$well ne ""} {
            Rect nwell {*}$well
        }
        set ring [Shift [dict get $plan ring] $dx $dy]
        set type [expr {[dict get $block kind] eq "pfet" ? "n" : "p"}]
        TapRing {*}$ring $type
        dict set rings [dict get $block net] $ring
        set x [expr {$x + $ex1 - $ex0 + [Rule block_gap]}]
        set height [expr {max($height, $ey1 - $ey0)}]
    }
    return [dict create pins $pins rings $rings top $height right [expr {$x - [Rule block_gap]}]]
}


# Stubs from every pin up to its track, and the tracks over their stubs
proc ::sweda::layout::tgate::Route {drawn} {
    variable tracks
    set base [expr {[dict get $drawn top] + [Rule track_margin]}]
    set levels {}
    set level 0
    foreach group $tracks {
        foreach net $group {
            dict set levels $net [expr {$base + $level * [Rule track_pitch]}]
        }
        incr level
    }
    set half [expr {[Rule stub_width] / 2.0}]
    set reach {}
    foreach pin [dict get $drawn pins] {
        lassign $pin net x y
        set track [dict get $levels $net]
        Via 1 $x $y
        Via 2 $x $track
        Rect m2 [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$track + 0.19}]
        dict lappend reach $net $x
    }
    set width [expr {[Rule track_width] / 2.0}]
    set spans {}
    dict for {net xs} $reach {
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
        set y [dict get $levels $net]
        Rect m3 $x0 [expr {$y - $width}] $x1 [expr {$y + $width}]
        dict set spans $net [list $x0 $x1 $y]
    }
    return $spans
}

# Ports: A on the left end of its track, B on the right end, each gate on
# its track, each rail on its ring's top strip
proc ::sweda::layout::tgate::Labels {spans rings} {
    foreach net {A B G GB} {
        lassign [dict get $spans $net] x0 x1 y
        set x [expr {$net eq "B" ? $x1 - 0.5 : $x0 + 0.1}]
        Box $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
        label $net c metal3
        port make
    }
    foreach net {VDD VSS} {
        lassign [dict get $rings $net] x0 y0 x1 y1
        set y [expr {$y1 + 0.205}]
        Box [expr {$x0 + 0.2}] [expr {$y - 0.05}] [expr {$x0 + 0.6}] [expr {$y + 0.05}]
        label $net c metal1
        port make
    }
}

proc ::sweda::layout::tgate::main {} {
    set out [expr {[info exists ::env(SWEDA_OUT)] ? $::env(SWEDA_OUT) : "build/cells"}]
    set top sweda_tgate

    # Sizes from the modulator spec dict
    set sizes [Sizes [source specs/modulator.tcl]]
    puts "layout: $top, nfet [dict get $sizes nfet w]/[dict get $sizes nfet l] um, pfet [dict get $sizes pfet w]/[dict get $sizes pfet l] um"

    # Draw, route and label
    cellname create $top
    load $top
    set drawn [Draw $top [Blocks $sizes]]
    set spans [Route $drawn]
    Labels $spans [dict get $drawn rings]

    # Report the size and write the views
    finish $top $out layout/tgate.tcl
}

if {[catch {::sweda::layout::tgate::main}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
