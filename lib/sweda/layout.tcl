# Layout library

# Runs in Magic with the kit loaded; the device and slot procs read
# lib/sweda/netlist.tcl

namespace eval ::sweda::layout {
    # Lengths in um. Metal 1 and 3 run horizontally, metal 2 and 4 vertically.
    variable rules {
        slot_gap        0.8
        subrow_gap      2.0
        gate_pad_offset 0.75
        via_inset       0.25
        ring_clearance  1.5
        tap_width       0.41
        well_enclosure  0.6
        outer_ring_gap  1.0
        block_gap       2.5
        row_gap         0.5
        stub_width      0.3
        cap_stub_width  0.4
        track_width     0.5
        track_pitch     1.1
        track_margin    1.0
        trunk_width     0.5
        trunk_reach     60.0
        metal_space     0.35
        jumper_offset   1.25
        cap_gap         1.5
        pack_margin     2.0
    }

    # Off during the trial layout
    variable drawing 1

    # The kit draws the poly contact this far from the diffusion edge
    variable gate_to_contact {nfet 0.275 pfet 0.32}

    # MIM cell outlines by name
    variable cap_outlines {}
}

proc ::sweda::layout::Rule {name} {
    variable rules
    return [dict get $rules $name]
}

# Round to the 5 nm grid
proc ::sweda::layout::Snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ::sweda::layout::Box {x0 y0 x1 y1} {
    box values [Snap $x0]um [Snap $y0]um [Snap $x1]um [Snap $y1]um
}

proc ::sweda::layout::Rect {layer x0 y0 x1 y1} {
    variable drawing
    if {!$drawing} {
        return
    }
    Box $x0 $y0 $x1 $y1
    paint $layer
}

# Via centred on a point, drawn by the kit's helpers
proc ::sweda::layout::Via {level x y} {
    variable drawing
    if {!$drawing} {
        return
    }
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    Box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${level}_draw
}

# Size as it appears in a cell name (0.42 becomes 0p42)
proc ::sweda::layout::Tag {value} {
    return [string map {. p} [format %g $value]]
}

# Device cells

# One cell per size. Both poly contact rows are drawn so that the kit
# centres the device on the cell origin.
proc ::sweda::layout::DeviceCell {top kind w l nf} {
    set name "${top}_${kind}_w[Tag $w]_l[Tag $l]_nf$nf"
    if {[cellname list exists $name] ne "0"} {
        return $name
    }
    set model [dict get $::sweda::netlist::models $kind]
    set parameters [dict merge [sky130::${model}_defaults] \
        [dict create w $w l $l nf $nf guard 0 topc 1 botc 1]]
    set parameters [sky130::${model}_check $parameters]
    cellname create $name
    pushstack $name
    sky130::${model}_draw $parameters
    popstack
    return $name
}

