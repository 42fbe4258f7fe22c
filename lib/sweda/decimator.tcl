# sinc3 decimator: bitstreams, the d_cosim bench and the decimated SNDR

namespace eval ::sweda::decimator {
    namespace export read_bits write_bits loop_bits vector ports stimulus deck vcd_words \
        read_words write_words sndr

    variable ratio 128
    variable width 22

    # Runs of full scale spliced into the test vector: each covers two
    # whole kernels of 382 bits, so that two words reach +2^20 and two
    # reach -2^20
    variable runs {1536 512 1 2048 512 0}

    # Within each clock period the bit and the reset change a quarter
    # period after the falling edge, well away from the rising edge that
    # takes them
    variable settle_share 0.25

    # Clock cycles of reset before the first bit, and after the last one
    variable reset_cycles 2
    variable tail_cycles 2
}

# Text of a file that must exist
proc ::sweda::decimator::Slurp {path what} {
    if {![file exists $path]} {
        error "decimator: no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Bits of a file, one 0 or 1 per line, with // comments; exactly count
proc ::sweda::decimator::read_bits {path count} {
    variable ratio
    if {![string is integer -strict $count] || $count < $ratio || $count % $ratio} {
        error "decimator: a count of '$count' bits is not a multiple of $ratio"
    }
    set lines [split [Slurp $path bitstream] \n]
    set bits {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string match //* $text]} {
            continue
        }
        if {$text ne "0" && $text ne "1"} {
            error "decimator: $path:$number: '$text' is not a bit"
        }
        lappend bits $text
    }
    if {[llength $bits] != $count} {
        error "decimator: $path holds [llength $bits] bits, not $count"
    }
    return $bits
}

# Bits to a file under a // header
proc ::sweda::decimator::write_bits {path header bits} {
    set lines [lmap line $header {string cat "// " $line}]
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "decimator: '$bit' is not a bit"
        }
        lappend lines $bit
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Bits of a loop record from first on (its start-up by default), +1 as
# 1 and -1 as 0; count bits, or all to the end when count is empty
proc ::sweda::decimator::loop_bits {record count {first {}}} {
    foreach key {startup bits} {
        if {![dict exists $record $key]} {
            error "decimator: the loop record has no $key"
        }
    }
    if {$first eq {}} {
        set first [dict get $record startup]
    }
    set all [dict get $record bits]
    if {$count eq {}} {
        set count [expr {[llength $all] - $first}]
    }
    if {$first < 0 || [llength $all] < $first + $count} {
        error "decimator: the loop record holds [llength $all] bits, not $count from bit $first"
    }
    return [lmap value [lrange $all $first [expr {$first + $count - 1}]] {
        switch -- $value {
            1 {expr 1}
            -1 {expr 0}
            default {error "decimator: loop bit '$value' is not +1 or -1"}
        }
    }]
}

# Test vector: loop bits with the runs of full scale spliced in
proc ::sweda::decimator::vector {bits} {
    variable runs
    foreach {start length value} $runs {
        if {$start + $length > [llength $bits]} {
            error "decimator: a run to bit [expr {$start + $length}] does not fit [llength $bits] bits"
        }
        set bits [lreplace $bits $start [expr {$start + $length - 1}] {*}[lrepeat $length $value]]
    }
    return $bits
}

# Ports of a vlnggen build, in the order that d_cosim connects them
#
# Verilator lists the ports by storage size, not in the module's order,
# so the order is read from the headers that vlnggen writes. Returns a
# dict: inputs and outputs, each a list of name, msb and lsb triples.
proc ::sweda::decimator::ports {objdir} {
    set result {}
    foreach {key file} {inputs inputs.h outputs outputs.h} {
        set path [file join $objdir $file]
        set text [Slurp $path "port list"]
        set triples {}
        foreach {- name msb lsb} [regexp -all -inline {VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)} $text] {
            lappend triples $name $msb $lsb
        }
        if {![llength $triples]} {
            error "decimator: $path names no port"
        }
        dict set result $key $triples
    }
    return $result
}

# Digital nodes of ports, most significant bit first
proc ::sweda::decimator::Nodes {triples} {
    set nodes {}
    foreach {name msb lsb} $triples {
        if {$msb == 0 && $lsb == 0} {
            lappend nodes $name
            continue
        }
        for {set index $msb} {$index >= $lsb} {incr index -1} {
            lappend nodes ${name}_$index
        }
    }
    return $nodes
}

# d_source stimulus: the reset and the bit, one line per clock period
proc ::sweda::decimator::stimulus {bits period_s} {
    variable settle_share
    variable reset_cycles
    set lines [list "* time rst bit_in" "0 1s 0s"]
    set index 0
    foreach bit $bits {
        set time [expr {($reset_cycles + $index + $settle_share) * $period_s}]
        lappend lines [format "%.9e 0s %ss" $time $bit]
        incr index
    }
    return [join $lines \n]\n
}

