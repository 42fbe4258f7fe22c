# Comparator layout

source lib/sweda/netlist.tcl
source lib/sweda/layout.tcl

namespace eval ::sweda::layout::comparator {
    namespace path ::sweda::layout

    # Rows bottom up, each facing up into a channel of its own, so that no
    # two rows' stubs meet. The right half of each row mirrors the left.
    variable rows {pair pair_channel nmos nmos_channel pmos pmos_channel}

    # Tracks of each channel, bottom up. A pair in braces shares one
    # level as mirror images, the first net on the left half. The latch
    # nodes, the pair's inputs and its drains run the width of the cell as
    # twins with a rail outside each, so that each twin sees the same
    # neighbours; a rail given twice is a shield, joined at the cell's ends.
    # The latch nodes swap places between the two channels, because the
    # upper twin's stubs cross the lower twin's track.
    variable tracks {
        pair_channel {VSS INP INN VSS DP DN VSS TAIL}
        nmos_channel {CLK TAIL VSS {OUTP OUTN} {DP DN} VSS XP XN VSS}
        pmos_channel {CLK VDD {OUTP OUTN} {DP DN} VDD XN XP VDD}
    }

    # Twins whose tracks are drawn over the same span, mirrored
    variable twins {INP INN DP DN XP XN}

    # Metal 4 trunks between channels at these x, mirrored about the axis
    # and clear of the tail on it; the rails also run at both ends of the cell
    variable trunks {TAIL 0.0 DP -2.2 DN 2.2 XP -3.3 XN 3.3 OUTP -4.4 OUTN 4.4 CLK -5.5 CLK 5.5}

    # Port labels: net and channel
    variable ports {INP pair_channel INN pair_channel CLK pmos_channel OUTP pmos_channel
        OUTN pmos_channel VDD pmos_channel VSS pair_channel}
}

# Devices of the schematic: a dict of name to kind, finger width w, l, nf,
# nets {d g s} and bulk
proc ::sweda::layout::comparator::Devices {path} {
    if {![file exists $path]} {
        error "layout: no comparator netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+w=(\S+)\s+l=(\S+)(?:\s+nf=(\d+))?\s*$} $line -> name d g s b model w l nf]} {
            error "layout: the comparator netlist line '$line' is not one device with w, l and an optional nf"
        }
        if {$nf eq ""} {
            set nf 1
        }
        set kind [lindex [dict keys [dict filter $::sweda::netlist::models value $model]] 0]
        if {$kind eq ""} {
            error "layout: device X$name has the model $model, which the layout does not draw"
        }
        dict set devices $name [dict create kind $kind w [expr {$w / double($nf)}] l $l nf $nf nets [list $d $g $s] bulk $b]
    }
    return $devices
}

proc ::sweda::layout::comparator::Slot {devices name flip} {
    if {![dict exists $devices $name]} {
        error "layout: the comparator netlist has no X$name"
    }
    return [dict merge [dict get $devices $name] [dict create name X$name flip $flip]]
}

# Slots of each row: the pair as ABBA with a dummy at each end, each
# half's two drains side by side, then the NMOS latch with the tail's two
# halves about the axis, then the PMOS devices
proc ::sweda::layout::comparator::Slots {devices} {
    set pair [Framed [list [Slot $devices M1A 1] [Slot $devices M2A 0] \
        [Slot $devices M2B 1] [Slot $devices M1B 0]]]
    lset pair end [dict replace [lindex $pair end] flip 1]
    set nmos [list [Slot $devices MOPN 0] [Slot $devices M3 0] [Slot $devices MTA 0] \
        [Slot $devices MTB 1] [Slot $devices M4 1] [Slot $devices MONN 1]]
    set pmos [list [Slot $devices MOPP 0] [Slot $devices MR3 0] [Slot $devices MR1 0] \
        [Slot $devices M5 0] [Slot $devices M6 1] [Slot $devices MR2 1] [Slot $devices MR4 1] \
        [Slot $devices MONP 1]]
    return [dict create pair $pair nmos $nmos pmos $pmos]
}


# Draw the rows bottom up, each centred on x = 0 with its channel above;
# returns the pins, the track heights, the rings and the outline
proc ::sweda::layout::comparator::Draw {top slots} {
    variable rows
    variable tracks
    set pins {}
    set levels {}
    set rings {}
    set y 0.0
    set left 0.0
    set right 0.0
    foreach {row channel} $rows {
        set block [Block $row [list [list $channel up [dict get $slots $row]]]]
        set plan [BlockPlan $top $block]
        lassign [dict get $plan content] cx0 cy0 cx1 cy1
        lassign [dict get $plan extent] ex0 ey0 ex1 ey1
        set dx [Snap [expr {-($cx0 + $cx1) / 2.0}]]
        set dy [Snap [expr {$y - $ey0}]]
        foreach device [dict get $plan devices] {
            dict set device x [expr {[dict get $device x] + $dx}]
            dict set device y [expr {[dict get $device y] + $dy}]
            Place [dict get $device cell] [dict get $device x] [dict get $device y] [dict get $device slot flip]
            GateBar $device
            lappend pins {*}[DevicePins $device]
        }
        set well [Shift [dict get $plan well] $dx $dy]
        if {$well ne ""} {
            Rect nwell {*}$well
        }
        set ring [Shift [dict get $plan ring] $dx $dy]
        TapRing {*}$ring [expr {[dict get $block kind] eq "pfet" ? "n" : "p"}]
        lappend pins [RingPin [dict get $block net] $ring $channel up]
        lassign $ring rx0 ry0 rx1 ry1
        lappend pins [RingPin [dict get $block net] [list [expr {$rx1 - 0.4}] $ry0 $rx1 $ry1] $channel up]
        dict set rings $row $ring
        set left [expr {min($left, $ex0 + $dx)}]
        set right [expr {max($right, $ex1 + $dx)}]

        # The channel's levels above the row
        set y [expr {$ey1 + $dy + [Rule track_margin]}]
        foreach nets [dict get $tracks $channel] {
            dict lappend levels $channel [list $y $nets]
            set y [expr {$y + [Rule track_pitch]}]
        }
        set y [expr {$y - [Rule track_pitch] + [Rule track_margin]}]
    }
    return [dict create pins $pins levels $levels rings $rings outline [list $left 0.0 $right $y]]
}

