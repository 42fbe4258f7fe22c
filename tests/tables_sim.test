# Device tables against direct simulations of one device

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda tables.tcl]
set scratch [file join $root build tests tables_sim]
file delete -force $scratch
file mkdir $scratch

set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5
set width 5.0
set length 1
set drain 0.8

# Bias of each device at the comparison point, moderate inversion
set bias [dict create $nfet 0.95 $pfet 1.15]

# Direct deck of one nfet and one pfet at one bias
#
# Written apart from the table generator: the PMOS source sits at 3.3 V,
# currents are read at the terminals, gm and gds are central differences
# of small DC sweeps, and cgg, cgd and cgs come from AC currents at 1 MHz
# into separate copies of each device, one terminal driven at a time.
# The junctions, threshold and saturation voltage are the model's own
# figures at an operating point of a copy drawn as the table states.
proc DirectDeck {corner temp} {
    set vgs [dict get $::bias $::nfet]
    set vsg [dict get $::bias $::pfet]
    set w $::width
    set l $::length
    set vds $::drain
    set gp [expr {3.3 - $vsg}]
    set dp [expr {3.3 - $vds}]
    set drawn "ad=1.45 as=1.45 pd=10.58 ps=10.58"
    set nmodel sky130_fd_pr__nfet_g5v0d10v5
    set pmodel sky130_fd_pr__pfet_g5v0d10v5
    set lines {}
    lappend lines "* direct bias point of one nfet and one pfet"
    lappend lines ".lib [::sweda::tables::library] $corner"
    lappend lines ".temp $temp"
    lappend lines "Vs s 0 3.3"

    # Gate driven: operating point, gm, gds, cgg and fT
    lappend lines "Vgn gn 0 $vgs ac 1" "Vdn dn 0 $vds"
    lappend lines "Xn dn gn 0 0 $nmodel w=$w l=$l"
    lappend lines "Vgp gp 0 $gp ac 1" "Vdp dp 0 $dp"
    lappend lines "Xp dp gp s s $pmodel w=$w l=$l"

    # Drain driven: cgd
    lappend lines "Vgnd gnd_n 0 $vgs" "Vdnd dnd 0 $vds ac 1"
    lappend lines "Xnd dnd gnd_n 0 0 $nmodel w=$w l=$l"
    lappend lines "Vgpd gpd 0 $gp" "Vdpd dpd 0 $dp ac 1"
    lappend lines "Xpd dpd gpd s s $pmodel w=$w l=$l"

    # Source driven: cgs
    lappend lines "Vgns gns 0 $vgs" "Vdns dns 0 $vds" "Vsns sns 0 0 ac 1"
    lappend lines "Xns dns gns sns 0 $nmodel w=$w l=$l"
    lappend lines "Vgps gps 0 $gp" "Vdps dps 0 $dp" "Vsps sps 0 3.3 ac 1"
    lappend lines "Xps dps gps sps s $pmodel w=$w l=$l"

    # Drawn copies for the junctions
    lappend lines "Vgnj gnj 0 $vgs" "Vdnj dnj 0 $vds"
    lappend lines "Xjn dnj gnj 0 0 $nmodel w=$w l=$l $drawn"
    lappend lines "Vgpj gpj 0 $gp" "Vdpj dpj 0 $dp"
    lappend lines "Xjp dpj gpj s s $pmodel w=$w l=$l $drawn"

    set frequency 1e6
    set omega [expr {2 * acos(-1) * $frequency}]
    lappend lines ".control" "set num_threads=1"
    lappend lines "op" "let idn = -i(vdn)" "let idp = i(vdp)" "print idn idp"
    foreach {side model} [list n $nmodel p $pmodel] {
        foreach {name device quantity} {vth x vth vdsat x vdsat cdb xj capbd csb xj capbs} {
            lappend lines "let $name$side = abs(@m.$device$side.m$model\[$quantity\])"
        }
        lappend lines "print vth$side vdsat$side cdb$side csb$side"
    }
    lappend lines "dc vgn [expr {$vgs - 0.001}] [expr {$vgs + 0.001}] 0.001"
    lappend lines "let gmn = (i(vdn)\[0\] - i(vdn)\[2\]) / 2e-3" "print gmn"
    lappend lines "dc vgp [expr {$gp - 0.001}] [expr {$gp + 0.001}] 0.001"
    lappend lines "let gmp = (i(vdp)\[0\] - i(vdp)\[2\]) / 2e-3" "print gmp"
    lappend lines "dc vdn [expr {$vds - 0.01}] [expr {$vds + 0.01}] 0.01"
    lappend lines "let gdsn = (i(vdn)\[0\] - i(vdn)\[2\]) / 0.02" "print gdsn"
    lappend lines "dc vdp [expr {$dp - 0.01}] [expr {$dp + 0.01}] 0.01"
    lappend lines "let gdsp = (i(vdp)\[0\] - i(vdp)\[2\]) / 0.02" "print gdsp"
    lappend lines "ac lin 1 $frequency $frequency"
    foreach {name current} {
        cggn i(vgn) cggp i(vgp) cgdn i(vgnd) cgdp i(vgpd) cgsn i(vgns) cgsp i(vgps)
    } {
        lappend lines "let $name = abs(imag($current)) / $omega"
    }
    lappend lines "print cggn cggp cgdn cgdp cgsn cgsp"
    lappend lines "ac dec 40 1e7 1e11"
    lappend lines "let h21n = mag(i(vdn)) / mag(i(vgn))" "let h21p = mag(i(vdp)) / mag(i(vgp))"
    lappend lines "meas ac ftn when h21n=1" "meas ac ftp when h21p=1"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Figures of each direct run, keyed by corner and temperature
proc DirectRuns {runs} {
    set init [file join $::scratch init]
    file mkdir $init
    set channel [open [file join $init .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $init
    set tasks {}
    foreach {corner temp} $runs {
        set folder [file join $::scratch direct_${corner}_$temp]
        file mkdir $folder
        set deck [file join $folder direct.sp]
        set channel [open $deck w]
        puts -nonewline $channel [DirectDeck $corner $temp]
        close $channel
        lappend tasks [list $corner/$temp [list ngspice -b $deck] [file join $folder ngspice.log]]
    }
    ::sweda::tables::Parallel [::sweda::tables::Processors] $tasks {apply {{name failed args} {
        puts "tables_sim: direct run $name [expr {$failed ? {failed} : {done}}]"
    }}}
    set results {}
    foreach {corner temp} $runs {
        set log [file join $::scratch direct_${corner}_$temp ngspice.log]
        if {[llength [::sweda::tables::LogErrors $log]]} {
            error "direct run at $corner $temp C: [lindex [::sweda::tables::LogErrors $log] 0]"
        }
        set channel [open $log r]
        set figures {}
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        close $channel
        foreach side {n p} {
            foreach name {id gm gds vth vdsat cgg cgd cgs cdb csb ft} {
                if {![dict exists $figures $name$side]} {
                    error "direct run at $corner $temp C printed no $name$side"
                }
            }
        }
        dict set results $corner,$temp $figures
    }
    return $results
}

# Direct figures in table units
proc Expected {figures side} {
    set w $::width
    set id [dict get $figures id$side]
    set gm [dict get $figures gm$side]
    return [dict create \
        id_w_ua [expr {$id / $w * 1e6}] \
        gm_id [expr {$gm / $id}] \
        gm_gds [expr {$gm / [dict get $figures gds$side]}] \
        ft_ghz [expr {[dict get $figures ft$side] / 1e9}] \
        vth_v [dict get $figures vth$side] \
        vdsat_v [dict get $figures vdsat$side] \
        cgg_w_ff [expr {[dict get $figures cgg$side] / $w * 1e15}] \
        cgd_w_ff [expr {[dict get $figures cgd$side] / $w * 1e15}] \
        cgs_w_ff [expr {[dict get $figures cgs$side] / $w * 1e15}] \
        cdb_w_ff [expr {[dict get $figures cdb$side] / $w * 1e15}] \
        csb_w_ff [expr {[dict get $figures csb$side] / $w * 1e15}]]
}

# Bars: fT from the current gain, everything else 1%
set bars {
    id_w_ua 0.01 gm_id 0.01 gm_gds 0.01 ft_ghz 0.10 vth_v 0.01 vdsat_v 0.01
    cgg_w_ff 0.01 cgd_w_ff 0.01 cgs_w_ff 0.01 cdb_w_ff 0.01 csb_w_ff 0.01
}

# Relative error of each table figure against the direct run, or the lookup's error
proc Errors {folder corner temp} {
    ::sweda::tables::folder $folder
    set errors {}
    foreach {device side} [list $::nfet n $::pfet p] {
        set expected [Expected [dict get $::direct $corner,$temp] $side]
        set point [list temp_c $temp l_um $::length vds_v $::drain vgs_v [dict get $::bias $device]]
        dict for {column bar} $::bars {
            set want [dict get $expected $column]
            if {[catch {::sweda::tables::lookup $device $corner $column $point} got]} {
                dict set errors $device $column [list {} $want $got]
                continue
            }
            dict set errors $device $column [list [expr {abs($got / $want - 1.0)}] $want $got]
        }
    }
    return $errors
}

# Figures of a table folder that miss the direct run; empty when all hold
proc Misses {folder corner temp} {
    set found {}
    dict for {device columns} [Errors $folder $corner $temp] {
        dict for {column result} $columns {
            lassign $result error want got
            if {$error eq ""} {
                lappend found "$device $column: $got"
            } elseif {$error > [dict get $::bars $column]} {
                lappend found "$device $column [format %.4g $got] against [format %.4g $want] ([format %.1f [expr {100 * $error}]]%)"
            }
        }
    }
    return $found
}

# Copy of a table folder with each file rewritten by a command prefix
proc Planted {name source rewrite} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $source *.csv] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set target [{*}$rewrite [file tail $path]]
        set channel [open [file join $folder $target] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# Tables and direct runs
puts "tables_sim: building tables at tt, ss and ff"
set tables [file join $scratch tables]
::sweda::tables::build $tables corners {tt ss ff} jobs [::sweda::tables::Processors] \
    axes [list temp_c {27 70} l_um $length vds_v $drain] command "tests/tables_sim.test"
puts "tables_sim: direct runs"
set direct [DirectRuns {tt 27 ss 27 ff 27 tt 70}]
foreach {corner temp} {tt 27 ss 27 ff 27 tt 70} {
    foreach {device side} [list $nfet n $pfet p] {
        set line {}
        dict for {column value} [Expected [dict get $direct $corner,$temp] $side] {
            lappend line "$column [format %.4g $value]"
        }
        puts "tables_sim: direct $corner $temp C $device: [join $line {, }]"
    }
}

dict for {device columns} [Errors $tables tt 27] {
    set line {}
    dict for {column result} $columns {
        lassign $result error
        lappend line "$column [expr {$error eq {} ? {lookup failed} : [format %.2f%% [expr {100 * $error}]]}]"
    }
    puts "tables_sim: table against direct at tt 27 C, $device: [join $line {, }]"
}

test sim-tt {tt at 27 C: every figure of both devices holds against the direct run} -body {
    Misses $tables tt 27
} -result {}

test sim-ss {ss at 27 C holds against the direct run} -body {
    Misses $tables ss 27
} -result {}

test sim-ff {ff at 27 C holds against the direct run} -body {
    Misses $tables ff 27
} -result {}

test sim-hot {tt at 70 C, set by option temp in the table deck and by .temp in the direct one, holds} -body {
    Misses $tables tt 70
} -result {}

# Planted: the PMOS current and gm/ID written as the current into the drain
proc FlipPmos {folder} {
    foreach path [glob -directory $folder pfet_*.csv] {
        set channel [open $path r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set out {}
        foreach line $lines {
            if {[string match #* $line] || [string match temp_c* $line]} {
                lappend out $line
                continue
            }
            set fields [split $line ,]
            lset fields 4 [expr {-[lindex $fields 4]}]
            lset fields 5 [expr {-[lindex $fields 5]}]
            lappend out [join $fields ,]
        }
        set channel [open $path w]
        puts $channel [join $out \n]
        close $channel
    }
    return $folder
}

test sim-flipped-pmos {a table with the PMOS sign flipped misses the direct run} -body {
    set folder [FlipPmos [Planted flipped $tables {apply {{name} {return $name}}}]]
    lsort -unique [lmap miss [Misses $folder tt 27] {lindex $miss 0}]
} -result pfet_g5v0d10v5

test sim-swapped-ss-ff {a table set with the ss and ff files exchanged misses the direct run at both} -body {
    set folder [Planted swapped $tables {apply {{name} {string map {_ss. _ff. _ff. _ss.} $name}}}]
    list [expr {[llength [Misses $folder ss 27]] > 0}] [expr {[llength [Misses $folder ff 27]] > 0}] \
        [Misses $folder tt 27]
} -result {1 1 {}}

cleanupTests
