# Bench environment for tests

set ::bench_root [file dirname [file dirname [file normalize [info script]]]]

# Run folder with a typical-corner header, the kit's ngspice mode and a netlist
#
# A seed turns the kit's mismatch on for one sample at that seed.
proc bench_env {name sizes_path {corner tt} {temp 27} {seed ""}} {
    set folder [EnvFolder $name $corner $temp $seed]

    # Netlist from the sizes
    source [file join $::bench_root lib sweda netlist.tcl]
    set netlist [file join $folder cells.spice]
    ::sweda::netlist::write_file [uplevel #0 [list source $sizes_path]] c2p $netlist
    set ::env(SIGNOFF_NETLIST) $netlist
    return $folder
}

# Run folder as bench_env makes it, for a cell's own netlist file
proc cell_env {name netlist {corner tt} {temp 27} {seed ""}} {
    if {![file exists $netlist]} {
        error "cell_env: no netlist $netlist"
    }
    set folder [EnvFolder $name $corner $temp $seed]
    set ::env(SIGNOFF_NETLIST) [file normalize $netlist]
    return $folder
}

# Empty run folder with the header and ngspice mode of a sign-off run
proc EnvFolder {name corner temp seed} {
    set folder [file join $::bench_root build tests $name]
    file delete -force $folder
    file mkdir $folder

    # Header as sign-off writes it
    set header [file join $folder header.spice]
    set channel [open $header w]
    if {$seed eq ""} {
        puts $channel "* $corner"
        puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner"
        puts $channel ".option seed=1"
    } else {
        puts -nonewline $channel [MismatchHeader $corner $seed]
    }
    puts $channel ".temp $temp"
    puts $channel ".param vdd=3.3"
    close $channel

    # Kit's compatibility mode, as in the sign-off runs
    set init [file join $folder init]
    file mkdir $init
    set channel [open [file join $init .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel

    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 3.3
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SPICE_USERINIT_DIR) $init
    if {$seed eq ""} {
        unset -nocomplain ::env(SIGNOFF_SEED)
    } else {
        set ::env(SIGNOFF_SEED) $seed
    }
    return $folder
}

# Mismatch lines of a sign-off sample header
#
# Sign-off names the continuous model files one by one, with MC_MM_SWITCH
# at 1, and only its tt form is copied here.
proc MismatchHeader {corner seed} {
    if {$corner ne "tt"} {
        error "bench_env: mismatch samples are set up at tt only, not $corner"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "bench_env: seed is not a positive integer: '$seed'"
    }
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set text "* tt sample $seed\n"
    foreach {name value} {MC_MM_SWITCH 1 MC_PR_SWITCH 0 corner_factor 1 process_mc_factor 1 mismatch_factor 1} {
        append text ".param $name=$value\n"
    }
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/tt.spice
        corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    } {
        append text ".include $kit/$file\n"
    }
    append text ".option seed=$seed\n"
    return $text
}

# Figures printed by a bench command
proc bench_figures {script args} {
    set root $::bench_root
    set here [pwd]
    cd $root
    set failed [catch {exec tclsh $script {*}$args 2>@1} output]
    cd $here
    if {$failed} {
        error "$script failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}