# Terminal geometry of a kit device centred on its origin. Contact centres
# sit 0.145 um from each gate, so columns repeat every l + 0.29 um with
# drains on the even ones. Diffusion ends 0.145 um past the outer columns
# and poly 0.165 um past the gate contact centre. A flipped device is the
# mirror image, its drain column and gate pad on the left.
proc ::sweda::layout::DeviceShape {kind w l nf {flip 0}} {
    variable gate_to_contact
    set sign [expr {$flip ? -1 : 1}]
    set pitch [expr {$l + 0.29}]
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$sign * ($j - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$sign * ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set gate_y [expr {$w / 2.0 + [dict get $gate_to_contact $kind]}]
    set reach [expr {$nf / 2.0 * $pitch + [Rule gate_pad_offset]}]
    set left [expr {-$nf / 2.0 * $pitch - 0.145}]
    set right [expr {$reach + 0.18}]
    if {$flip} {
        lassign [list [expr {-$right}] [expr {-$left}]] left right
    }
    return [dict create kind $kind w $w l $l nf $nf pitch $pitch \
        columns $columns fingers $fingers gate_y $gate_y \
        via_y [expr {max(0.0, $w / 2.0 - [Rule via_inset])}] pad_x [expr {$sign * $reach}] \
        left $left right $right half_height [expr {$gate_y + 0.165}]]
}

proc ::sweda::layout::SlotShape {slot} {
    return [DeviceShape [dict get $slot kind] [dict get $slot w] [dict get $slot l] \
        [dict get $slot nf] [dict get $slot flip]]
}

# MIM cell, its bottom plate rectangle, which the kit keeps in FIXED_BBOX
# in 5 nm units, and its outline
proc ::sweda::layout::CapCell {top w l} {
    variable cap_outlines
    set name "${top}_mim_w[Tag $w]_l[Tag $l]"
    if {[cellname list exists $name] eq "0"} {
        set model [dict get $::sweda::netlist::models mim]
        set parameters [dict merge [sky130::${model}_defaults] [dict create w $w l $l]]
        set parameters [sky130::${model}_check $parameters]
        cellname create $name
        pushstack $name
        sky130::${model}_draw $parameters
        select top cell
        set outline {}
        foreach value [box values] {
            lappend outline [expr {$value * 0.005}]
        }
        dict set cap_outlines $name $outline
        popstack
    }
    set body {}
    foreach value [cellname list property $name FIXED_BBOX] {
        lappend body [expr {$value * 0.005}]
    }
    return [list $name $body [dict get $cap_outlines $name]]
}

proc ::sweda::layout::Place {cell x y {flip 0}} {
    variable drawing
    if {!$drawing} {
        return
    }
    box values 0 0 0 0
    getcell $cell {*}[expr {$flip ? "h" : ""}] child 0 0 parent [Snap $x]um [Snap $y]um
}

# Slots

# One slot per instance: schematic name, size, {drain gate source} and bulk
proc ::sweda::layout::Slot {sizes group branch index} {
    lassign [dict get $::sweda::netlist::groups $group] kind branches
    lassign [lindex $branches [expr {$branch - 1}]] drain gate source bulk
    return [dict create name XM_${group}_${branch}_$index kind $kind \
        w [dict get $sizes $group w] l [dict get $sizes $group l] \
        nf [dict get $sizes $group nf] nets [list $drain $gate $source] bulk $bulk flip 0]
}

# A shorted device on its neighbour's bulk, sized as the neighbour
proc ::sweda::layout::Dummy {slot} {
    set net [dict get $slot bulk]
    return [dict merge $slot [dict create name dummy nets [list $net $net $net]]]
}

proc ::sweda::layout::Framed {slots} {
    return [list [Dummy [lindex $slots 0]] {*}$slots [Dummy [lindex $slots end]]]
}

# Side P and side N instances alternating
proc ::sweda::layout::Interdigitated {sizes group} {
    lassign [dict get $::sweda::netlist::groups $group] kind branches
    set slots {}
    for {set i 1} {$i <= [dict get $sizes $group count]} {incr i} {
        for {set b 1} {$b <= [llength $branches]} {incr b} {
            lappend slots [Slot $sizes $group $b $i]
        }
    }
    return $slots
}

# Merge two lists with the shorter one spread evenly
proc ::sweda::layout::Spread {major minor} {
    set total [expr {[llength $major] + [llength $minor]}]
    set merged {}
    set taken 0
    for {set k 0} {$k < $total} {incr k} {
        set due [expr {(($k + 1) * [llength $minor]) / $total}]
        if {$due > $taken} {
            lappend merged [lindex $minor $taken]
            incr taken
        } else {
            lappend merged [lindex $major [expr {$k - $taken}]]
        }
    }
    return $merged
}

# Blocks

# A block: subrows {channel direction slots} inside one tap ring on the
# bulk its devices share, and an optional substrate ring outside its well
proc ::sweda::layout::Block {name subrows {outer ""}} {
    set bulks {}
    set kinds {}
    foreach subrow $subrows {
        foreach slot [lindex $subrow 2] {
            lappend bulks [dict get $slot bulk]
            lappend kinds [dict get $slot kind]
        }
    }
    set bulks [lsort -unique $bulks]
    set kinds [lsort -unique $kinds]
    if {[llength $bulks] != 1 || [llength $kinds] != 1} {
        error "layout: block $name mixes bulks {$bulks} or kinds {$kinds}"
    }
    return [dict create type block name $name kind $kinds net $bulks subrows $subrows outer $outer]
}

# Tap ring around the inner edge of its diffusion. Only the top and bottom
# strips carry metal 1, so metal 1 stays horizontal; local interconnect
# closes the ring.
proc ::sweda::layout::TapRing {x0 y0 x1 y1 type} {
    set t [Rule tap_width]
    if {$type eq "n"} {
        set diffusion mvnsd
        set contact mvnsc
    } else {
        set diffusion mvpsd
        set contact mvpsc
    }
    set strips [list \
        [list [expr {$x0 - $t + 0.12}] [expr {$y1 + 0.12}] [expr {$x1 + $t - 0.12}] [expr {$y1 + 0.29}] 1] \
        [list [expr {$x0 - $t + 0.12}] [expr {$y0 - 0.29}] [expr {$x1 + $t - 0.12}] [expr {$y0 - 0.12}] 1] \
        [list [expr {$x0 - 0.29}] [expr {$y0 - $t + 0.12}] [expr {$x0 - 0.12}] [expr {$y1 + $t - 0.12}] 0] \
        [list [expr {$x1 + 0.12}] [expr {$y0 - $t + 0.12}] [expr {$x1 + 0.29}] [expr {$y1 + $t - 0.12}] 0]]
    foreach strip $strips {
        lassign $strip a b c d metal
        Rect $diffusion [expr {$a - 0.12}] [expr {$b - 0.12}] [expr {$c + 0.12}] [expr {$d + 0.12}]
        Rect $contact $a $b $c $d
        Rect li [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
        if {$metal} {
            Rect mcon $a $b $c $d
            Rect m1 [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]
        }
    }
}

proc ::sweda::layout::Grow {rect amount} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $amount}] [expr {$y0 - $amount}] \
        [expr {$x1 + $amount}] [expr {$y1 + $amount}]]
}

