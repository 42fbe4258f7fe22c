# OTA layout generator

source lib/sweda/layout.tcl

namespace eval ::sweda::layout {
    # CMFB gates of one side, outside in
    variable switch_order {s2 s1 s3 s4}

    # Plate channels, top plate first
    variable cap_channels {c_sense {nmain pair_bottom} c_switch {cmfb cmfb}}
}

# Sinks of both kinds, each side P instance beside its side N twin
proc ::sweda::layout::SinkSlots {sizes} {
    set major {}
    set minor {}
    for {set i 1} {$i <= [dict get $sizes sink count]} {incr i} {
        lappend major [list [Slot $sizes sink 1 $i] [Slot $sizes sink 2 $i]]
    }
    for {set i 1} {$i <= [dict get $sizes sink_cmfb count]} {incr i} {
        lappend minor [list [Slot $sizes sink_cmfb 1 $i] [Slot $sizes sink_cmfb 2 $i]]
    }
    return [concat {*}[Spread $major $minor]]
}

# Common centroid: ABBA on top, BAAB below
proc ::sweda::layout::PairRows {sizes} {
    set count [dict get $sizes pair count]
    if {$count % 2} {
        error "layout: pair.count must be even for the common-centroid array: $count"
    }
    set next {1 0 2 0}
    set rows {}
    foreach flip {0 1} {
        set row {}
        for {set k 0} {$k < $count} {incr k} {
            set side [expr {($k % 4 == 0 || $k % 4 == 3) ? 1 : 2}]
            if {$flip} {
                set side [expr {3 - $side}]
            }
            dict incr next $side
            lappend row [Slot $sizes pair $side [dict get $next $side]]
        }
        lappend rows [Framed $row]
    }
    return $rows
}

# Switches of one kind, side N mirrored
proc ::sweda::layout::SwitchSlots {sizes kind} {
    variable switch_order
    if {$kind eq "nfet"} {
        set size [dict get $sizes switch_n]
        set bulk VSS
    } else {
        set size [dict get $sizes switch_p]
        set bulk VDD
    }
    set slots {}
    foreach {side names flip} [list p $switch_order 0 n [lreverse $switch_order] 1] {
        foreach name $names {
            lassign [dict get $::sweda::netlist::switches $name$side] a b phase
            set gate [expr {$kind eq "nfet" ? $phase : "${phase}B"}]
            lappend slots [dict create name XM_$name${side}_[string index $kind 0] kind $kind \
                w [dict get $size w] l [dict get $size l] nf 1 nets [list $a $gate $b] \
                bulk $bulk flip $flip]
        }
    }
    return $slots
}

proc ::sweda::layout::Singles {sizes groups} {
    set slots {}
    foreach group $groups {
        lassign [dict get $::sweda::netlist::groups $group] kind branches
        for {set b 1} {$b <= [llength $branches]} {incr b} {
            for {set i 1} {$i <= [dict get $sizes $group count]} {incr i} {
                lappend slots [Slot $sizes $group $b $i]
            }
        }
    }
    return $slots
}

# Blocks

# CMFB switches and capacitors
proc ::sweda::layout::Cluster {sizes} {
    set caps {}
    dict for {name spec} $::sweda::netlist::capacitors {
        lassign $spec plate bottom key
        lappend caps [dict create name $name plate $plate bottom $bottom key $key \
            w [dict get $sizes $key w] l [dict get $sizes $key l]]
    }
    return [dict create type cluster name cmfb caps $caps \
        switch_n [Block switch_n [list [list cmfb up [SwitchSlots $sizes nfet]]]] \
        switch_p [Block switch_p [list [list cmfb down [SwitchSlots $sizes pfet]]]]]
}

