# Behavioural loop bench: the modulator's SNDR with this corner's OTA

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {bench budget loop integrator} {
    source [file join $root lib sweda $file.tcl]
}
namespace import ::sweda::bench::*

set variant [variant loop $argv]
set measured [::sweda::integrator::measure loop $variant]
set values [dict get $measured values]
set modulator [dict get $measured modulator]
set record [dict get $modulator record]
set startup [dict get $modulator startup]
set tone_bin [dict get $modulator tone_bin]
set band_bin [expr {int(floor([dict get $modulator band_hz] * $record / [dict get $modulator fs_hz] + 1e-9))}]

# One deck of loops side by side at the amplitudes given, each read over
# its records in half-overlapping records
proc Levels {name levels records} {
    global values record startup tone_bin band_bin
    set count [expr {$startup + $records * $record}]
    set loops {}
    set names {}
    set index 0
    foreach dbfs $levels {
        lappend loops a$index $dbfs 0
        lappend names a$index
        incr index
    }
    set text [::sweda::loop::deck "loop: $name, [join $levels {, }] dBFS" $values $loops $count $startup $record $tone_bin 1]
    set figures [run $name $text {cycles_run}]
    if {[dict get $figures cycles_run] != $count + 1} {
        error "loop: $name ran [dict get $figures cycles_run] cycles, not [expr {$count + 1}]"
    }
    file rename -force [file join [setting DIR] loop.txt] [file join [setting DIR] $name.txt]
    set columns [::sweda::loop::bitstreams [file join [setting DIR] $name.txt] $names $count]
    set hop [expr {$record / 2}]
    set rows {}
    foreach dbfs $levels loop $names {
        set result [::sweda::loop::analyse [dict get $columns $loop] $startup $record $records $tone_bin $band_bin $hop]
        puts [format "loop: %s at %g dBFS: SNDR %.2f dB over %d records, read in %d half-overlapping ones" \
            $name $dbfs [dict get $result sndr_db] $records [expr {2 * $records - 1}]]
        lappend rows [dict create dbfs $dbfs sndr_db [dict get $result sndr_db] records $records hop $hop \
            bits [dict get $columns $loop] noise [dict get $columns noise] tone [dict get $result tone]]
    }
    return $rows
}

# The fixed candidate levels on the plateau, side by side with the same
# noise, each over the same records; the peak is the highest of them.
# trnoise does not repeat, so the record count sets the figure's spread.
set records [::sweda::loop::candidate_records]
set rows [Levels peak [::sweda::loop::candidate_levels] $records]
set final [::sweda::loop::peak $rows]
set level [dict get $final dbfs]

# Record for the numpy check, in the run folder
set sweep {}
foreach row $rows {
    lappend sweep [dict get $row dbfs] [format %.4f [dict get $row sndr_db]]
}
set fields [dict merge $values [dict create \
    record $record records $records hop [dict get $final hop] startup $startup tone_bin $tone_bin band_bin $band_bin \
    dbfs $level dc 0 sndr_db [format %.6f [dict get $final sndr_db]] \
    noise_v2 [format %.8g [dict get $measured printed noise_v2]] \
    ktc_band_v2 [format %.8g [dict get $measured printed ktc_band_v2]] \
    white_band_v2 [format %.8g [dict get $measured printed white_band_v2]] \
    flicker_band_v2 [format %.8g [dict get $measured printed flicker_band_v2]] \
    sweep $sweep bits [dict get $final bits] noise [dict get $final noise]]]
::sweda::loop::write_record [file join [setting DIR] loop_record.txt] \
    [list "Behavioural loop at the peak amplitude; written by benches/loop.tcl" \
        "corner [setting CORNER], variant $variant"] $fields

figure sndr_db [dict get $final sndr_db]
figure peak_dbfs $level
figure records $records
figure segments [expr {2 * $records - 1}]
figure candidates [llength $rows]
dict for {name value} [dict get $measured printed] {
    figure $name $value
}
