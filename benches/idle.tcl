# Idle-tone bench: the behavioural loop at a small DC input

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {bench budget loop integrator} {
    source [file join $root lib sweda $file.tcl]
}
namespace import ::sweda::bench::*

set variant [variant idle $argv]
set dither [setting DITHER]
if {![string is double -strict $dither] || ($dither != 0 && $dither != 1)} {
    error "idle: SIGNOFF_DITHER is '$dither', not 0 or 1"
}
set dither [expr {$dither == 1 ? 1 : 0}]

# DC input and dither
#
# A DC input x of VREF gives the second-order loop a limit cycle near
# x fs; 1/512 puts it at 5 kHz, bin 8 of 16 in the band, where the shaped
# noise is 5 to 8 dB under the band edge, so a tone stands clear of it.
# The dither is white trnoise of VREF/16 rms at the comparator, where the
# loop shapes it as it shapes the quantization noise.
set dc [expr {1.0 / 512}]
set share [expr {1.0 / 16}]

set measured [::sweda::integrator::measure idle $variant]
set values [dict get $measured values]
set modulator [dict get $measured modulator]
dict set values dither_rms_v [expr {$dither * $share * [dict get $values vref_v]}]
set record [dict get $modulator record]
set startup [dict get $modulator startup]
set tone_bin [dict get $modulator tone_bin]
set band_bin [expr {int(floor([dict get $modulator band_hz] * $record / [dict get $modulator fs_hz] + 1e-9))}]
set records 32
set count [expr {$startup + $records * $record}]

set text [::sweda::loop::deck "idle: DC [format %g $dc] of VREF, dither $dither" $values [list a -400 $dc] \
    $count $startup $record $tone_bin 1]
set figures [run idle $text {cycles_run}]
if {[dict get $figures cycles_run] != $count + 1} {
    error "idle: ran [dict get $figures cycles_run] cycles, not [expr {$count + 1}]"
}
set columns [::sweda::loop::bitstreams [file join [setting DIR] loop.txt] {a} $count]
set bits [dict get $columns a]
set counted [lrange $bits $startup end]
set power [::sweda::loop::spectrum $counted $record $record]
lassign [::sweda::loop::tone $power $record $band_bin] bin level

# Record for the numpy check, in the run folder
set fields [dict merge $values [dict create \
    record $record records $records startup $startup tone_bin $tone_bin band_bin $band_bin \
    dbfs -400 dc $dc tone_dbfs [format %.6f $level] tone_at $bin \
    bits $bits noise [dict get $columns noise]]]
::sweda::loop::write_record [file join [setting DIR] idle_record.txt] \
    [list "Behavioural loop at a DC input of [format %g $dc] VREF, dither $dither; written by benches/idle.tcl" \
        "corner [setting CORNER], variant $variant"] $fields

figure tone_dbfs $level
figure tone_bin $bin
figure dc_fs $dc
figure dither_rms_v [dict get $values dither_rms_v]
figure noise_v2 [dict get $measured printed noise_v2]