# Heights of a net's levels in a channel, lowest first
proc ::sweda::layout::comparator::Heights {levels channel net} {
    set heights {}
    if {[dict exists $levels $channel]} {
        foreach level [dict get $levels $channel] {
            lassign $level y nets
            if {$net in $nets} {
                lappend heights $y
            }
        }
    }
    return $heights
}

# Stubs from every pin up to its net's lowest level, trunks between and
# within channels, and the tracks over the stubs and trunks of their net;
# returns the track spans, a dict of {channel net y} to {x0 x1}
proc ::sweda::layout::comparator::Route {drawn} {
    variable trunks
    variable twins
    set levels [dict get $drawn levels]
    set half [expr {[Rule stub_width] / 2.0}]
    set reach {}
    set stubs {}
    foreach pin [dict get $drawn pins] {
        lassign $pin net x y layer channel
        set heights [Heights $levels $channel $net]
        if {![llength $heights]} {
            error "layout: channel $channel has no track for $net"
        }
        set track [lindex $heights 0]
        Via 1 $x $y
        Via 2 $x $track
        set y0 [expr {$y - 0.18}]
        set y1 [expr {$track + 0.19}]
        Rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        foreach stub $stubs {
            lassign $stub other ox oy0 oy1
            if {$other ne $net && abs($ox - $x) < 2 * $half + [Rule metal_space] && $oy0 < $y1 && $oy1 > $y0} {
                error "layout: stubs of $net and $other meet at x = [Snap $x]"
            }
        }
        lappend stubs [list $net $x $y0 $y1]
        dict lappend reach [list $channel $net $track] $x
    }

    # Trunks on metal 4, each rail at both ends of the cell
    lassign [dict get $drawn outline] left - right
    set columns $trunks
    foreach rail {VSS VDD} {
        lappend columns $rail [expr {$left + 1.0}] $rail [expr {$right - 1.0}]
    }
    set width [expr {[Rule trunk_width] / 2.0}]
    foreach {net x} $columns {
        set ys {}
        foreach channel [dict keys $levels] {
            foreach y [Heights $levels $channel $net] {
                lappend ys $y
                dict lappend reach [list $channel $net $y] $x
                Via 3 $x $y
            }
        }
        if {[llength $ys] < 2} {
            error "layout: the trunk of $net joins [llength $ys] track"
        }
        Rect m4 [expr {$x - $width}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
            [expr {$x + $width}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    }

    # Spans, twins over the same span mirrored
    set spans {}
    dict for {key xs} $reach {
        dict set spans $key [list [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]]
    }
    foreach {one two} $twins {
        foreach key [dict keys $spans [list * $one *]] {
            lassign $key channel - y
            set other [lsearch -inline -index 1 [lsearch -all -inline -index 0 [dict keys $spans] $channel] $two]
            if {$other eq ""} {
                error "layout: $one has no twin $two in $channel"
            }
            lassign [dict get $spans $key] a0 a1
            lassign [dict get $spans $other] b0 b1
            set x0 [expr {min($a0, -$b1)}]
            set x1 [expr {max($a1, -$b0)}]
            dict set spans $key [list $x0 $x1]
            dict set spans $other [list [expr {-$x1}] [expr {-$x0}]]
        }
    }

    # Tracks; nets that share a level must stay apart
    set width [expr {[Rule track_width] / 2.0}]
    dict for {key span} $spans {
        lassign $key channel net y
        lassign $span x0 x1
        dict for {other other_span} $spans {
            lassign $other other_channel other_net other_y
            lassign $other_span o0 o1
            if {$other_net ne $net && $other_channel eq $channel && $other_y == $y \
                    && $x0 < $o1 + [Rule metal_space] && $o0 < $x1 + [Rule metal_space]} {
                error "layout: $net and $other_net meet on one level of $channel"
            }
        }
        Rect m3 $x0 [expr {$y - $width}] $x1 [expr {$y + $width}]
    }
    return $spans
}

# Every port on the left end of its track
proc ::sweda::layout::comparator::Labels {spans} {
    variable ports
    foreach {net channel} $ports {
        set keys [lsort -real -index 2 [dict keys $spans [list $channel $net *]]]
        if {![llength $keys]} {
            error "layout: no track of $net in $channel to label"
        }
        set key [lindex $keys 0]
        set y [lindex $key 2]
        lassign [dict get $spans $key] x0 x1
        Box [expr {$x0 + 0.1}] [expr {$y - 0.2}] [expr {$x0 + 0.5}] [expr {$y + 0.2}]
        label $net c metal3
        port make
    }
}

proc ::sweda::layout::comparator::main {} {
    set out [expr {[info exists ::env(SWEDA_OUT)] ? $::env(SWEDA_OUT) : "build/cells"}]
    set top sweda_comparator

    # Devices from the schematic
    set devices [Devices cells/sweda_comparator.spice]
    puts "layout: $top, [dict size $devices] devices from cells/sweda_comparator.spice"

    # Draw, route and label
    cellname create $top
    load $top
    set drawn [Draw $top [Slots $devices]]
    Labels [Route $drawn]

    # Report the size and write the views
    finish $top $out layout/comparator.tcl
}

if {[catch {::sweda::layout::comparator::main}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
