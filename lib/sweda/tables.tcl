# Device tables of the thick-oxide devices

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval ::sweda::tables {
    namespace export devices corners columns axes library build load grid lookup folder

    variable script [file normalize [info script]]
    variable root [file dirname [file dirname [file dirname $script]]]

    # device: kit model and the sign of its terminal voltages in the deck
    variable devices {
        nfet_g5v0d10v5 {model sky130_fd_pr__nfet_g5v0d10v5 sign 1}
        pfet_g5v0d10v5 {model sky130_fd_pr__pfet_g5v0d10v5 sign -1}
    }
    variable corners {tt ss ff sf fs}

    variable columns {
        temp_c l_um vds_v vgs_v id_w_ua gm_id gm_gds ft_ghz vth_v vdsat_v
        cgg_w_ff cgs_w_ff cgd_w_ff cdb_w_ff csb_w_ff
    }

    # Grid of a full build; vgs_v is {first last step}
    variable axes {
        temp_c {0 27 70}
        l_um {0.5 0.6 0.8 1 1.5 2 3 4}
        vds_v {0.2 0.3 0.5 0.8 1.2 1.65 2.2 2.8 3.3}
        vgs_v {0 3.3 0.01}
    }

    # One finger of 5 um, with 0.29 um of contacted diffusion on each side
    # as Magic extracts an unshared source or drain
    variable width 5.0
    variable diffusion 0.29

    # Device quantities saved at every sweep point
    variable quantities {id gm gds cgg cgs cgd cgso cgdo cgbo capbd capbs vth vdsat}

    variable folder [file join $root build tables]
    variable cache {}
}

proc ::sweda::tables::devices {} {
    variable devices
    return [dict keys $devices]
}

proc ::sweda::tables::corners {} {
    variable corners
    return $corners
}

proc ::sweda::tables::columns {} {
    variable columns
    return $columns
}

proc ::sweda::tables::axes {} {
    variable axes
    return $axes
}

# Folder that lookups read
proc ::sweda::tables::folder {args} {
    variable folder
    if {[llength $args] > 1} {
        error "usage: ::sweda::tables::folder ?path?"
    }
    if {[llength $args] == 1} {
        set folder [file normalize [lindex $args 0]]
    }
    return $folder
}

proc ::sweda::tables::Device {device} {
    variable devices
    if {![dict exists $devices $device]} {
        error "tables: unknown device '$device' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $device]
}

proc ::sweda::tables::Corner {corner} {
    variable corners
    if {$corner ni $corners} {
        error "tables: unknown corner '$corner' (known: [join $corners {, }])"
    }
    return $corner
}

# Combined model library of the kit
proc ::sweda::tables::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "tables: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $path]} {
        error "tables: no model library $path"
    }
    return $path
}

proc ::sweda::tables::Finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}]
}

# Points on the VGS axis
proc ::sweda::tables::Points {spec} {
    lassign $spec first last step
    return [expr {int(round(($last - $first) / $step)) + 1}]
}

# Validate an axes dict; errors name the axis
proc ::sweda::tables::CheckAxes {grid} {
    foreach axis {temp_c l_um vds_v vgs_v} {
        if {![dict exists $grid $axis]} {
            error "tables: axes have no $axis"
        }
        set values [dict get $grid $axis]
        if {![llength $values]} {
            error "tables: axis $axis is empty"
        }
        foreach value $values {
            if {![Finite $value]} {
                error "tables: axis $axis holds '$value', not a number"
            }
        }
    }
    foreach axis {temp_c l_um vds_v} {
        set values [dict get $grid $axis]
        for {set i 1} {$i < [llength $values]} {incr i} {
            if {[lindex $values $i] <= [lindex $values $i-1]} {
                error "tables: axis $axis must rise: $values"
            }
        }
    }
    foreach value [dict get $grid l_um] {
        if {$value < 0.5 || $value > 20} {
            error "tables: L = $value um lies outside the kit's 0.5 to 20 um"
        }
    }
    foreach value [dict get $grid vds_v] {
        if {$value <= 0} {
            error "tables: VDS = $value V must be positive"
        }
    }
    set vgs [dict get $grid vgs_v]
    if {[llength $vgs] != 3} {
        error "tables: axis vgs_v must be {first last step}: $vgs"
    }
    lassign $vgs first last step
    if {$first < 0 || $last <= $first || $step <= 0 || $step > 0.02} {
        error "tables: axis vgs_v must rise from 0 V or more in steps of 20 mV or finer: $vgs"
    }
    return $grid
}