proc ::sweda::layout::Blocks {sizes} {
    set pcasc_p {}
    set pcasc_n {}
    for {set i 1} {$i <= [dict get $sizes pcasc count]} {incr i} {
        lappend pcasc_p [Slot $sizes pcasc 1 $i]
        lappend pcasc_n [Slot $sizes pcasc 2 $i]
    }
    set pair [PairRows $sizes]

    # Each PMOS cascode sits in the well of its own source. The CMFB
    # cluster stands between the cascodes and the pair.
    return [dict create \
        nmain [list \
            [Block ncasc [list [list nmain up [Framed [Interdigitated $sizes ncasc]]]]] \
            [Block sink [list [list nmain up [Framed [SinkSlots $sizes]]]]]] \
        pair [list \
            [Block pcasc_p [list [list pair_bottom down \
                [list [Dummy [lindex $pcasc_p 0]] {*}$pcasc_p]]]] \
            [Block pcasc_n [list [list pair_bottom down \
                [list {*}$pcasc_n [Dummy [lindex $pcasc_n end]]]]]] \
            [Cluster $sizes] \
            [Block pair [list \
                [list pair_bottom down [lindex $pair 1]] \
                [list pair_top up [lindex $pair 0]]] VSS] \
            [Block bias_pcr [list [list pair_top up [Singles $sizes bias_pcr]]]] \
            [Block bias_n [list [list pair_bottom down \
                [Singles $sizes {bias_n bias_ncr bias_nm bias_cn}]]]]] \
        pmain [list \
            [Block psrc [list [list pmain down [Framed [Interdigitated $sizes psrc]]]]] \
            [Block tail [list [list pmain down [Framed [Interdigitated $sizes tail]]]]] \
            [Block bias_p [list [list pmain down \
                [Singles $sizes {bias_p bias_pm bias_cp}]]]]]]
}

# List blocks, cluster opened
proc ::sweda::layout::AllBlocks {blocks} {
    set all {}
    dict for {row members} $blocks {
        foreach member $members {
            if {[dict get $member type] eq "cluster"} {
                lappend all [dict get $member switch_n] [dict get $member switch_p]
            } else {
                lappend all $member
            }
        }
    }
    return $all
}

# The pair's own ring on TAIL, its well's bulk
proc ::sweda::layout::PairGuardRing {x0 y0 x1 y1} {
    TapRing $x0 $y0 $x1 $y1 n
}

# Placement

# Track slots per channel, bottom up
proc ::sweda::layout::Channels {blocks} {
    variable cap_channels
    set channels [dict create]
    foreach block [AllBlocks $blocks] {
        foreach subrow [dict get $block subrows] {
            lassign $subrow channel direction slots
            foreach slot $slots {
                foreach net [dict get $slot nets] {
                    dict lappend channels $channel $net
                }
            }
        }
        dict lappend channels $channel [dict get $block net]
        if {[dict get $block outer] ne ""} {
            dict lappend channels $channel [dict get $block outer]
        }
    }
    dict for {name spec} $::sweda::netlist::capacitors {
        lassign $spec plate bottom key
        lassign [dict get $cap_channels $key] plate_channel bottom_channel
        dict lappend channels $plate_channel $plate
        dict lappend channels $bottom_channel $bottom
    }
    dict for {channel nets} $channels {
        dict set channels $channel [lsort -unique $nets]
    }

    # OUTP runs beside FOLDP over the NMOS cascodes. Side P and side N nets
    # lie in mirror order about CMFB or TAIL, so both see alike neighbours.
    Ordered channels nmain {OUTN FOLDN IBIAS CMFB VSS FOLDP OUTP VCN}
    Ordered channels pair_bottom {
        VCN VCP VBP BN IBIAS VSS SRCN OUTN FOLDN INP TAIL INN FOLDP OUTP SRCP
    }
    Ordered channels pair_top {BP VBP VCP VSS FOLDN INP TAIL INN FOLDP}

    # The cluster's NMOS gates take the lower tracks and its PMOS gates the
    # upper ones, because each gate pad shares its column with its twin's.
    # Nets in braces share a track, and the plates stay two tracks from CMFB.
    Ordered channels cmfb {
        VSS PHI1 PHI2 {OUTP OUTN} CMFB IBIAS VCM {CSPR CSNR} {CSPL CSNL}
        PHI1B PHI2B VDD
    }

    # Keep these two, pack the rest
    return [list $channels {nmain cmfb}]
}

