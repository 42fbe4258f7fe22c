# Bench environment for tests

set ::bench_root [file dirname [file dirname [file normalize [info script]]]]

# Run folder with a typical-corner header, the kit's ngspice mode and a netlist
proc bench_env {name sizes_path {corner tt} {temp 27}} {
    set root $::bench_root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder

    # Header as sign-off writes it
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel "* $corner"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    puts $channel ".option seed=1"
    puts $channel ".temp $temp"
    puts $channel ".param vdd=3.3"
    close $channel

    # Kit's compatibility mode, as in the sign-off runs
    set init [file join $folder init]
    file mkdir $init
    set channel [open [file join $init .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel

    # Netlist from the sizes
    source [file join $root lib sweda netlist.tcl]
    set netlist [file join $folder cells.spice]
    ::sweda::netlist::write_file [uplevel #0 [list source $sizes_path]] c2p $netlist

    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 3.3
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SPICE_USERINIT_DIR) $init
    return $folder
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