# Instance and vector names
proc ::sweda::tables::Instance {device index} {
    return "x[string index $device 0]$index"
}

proc ::sweda::tables::Vector {device index quantity} {
    set model [dict get [Device $device] model]
    return "@m.[Instance $device $index].m$model\[$quantity\]"
}

proc ::sweda::tables::DataFile {folder t v} {
    return [file join $folder "sweep_t${t}_v$v.txt"]
}

# ngspice deck of one process corner
#
# Both devices sit with source and bulk at ground. The PMOS gate and drain
# follow the NMOS ones through gain -1 sources, so one sweep of vg covers
# every instance of both devices.
proc ::sweda::tables::deck {corner grid folder} {
    variable devices
    variable width
    variable diffusion
    variable quantities
    Corner $corner
    CheckAxes $grid

    set area [expr {$width * $diffusion}]
    set perimeter [expr {2.0 * ($width + $diffusion)}]
    set lines {}
    lappend lines "* sweda tables: thick-oxide devices at $corner"
    lappend lines ".lib [library] $corner"
    lappend lines "Vg gn 0 0"
    lappend lines "Vd dn 0 [lindex [dict get $grid vds_v] 0]"
    lappend lines "Egp gp 0 gn 0 -1"
    lappend lines "Edp dp 0 dn 0 -1"

    set vectors {}
    dict for {device spec} $devices {
        set node [expr {[dict get $spec sign] > 0 ? "n" : "p"}]
        set index 0
        foreach l [dict get $grid l_um] {
            incr index
            lappend lines "[Instance $device $index] d$node g$node 0 0 [dict get $spec model]\
                w=$width l=$l nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
            foreach quantity $quantities {
                lappend vectors [Vector $device $index $quantity]
            }
        }
    }

    lassign [dict get $grid vgs_v] first last step
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "save [join $vectors]"
    set t 0
    foreach temp [dict get $grid temp_c] {
        lappend lines "option temp=$temp"
        set v 0
        foreach vds [dict get $grid vds_v] {
            lappend lines "alter vd dc=$vds"
            lappend lines "dc vg $first $last $step"
            lappend lines "wrdata [DataFile $folder $t $v] [join $vectors]"
            lappend lines "destroy all"
            incr v
        }
        incr t
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# A list of numbers with no nan or inf; a sum is nan or inf if any is
proc ::sweda::tables::Numbers {fields} {
    if {[catch {::tcl::mathop::+ {*}$fields} sum]} {
        return 0
    }
    return [Finite $sum]
}

# Columns of one wrdata file, by vector name
proc ::sweda::tables::ReadSweep {path} {
    if {![file exists $path]} {
        error "tables: ngspice wrote no $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "tables: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $names] || ![Numbers $line]} {
            error "tables: $path line $number is not [llength $names] numbers"
        }
        lappend rows $line
    }
    set data {}
    set index 0
    foreach name $names {
        dict set data $name [lmap row $rows {lindex $row $index}]
        incr index
    }
    return $data
}