proc ::sweda::layout::Ordered {channelsVar channel slots} {
    upvar $channelsVar channels
    if {[lsort [concat {*}$slots]] ne [dict get $channels $channel]} {
        error "layout: $channel track order does not cover [dict get $channels $channel]"
    }
    dict set channels $channel $slots
}

proc ::sweda::layout::ChannelHeight {plan channel} {
    set count [llength [dict get $plan channels $channel]]
    return [expr {2 * [Rule track_margin] + ($count - 1) * [Rule track_pitch]}]
}

# Lay a channel's tracks above y
proc ::sweda::layout::PlaceChannel {planVar channel y} {
    upvar $planVar plan
    set base [expr {$y + [Rule track_margin]}]
    set index 0
    foreach slot [dict get $plan channels $channel] {
        foreach net $slot {
            dict set plan tracks $channel $net [expr {$base + $index * [Rule track_pitch]}]
        }
        incr index
    }
    return [expr {$y + [ChannelHeight $plan $channel] + [Rule row_gap]}]
}

# Share tracks, first fit in order
proc ::sweda::layout::Pack {slots extents} {
    set margin [Rule pack_margin]
    set packed {}
    set taken {}
    foreach net [concat {*}$slots] {
        lassign [dict get $extents $net] x0 x1
        set track 0
        foreach spans $taken {
            set fits 1
            foreach span $spans {
                lassign $span other0 other1
                if {$x0 < $other1 + $margin && $x1 > $other0 - $margin} {
                    set fits 0
                    break
                }
            }
            if {$fits} {
                break
            }
            incr track
        }
        if {$track == [llength $packed]} {
            lappend packed {}
            lappend taken {}
        }
        lset packed $track [concat [lindex $packed $track] [list $net]]
        lset taken $track [concat [lindex $taken $track] [list [list $x0 $x1]]]
    }
    return $packed
}

# Rows and channels stacked from the bottom, blocks left to right in a row
proc ::sweda::layout::Stack {blocks channels top} {
    set stack {
        row nmain channel nmain channel pair_bottom row pair
        channel pair_top channel pmain row pmain
    }

    set plan [dict create top $top channels $channels levels {} pins {} tracks {} \
        devices {} metal3 {} metal4 {}]
    set y 0.0
    set level 0
    foreach {kind name} $stack {
        incr level
        if {$kind eq "channel"} {
            dict set plan levels $name $level
            set y [PlaceChannel plan $name $y]
            continue
        }
        set y [PlaceRow plan [dict get $blocks $name] $top $y]
        foreach member [dict get $blocks $name] {
            if {[dict get $member type] eq "cluster"} {
                dict set plan levels [dict get $member name] $level
            }
        }
    }
    return $plan
}

# Measure net extents per channel
proc ::sweda::layout::Extents {plan} {
    set reach [PinReach $plan]
    set xs $reach
    dict lappend xs {pair_top TAIL} [Jumper $plan]
    dict lappend xs {pair_bottom TAIL} [Jumper $plan]
    foreach pair [TrunkPairs $plan $reach] {
        lassign $pair net a b wish
        dict lappend xs [list $a $net] $wish
        dict lappend xs [list $b $net] $wish
    }
    set extents [dict create]
    dict for {key values} $xs {
        lassign $key channel net
        dict set extents $channel $net [Span $values]
    }
    return $extents
}

# A trial layout that draws nothing finds how far each net reaches along
# each channel, so that nets which never meet can share a track.
proc ::sweda::layout::place {sizes top} {
    variable drawing
    puts "layout: placing devices"
    set blocks [Blocks $sizes]
    lassign [Channels $blocks] channels fixed

    set drawing 0
    set extents [Extents [Stack $blocks $channels $top]]
    set drawing 1
    dict for {channel slots} $channels {
        if {$channel ni $fixed} {
            dict set channels $channel [Pack $slots [dict get $extents $channel]]
        }
    }
    set plan [Stack $blocks $channels $top]
    dict set plan fixed $fixed
    return $plan
}