# Devices, ring, well and outer ring of a block, from its lower left corner
proc ::sweda::layout::BlockPlan {top block} {
    set devices {}
    set y 0.0
    set width 0.0

    # Subrows upwards, slots left to right
    foreach subrow [dict get $block subrows] {
        lassign $subrow channel direction slots
        set height 0.0
        foreach slot $slots {
            set height [expr {max($height, 2 * [dict get [SlotShape $slot] half_height])}]
        }
        set x 0.0
        foreach slot $slots {
            set shape [SlotShape $slot]
            set centre [expr {$x - [dict get $shape left]}]
            lappend devices [dict create slot $slot shape $shape channel $channel \
                direction $direction x $centre y [expr {$y + $height / 2.0}] \
                cell [DeviceCell $top [dict get $slot kind] [dict get $slot w] \
                    [dict get $slot l] [dict get $slot nf]]]
            set x [expr {$centre + [dict get $shape right] + [Rule slot_gap]}]
        }
        set width [expr {max($width, $x - [Rule slot_gap])}]
        set y [expr {$y + $height + [Rule subrow_gap]}]
    }
    set content [list 0.0 0.0 $width [expr {$y - [Rule subrow_gap]}]]

    # Rings and well around the devices
    set ring [Grow $content [Rule ring_clearance]]
    set extent [Grow $ring [Rule tap_width]]
    set well {}
    set outer {}
    if {[dict get $block kind] eq "pfet"} {
        set well [Grow $extent [Rule well_enclosure]]
        set extent $well
    }
    if {[dict get $block outer] ne ""} {
        set outer [Grow $extent [Rule outer_ring_gap]]
        set extent [Grow $outer [Rule tap_width]]
    }
    return [dict create block $block devices $devices content $content ring $ring \
        well $well outer $outer extent $extent]
}