# Table rows of one device from one sweep file
proc ::sweda::tables::Rows {device data temp vds grid} {
    variable width
    variable quantities
    set sweep [lindex [dict values $data] 0]
    set expected [Points [dict get $grid vgs_v]]
    if {[llength $sweep] != $expected} {
        error "tables: the sweep has [llength $sweep] points, not $expected"
    }
    lassign [dict get $grid vgs_v] first last step
    set i 0
    foreach vgs $sweep {
        if {abs(abs($vgs) - ($first + $i * $step)) > 0.01 * $step} {
            error "tables: sweep point $i is VGS = $vgs V, not [expr {$first + $i * $step}] V"
        }
        incr i
    }
    set rows {}
    set index 0
    foreach l [dict get $grid l_um] {
        incr index
        set columns {}
        foreach quantity $quantities {
            set name [string tolower [Vector $device $index $quantity]]
            if {![dict exists $data $name]} {
                error "tables: the sweep has no vector $name"
            }
            dict set columns $quantity [dict get $data $name]
        }
        for {set i 0} {$i < $expected} {incr i} {
            dict for {quantity values} $columns {
                set $quantity [lindex $values $i]
            }
            set vgs [lindex $sweep $i]
            set current [expr {abs($id)}]
            if {$current <= 0 || $gm <= 0 || $gds <= 0} {
                error "tables: $device L = $l um gives id = $id A, gm = $gm S and gds = $gds S\
                    at VGS = $vgs V, VDS = $vds V, $temp C"
            }
            set gate [expr {$cgg + $cgso + $cgdo + $cgbo}]
            set row [list $temp $l $vds [format %.6g [expr {abs($vgs)}]]]
            lappend row [format %.6g [expr {$current / $width * 1e6}]]
            lappend row [format %.6g [expr {$gm / $current}]]
            lappend row [format %.6g [expr {$gm / $gds}]]
            lappend row [format %.6g [expr {$gm / (2 * acos(-1) * $gate) / 1e9}]]
            lappend row [format %.6g [expr {abs($vth)}]]
            lappend row [format %.6g [expr {abs($vdsat)}]]
            foreach value [list $gate [expr {$cgso - $cgs}] [expr {$cgdo - $cgd}] $capbd $capbs] {
                lappend row [format %.6g [expr {$value / $width * 1e15}]]
            }
            lappend rows $row
        }
    }
    return $rows
}

# Header lines of a table file
proc ::sweda::tables::Header {device corner grid command version} {
    variable width
    variable diffusion
    variable columns
    set model [dict get [Device $device] model]
    set lines {}
    lappend lines "# $model at $corner: device table"
    lappend lines "# Generated by lib/sweda/tables.tcl; do not edit."
    lappend lines "# command: $command"
    lappend lines "# models: [library], section $corner"
    lappend lines "# simulator: $version, ngbehavior=hsa, one model load, option temp between sweeps"
    lappend lines "# device: one finger, w = $width um, nf = 1, ad = as = [expr {$width * $diffusion}] um2,\
        pd = ps = [expr {2.0 * ($width + $diffusion)}] um; source and bulk tied (VSB = 0)"
    lappend lines "# axes: temp_c [dict get $grid temp_c]; l_um [dict get $grid l_um];\
        vds_v [dict get $grid vds_v]; vgs_v [lindex [dict get $grid vgs_v] 0] to [lindex [dict get $grid vgs_v] 1] in steps of [lindex [dict get $grid vgs_v] 2]"
    if {[dict get [Device $device] sign] < 0} {
        lappend lines "# sign: every value is a magnitude; vgs_v is VSG, vds_v is VSD, id_w_ua the current out of the drain"
    } else {
        lappend lines "# sign: vgs_v and vds_v as applied, id_w_ua the current into the drain"
    }
    lappend lines "# units: id_w_ua uA/um, gm_id 1/V, ft_ghz gm/(2 pi cgg) in GHz, capacitances in fF per um of width"
    lappend lines "# capacitances: cgg with overlaps, cgs and cgd intrinsic plus overlap, cdb and csb the junctions"
    lappend lines [join $columns ,]
    return $lines
}