proc ::sweda::layout::PlaceRow {planVar members top y} {
    upvar $planVar plan

    # Measure members first
    set layouts {}
    set height 0.0
    foreach member $members {
        if {[dict get $member type] eq "cluster"} {
            set layout [ClusterPlan $plan $top $member]
            set facing down
        } else {
            set layout [BlockPlan $top $member]
            set facing [lindex [dict get $member subrows] 0 1]
        }
        lassign [dict get $layout extent] left bottom right top_edge
        set height [expr {max($height, $top_edge - $bottom)}]
        lappend layouts [list $member $layout $facing]
    }

    # Align members to their channel
    set x 0.0
    foreach item $layouts {
        lassign $item member layout facing
        lassign [dict get $layout extent] left bottom right top_edge
        set dx [expr {$x - $left}]
        if {$facing eq "up"} {
            set dy [expr {$y + $height - $top_edge}]
        } else {
            set dy [expr {$y - $bottom}]
        }
        if {[dict get $member type] eq "cluster"} {
            DrawCluster plan $layout $dx $dy
        } else {
            DrawBlock plan $member $layout $dx $dy
        }
        set x [expr {$x + $right - $left + [Rule block_gap]}]
    }
    return [expr {$y + $height + [Rule row_gap]}]
}

# Draw a planned block
proc ::sweda::layout::DrawBlock {planVar block layout dx dy} {
    upvar $planVar plan

    # Devices and their pins
    foreach device [dict get $layout devices] {
        dict set device x [expr {[dict get $device x] + $dx}]
        dict set device y [expr {[dict get $device y] + $dy}]
        Place [dict get $device cell] [dict get $device x] [dict get $device y] \
            [dict get $device slot flip]
        dict lappend plan devices $device
        dict set plan pins [concat [dict get $plan pins] [DevicePins $device]]
    }

    # Well and rings, tied on the side of the last subrow's channel
    set ring [Shift [dict get $layout ring] $dx $dy]
    set well [Shift [dict get $layout well] $dx $dy]
    set outer [Shift [dict get $layout outer] $dx $dy]
    if {$well ne ""} {
        Rect nwell {*}$well
    }
    if {[dict get $block name] eq "pair"} {
        PairGuardRing {*}$ring
        dict set plan pair_left [lindex [Shift [dict get $layout extent] $dx $dy] 0]
    } else {
        TapRing {*}$ring [expr {[dict get $block kind] eq "pfet" ? "n" : "p"}]
    }
    lassign [lindex [dict get $block subrows] end] channel direction
    dict lappend plan pins [RingPin [dict get $block net] $ring $channel $direction]
    if {$outer ne ""} {
        TapRing {*}$outer p
        dict lappend plan pins [RingPin [dict get $block outer] $outer $channel $direction]
    }
}

