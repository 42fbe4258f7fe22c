# OTA netlist writer

namespace eval ::sweda::netlist {
    namespace export ports groups check write write_file

    variable ports {VDD VSS INP INN OUTP OUTN IBIAS VCM PHI1 PHI1B PHI2 PHI2B CMFB}

    # group: kit device, then one {drain gate source bulk} per side or branch
    variable groups {
        pair      {pfet {{FOLDN INP TAIL TAIL} {FOLDP INN TAIL TAIL}}}
        tail      {pfet {{TAIL VBP VDD VDD}}}
        sink      {nfet {{FOLDP IBIAS VSS VSS} {FOLDN IBIAS VSS VSS}}}
        sink_cmfb {nfet {{FOLDP CMFB VSS VSS} {FOLDN CMFB VSS VSS}}}
        ncasc     {nfet {{OUTP VCN FOLDP VSS} {OUTN VCN FOLDN VSS}}}
        pcasc     {pfet {{OUTP VCP SRCP SRCP} {OUTN VCP SRCN SRCN}}}
        psrc      {pfet {{SRCP VBP VDD VDD} {SRCN VBP VDD VDD}}}
        bias_n    {nfet {{BN IBIAS VSS VSS}}}
        bias_ncr  {nfet {{IBIAS VCN BN VSS}}}
        bias_nm   {nfet {{VBP IBIAS VSS VSS} {VCP IBIAS VSS VSS}}}
        bias_p    {pfet {{BP VBP VDD VDD}}}
        bias_pcr  {pfet {{VBP VCP BP BP}}}
        bias_pm   {pfet {{VCN VBP VDD VDD}}}
        bias_cn   {nfet {{VCN VCN VSS VSS}}}
        bias_cp   {pfet {{VCP VCP VDD VDD}}}
    }

    # switch: {node node phase}, the n gate on the phase, the p gate on its complement
    variable switches {
        s1p {CSPL VCM PHI1}   s2p {CSPL OUTP PHI2}
        s3p {CSPR IBIAS PHI1} s4p {CSPR CMFB PHI2}
        s1n {CSNL VCM PHI1}   s2n {CSNL OUTN PHI2}
        s3n {CSNR IBIAS PHI1} s4n {CSNR CMFB PHI2}
    }

    # capacitor: {top bottom size key}
    variable capacitors {
        ccp {CMFB OUTP c_sense} ccn {CMFB OUTN c_sense}
        csp {CSPR CSPL c_switch} csn {CSNR CSNL c_switch}
    }

    variable models {
        nfet sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130_fd_pr__pfet_g5v0d10v5
        mim  sky130_fd_pr__cap_mim_m3_1
    }
}

proc ::sweda::netlist::ports {} {
    variable ports
    return $ports
}

proc ::sweda::netlist::groups {} {
    variable groups
    return [dict keys $groups]
}

# Number check with the key named
proc ::sweda::netlist::Number {key value {integer 0}} {
    if {![string is double -strict $value] || [string match -nocase *inf* $value]
            || [string match -nocase *nan* $value]} {
        error "sizes: $key is not a number: '$value'"
    }
    if {$value <= 0} {
        error "sizes: $key must be positive: $value"
    }
    if {$integer && ![regexp {^[0-9]+$} $value]} {
        error "sizes: $key must be a whole number: $value"
    }
}

proc ::sweda::netlist::Field {sizes group field} {
    if {![dict exists $sizes $group]} {
        error "sizes: missing key $group"
    }
    if {![dict exists $sizes $group $field]} {
        error "sizes: missing key $group.$field"
    }
    return [dict get $sizes $group $field]
}