# Every field is a plain number, so rows are joined and split on commas
proc ::sweda::tables::WriteTable {path header rows} {
    set channel [open $path w]
    foreach line $header {
        puts $channel $line
    }
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    return $path
}

# Run commands at most jobs at a time
#
# tasks is a list of {name command log}. As each ends, done is called with
# its name, whether it failed, and the counts ended and in all. Every task
# runs to its end, and the error names each one that failed.
proc ::sweda::tables::Parallel {jobs tasks done} {
    variable Finished
    variable Status
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "tables: jobs must be a whole number of at least 1: '$jobs'"
    }
    array unset Status
    set Finished {}
    set waiting $tasks
    set running 0
    set ended 0
    set failures {}
    while {[llength $waiting] || $running} {
        while {[llength $waiting] && $running < $jobs} {
            set waiting [lassign $waiting task]
            lassign $task name command log
            incr running
            if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
                set Status($name) [list 1 $channel]
                lappend Finished $name
                continue
            }
            fconfigure $channel -blocking 0
            set out [open $log w]
            fileevent $channel readable [list ::sweda::tables::Drain $name $channel $out]
        }
        if {![llength $Finished]} {
            vwait ::sweda::tables::Finished
        }
        set Finished [lassign $Finished name]
        incr running -1
        lassign $Status($name) failed message
        if {$failed} {
            lappend failures "$name: [string range $message 0 300]"
        }
        incr ended
        {*}$done $name $failed $ended [llength $tasks]
    }
    if {[llength $failures]} {
        error "tables: [join $failures {; }]"
    }
}

proc ::sweda::tables::Drain {name channel out} {
    variable Finished
    variable Status
    puts -nonewline $out [read $channel]
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    close $out
    set Status($name) [list $failed $message]
    lappend Finished $name
}

# Lines of an ngspice log that void its run
proc ::sweda::tables::LogErrors {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return [::sweda::bench::errors $text]
}

proc ::sweda::tables::Processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "tables: nproc gave no processor count"
    }
    return $count
}