# Plan the cluster about its axis
proc ::sweda::layout::ClusterPlan {plan top cluster} {
    variable cap_channels
    set gap [Rule cap_gap]

    # Stack switches across the channel
    set low [BlockPlan $top [dict get $cluster switch_n]]
    set high [BlockPlan $top [dict get $cluster switch_p]]
    set dx [expr {-[lindex [dict get $low content] 2] / 2.0}]
    lassign [dict get $low extent] lx0 ly0 lx1 ly1
    set low_dy [expr {-$ly0}]
    set band [expr {$ly1 + $low_dy + [Rule row_gap]}]
    lassign [dict get $high extent] hx0 hy0 hx1 hy1
    set high_dy [expr {$band + [ChannelHeight $plan cmfb] + [Rule row_gap] - $hy0}]
    set high_top [expr {$hy1 + $high_dy}]
    set device_left [expr {min($lx0, $hx0) + $dx}]

    # Switched capacitors go on top and sense capacitors beside. Each bottom
    # plate strip faces its pins, so side P mirrors its switched capacitor
    # only, and side N (names ending in n) mirrors side P.
    set caps {}
    set left $device_left
    set top_edge $high_top
    set switch_left 0.0
    set switch_bottom [expr {$high_top + [Rule row_gap]}]
    foreach role {c_switch c_sense} {
        foreach cap [dict get $cluster caps] {
            if {[dict get $cap key] ne $role} {
                continue
            }
            lassign [CapCell $top [dict get $cap w] [dict get $cap l]] cell body outline
            lassign $outline ox0 oy0 ox1 oy1
            if {$role eq "c_switch"} {
                set edge [expr {-$gap / 2.0}]
                set y [expr {$switch_bottom - $oy0}]
                set switch_left [expr {$edge - ($ox1 - $ox0)}]
            } else {
                set edge [expr {$device_left - $gap}]
                if {$oy1 - $oy0 > $switch_bottom} {
                    set edge [expr {min($edge, $switch_left - $gap)}]
                }
                set y [expr {-$oy0}]
            }
            lassign [dict get $cap_channels $role] plate_channel bottom_channel
            set mirrored [expr {$role eq "c_switch"}]
            set x [expr {$edge - ($mirrored ? -$ox0 : $ox1)}]
            if {[string index [dict get $cap name] end] eq "n"} {
                set x [expr {-$x}]
                set mirrored [expr {!$mirrored}]
            }
            lappend caps [dict merge $cap [dict create cell $cell body $body outline $outline \
                flip $mirrored x $x y $y plate_channel $plate_channel bottom_channel $bottom_channel]]
            set left [expr {min($left, $edge - ($ox1 - $ox0))}]
            set top_edge [expr {max($top_edge, $y + $oy1)}]
        }
    }
    set shift [expr {-$left}]
    set moved {}
    foreach cap $caps {
        lappend moved [dict set cap x [expr {[dict get $cap x] + $shift}]]
    }
    return [dict create extent [list 0.0 0.0 [expr {2 * $shift}] $top_edge] band $band caps $moved \
        parts [list \
            [list [dict get $cluster switch_n] $low [expr {$dx + $shift}] $low_dy] \
            [list [dict get $cluster switch_p] $high [expr {$dx + $shift}] $high_dy]]]
}

proc ::sweda::layout::DrawCluster {planVar layout dx dy} {
    upvar $planVar plan
    foreach part [dict get $layout parts] {
        lassign $part block block_layout px py
        DrawBlock plan $block $block_layout [expr {$dx + $px}] [expr {$dy + $py}]
    }
    PlaceChannel plan cmfb [expr {$dy + [dict get $layout band]}]
    foreach cap [dict get $layout caps] {
        DrawCap plan $cap [expr {$dx + [dict get $cap x]}] [expr {$dy + [dict get $cap y]}]
    }
}

# The kit brings the bottom plate up to a metal 4 strip 0.26 um inside the
# right edge of the cell, so both plates take metal 4 stubs.
proc ::sweda::layout::DrawCap {planVar cap x y} {
    upvar $planVar plan
    set flip [dict get $cap flip]
    set sign [expr {$flip ? -1 : 1}]
    Place [dict get $cap cell] $x $y $flip
    lassign [dict get $cap body] bx0 by0 bx1 by1
    lassign [dict get $cap outline] ox0 oy0 ox1 oy1
    set middle [expr {$y + ($by0 + $by1) / 2.0}]
    dict lappend plan pins [list [dict get $cap plate] [expr {$x + $sign * ($bx0 + $bx1) / 2.0}] \
        $middle m4 [dict get $cap plate_channel] down]
    dict lappend plan pins [list [dict get $cap bottom] [expr {$x + $sign * ($ox1 - 0.26)}] \
        $middle m4 [dict get $cap bottom_channel] down]

    # Keep other nets off the cell
    set outline [list [expr {$x + min($sign * $ox0, $sign * $ox1)}] [expr {$y + $oy0}] \
        [expr {$x + max($sign * $ox0, $sign * $ox1)}] [expr {$y + $oy1}]]
    dict lappend plan metal3 [list "" {*}$outline]
    dict lappend plan metal4 [list "" {*}$outline]
}

# Routing