# Validate a sizes dict; errors name the key
proc ::sweda::netlist::check {sizes} {
    variable groups
    foreach group [dict keys $groups] {
        Number $group.nf [Field $sizes $group nf] 1
        Number $group.count [Field $sizes $group count] 1
    }
    foreach group [concat [dict keys $groups] switch_n switch_p] {
        Number $group.w [Field $sizes $group w]
        Number $group.l [Field $sizes $group l]
        if {[Field $sizes $group w] < 0.42} {
            error "sizes: $group.w is under the 0.42 um minimum: [dict get $sizes $group w]"
        }
        if {[Field $sizes $group l] < 0.5} {
            error "sizes: $group.l is under the 0.5 um minimum: [dict get $sizes $group l]"
        }
    }
    foreach group {c_sense c_switch} {
        foreach field {w l} {
            set value [Field $sizes $group $field]
            Number $group.$field $value
            if {$value < 2.0 || $value > 30.0} {
                error "sizes: $group.$field must lie in 2 to 30 um: $value"
            }
        }
    }
    return $sizes
}

# Size in um on the 5 nm grid, without trailing zeros
proc ::sweda::netlist::Fmt {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# Instance lines of one group, one per repeated instance
proc ::sweda::netlist::GroupLines {sizes group} {
    variable groups
    variable models
    lassign [dict get $groups $group] kind branches
    set model [dict get $models $kind]
    set w [dict get $sizes $group w]
    set l [dict get $sizes $group l]
    set nf [dict get $sizes $group nf]
    set count [dict get $sizes $group count]
    set lines {}
    set branch 0
    foreach pins $branches {
        incr branch
        for {set i 1} {$i <= $count} {incr i} {
            set name "XM_${group}_${branch}_$i"
            lappend lines "$name [join $pins] $model w=[Fmt [expr {$w * $nf}]] l=[Fmt $l] nf=$nf"
        }
    }
    return $lines
}

proc ::sweda::netlist::SwitchLines {sizes} {
    variable switches
    variable models
    set lines {}
    dict for {name spec} $switches {
        lassign $spec a b phase
        set wn [dict get $sizes switch_n w]
        set ln [dict get $sizes switch_n l]
        set wp [dict get $sizes switch_p w]
        set lp [dict get $sizes switch_p l]
        lappend lines "XM_${name}_n $a $phase $b VSS [dict get $models nfet] w=[Fmt $wn] l=[Fmt $ln] nf=1"
        lappend lines "XM_${name}_p $a ${phase}B $b VDD [dict get $models pfet] w=[Fmt $wp] l=[Fmt $lp] nf=1"
    }
    return $lines
}

proc ::sweda::netlist::CapacitorLines {sizes} {
    variable capacitors
    variable models
    set lines {}
    dict for {name spec} $capacitors {
        lassign $spec top bottom key
        set w [dict get $sizes $key w]
        set l [dict get $sizes $key l]
        lappend lines "XC_$name $top $bottom [dict get $models mim] w=[Fmt $w] l=[Fmt $l]"
    }
    return $lines
}

# Subcircuit text of sweda_ota_VARIANT
proc ::sweda::netlist::write {sizes variant {source ""}} {
    variable ports
    variable groups
    check $sizes
    set cell sweda_ota_$variant
    set out {}
    lappend out "* $cell: fully differential folded-cascode OTA with switched-capacitor CMFB"
    lappend out "* Generated by lib/sweda/netlist.tcl[expr {$source eq {} ? {} : " from $source"}]; do not edit."
    lappend out ""
    lappend out ".subckt $cell [join $ports]"
    foreach group [dict keys $groups] {
        lappend out "* $group"
        lappend out {*}[GroupLines $sizes $group]
    }
    lappend out "* CMFB switches"
    lappend out {*}[SwitchLines $sizes]
    lappend out "* CMFB capacitors"
    lappend out {*}[CapacitorLines $sizes]
    lappend out ".ends $cell"
    return "[join $out \n]\n"
}

proc ::sweda::netlist::write_file {sizes variant path {source ""}} {
    set text [write $sizes $variant $source]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

package provide sweda::netlist 0.1
