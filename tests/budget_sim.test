# Loop budget inputs against ngspice

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda tables.tcl]
source [file join $root lib sweda budget.tcl]
set scratch [file join $root build tests budget_sim]
file delete -force $scratch
file mkdir $scratch
set spec [source [file join $root specs modulator.tcl]]

# Deck of a 22 x 22 um MIM capacitor at a model section, read by a 1 MHz AC current
proc MimDeck {section} {
    set folder [file join $::scratch $section]
    file mkdir $folder
    set deck [file join $folder mim.sp]
    set channel [open $deck w]
    puts $channel "* MIM capacitor at $section"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice $section"
    puts $channel "xc top 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22"
    puts $channel "vt top 0 dc 0 ac 1"
    puts $channel ".control"
    puts $channel "ac lin 1 1meg 1meg"
    puts $channel "let cap = mag(i(vt)) / (2 * pi * 1e6)"
    puts $channel "print cap"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $deck
}

# Capacitance at tt, the low and the high cap corner, one ngspice run each at once
proc Ratios {} {
    if {[info exists ::ratios]} {
        return $::ratios
    }
    set init [file join $::scratch init]
    file mkdir $init
    set channel [open [file join $init .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $init
    set sections {tt ll hh}
    set tasks {}
    foreach section $sections {
        set deck [MimDeck $section]
        lappend tasks [list $section [list ngspice -b $deck] [file join [file dirname $deck] ngspice.log]]
    }
    set jobs [expr {min(3, [::sweda::tables::Processors])}]
    ::sweda::tables::Parallel $jobs $tasks {apply {{name failed args} {
        puts "budget_sim: MIM run at $name [expr {$failed ? {failed} : {done}}]"
    }}}
    foreach section $sections {
        set log [file join $::scratch $section ngspice.log]
        set errors [::sweda::tables::LogErrors $log]
        if {[llength $errors]} {
            error "ngspice at $section: [lindex $errors 0]"
        }
        set channel [open $log r]
        set output [read $channel]
        close $channel
        if {![regexp -line {^cap\s*=\s*(\S+)} $output -> value] || ![::sweda::bench::finite $value]} {
            error "no capacitance printed at $section"
        }
        puts "budget_sim: MIM at $section reads [format %.4f [expr {$value * 1e12}]] pF"
        dict set values $section $value
    }
    set ::ratios [dict create \
        low [expr {[dict get $values ll] / [dict get $values tt]}] \
        high [expr {[dict get $values hh] / [dict get $values tt]}]]
    return $::ratios
}

test mim-low {cap_low_ratio of the spec within 1% of the kit's low cap corner} -body {
    set seen [dict get [Ratios] low]
    list [format %.3f $seen] [expr {abs($seen / [dict get $spec cap_low_ratio] - 1) <= 0.01}]
} -match glob -result {* 1}

test mim-high {cap_high_ratio of the spec within 1% of the kit's high cap corner} -body {
    set seen [dict get [Ratios] high]
    list [format %.3f $seen] [expr {abs($seen / [dict get $spec cap_high_ratio] - 1) <= 0.01}]
} -match glob -result {* 1}

test mim-order {the low corner reads under the high one} -body {
    expr {[dict get [Ratios] low] < 1.0 && [dict get [Ratios] high] > 1.0}
} -result 1

# Integrated output noise of 1 kOhm into a capacitor at 300 K, from ngspice .noise
proc RcNoise {c_pf} {
    set folder [file join $::scratch rc_$c_pf]
    file mkdir $folder
    set deck [file join $folder rc.sp]
    set channel [open $deck w]
    puts $channel "* kT/C of an RC network"
    puts $channel ".option temp=26.85"
    puts $channel "vin in 0 dc 0 ac 1"
    puts $channel "r1 in out 1k"
    puts $channel "c1 out 0 ${c_pf}p"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "noise v(out) vin dec 50 1 1e13"
    puts $channel "setplot noise2"
    puts $channel "print onoise_total"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    if {$failed} {
        error "ngspice failed on the RC network: [string range $output 0 300]"
    }
    set errors [::sweda::bench::errors $output]
    if {[llength $errors]} {
        error "ngspice on the RC network: [lindex $errors 0]"
    }
    if {![regexp -line {^onoise_total\s*=\s*(\S+)} $output -> value] || ![::sweda::bench::finite $value]} {
        error "no onoise_total printed for the RC network"
    }
    puts "budget_sim: RC network of $c_pf pF reads [format %.2f [expr {$value * 1e6}]] uV"
    return $value
}

# kT/C of one side and one phase from the budget: 4kT/(C OSR) at OSR 1, over 4
proc BudgetKtc {c_f} {
    return [expr {sqrt([::sweda::budget::kt_c_v2 26.85 $c_f 1] / 4.0)}]
}

test ktc-noise {ngspice .noise of 1 kOhm and 1 pF within 1% of the budget's kT/C (64.4 uV)} -body {
    set seen [RcNoise 1]
    set hand [BudgetKtc 1e-12]
    list [format %.1f [expr {$hand * 1e6}]] [expr {abs($seen / $hand - 1) <= 0.01}]
} -result {64.4 1}

test ktc-noise-doubled {a 2 pF network misses the 1 pF figure by more than 1%} -body {
    set seen [RcNoise 2]
    list [expr {abs($seen / [BudgetKtc 1e-12] - 1) <= 0.01}] [expr {abs($seen / [BudgetKtc 2e-12] - 1) <= 0.01}]
} -result {0 1}

cleanupTests