# Stubs of a channel are kept 0.3 um apart, well over the metal 2 spacing
proc ::sweda::layout::CheckStubs {stubs width} {
    set sorted [lsort -real -index 1 $stubs]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net x y0 y1
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            lassign [lindex $sorted $k] other ox oy0 oy1
            if {$ox - $x >= $width + 0.3} {
                break
            }
            if {$oy0 > $y1 + 0.3 || $oy1 < $y0 - 0.3} {
                continue
            }
            if {$net eq $other && abs($ox - $x) < 0.001} {
                continue
            }
            error "layout: stubs of $net and $other collide at x = [Snap $x], [Snap $ox]"
        }
    }
}

# Check spacing to other nets
proc ::sweda::layout::Clear {shapes net x0 y0 x1 y1} {
    set space [Rule metal_space]
    foreach shape $shapes {
        lassign $shape other sx0 sy0 sx1 sy1
        if {$other eq $net && $net ne ""} {
            continue
        }
        if {$x1 + $space > $sx0 && $x0 - $space < $sx1 && $y1 + $space > $sy0 && $y0 - $space < $sy1} {
            return 0
        }
    }
    return 1
}

# Gate bars join the poly contacts on the channel side, as high as the
# kit's contact metal
proc ::sweda::layout::GateBars {plan} {
    foreach device [dict get $plan devices] {
        set shape [dict get $device shape]
        set sign [expr {[dict get $device direction] eq "up" ? 1 : -1}]
        set x [dict get $device x]
        set y [expr {[dict get $device y] + $sign * [dict get $shape gate_y]}]
        set half [expr {[dict get $shape l] / 2.0 - 0.02}]
        set fingers [dict get $shape fingers]
        set pad [dict get $shape pad_x]
        set near [expr {$y - $sign * [GateBarReach $device]}]
        set far [expr {$y + $sign * 0.115}]
        Rect m1 [expr {$x + min([tcl::mathfunc::min {*}$fingers] - $half, $pad)}] [expr {min($near, $far)}] \
            [expr {$x + max([tcl::mathfunc::max {*}$fingers] + $half, $pad)}] [expr {max($near, $far)}]
    }
}

# How far a gate bar reaches towards its diffusion. The bar edge then
# clears the drain and source columns by 0.16 um on an nfet, where metal 1
# needs 0.14 um.
proc ::sweda::layout::GateBarReach {device} {
    return 0.115
}

# Collect pin x per channel and net
proc ::sweda::layout::PinReach {plan} {
    set reach [dict create]
    foreach pin [dict get $plan pins] {
        lassign $pin net x y layer channel
        dict lappend reach [list $channel $net] $x
    }
    return $reach
}

# TAIL jumper left of the pair
proc ::sweda::layout::Jumper {plan} {
    return [expr {[dict get $plan pair_left] - [Rule jumper_offset]}]
}

