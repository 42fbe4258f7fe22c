# Device charts for the user guide

namespace eval ::sweda::charts {
    namespace export draw

    # Columns of the data file
    variable fields {id_w_ua gm_id gm_gds ft_ghz}

    # chart: x column, y column, axis labels, log axes
    variable charts {
        gmid_idw {x id_w_ua y gm_id xlabel "ID/W (uA/um)" ylabel "gm/ID (1/V)" log x}
        gmgds_gmid {x gm_id y gm_gds xlabel "gm/ID (1/V)" ylabel "gm/gds" log y}
        ft_gmid {x gm_id y ft_ghz xlabel "gm/ID (1/V)" ylabel "fT (GHz)" log y}
    }
}

# Index of a value on an axis of the table
proc ::sweda::charts::Index {axes axis value} {
    set values [dict get $axes $axis]
    set index [lsearch -exact -real $values $value]
    if {$index < 0} {
        error "charts: $axis = $value is not on the table's grid ($values)"
    }
    return $index
}

# Data file of one device: a block per L on the gm/ID branch
proc ::sweda::charts::Data {device corner temp vds path} {
    variable fields
    set table [::sweda::tables::Table $device $corner]
    set axes [dict get $table axes]
    set t [Index $axes temp_c $temp]
    set v [Index $axes vds_v $vds]
    set lengths [dict get $axes l_um]
    set lines {}
    set l 0
    foreach length $lengths {
        set slice [dict get $table slices [list $t $l $v]]
        set start [dict get $slice gm_id.start]
        lappend lines "# L = $length um"
        set columns [lmap field $fields {lrange [dict get $slice $field] $start end}]
        for {set i 0} {$i < [llength [lindex $columns 0]]} {incr i} {
            lappend lines [join [lmap column $columns {lindex $column $i}]]
        }
        lappend lines "" ""
        incr l
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $lengths
}

# Draw the charts of every device; returns the PNG paths
proc ::sweda::charts::draw {tables out args} {
    set options [dict merge {corner tt temp 27 vds 0.8} $args]
    dict with options {}
    if {[auto_execok gnuplot] eq ""} {
        error "charts: gnuplot is not on PATH"
    }
    set kept [::sweda::tables::folder]
    ::sweda::tables::folder $tables
    try {
        return [Draw $out $corner $temp $vds]
    } finally {
        ::sweda::tables::folder $kept
    }
}

proc ::sweda::charts::Draw {out corner temp vds} {
    variable charts
    variable fields
    file mkdir $out
    set out [file normalize $out]
    set drawn {}
    foreach device [::sweda::tables::devices] {
        set data [file join $out $device.dat]
        set lengths [Data $device $corner $temp $vds $data]
        set script {}
        lappend script "set terminal pngcairo size 720,480 font 'sans,10' noenhanced"
        lappend script "set grid"
        lappend script "set key outside right"
        set pictures {}
        dict for {name chart} $charts {
            set png [file join $out ${device}_$name.png]
            file delete $png
            set x [expr {[lsearch $fields [dict get $chart x]] + 1}]
            set y [expr {[lsearch $fields [dict get $chart y]] + 1}]
            lappend script "set output '$png'"
            lappend script "set title '$device, $corner, $temp C, VDS $vds V (drawn by sweda charts)'"
            lappend script "unset logscale"
            lappend script "set logscale [dict get $chart log]"
            lappend script "set xlabel '[dict get $chart xlabel]'"
            lappend script "set ylabel '[dict get $chart ylabel]'"
            set curves {}
            set index 0
            foreach length $lengths {
                lappend curves "'$data' index $index using $x:$y with lines linewidth 2 title 'L $length um'"
                incr index
            }
            lappend script "plot [join $curves {, }]"
            lappend pictures $png
        }
        lappend script "unset output"
        set path [file join $out $device.gp]
        set channel [open $path w]
        puts $channel [join $script \n]
        close $channel

        # Draw and check each picture
        if {[catch {exec gnuplot $path 2>@1} message]} {
            error "charts: gnuplot failed on $path: $message"
        }
        foreach png $pictures {
            if {![file exists $png] || [file size $png] == 0} {
                error "charts: gnuplot wrote no $png"
            }
        }
        lappend drawn {*}$pictures
    }
    return $drawn
}

package provide sweda::charts 0.1