# d_cosim deck: a 2.56 MHz clock through an ADC bridge, the stimulus,
# the module and a VCD of its outputs
proc ::sweda::decimator::deck {library ports count period_s stimulus_path vcd_path} {
    variable reset_cycles
    variable tail_cycles
    set inputs [Nodes [dict get $ports inputs]]
    set outputs [Nodes [dict get $ports outputs]]
    foreach name {clk rst bit_in} {
        if {$name ni $inputs} {
            error "decimator: the module has no input $name"
        }
    }
    set stop [format %.9g [expr {($reset_cycles + $count + $tail_cycles) * $period_s}]]
    set high [format %.9g [expr {$period_s / 2.0 - 1e-9}]]
    set half [format %.9g [expr {$period_s / 2.0}]]
    set step [format %.9g [expr {$period_s / 8.0}]]
    set period_s [format %.9g $period_s]
    set stimulated [lsearch -all -inline -not -exact $inputs clk]
    if {$stimulated ne {rst bit_in}} {
        error "decimator: the inputs other than clk are '$stimulated', not rst and bit_in"
    }
    return [join [list \
        "sinc3 decimator through d_cosim" \
        "vclk clk_a 0 pulse(0 3.3 $half 1n 1n $high $period_s)" \
        "aclk \[clk_a\] \[clk\] clock_bridge" \
        ".model clock_bridge adc_bridge(in_low=1.65 in_high=1.65)" \
        "astim \[[join $stimulated]\] stimulus" \
        ".model stimulus d_source(input_file=\"$stimulus_path\")" \
        "adut \[[join $inputs]\] \[[join $outputs]\] sinc3" \
        ".model sinc3 d_cosim simulation=\"$library\"" \
        ".control" \
        "tran $step $stop" \
        "eprvcd [join $outputs] > $vcd_path" \
        ".endc" \
        ".end"] \n]\n
}

# Words at each rising edge of valid in a VCD, as signed integers
proc ::sweda::decimator::vcd_words {path {word word} {strobe valid}} {
    variable width
    set lines [split [Slurp $path VCD] \n]

    # Map the codes to nodes
    set codes {}
    set body 0
    foreach line $lines {
        if {[regexp {^\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $line -> code name]} {
            dict set codes $code $name
        }
        if {[string match {$enddefinitions*} $line]} {
            break
        }
        incr body
    }
    set bit_names {}
    for {set index [expr {$width - 1}]} {$index >= 0} {incr index -1} {
        lappend bit_names ${word}_$index
    }
    foreach name [concat $strobe $bit_names] {
        if {$name ni [dict values $codes]} {
            error "decimator: $path has no node $name"
        }
    }

    # Walk the changes one time stamp at a time
    set state {}
    set words {}
    set rose 0
    foreach line [lrange $lines [expr {$body + 1}] end] {
        set line [string trim $line]
        if {$line eq "" || [string match {$*} $line]} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {$rose} {
                lappend words [Word $state $bit_names]
            }
            set rose 0
            continue
        }
        if {![regexp {^([01xzXZ])(\S+)$} $line -> value code] || ![dict exists $codes $code]} {
            error "decimator: garbled line in $path: $line"
        }
        set name [dict get $codes $code]
        if {$name eq $strobe && $value eq "1" && [Value $state $strobe] ne "1"} {
            set rose 1
        }
        dict set state $name $value
    }
    if {$rose} {
        lappend words [Word $state $bit_names]
    }
    return $words
}

proc ::sweda::decimator::Value {state name} {
    if {[dict exists $state $name]} {
        return [dict get $state $name]
    }
    return x
}

proc ::sweda::decimator::Word {state names} {
    variable width
    set value 0
    foreach name $names {
        set bit [Value $state $name]
        if {$bit ne "0" && $bit ne "1"} {
            error "decimator: $name is '$bit' at a strobe"
        }
        set value [expr {2 * $value + $bit}]
    }
    if {$value >= 1 << ($width - 1)} {
        incr value [expr {-(1 << $width)}]
    }
    return $value
}

# Signed decimal words, one per line
proc ::sweda::decimator::read_words {path} {
    set lines [split [string trimright [Slurp $path words] \n] \n]
    set words {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {![regexp {^-?[0-9]+$} $text]} {
            error "decimator: $path:$number: '$text' is not a word"
        }
        lappend words [scan $text %d]
    }
    return $words
}

proc ::sweda::decimator::write_words {path words} {
    set channel [open $path w]
    puts $channel [join $words \n]
    close $channel
}

# SNDR of consecutive records of samples, their power spectra averaged:
# periodic Hann window, the tone in bins K-2 to K+2, the noise in the
# other bins from 2 to the band edge
proc ::sweda::decimator::sndr {samples record tone_bin band_bin} {
    set power [::sweda::budget::spectrum $samples $record]
    return [::sweda::budget::sqnr $power $tone_bin $band_bin]
}