# Build every device table; returns the written paths
#
# options: corners, axes (a dict as [axes] gives, any part), jobs, command
proc ::sweda::tables::build {out args} {
    variable axes
    variable devices
    variable script
    set options [dict merge [list corners [corners] axes {} jobs [Processors] command "sweda tables $out"] $args]
    set grid [CheckAxes [dict merge $axes [dict get $options axes]]]
    set chosen [dict get $options corners]
    if {![llength $chosen]} {
        error "tables: no corner to build"
    }
    foreach corner $chosen {
        Corner $corner
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "tables: jobs must be a whole number of at least 1: '$jobs'"
    }
    set jobs [expr {min($jobs, [Processors])}]
    catch {exec ngspice --version} text
    if {![regexp {ngspice-\S+} $text version]} {
        error "tables: ngspice does not run: $text"
    }

    # Run folders, decks and the kit's ngspice mode
    set out [file normalize $out]
    set runs [file join $out run]
    set init [file join $runs init]
    file mkdir $init
    set channel [open [file join $init .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    set tasks {}
    foreach corner $chosen {
        set folder [file join $runs $corner]
        file delete -force $folder
        file mkdir $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [deck $corner $grid $folder]
        close $channel
        set call [list ::sweda::tables::sweep $corner $folder $out $grid [dict get $options command] $version]
        set program [join [list "set ::env(SPICE_USERINIT_DIR) [list $init]" "source [list $script]" \
            "if {\[catch [list $call] message\]} {puts stderr \$message; exit 1}" "exit 0"] \n]
        lappend tasks [list $corner [list [info nameofexecutable] << $program] [file join $folder worker.log]]
    }

    # One worker per corner, at most jobs at once
    set report [list apply {{start name failed ended total} {
        set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
        set word [expr {$failed ? "failed" : "done"}]
        puts "tables: $name $word at $seconds s ($ended of $total)"
        flush stdout
    }} [clock milliseconds]]
    Parallel $jobs $tasks $report

    set written {}
    foreach corner $chosen {
        dict for {device spec} $devices {
            set path [file join $out ${device}_$corner.csv]
            Forget $path
            lappend written $path
        }
    }
    puts "tables: wrote [llength $written] tables in $out"
    return $written
}

# Sweep one corner and write its tables; run by a worker process
proc ::sweda::tables::sweep {corner folder out grid command version} {
    variable devices
    set log [file join $folder ngspice.log]
    if {[catch {exec ngspice -b [file join $folder deck.sp] >& $log} message]} {
        error "tables: ngspice failed at $corner: $message (see $log)"
    }
    set errors [LogErrors $log]
    if {[llength $errors]} {
        error "tables: ngspice at $corner: [lindex $errors 0] (see $log)"
    }

    # Rows from each sweep file
    set rows {}
    set t 0
    foreach temp [dict get $grid temp_c] {
        set v 0
        foreach vds [dict get $grid vds_v] {
            set path [DataFile $folder $t $v]
            set data [ReadSweep $path]
            dict for {device spec} $devices {
                dict lappend rows $device {*}[Rows $device $data $temp $vds $grid]
            }
            file delete $path
            incr v
        }
        incr t
    }

    set written {}
    dict for {device spec} $devices {
        set path [file join $out ${device}_$corner.csv]
        lappend written [WriteTable $path [Header $device $corner $grid $command $version] [dict get $rows $device]]
    }
    return $written
}

proc ::sweda::tables::Forget {path} {
    variable cache
    dict unset cache [file normalize $path]
}

# Table of one device and corner from the lookup folder
proc ::sweda::tables::Table {device corner} {
    Device $device
    Corner $corner
    return [load [file join [folder] ${device}_$corner.csv]]
}

# Read a table file into slices; cached by path
proc ::sweda::tables::load {path} {
    variable cache
    variable columns
    set path [file normalize $path]
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }
    if {![file exists $path]} {
        error "tables: no table $path (make tables builds it)"
    }
    set name [file tail $path]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Column line after the comments
    set number 0
    set names {}
    set lines [split $text \n]
    foreach line $lines {
        incr number
        if {[string match "#*" $line] || [string trim $line] eq ""} {
            continue
        }
        set names [split $line ,]
        break
    }
    if {[join $names ,] ne [join $columns ,]} {
        error "tables: $name line $number is not the column line '[join $columns ,]'"
    }

    # Rows, slice by slice
    set count [llength $columns]
    set axes {temp_c {} l_um {} vds_v {}}
    set positions {}
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != $count} {
            error "tables: $name line $number has [llength $fields] fields, not $count"
        }
        if {![Numbers $fields]} {
            foreach field $fields column $columns {
                if {![Finite $field]} {
                    error "tables: $name line $number holds '$field' for $column"
                }
            }
        }
        if {[lindex $fields 4] <= 0 || [lindex $fields 5] <= 0} {
            error "tables: $name line $number has id_w_ua [lindex $fields 4] and gm_id [lindex $fields 5],\
                not positive magnitudes"
        }
        set key [lrange $fields 0 2]
        if {![dict exists $positions $key]} {
            set position {}
            foreach axis {temp_c l_um vds_v} field $key {
                set values [dict get $axes $axis]
                set index [lsearch -exact $values $field]
                if {$index < 0} {
                    dict lappend axes $axis $field
                    set index [llength $values]
                }
                lappend position $index
            }
            dict set positions $key $position
        }
        lappend rows($key) [lrange $fields 3 end]
    }
    if {![dict size $positions]} {
        error "tables: $name holds no rows"
    }
    set slices {}
    dict for {key position} $positions {
        set slice {}
        set index 0
        foreach column [lrange $columns 3 end] {
            dict set slice $column [lmap row $rows($key) {lindex $row $index}]
            incr index
        }
        dict set slices $position $slice
    }

    # A full grid of rising axes with one VGS axis
    foreach axis {temp_c l_um vds_v} {
        set values [dict get $axes $axis]
        for {set i 1} {$i < [llength $values]} {incr i} {
            if {[lindex $values $i] <= [lindex $values $i-1]} {
                error "tables: $name axis $axis does not rise: $values"
            }
        }
    }
    set first [dict get [lindex [dict values $slices] 0] vgs_v]
    for {set i 1} {$i < [llength $first]} {incr i} {
        if {[lindex $first $i] <= [lindex $first $i-1]} {
            error "tables: $name vgs_v does not rise at [lindex $first $i]"
        }
    }
    for {set t 0} {$t < [llength [dict get $axes temp_c]]} {incr t} {
        for {set l 0} {$l < [llength [dict get $axes l_um]]} {incr l} {
            for {set v 0} {$v < [llength [dict get $axes vds_v]]} {incr v} {
                set where "temp_c [lindex [dict get $axes temp_c] $t], l_um [lindex [dict get $axes l_um] $l],\
                    vds_v [lindex [dict get $axes vds_v] $v]"
                if {![dict exists $slices [list $t $l $v]]} {
                    error "tables: $name is not a full grid: no rows at $where"
                }
                if {[dict get $slices [list $t $l $v] vgs_v] ne $first} {
                    error "tables: $name has another vgs_v axis at $where"
                }
            }
        }
    }

    # Monotone branches for lookups by gm/ID and by current
    dict for {position slice} $slices {
        set start [Branch [dict get $slice gm_id] -1]
        dict set slices $position gm_id.start $start
        dict set slices $position gm_id.keys [lreverse [lrange [dict get $slice gm_id] $start end]]
        set start [Branch [dict get $slice id_w_ua] 1]
        dict set slices $position id_w_ua.start $start
        dict set slices $position id_w_ua.keys [lmap x [lrange [dict get $slice id_w_ua] $start end] {expr {log($x)}}]
    }
    dict set axes vgs_v [list [lindex $first 0] [lindex $first end]]
    set table [dict create name $name axes $axes slices $slices]
    dict set cache $path $table
    return $table
}