# Lowest and highest x
proc ::sweda::layout::Span {xs} {
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Track added between two spans
proc ::sweda::layout::Gap {a b} {
    lassign $a a0 a1
    lassign $b b0 b1
    return [expr {max(0.0, max($a0, $b0) - min($a1, $b1))}]
}

# A trunk stands inside both spans, or else at the near end of the
# narrower one, so that only the longer track grows.
proc ::sweda::layout::Meeting {a b} {
    lassign $a a0 a1
    lassign $b b0 b1
    if {max($a0, $b0) <= min($a1, $b1)} {
        return [expr {(max($a0, $b0) + min($a1, $b1)) / 2.0}]
    }
    if {$a1 - $a0 > $b1 - $b0} {
        lassign [list $b0 $b1 $a0 $a1] a0 a1 b0 b1
    }
    return [expr {$a1 < $b0 ? $a1 : $a0}]
}

# Trunks join each net's channels in a spanning tree of least added track,
# nearer channels first on a tie. The pair's lower TAIL track is left out
# and joins the upper one on a jumper, so the tail reaches the pair's
# sources through one via.
proc ::sweda::layout::TrunkPairs {plan reach} {
    set nets [dict create]
    dict for {channel tracks} [dict get $plan tracks] {
        dict for {net y} $tracks {
            if {$channel eq "pair_bottom" && $net eq "TAIL"} {
                continue
            }
            dict lappend nets $net $channel
        }
    }
    set pairs {}
    dict for {net channels} $nets {
        set joined [list [lindex $channels 0]]
        set waiting [lrange $channels 1 end]
        while {[llength $waiting]} {
            set best {}
            foreach a $joined {
                foreach b $waiting {
                    set span_a [Span [dict get $reach [list $a $net]]]
                    set span_b [Span [dict get $reach [list $b $net]]]
                    set levels [expr {abs([dict get $plan levels $a] - [dict get $plan levels $b])}]
                    set cost [expr {[Gap $span_a $span_b] + 0.01 * $levels}]
                    if {$best eq "" || $cost < [lindex $best 0]} {
                        set best [list $cost $a $b [Meeting $span_a $span_b]]
                    }
                }
            }
            lassign $best cost a b x
            lappend pairs [list $net $a $b $x]
            lappend joined $b
            set waiting [lsearch -all -inline -not -exact $waiting $b]
        }
    }
    return $pairs
}

# Find the nearest free column
proc ::sweda::layout::FreeColumn {plan net wish y0 y1} {
    set half [expr {[Rule trunk_width] / 2.0}]
    set steps [expr {int([Rule trunk_reach] / 0.1)}]
    for {set step 0} {$step <= 2 * $steps} {incr step} {
        set x [Snap [expr {$wish + ($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.1}]]
        if {[Clear [dict get $plan metal4] $net [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]} {
            return $x
        }
    }
    error "layout: no room for a $net trunk near x = [Snap $wish]"
}

# Draw a checked trunk
proc ::sweda::layout::Trunk {planVar net x y0 y1} {
    upvar $planVar plan
    set half [expr {[Rule trunk_width] / 2.0}]
    set shape [list $net [expr {$x - $half}] [expr {$y0 - 0.25}] [expr {$x + $half}] [expr {$y1 + 0.25}]]
    if {![Clear [dict get $plan metal4] {*}$shape]} {
        error "layout: $net trunk at x = [Snap $x] meets another net's metal 4"
    }
    Rect m4 {*}[lrange $shape 1 end]
    dict lappend plan metal4 $shape
}

proc ::sweda::layout::route {plan} {
    puts "layout: routing"
    GateBars $plan

    # Stubs from each pin to its net's track
    set stubs {}
    foreach pin [dict get $plan pins] {
        lassign $pin net x y layer channel direction
        set track [dict get $plan tracks $channel $net]
        if {$layer eq "m1"} {
            Via 1 $x $y
            Via 2 $x $track
            set half [expr {[Rule stub_width] / 2.0}]
            set y0 [expr {min($y - 0.18, $track - 0.19)}]
            set y1 [expr {max($y + 0.18, $track + 0.19)}]
            Rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
            lappend stubs [list $net $x $y0 $y1]
        } else {
            set half [expr {[Rule cap_stub_width] / 2.0}]
            set y0 [expr {min($y, $track - 0.25)}]
            set y1 [expr {max($y, $track + 0.25)}]
            Rect m4 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
            Via 3 $x $track
            dict lappend plan metal4 [list $net [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1]
        }
    }
    CheckStubs $stubs [Rule stub_width]

    # TAIL jumper left of the pair
    set pin_reach [PinReach $plan]
    set reach $pin_reach
    set jumper [Jumper $plan]
    set top_y [dict get $plan tracks pair_top TAIL]
    set bottom_y [dict get $plan tracks pair_bottom TAIL]
    Trunk plan TAIL $jumper $bottom_y $top_y
    Via 3 $jumper $top_y
    Via 3 $jumper $bottom_y
    dict lappend reach {pair_top TAIL} $jumper
    dict lappend reach {pair_bottom TAIL} $jumper

    # Trunks, shortest first
    set trunks {}
    foreach pair [TrunkPairs $plan $pin_reach] {
        lassign $pair net a b wish
        set ya [dict get $plan tracks $a $net]
        set yb [dict get $plan tracks $b $net]
        lappend trunks [list [expr {abs($ya - $yb)}] $net $a $b $wish $ya $yb]
    }
    foreach trunk [lsort -real -index 0 $trunks] {
        lassign $trunk length net a b wish ya yb
        set y0 [expr {min($ya, $yb)}]
        set y1 [expr {max($ya, $yb)}]
        set x [FreeColumn $plan $net $wish [expr {$y0 - 0.25}] [expr {$y1 + 0.25}]]
        Trunk plan $net $x $y0 $y1
        foreach channel [list $a $b] y [list $ya $yb] {
            if {$net eq "TAIL" && $channel eq "pair_top"} {
                PairSourceVia $x $y
            } else {
                Via 3 $x $y
            }
            dict lappend reach [list $channel $net] $x
        }
    }

    # Tracks over the span of their stubs and trunks. Only packed tracks are
    # checked against each other, so that a track shared in a written order
    # can join two nets on purpose.
    set half [expr {[Rule track_width] / 2.0}]
    set packed {}
    dict for {key xs} $reach {
        lassign $key channel net
        set y [dict get $plan tracks $channel $net]
        lassign [Span $xs] x0 x1
        set shape [list $net [expr {$x0 - 0.4}] [expr {$y - $half}] [expr {$x1 + 0.4}] [expr {$y + $half}]]
        if {![Clear [dict get $plan metal3] {*}$shape]} {
            error "layout: $net track of channel $channel meets a capacitor"
        }
        if {$channel ni [dict get $plan fixed]} {
            if {![Clear $packed {*}$shape]} {
                error "layout: $net track of channel $channel meets another net's track"
            }
            lappend packed $shape
        }
        Rect m3 {*}[lrange $shape 1 end]
        dict set plan spans $channel $net [list [expr {$x0 - 0.4}] [expr {$x1 + 0.4}]]
    }
    return $plan
}

# The TAIL trunk lands on the pair's common source track here
proc ::sweda::layout::PairSourceVia {x y} {
    Via 3 $x $y
}

# Labels

# Ports and probed inner nets on the left end of their longest track
proc ::sweda::layout::labels {plan} {
    puts "layout: labelling"
    set internal {TAIL FOLDP FOLDN SRCP SRCN VBP VCN VCP}
    foreach net [concat [::sweda::netlist::ports] $internal] {
        set best {}
        dict for {channel spans} [dict get $plan spans] {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] x0 x1
                if {$best eq "" || $x1 - $x0 > [lindex $best 0]} {
                    set best [list [expr {$x1 - $x0}] $x0 [dict get $plan tracks $channel $net]]
                }
            }
        }
        if {$best eq ""} {
            error "layout: no track to label $net"
        }
        lassign $best length x0 y
        Box [expr {$x0 + 0.1}] [expr {$y - 0.2}] [expr {$x0 + 0.5}] [expr {$y + 0.2}]
        label $net c metal3
        if {$net ni $internal} {
            port make
        }
    }
}

# Main

proc ::sweda::layout::main {} {
    # Settings from the environment
    set variant [expr {[info exists ::env(SWEDA_VARIANT)] ? $::env(SWEDA_VARIANT) : "c2p"}]
    set sizes_path [expr {[info exists ::env(SWEDA_SIZES)] ? $::env(SWEDA_SIZES) : "build/ota/$variant/sizes.tcl"}]
    set out [expr {[info exists ::env(SWEDA_OUT)] ? $::env(SWEDA_OUT) : "build/ota/$variant"}]
    set top sweda_ota_$variant

    # Topology and sizes
    source lib/sweda/netlist.tcl
    puts "layout: $top from $sizes_path"
    set sizes [::sweda::netlist::check [source $sizes_path]]

    # Draw the block
    cellname create $top
    load $top
    set plan [place $sizes $top]
    set plan [route $plan]
    labels $plan

    # Report the size and write the views
    finish $top $out layout/ota.tcl
}

if {[catch {::sweda::layout::main}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