proc ::sweda::layout::Shift {rect dx dy} {
    if {$rect eq ""} {
        return ""
    }
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Pins

# Pins {net x y layer channel direction}: a via1 site on metal 1, or a
# metal 4 plate
proc ::sweda::layout::DevicePins {device} {
    set shape [dict get $device shape]
    set x [dict get $device x]
    set y [dict get $device y]
    set sign [expr {[dict get $device direction] eq "up" ? 1 : -1}]
    set channel [dict get $device channel]
    set direction [dict get $device direction]
    lassign [dict get $device slot nets] drain gate source
    set pins {}
    set j 0
    foreach column [dict get $shape columns] {
        set net [expr {$j % 2 ? $source : $drain}]
        lappend pins [list $net [expr {$x + $column}] \
            [expr {$y + $sign * [dict get $shape via_y]}] m1 $channel $direction]
        incr j
    }
    lappend pins [list $gate [expr {$x + [dict get $shape pad_x]}] \
        [expr {$y + $sign * [dict get $shape gate_y]}] m1 $channel $direction]
    return $pins
}

proc ::sweda::layout::RingPin {net rect channel direction} {
    lassign $rect x0 y0 x1 y1
    set offset [expr {[Rule tap_width] / 2.0}]
    if {$direction eq "up"} {
        set y [expr {$y1 + $offset}]
    } else {
        set y [expr {$y0 - $offset}]
    }
    return [list $net [expr {$x0 + 0.2}] $y m1 $channel $direction]
}

# Metal 1 bar over a device's poly contacts on its channel side, out to its pad
proc ::sweda::layout::GateBar {device} {
    set shape [dict get $device shape]
    set sign [expr {[dict get $device direction] eq "up" ? 1 : -1}]
    set x [dict get $device x]
    set y [expr {[dict get $device y] + $sign * [dict get $shape gate_y]}]
    set half [expr {[dict get $shape l] / 2.0 - 0.02}]
    set fingers [dict get $shape fingers]
    set pad [dict get $shape pad_x]
    Rect m1 [expr {$x + min([tcl::mathfunc::min {*}$fingers] - $half, $pad)}] [expr {$y - 0.115}] \
        [expr {$x + max([tcl::mathfunc::max {*}$fingers] + $half, $pad)}] [expr {$y + 0.115}]
}

# Views

# Report the top cell's size and write its views
proc ::sweda::layout::finish {top out generator} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    puts "layout: cell [Snap [expr {($x1 - $x0) * 0.005}]] x [Snap [expr {($y1 - $y0) * 0.005}]] um"
    write_views $top $out $generator
}

# GDS and LEF abstract of the top cell, all but the pins hidden in the LEF
proc ::sweda::layout::write_views {top out generator} {
    file mkdir $out
    file delete $out/$top.gds
    gds write $out/$top.gds

    # Magic reports GDS trouble as feedback, not as a Tcl error
    if {[feedback count] > 0 || ![file exists $out/$top.gds]} {
        error "layout: GDS output of $top had [feedback count] problems"
    }
    puts "layout: wrote $out/$top.gds"

    file delete $out/$top.lef
    lef write $out/$top.lef -hide
    if {![file exists $out/$top.lef]} {
        error "layout: no LEF written for $top"
    }
    set channel [open $out/$top.lef r]
    set text [read $channel]
    close $channel
    set channel [open $out/$top.lef w]
    puts $channel "# $top abstract, generated by $generator (make layout); do not edit."
    puts -nonewline $channel $text
    close $channel
    puts "layout: wrote $out/$top.lef"
}