# First index of the longest tail that rises (direction 1) or falls (-1)
proc ::sweda::tables::Branch {values direction} {
    set index [expr {[llength $values] - 1}]
    while {$index > 0 && $direction * ([lindex $values $index] - [lindex $values $index-1]) > 0} {
        incr index -1
    }
    return $index
}

# Axes of a table: temp_c, l_um and vds_v grids, and the vgs_v span
proc ::sweda::tables::grid {device corner} {
    return [dict get [Table $device $corner] axes]
}

# Bracket a value on a rising axis: {low high weight}
proc ::sweda::tables::Bracket {values value what} {
    set first [lindex $values 0]
    set last [lindex $values end]
    set margin [expr {1e-9 * max(1.0, abs($first), abs($last))}]
    if {$value < $first - $margin || $value > $last + $margin} {
        error "$what = $value lies outside the table's $first to $last"
    }
    if {[llength $values] == 1} {
        return {0 0 0.0}
    }
    set low [lsearch -bisect -real $values $value]
    if {$low < 0} {
        return {0 0 0.0}
    }
    if {$low >= [llength $values] - 1} {
        set last [expr {[llength $values] - 1}]
        return [list $last $last 0.0]
    }
    set high [expr {$low + 1}]
    set weight [expr {($value - [lindex $values $low]) / ([lindex $values $high] - [lindex $values $low])}]
    return [list $low $high $weight]
}

