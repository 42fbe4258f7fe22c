# sinc3 decimator: bitstreams, the d_cosim deck and VCD, the RTL and the numpy model

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sweda budget.tcl]
source [file join $root lib sweda loop.tcl]
source [file join $root lib sweda decimator.tcl]
namespace import ::sweda::decimator::*

set scratch [file join $root build tests decimator]
file delete -force $scratch
file mkdir $scratch

if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
} else {
    set python python3
}
set checker [file join $root tests check sinc3.py]
set cases [file join $root tests cases decimator]
set fixtures [file join $root tests fixtures decimator]

# Full scale of a word, 2^20
set full [expr {1 << 20}]

# A VCD in the form that eprvcd writes: valid and word_21 to word_0, each
# word set with a rising valid and valid falling one period later
proc Vcd {name words} {
    set codes {}
    set lines [list {$timescale 1 ps $end} {$var wire 1 ! valid $end}]
    for {set bit 21} {$bit >= 0} {incr bit -1} {
        set code [format %c [expr {34 + 21 - $bit}]]
        dict set codes $bit $code
        lappend lines "\$var wire 1 $code word_$bit \$end"
    }
    lappend lines {$enddefinitions $end} {$dumpvars} 0!
    dict for {bit code} $codes {
        lappend lines 0$code
    }
    lappend lines {$end}
    set time 1000
    foreach word $words {
        lappend lines #$time 1!
        set value [expr {$word & 0x3FFFFF}]
        dict for {bit code} $codes {
            lappend lines [expr {($value >> $bit) & 1}]$code
        }
        lappend lines #[incr time 500] 0!
        incr time 50000
    }
    return [Text $name [join $lines \n]\n]
}

# Write a bit file under a comment line
proc Bits {name bits} {
    set path [file join $::scratch $name]
    write_bits $path [list "test bits"] $bits
    return $path
}

proc Text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run the numpy check; returns its exit code and output
proc Check {args} {
    set status [catch {exec $::python $::checker {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

# Build the testbench from an RTL file and run it on bits; returns the
# exit code, the output and the words written
proc Icarus {rtl bits_path count name} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set vvp [file join $::scratch $name.vvp]
    set words [file join $::scratch $name.words]
    file delete -force $words
    exec iverilog -g2012 -o $vvp $rtl [file join $::root tests rtl sweda_sinc3_tb.v]
    set status [catch {exec vvp -n $vvp +bits=$bits_path +words=$words +count=$count 2>@1} output]
    set written {}
    if {[file exists $words]} {
        set written [read_words $words]
    }
    return [list $status $output $written]
}

# A copy of the RTL with a patch of the cases applied
proc Patched {patch} {
    set folder [file join $::scratch [file rootname $patch]]
    file delete -force $folder
    file mkdir [file join $folder rtl]
    file copy [file join $::root rtl sweda_sinc3.v] [file join $folder rtl]
    exec patch -s -p1 -d $folder -i [file join $::cases $patch]
    return [file join $folder rtl sweda_sinc3.v]
}

proc Repeat {count pattern} {
    set bits {}
    while {[llength $bits] < $count} {
        lappend bits {*}$pattern
    }
    return [lrange $bits 0 [expr {$count - 1}]]
}

set rtl [file join $root rtl sweda_sinc3.v]

# Bit files

test read-bits {a file of bits under comments reads back} -body {
    read_bits [Bits ok.bits [Repeat 256 {1 0 0}]] 256
} -result [Repeat 256 {1 0 0}]

test read-bits-missing {a missing file fails} -body {
    read_bits [file join $scratch none.bits] 128
} -returnCodes error -match glob -result {*no bitstream*}

test read-bits-short {a file one bit short or one bit long fails} -body {
    list [catch {read_bits [Bits short.bits [Repeat 255 1]] 256} one] $one \
        [catch {read_bits [Bits long.bits [Repeat 257 1]] 256} two] $two
} -match glob -result {1 {*holds 255 bits, not 256} 1 {*holds 257 bits, not 256}}

test read-bits-garbled {a 2, a -1 and two bits on a line fail} -body {
    list [catch {read_bits [Text two.bits "1\n2\n"] 128}] \
        [catch {read_bits [Text minus.bits "1\n-1\n"] 128}] \
        [catch {read_bits [Text pair.bits "1 0\n"] 128}]
} -result {1 1 1}

test read-bits-count {a count that is not a multiple of 128 fails} -body {
    read_bits [Bits ok.bits [Repeat 256 1]] 200
} -returnCodes error -match glob -result {*not a multiple of 128*}

test write-bits-garbled {writing a bit other than 0 or 1 fails} -body {
    write_bits [file join $scratch bad.bits] {} {1 0 -1}
} -returnCodes error -match glob -result {*'-1' is not a bit*}

# Loop bits and the vector

test loop-bits {the bits after start-up map +1 to 1 and -1 to 0} -body {
    loop_bits [dict create startup 2 bits {1 1 -1 1 -1 -1}] 3
} -result {0 1 0}

test loop-bits-short {a record with too few bits after start-up fails} -body {
    loop_bits [dict create startup 2 bits {1 1 -1 1}] 3
} -returnCodes error -match glob -result {*holds 4 bits, not 3 from bit 2*}

test loop-bits-garbled {a loop bit of 0 fails, and a record without start-up} -body {
    list [catch {loop_bits [dict create startup 0 bits {1 0 -1}] 3} one] $one \
        [catch {loop_bits [dict create bits {1 -1}] 2} two] $two
} -match glob -result {1 {*'0' is not +1 or -1} 1 {*no startup}}

test loop-bits-from {bits from a given first bit, to the end when no count is given} -body {
    loop_bits [dict create startup 2 bits {1 1 -1 1 -1 -1}] {} 1
} -result {1 0 1 0 0}

test vector-runs {the vector holds 512 ones from bit 1536 and 512 zeros from 2048, and the loop's bits elsewhere} -body {
    set loop [Repeat 4096 {1 0}]
    set vector [vector $loop]
    list [lsort -unique [lrange $vector 1536 2047]] [lsort -unique [lrange $vector 2048 2559]] \
        [expr {[lrange $vector 0 1535] eq [lrange $loop 0 1535]}] \
        [expr {[lrange $vector 2560 end] eq [lrange $loop 2560 end]}] [llength $vector]
} -result {1 0 1 1 4096}

test vector-short {a run past the end of the bits fails} -body {
    vector [Repeat 2048 1]
} -returnCodes error -match glob -result {*does not fit 2048 bits*}

test vector-file {the committed vector is the loop file's first 4096 bits with the runs spliced in} -body {
    set loop [read_bits [file join $cases loop_tt.bits] 4352]
    expr {[vector [lrange $loop 0 4095]] eq [read_bits [file join $cases vector.bits] 4096]}
} -result 1

# Ports and the deck

test ports-order {the vlnggen headers give valid before word, as Verilator lists them} -body {
    ports $fixtures
} -result {inputs {clk 0 0 rst 0 0 bit_in 0 0} outputs {valid 0 0 word 21 0}}

test ports-missing {a build without outputs.h fails, and a header that names no port} -body {
    file mkdir [file join $scratch ports]
    file copy -force [file join $fixtures inputs.h] [file join $scratch ports]
    set one [list [catch {ports [file join $scratch ports]} message] $message]
    Text [file join ports outputs.h] "/* nothing */\n"
    lappend one [catch {ports [file join $scratch ports]} message] $message
} -match glob -result {1 {*no port list*outputs.h} 1 {*names no port}}

test stimulus-times {the reset holds two periods and each bit comes a quarter period after a falling edge} -body {
    set lines [split [string trim [stimulus {1 0 1} 1e-6]] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 4] [llength $lines]
} -result {{0 1s 0s} {2.250000000e-06 0s 1s} {4.250000000e-06 0s 1s} 5}

test deck-nodes {the deck connects the ports in the headers' order, most significant bit first} -body {
    set text [deck /x/sweda_sinc3.so [ports $fixtures] 256 [expr {1 / 2.56e6}] /x/stim.txt /x/out.vcd]
    list [regexp {adut \[clk rst bit_in\] \[valid word_21 word_20 [^\]]* word_0\] sinc3} $text] \
        [regexp {astim \[rst bit_in\] stimulus} $text] [regexp {simulation="/x/sweda_sinc3.so"} $text] \
        [regexp {pulse\(0 3.3 1.953125e-07 1n 1n 1.943125e-07 3.90625e-07\)} $text]
} -result {1 1 1 1}

test deck-stop {the run stops two periods after the last bit} -body {
    set text [deck lib [ports $fixtures] 128 1e-6 s v]
    regexp -inline {tran \S+ \S+} $text
} -result {{tran 1.25e-07 0.000132}}

test deck-inputs {a module without bit_in fails} -body {
    deck lib [dict create inputs {clk 0 0 rst 0 0 data 0 0} outputs {valid 0 0 word 21 0}] 128 1e-6 s v
} -returnCodes error -match glob -result {*no input bit_in*}

# VCD

test vcd-words {the words of a VCD in eprvcd's form, read at each rising edge of valid} -body {
    vcd_words [Vcd words.vcd [list -690816 707200 $full [expr {-$full}] 0 -1]]
} -result [list -690816 707200 $full [expr {-$full}] 0 -1]

test vcd-missing {a missing VCD fails, and one without word_0} -body {
    set text [read [set channel [open [Vcd full.vcd {1 2}]]]][close $channel]
    regsub {\$var wire 1 7 word_0 \$end} $text {$var wire 1 7 other $end} text
    list [catch {vcd_words [file join $scratch none.vcd]}] \
        [catch {vcd_words [Text nobit.vcd $text]} message] $message
} -match glob -result {1 1 {*no node word_0}}

test vcd-garbled {a change of an unknown code fails, and an undefined bit at a strobe} -body {
    set text [read [set channel [open [Vcd full.vcd {1 2}]]]][close $channel]
    set one [catch {vcd_words [Text code.vcd [string map {"\n1!\n" "\n1~\n"} $text]]} first]
    set two [catch {vcd_words [Text undefined.vcd [string map {"\n0\"\n" "\nx\"\n"} $text]]} second]
    list $one $first $two $second
} -match glob -result {1 {*garbled line*1~} 1 {*word_21 is 'x' at a strobe}}

test read-words-garbled {a word file with a blank or a fraction fails} -body {
    list [catch {read_words [Text blank.words "1\n\n2\n"]}] [catch {read_words [Text frac.words "1\n2.5\n"]}] \
        [read_words [Text good.words "-3\n4\n"]]
} -result {1 1 {-3 4}}

# The RTL in Icarus

test rtl-ones {all ones: the two start-up words of the hand calculation, then full scale} -body {
    # Word 0 sums the first 128 taps, C(130,3); word 1 the first 256,
    # C(258,3) - 3 C(130,3); each less 2^20
    lassign [Icarus $rtl [Bits ones.bits [Repeat 1024 1]] 1024 ones] status output words
    list $status $words
} -result [list 0 [list [expr {357760 - $full}] [expr {2829056 - 3 * 357760 - $full}] {*}[lrepeat 6 $full]]]

test rtl-zeros {all zeros: negative full scale from the first word} -body {
    lassign [Icarus $rtl [Bits zeros.bits [Repeat 1024 0]] 1024 zeros] status output words
    list $status $words
} -result [list 0 [lrepeat 8 [expr {-$full}]]]

test rtl-alternating {alternating bits: mid-scale once the filter has settled, since fs/2 is a null of the sinc3} -body {
    lassign [Icarus $rtl [Bits alternating.bits [Repeat 1024 {1 0}]] 1024 alternating] status output words
    list $status [lrange $words 2 end]
} -result [list 0 [lrepeat 6 0]]

test rtl-vector {the test vector: every word equal to the numpy model, with two words at each full scale} -body {
    set vector [file join $cases vector.bits]
    lassign [Icarus $rtl $vector 4096 vector] status output words
    set path [file join $scratch vector.words]
    lassign [Check compare $vector $path] code text
    list $status [llength $words] [lsearch -all $words $full] [lsearch -all $words [expr {-$full}]] $code
} -result {0 32 {14 15} {18 19} 0}

test rtl-missing {a missing bit file and a short one fail in the testbench} -body {
    lassign [Icarus $rtl [file join $scratch none.bits] 256 missing] one first
    lassign [Icarus $rtl [Bits short.bits [Repeat 255 1]] 256 short] two second
    list $one [string match *FAIL* $first] $two [string match {*holds 255 bits, not 256*} $second]
} -result {1 1 1 1}

test fault-narrow-register {the 21-bit registers give every word right but the two at positive full scale, which the check rejects} -body {
    set vector [file join $cases vector.bits]
    lassign [Icarus [Patched narrow_register.patch] $vector 4096 narrow] status output words
    lassign [Check compare $vector [file join $scratch narrow.words]] code text
    list $status [lsearch -all $words [expr {-$full}]] $code [string match {*FAIL: 2 of 32 words differ*} $text]
} -result {0 {14 15 18 19} 1 1}

test fault-comb-late {combs that sample one clock late are rejected} -body {
    set vector [file join $cases vector.bits]
    lassign [Icarus [Patched comb_late.patch] $vector 4096 late] status output words
    lassign [Check compare $vector [file join $scratch late.words]] code text
    list $status $code [string match {*FAIL: * of 32 words differ*} $text]
} -result {0 1 1}

# The numpy model

test model-hand {the model gives the hand values on all ones} -body {
    lassign [Check words [Bits ones.bits [Repeat 1024 1]] --count 1024] code text
    list $code [split $text \n]
} -result [list 0 [list -690816 707200 {*}[lrepeat 6 $full]]]

test model-word-off {a word one LSB off fails the comparison, and one word too few} -body {
    set bits [Bits ones.bits [Repeat 1024 1]]
    set words [list -690816 707200 {*}[lrepeat 5 $full] [expr {$full - 1}]]
    lassign [Check compare $bits [Text off.words [join $words \n]\n] --count 1024] one first
    lassign [Check compare $bits [Text few.words [join [lrange $words 0 6] \n]\n] --count 1024] two second
    list $one [string match {*word 7: 1048575, model 1048576*} $first] $two [string match {*7 words, not 8*} $second]
} -result {1 1 1 1}

test model-inputs {a missing bit file, a short one, a garbled bit and a garbled word fail} -body {
    set good [Bits ones.bits [Repeat 1024 1]]
    set words [Text w.words "1\n"]
    list [lindex [Check compare [file join $scratch none.bits] $words --count 1024] 0] \
        [lindex [Check compare [Bits short.bits [Repeat 1023 1]] $words --count 1024] 0] \
        [lindex [Check compare [Text two.bits "2\n"] $words --count 128] 0] \
        [lindex [Check compare $good [Text x.words "x\n"] --count 1024] 0] \
        [lindex [Check compare $good [file join $scratch none.words] --count 1024] 0]
} -result {1 1 1 1 1}

# SNDR and its numpy check

test sndr-tone {two records of a tone with a known tone in the noise bins read the hand ratio} -body {
    # A tone of amplitude 1 on bin 5 and one of 0.01 on bin 12 of a Hann
    # record: the window scales both alike, so the ratio is 40 dB
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < 64} {incr n} {
        lappend samples [expr {cos(2 * $pi * 5 * $n / 32) + 0.01 * cos(2 * $pi * 12 * $n / 32)}]
    }
    format %.6f [sndr $samples 32 5 16]
} -result 40.000000

test sndr-record {samples that do not fill whole records fail} -body {
    sndr [lrepeat 48 1.0] 32 5 16
} -returnCodes error -match glob -result {*do not fill whole records*}

# One log line of sweda decimated-sndr
proc LogLine {records before after} {
    format "sweda: tone bin 5, band bin 16, %d records; SNDR of the bitstream %.3f dB, of the words after 2 %.3f dB (+0 dB)" \
        $records $before $after
}

test sndr-log {the numpy check agrees with a log of the right figures and refuses one 0.02 dB off, an empty one and a doubled one} -body {
    set loop [file join $cases loop_tt.bits]
    lassign [Icarus $rtl $loop 4352 loop] status output words
    set bits [read_bits $loop 4352]
    set stream [lmap bit [lrange $bits 256 end] {expr {2 * $bit - 1}}]
    set before [sndr $stream 4096 5 16]
    set after [sndr [lrange $words 2 end] 32 5 16]
    set line [LogLine 1 $before $after]
    list [lindex [Check sndr $loop [Text good.log $line\n] --count 4352] 0] \
        [lindex [Check sndr $loop [Text off.log [LogLine 1 $before [expr {$after + 0.02}]]\n] --count 4352] 0] \
        [lindex [Check sndr $loop [Text low.log [LogLine 1 [expr {$before - 0.02}] $after]\n] --count 4352] 0] \
        [lindex [Check sndr $loop [Text empty.log "\n"] --count 4352] 0] \
        [lindex [Check sndr $loop [Text twice.log $line\n$line\n] --count 4352] 0] \
        [lindex [Check sndr $loop [Text records.log [LogLine 2 $before $after]\n] --count 4352] 0]
} -result {0 1 1 1 1 1}

test sndr-model {the linear model's droop at bin 5 is the hand value of the sinc3, -1.05 dB} -body {
    # |sin(pi 128 f) / (128 sin(pi f))|^3 at f = 5/4096
    set pi [expr {acos(-1)}]
    set f [expr {5.0 / 4096}]
    set hand [expr {60 * log10(abs(sin($pi * 128 * $f) / (128 * sin($pi * $f))))}]
    lassign [Check sndr [file join $cases loop_tt.bits] [file join $scratch good.log] --count 4352] code text
    regexp {droop (-[0-9.]+) dB} $text -> droop
    list $code [format %.2f $hand] $droop
} -result {0 -1.05 -1.05}

cleanupTests