# Column value in one slice at a VGS, a gm/ID or a current
#
# A gm/ID or a current is found on the branch where it moves one way
# with VGS, reversed for gm/ID so that it rises, and a current is
# bracketed by its logarithm.
proc ::sweda::tables::SliceValue {slice column key value what} {
    if {$key eq "vgs_v"} {
        set start 0
        set keys [dict get $slice vgs_v]
    } else {
        set start [dict get $slice $key.start]
        set keys [dict get $slice $key.keys]
    }
    if {[llength $keys] < 2} {
        error "$what: the table has no monotone $key branch"
    }
    set target $value
    if {$key eq "id_w_ua"} {
        if {$value <= 0} {
            error "$what: id_w_ua = $value must be positive"
        }
        set target [expr {log($value)}]
    }
    if {[catch {Bracket $keys $target $key} bracket]} {
        set low [lindex $keys 0]
        set high [lindex $keys end]
        if {$key eq "id_w_ua"} {
            set low [expr {exp($low)}]
            set high [expr {exp($high)}]
        }
        error "$what: $key = $value lies outside the table's [format %.6g $low] to [format %.6g $high]"
    }
    lassign $bracket low high weight
    set values [lrange [dict get $slice $column] $start end]
    if {$key eq "gm_id"} {
        set values [lreverse $values]
    }
    set a [lindex $values $low]
    set b [lindex $values $high]
    return [expr {$a + $weight * ($b - $a)}]
}

# Interpolated value of a column
#
# point is a dict of temp_c, l_um, vds_v and exactly one of vgs_v, gm_id
# and id_w_ua. The value is interpolated linearly in temperature, L and
# VDS between the grid slices that bracket the point, and within each
# slice along its VGS axis or along the monotone branch of the key.
proc ::sweda::tables::lookup {device corner column point} {
    variable columns
    set table [Table $device $corner]
    set what "tables: $device $corner"
    if {$column ni [lrange $columns 3 end]} {
        error "$what: no column '$column'"
    }
    if {[catch {dict size $point}]} {
        error "$what: the point is not a dict: '$point'"
    }
    foreach axis {temp_c l_um vds_v} {
        if {![dict exists $point $axis] || ![Finite [dict get $point $axis]]} {
            error "$what: the point has no number $axis"
        }
    }
    set keys {}
    foreach key {vgs_v gm_id id_w_ua} {
        if {[dict exists $point $key]} {
            lappend keys $key
        }
    }
    if {[llength $keys] != 1} {
        error "$what: the point needs exactly one of vgs_v, gm_id and id_w_ua: '$point'"
    }
    set key [lindex $keys 0]
    set value [dict get $point $key]
    if {![Finite $value]} {
        error "$what: $key is not a number: '$value'"
    }
    foreach extra [dict keys $point] {
        if {$extra ni {temp_c l_um vds_v vgs_v gm_id id_w_ua}} {
            error "$what: unknown key '$extra' in the point"
        }
    }

    # Bracketing slices and their weights
    set axes [dict get $table axes]
    set brackets {}
    foreach axis {temp_c l_um vds_v} {
        lappend brackets [Bracket [dict get $axes $axis] [dict get $point $axis] "$what: $axis"]
    }
    set where "$what at temp_c [dict get $point temp_c], l_um [dict get $point l_um], vds_v [dict get $point vds_v]"
    if {$key eq "vgs_v"} {
        Bracket [dict get $axes vgs_v] $value "$what: vgs_v"
    }
    set total 0.0
    lassign $brackets temps lengths drains
    lassign $temps t0 t1 wt
    lassign $lengths l0 l1 wl
    lassign $drains v0 v1 wv
    foreach t [list $t0 $t1] ft [list [expr {1.0 - $wt}] $wt] {
        if {$ft == 0} continue
        foreach l [list $l0 $l1] fl [list [expr {1.0 - $wl}] $wl] {
            if {$fl == 0} continue
            foreach v [list $v0 $v1] fv [list [expr {1.0 - $wv}] $wv] {
                if {$fv == 0} continue
                set slice [dict get $table slices [list $t $l $v]]
                set total [expr {$total + $ft * $fl * $fv * [SliceValue $slice $column $key $value $where]}]
            }
        }
    }
    return $total
}

package provide sweda::tables 0.1
