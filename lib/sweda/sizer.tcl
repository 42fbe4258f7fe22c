# OTA sizer

namespace eval ::sweda::sizer {
    namespace export read_spec read_limits targets corners worst size predict predictions \
        csv sizes_text choice_lines summary

    variable pi [expr {acos(-1.0)}]
    variable boltzmann 1.380649e-23

    variable devices {nfet nfet_g5v0d10v5 pfet pfet_g5v0d10v5}

    # Sign-off corners: table, temperature and MIM capacitance ratio
    #
    # The MIM ratios are the kit's cap corners as tests/budget_sim.test
    # reads them; ss runs with res and cap high, ff with both low.
    variable corners {
        tt      {process tt temp_c 27 mim 1.0}
        ss_hot  {process ss temp_c 70 mim 1.12}
        ss_cold {process ss temp_c 0 mim 1.12}
        ff_hot  {process ff temp_c 70 mim 0.88}
        ff_cold {process ff temp_c 0 mim 0.88}
        sf_hot  {process sf temp_c 70 mim 1.0}
        sf_cold {process sf temp_c 0 mim 1.0}
        fs_hot  {process fs temp_c 70 mim 1.0}
        fs_cold {process fs temp_c 0 mim 1.0}
    }

    # Keys of the OTA spec dict
    variable spec_numbers {cl_pf gain_db ugf_mhz pm_deg swing_vpp current_ua slew_vus vdd vcm vicm ibias_ua fs_mhz}

    # Keys of the budget's OTA limits
    variable limit_numbers {gain_db_min ugf_mhz_min slew_vus_min swing_vpp_min noise_v2_max
        noise_nv_max white_nv_max band_hz noise_low_hz}

    # Design choices
    #
    # Each mirror is built of unit fingers that carry half of IBIAS, so
    # every ratio is a finger count. Body effect of the NMOS cascodes
    # (bulk on VSS) is not in the tables: gamma and 2 phi_F were fitted to
    # the VGS shift of a 10/2 um nfet at 30 uA, tt 27 C, for VSB of 0 to
    # 1 V. The flicker constants are the gate-referred density at 1 Hz
    # times W L, from .noise of a 3/2 um nfet and a 4/2 um pfet at 5 uA,
    # tt 27 C, measured once; no test repeats them yet.
    variable design {
        pair_l 1.0
        pair_count 4
        pair_nf 2
        pair_gm_id 13
        sink_over 0.125
        margin_v 0.1
        gm_id_min 4.0
        ncasc_gm_id 10
        pcasc_gm_id 8
        lengths {1 1.5 2 3 4}
        cascode_lengths {0.5 0.6 0.8 1 1.5 2 3 4}
        cascode_finger_max 20.0
        noise_cascode_l 1.0
        diode_l 4.0
        gain_margin_db 3.0
        wiring_pf 0.08
        fold_wiring_pf 0.03
        switch_wiring_pf 0.01
        thermal_gamma 0.6667
        body_gamma 0.70
        body_phi 0.8
        flicker {nfet {k 5.5e-10 ef 0.88} pfet {k 9.0e-11 ef 0.86}}
        mim_area_ff 2.0
        mim_edge_ff 0.165
        cmfb {switch_n {w 0.42 l 0.5} switch_p {w 2.0 l 0.5} c_sense {w 10.0 l 10.0} c_switch {w 5.0 l 5.0}}
    }
}

# Spec and limits

proc ::sweda::sizer::Number {what key value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "sizer: $what $key '$value' is not a number"
    }
    return $value
}

# Validate the OTA spec dict; every error names the key
proc ::sweda::sizer::read_spec {spec} {
    variable spec_numbers
    if {[catch {dict size $spec}]} {
        error "sizer: the spec is not a dict"
    }
    if {![dict exists $spec variant] || ![regexp {^[a-z0-9]+$} [dict get $spec variant]]} {
        error "sizer: spec key variant is missing or not a plain name"
    }
    foreach key $spec_numbers {
        if {![dict exists $spec $key]} {
            error "sizer: the spec has no key $key"
        }
        Number spec $key [dict get $spec $key]
        if {!([dict get $spec $key] > 0)} {
            error "sizer: spec $key '[dict get $spec $key]' is not above 0"
        }
    }
    if {[dict get $spec pm_deg] >= 90} {
        error "sizer: spec pm_deg '[dict get $spec pm_deg]' must be under 90"
    }
    set vdd [dict get $spec vdd]
    foreach key {vcm vicm} {
        if {[dict get $spec $key] >= $vdd} {
            error "sizer: spec $key '[dict get $spec $key]' is not below vdd $vdd"
        }
    }
    set low [expr {[dict get $spec vcm] - [dict get $spec swing_vpp] / 4.0}]
    set high [expr {[dict get $spec vcm] + [dict get $spec swing_vpp] / 4.0}]
    if {$low <= 0 || $high >= $vdd} {
        error "sizer: spec swing_vpp '[dict get $spec swing_vpp]' does not fit between the rails around vcm [dict get $spec vcm]"
    }
    return $spec
}

# Validate the budget's OTA limits
proc ::sweda::sizer::read_limits {limits} {
    variable limit_numbers
    if {[catch {dict size $limits}]} {
        error "sizer: the OTA limits are not a dict"
    }
    foreach key $limit_numbers {
        if {![dict exists $limits $key]} {
            error "sizer: the OTA limits have no key $key"
        }
        Number limit $key [dict get $limits $key]
        if {!([dict get $limits $key] > 0)} {
            error "sizer: limit $key '[dict get $limits $key]' is not above 0"
        }
    }
    if {[dict get $limits noise_low_hz] >= [dict get $limits band_hz]} {
        error "sizer: limit noise_low_hz '[dict get $limits noise_low_hz]' is not below band_hz"
    }
    return $limits
}

# The stricter of the spec row and the budget's limit
proc ::sweda::sizer::targets {spec limits} {
    set targets {}
    foreach {key limit} {gain_db gain_db_min ugf_mhz ugf_mhz_min slew_vus slew_vus_min swing_vpp swing_vpp_min} {
        dict set targets $key [expr {max([dict get $spec $key], [dict get $limits $limit])}]
    }
    return $targets
}

proc ::sweda::sizer::corners {} {
    variable corners
    return $corners
}

# Worst of {corner value ...}: sense min takes the least, max the greatest,
# and a tie keeps the first
proc ::sweda::sizer::worst {values sense} {
    if {$sense ni {min max}} {
        error "sizer: sense '$sense' is not min or max"
    }
    if {[llength $values] == 0 || [llength $values] % 2} {
        error "sizer: no corner values to pick from"
    }
    set best {}
    foreach {corner value} $values {
        Number corner $corner $value
        if {$best eq {}
                || ($sense eq "min" && $value < [lindex $best 1])
                || ($sense eq "max" && $value > [lindex $best 1])} {
            set best [list $corner $value]
        }
    }
    return $best
}

# Table lookups

proc ::sweda::sizer::Table {corner} {
    variable corners
    return [dict get $corners $corner process]
}

proc ::sweda::sizer::Look {kind corner column point} {
    variable devices
    variable corners
    set point [dict merge [list temp_c [dict get $corners $corner temp_c]] $point]
    return [::sweda::tables::lookup [dict get $devices $kind] [Table $corner] $column $point]
}

# VGS (VSG for pfet) at a current density and VDS
proc ::sweda::sizer::Vgs {kind corner l vds density} {
    return [Look $kind $corner vgs_v [list l_um $l vds_v $vds id_w_ua $density]]
}

# Current density at a VGS and VDS
proc ::sweda::sizer::Density {kind corner l vds vgs} {
    return [Look $kind $corner id_w_ua [list l_um $l vds_v $vds vgs_v $vgs]]
}

# Small-signal values of one device at a current density: gm, gds and
# capacitances in S and F for a total width
proc ::sweda::sizer::Device {kind corner l vds density width} {
    set point [list l_um $l vds_v $vds id_w_ua $density]
    set current [expr {$density * $width * 1e-6}]
    set values [dict create current $current]
    dict set values gm [expr {[Look $kind $corner gm_id $point] * $current}]
    dict set values gds [expr {[dict get $values gm] / [Look $kind $corner gm_gds $point]}]
    dict set values vdsat [Look $kind $corner vdsat_v $point]
    foreach column {cgs_w_ff cgd_w_ff cdb_w_ff csb_w_ff} {
        dict set values [lindex [split $column _] 0] [expr {[Look $kind $corner $column $point] * $width * 1e-15}]
    }
    return $values
}

# Diode VGS, where VDS equals VGS
proc ::sweda::sizer::Diode {kind corner l density} {
    set vgs 1.0
    for {set i 0} {$i < 12} {incr i} {
        set vgs [Vgs $kind $corner $l $vgs $density]
    }
    return $vgs
}

# NMOS threshold shift with the source above the bulk
proc ::sweda::sizer::Body {vsb} {
    variable design
    set phi [dict get $design body_phi]
    return [expr {[dict get $design body_gamma] * (sqrt($phi + max($vsb, 0.0)) - sqrt($phi))}]
}

# gmb / gm of an NMOS cascode
proc ::sweda::sizer::BodyRatio {vsb} {
    variable design
    return [expr {[dict get $design body_gamma] / (2.0 * sqrt([dict get $design body_phi] + max($vsb, 0.0)))}]
}

# Density at which a device reaches a gm/ID
proc ::sweda::sizer::DensityAt {kind corner l vds gm_id what} {
    if {[catch {Look $kind $corner id_w_ua [list l_um $l vds_v $vds gm_id $gm_id]} density]} {
        error "sizer: $what: gm/ID $gm_id is out of reach of $kind at $corner, L $l um ($density)"
    }
    return $density
}

# gm/ID at which vdsat falls to a target, by bisection up to 12, and
# never under the design's least gm/ID
proc ::sweda::sizer::GmIdForVdsat {kind corner l vds vdsat what} {
    variable design
    set low [dict get $design gm_id_min]
    set high 12.0
    set at_low [Look $kind $corner vdsat_v [list l_um $l vds_v $vds gm_id $low]]
    if {$at_low < $vdsat} {
        return $low
    }
    set at_high [Look $kind $corner vdsat_v [list l_um $l vds_v $vds gm_id $high]]
    if {$at_high > $vdsat} {
        error "sizer: $what: no gm/ID up to $high brings vdsat of $kind under [format %.3f $vdsat] V at $corner"
    }
    for {set i 0} {$i < 30} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[Look $kind $corner vdsat_v [list l_um $l vds_v $vds gm_id $middle]] > $vdsat} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Capacitance and rounding

# MIM capacitance in F of a w by l um plate at a corner ratio
proc ::sweda::sizer::Mim {size ratio} {
    variable design
    set w [dict get $size w]
    set l [dict get $size l]
    return [expr {$ratio * ([dict get $design mim_area_ff] * $w * $l + [dict get $design mim_edge_ff] * 2.0 * ($w + $l)) * 1e-15}]
}

# Width rounded up to 0.01 um, at least the 0.42 um minimum
proc ::sweda::sizer::Width {value what} {
    set rounded [expr {max(0.42, ceil($value * 100.0 - 1e-6) / 100.0)}]
    if {$rounded > 50.0} {
        error "sizer: $what needs a finger $rounded um wide, over 50 um"
    }
    return $rounded
}

proc ::sweda::sizer::Total {sizes group} {
    dict with sizes $group {
        return [expr {$w * $nf * $count}]
    }
}

proc ::sweda::sizer::Group {w l nf count} {
    return [dict create w $w l $l nf $nf count $count]
}

# Operating point at a corner
#
# Node voltages are found from the tables with every mirror at its own
# VDS. The output common mode sits at VCM, as the ideal CMFB of the
# benches holds it, and the inputs at VICM. A fixed count of passes
# settles the loops between VDS and VGS; the last pass must move no
# node by more than 0.1 mV. Each pass moves the nodes part of the way,
# because a full step makes the fold node and the replica ring.
proc ::sweda::sizer::Operate {sizes spec corner} {
    set vdd [dict get $spec vdd]
    set vcm [dict get $spec vcm]
    set vicm [dict get $spec vicm]
    set reference [dict get $spec ibias_ua]
    foreach group [dict keys $sizes] {
        if {[dict exists $sizes $group count]} {
            set width($group) [Total $sizes $group]
            set l($group) [dict get $sizes $group l]
        }
    }

    # First guesses
    set v {ibias 1.0 bn 0.5 vbp 1.9 bp 2.8 vcn 1.5 vcp 1.5 fold 0.5 src 2.8 tail 2.5 cmfb 1.0}
    set passes 40
    set damping 0.6
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set old $v
        dict with v {}

        # IBIAS diode and its cascode replica
        set ibias_v [Vgs nfet $corner $l(bias_n) $bn [expr {$reference / $width(bias_n)}]]
        set replica [expr {[Vgs nfet $corner $l(bias_ncr) [expr {max($ibias_v - $bn, 0.2)}] [expr {$reference / $width(bias_ncr)}]] + [Body $bn]}]
        set bn [expr {$vcn - $replica}]

        # NMOS mirrors into the VBP and VCP branches
        set i_vbp [expr {[Density nfet $corner $l(bias_nm) $vbp $ibias_v] * $width(bias_nm)}]
        set i_vcp [expr {[Density nfet $corner $l(bias_nm) $vcp $ibias_v] * $width(bias_nm)}]

        # VBP diode with its cascode replica, VCP diode
        set vsg_bp [Vgs pfet $corner $l(bias_p) [expr {max($vdd - $bp, 0.2)}] [expr {$i_vbp / $width(bias_p)}]]
        set vbp [expr {$vdd - $vsg_bp}]
        set vsg_pcr [Vgs pfet $corner $l(bias_pcr) [expr {max($bp - $vbp, 0.2)}] [expr {$i_vbp / $width(bias_pcr)}]]
        set bp [expr {$vcp + $vsg_pcr}]
        set vsg_cp [Diode pfet $corner $l(bias_cp) [expr {$i_vcp / $width(bias_cp)}]]
        set vcp [expr {$vdd - $vsg_cp}]

        # VCN diode fed from VBP
        set i_vcn [expr {[Density pfet $corner $l(bias_pm) [expr {$vdd - $vcn}] $vsg_bp] * $width(bias_pm)}]
        set vcn [Diode nfet $corner $l(bias_cn) [expr {$i_vcn / $width(bias_cn)}]]

        # Tail and pair
        set i_tail [expr {[Density pfet $corner $l(tail) [expr {$vdd - $tail}] $vsg_bp] * $width(tail)}]
        set side [expr {$i_tail / 2.0}]
        set pair_width $width(pair)
        set tail [expr {$vicm + [Vgs pfet $corner $l(pair) [expr {max($tail - $fold, 0.2)}] [expr {$side / $pair_width}]]}]

        # PMOS source and cascode, one side
        set source_width $width(psrc)
        set i_branch [expr {[Density pfet $corner $l(psrc) [expr {$vdd - $src}] $vsg_bp] * $source_width}]
        set pcasc_width $width(pcasc)
        set src [expr {$vcp + [Vgs pfet $corner $l(pcasc) [expr {max($src - $vcm, 0.2)}] [expr {$i_branch / $pcasc_width}]]}]

        # NMOS cascode and fold node, one side
        set ncasc_width $width(ncasc)
        set fold [expr {$vcn - [Vgs nfet $corner $l(ncasc) [expr {max($vcm - $fold, 0.2)}] [expr {$i_branch / $ncasc_width}]] - [Body $fold]}]

        # Fixed sinks and the CMFB part, which takes the rest
        set sink_width $width(sink)
        set i_sink [expr {[Density nfet $corner $l(sink) $fold $ibias_v] * $sink_width}]
        set i_cmfb [expr {$side + $i_branch - $i_sink}]
        if {$i_cmfb <= 0} {
            error "sizer: at $corner the fixed sinks carry [format %.1f $i_sink] uA, more than the [format %.1f [expr {$side + $i_branch}]] uA that reaches the fold node"
        }
        set cmfb_width $width(sink_cmfb)
        set cmfb [Vgs nfet $corner $l(sink_cmfb) $fold [expr {$i_cmfb / $cmfb_width}]]

        set new [dict create ibias $ibias_v bn $bn vbp $vbp bp $bp vcn $vcn vcp $vcp fold $fold src $src tail $tail cmfb $cmfb]
        set moved 0.0
        set v {}
        dict for {node value} $new {
            set step [expr {$value - [dict get $old $node]}]
            set moved [expr {max($moved, abs($step))}]
            dict set v $node [expr {[dict get $old $node] + $damping * $step}]
        }
    }
    if {$moved > 1e-4} {
        error "sizer: the operating point at $corner still moves [format %.2f [expr {$moved * 1e3}]] mV after $passes passes"
    }
    set currents [dict create tail $i_tail branch $i_branch sink $i_sink cmfb $i_cmfb \
        vbp $i_vbp vcp $i_vcp vcn $i_vcn ibias [dict get $spec ibias_ua]]
    return [dict create nodes $v currents $currents]
}

# Predicted figures at a corner
proc ::sweda::sizer::predict {sizes spec limits corner} {
    variable pi
    variable boltzmann
    variable corners
    variable design
    if {![dict exists $corners $corner]} {
        error "sizer: no corner $corner"
    }
    set temp [dict get $corners $corner temp_c]
    set mim [dict get $corners $corner mim]
    set point [Operate $sizes $spec $corner]
    set v [dict get $point nodes]
    set i [dict get $point currents]
    set vdd [dict get $spec vdd]
    set vcm [dict get $spec vcm]
    set fold [dict get $v fold]
    set src [dict get $v src]
    set swing [dict get [targets $spec $limits] swing_vpp]

    # Devices of one side
    set side [expr {[dict get $i tail] / 2.0}]
    set pair_width [Total $sizes pair]
    set pair [Device pfet $corner [dict get $sizes pair l] [expr {[dict get $v tail] - $fold}] [expr {$side / $pair_width}] $pair_width]
    set branch [dict get $i branch]
    set width [Total $sizes ncasc]
    set ncasc [Device nfet $corner [dict get $sizes ncasc l] [expr {$vcm - $fold}] [expr {$branch / $width}] $width]
    set width [Total $sizes pcasc]
    set pcasc [Device pfet $corner [dict get $sizes pcasc l] [expr {$src - $vcm}] [expr {$branch / $width}] $width]
    set width [Total $sizes psrc]
    set psrc [Device pfet $corner [dict get $sizes psrc l] [expr {$vdd - $src}] [expr {$branch / $width}] $width]
    set width [Total $sizes sink]
    set sink [Device nfet $corner [dict get $sizes sink l] $fold [expr {[dict get $i sink] / $width}] $width]
    set width [Total $sizes sink_cmfb]
    set cmfb [Device nfet $corner [dict get $sizes sink_cmfb l] $fold [expr {[dict get $i cmfb] / $width}] $width]

    # Fold node and output resistance
    set gmb [expr {[dict get $ncasc gm] * [BodyRatio $fold]}]
    set g_fold [expr {[dict get $sink gds] + [dict get $cmfb gds] + [dict get $pair gds]}]
    set g_in [expr {[dict get $ncasc gm] + $gmb + [dict get $ncasc gds]}]
    set alpha [expr {$g_in / ($g_in + $g_fold)}]
    set ro_n [expr {1.0 / [dict get $ncasc gds]}]
    set r_n [expr {$ro_n + (1.0 / $g_fold) * (1.0 + ([dict get $ncasc gm] + $gmb) * $ro_n)}]
    set ro_p [expr {1.0 / [dict get $pcasc gds]}]
    set r_p [expr {$ro_p + (1.0 / [dict get $psrc gds]) * (1.0 + [dict get $pcasc gm] * $ro_p)}]

    # Switched-capacitor CMFB load, 1/(fs Cs), as the ac bench loads it
    set c_switch [expr {[Mim [dict get $sizes c_switch] $mim] + [dict get $design switch_wiring_pf] * 1e-12}]
    set r_sc [expr {1.0 / ([dict get $spec fs_mhz] * 1e6 * $c_switch)}]
    set r_out [expr {1.0 / (1.0 / $r_n + 1.0 / $r_p + 1.0 / $r_sc)}]
    set gm [expr {[dict get $pair gm] * $alpha}]
    set gain [expr {$gm * $r_out}]

    # Incremental gain at the swing edge, one output high and one low,
    # with the bias nodes where they sit at the centre
    set edges {}
    foreach out [list [expr {$vcm + $swing / 4.0}] [expr {$vcm - $swing / 4.0}]] {
        if {$out - $fold < 0.2 || $src - $out < 0.2} {
            # A cascode under 0.2 V, off the tables, is in triode: no gain
            lappend edges [expr {1.0 / $gm}]
            continue
        }
        set width [Total $sizes ncasc]
        set n [Device nfet $corner [dict get $sizes ncasc l] [expr {$out - $fold}] [expr {$branch / $width}] $width]
        set width [Total $sizes pcasc]
        set p [Device pfet $corner [dict get $sizes pcasc l] [expr {$src - $out}] [expr {$branch / $width}] $width]
        set ro [expr {1.0 / [dict get $n gds]}]
        set rn [expr {$ro + (1.0 / $g_fold) * (1.0 + [dict get $n gm] * (1.0 + [BodyRatio $fold]) * $ro)}]
        set ro [expr {1.0 / [dict get $p gds]}]
        set rp [expr {$ro + (1.0 / [dict get $psrc gds]) * (1.0 + [dict get $p gm] * $ro)}]
        lappend edges [expr {1.0 / (1.0 / $rn + 1.0 / $rp + 1.0 / $r_sc)}]
    }
    set gain_edge [expr {$gm * ([lindex $edges 0] + [lindex $edges 1]) / 2.0}]

    # Output load, fold node and PMOS cascode source
    set c_out [expr {[dict get $spec cl_pf] * 1e-12 + [Mim [dict get $sizes c_sense] $mim] + $c_switch
        + [dict get $ncasc cdb] + [dict get $ncasc cgd] + [dict get $pcasc cdb] + [dict get $pcasc cgd]
        + [dict get $design wiring_pf] * 1e-12}]
    set c_fold [expr {[dict get $ncasc cgs] + [dict get $ncasc csb] + [dict get $sink cdb] + [dict get $sink cgd]
        + [dict get $cmfb cdb] + [dict get $cmfb cgd] + [dict get $pair cdb] + [dict get $pair cgd]
        + [dict get $design fold_wiring_pf] * 1e-12}]
    set c_src [expr {[dict get $pcasc cgs] + [dict get $psrc cdb] + [dict get $psrc cgd]}]
    set ugf [expr {$gm / (2.0 * $pi * $c_out)}]
    set pole_fold [expr {($g_in) / (2.0 * $pi * $c_fold)}]
    set pole_src [expr {[dict get $pcasc gm] / (2.0 * $pi * $c_src)}]
    set pm [expr {90.0 - 180.0 / $pi * (atan($ugf / $pole_fold) + atan($ugf / $pole_src))}]

    # Supply current, IBIAS included
    set current [expr {[dict get $i tail] + 2.0 * $branch + [dict get $i ibias] + [dict get $i vbp] + [dict get $i vcp] + [dict get $i vcn]}]

    # Noise at the input in band: white folded as the budget folds it,
    # scaled by this UGF against the UGF row, and flicker over the counted bins
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set others [expr {[dict get $sink gm] + [dict get $cmfb gm] + [dict get $psrc gm]}]
    set white [expr {2.0 * 4.0 * $kt * [dict get $design thermal_gamma] / [dict get $pair gm] * (1.0 + $others / [dict get $pair gm])}]
    set fold_factor [expr {pow([dict get $limits noise_nv_max] / [dict get $limits white_nv_max], 2) * $ugf / ([dict get $spec ugf_mhz] * 1e6)}]
    set white_band [expr {$white * $fold_factor * [dict get $limits band_hz]}]
    set scale [expr {($temp + 273.15) / 300.15}]
    set flicker 0.0
    foreach {name kind group gm_device} [list pair pfet pair [dict get $pair gm] \
            sink nfet sink [expr {[dict get $sink gm] + [dict get $cmfb gm]}] \
            psrc pfet psrc [dict get $psrc gm]] {
        set area [expr {[Total $sizes $group] * [dict get $sizes $group l]}]
        if {$group eq "sink"} {
            set area [expr {$area + [Total $sizes sink_cmfb] * [dict get $sizes sink_cmfb l]}]
        }
        set k [dict get $design flicker $kind k]
        set ef [dict get $design flicker $kind ef]
        set band [expr {(pow([dict get $limits band_hz], 1.0 - $ef) - pow([dict get $limits noise_low_hz], 1.0 - $ef)) / (1.0 - $ef)}]
        set flicker [expr {$flicker + 2.0 * pow($gm_device / [dict get $pair gm], 2) * $scale * $k / $area * $band}]
    }

    return [dict create \
        gm_us [expr {$gm * 1e6}] \
        pair_gm_us [expr {[dict get $pair gm] * 1e6}] \
        gain_db [expr {20.0 * log10($gain)}] \
        gain_edge_db [expr {20.0 * log10($gain_edge)}] \
        ugf_mhz [expr {$ugf * 1e-6}] \
        pm_deg $pm \
        current_ua $current \
        slew_vus [expr {[dict get $i tail] * 1e-6 / $c_out * 1e-6}] \
        tail_ua [dict get $i tail] \
        branch_ua $branch \
        cout_pf [expr {$c_out * 1e12}] \
        vgs_ibias_v [dict get $v ibias] \
        vsg_vbp_v [expr {$vdd - [dict get $v vbp]}] \
        vgs_cmfb_v [dict get $v cmfb] \
        vgs_vcn_v [dict get $v vcn] \
        vsg_vcp_v [expr {$vdd - [dict get $v vcp]}] \
        fold_v $fold \
        src_v $src \
        noise_v2 [expr {$white_band + $flicker}] \
        white_nv [expr {sqrt($white) * 1e9}]]
}

# Sizing

# Worst value of a script over the sign-off corners, which sees its
# corner in the caller's variable corner
proc ::sweda::sizer::Over {sense script} {
    variable corners
    set values {}
    upvar 1 corner current
    foreach name [dict keys $corners] {
        set current $name
        lappend values $name [uplevel 1 $script]
    }
    return [worst $values $sense]
}

# Sizes dict and the choices made, from a spec dict and the budget's limits
#
# Devices are sized at their worst corner. Process corners and the MIM
# corner are taken apart, so a table mix-up moves the predictions and
# never the sizes.
proc ::sweda::sizer::size {spec limits} {
    variable design
    variable corners
    variable pi
    set spec [read_spec $spec]
    set limits [read_limits $limits]
    set targets [targets $spec $limits]
    set unit [expr {[dict get $spec ibias_ua] / 2.0}]
    set mim_high 0.0
    dict for {corner values} $corners {
        set mim_high [expr {max($mim_high, [dict get $values mim])}]
    }
    set cmfb [dict get $design cmfb]
    set c_fixed [expr {[dict get $spec cl_pf] * 1e-12 + [Mim [dict get $cmfb c_sense] $mim_high]
        + [Mim [dict get $cmfb c_switch] $mim_high] + ([dict get $design wiring_pf] + [dict get $design switch_wiring_pf]) * 1e-12}]

    # Tail from the slew rate, with a first guess of 0.1 pF of drains
    set c_out [expr {$c_fixed + 0.1e-12}]
    set need [expr {[dict get $targets slew_vus] * 1e6 * $c_out * 1e6}]
    set tail_fingers [expr {4 * int(ceil($need / $unit / 4.0 - 1e-9))}]
    set tail_ua [expr {$tail_fingers * $unit}]

    # Sinks carry more than the tail, in sixes of fingers: two thirds fixed, a third on the CMFB
    set sink_fingers [expr {6 * int(ceil($tail_fingers * (1.0 + [dict get $design sink_over]) / 6.0 - 1e-9))}]
    set branch_fingers [expr {$sink_fingers - $tail_fingers / 2}]
    set branch_ua [expr {$branch_fingers * $unit}]
    set total [expr {$tail_ua + 2.0 * $branch_ua + 4.0 * [dict get $spec ibias_ua]}]
    if {$total > [dict get $spec current_ua]} {
        error "sizer: current_ua: slew_vus [dict get $targets slew_vus] needs a tail of [format %.0f $tail_ua] uA and [format %.0f $total] uA in all, over [dict get $spec current_ua]"
    }

    # Headroom of each stack at the swing edge, split between source and cascode
    set margin [dict get $design margin_v]
    set headroom [expr {[dict get $spec vcm] - [dict get $targets swing_vpp] / 4.0}]
    set headroom_p [expr {[dict get $spec vdd] - [dict get $spec vcm] - [dict get $targets swing_vpp] / 4.0}]

    # Pair: gm from the UGF at the worst corner, at least the design gm/ID
    set g_ugf [expr {2.0 * $pi * [dict get $targets ugf_mhz] * 1e6 * $c_out}]
    set side [expr {$tail_ua / 2.0}]
    set pair_gm_id [expr {max([dict get $design pair_gm_id], $g_ugf * 1e6 / $side)}]
    set pair_l [dict get $design pair_l]
    set vds_pair [expr {[dict get $spec vdd] - 0.5 - [dict get $spec vicm]}]
    if {[catch {
        lassign [Over min {DensityAt pfet $corner $pair_l $vds_pair $pair_gm_id ugf_mhz}] pair_corner pair_density
    } message]} {
        error "sizer: ugf_mhz: [dict get $targets ugf_mhz] MHz needs gm/ID [format %.1f $pair_gm_id] in the pair at [format %.0f $side] uA, which the tables cannot give; it needs more current than current_ua [dict get $spec current_ua] allows"
    }
    set pair_count [dict get $design pair_count]
    set pair_nf [dict get $design pair_nf]
    set pair_w [Width [expr {$side / $pair_density / ($pair_count * $pair_nf)}] pair.w]

    # Cascodes at their gm/ID, widths at the worst corner
    set ncasc_gm_id [dict get $design ncasc_gm_id]
    set pcasc_gm_id [dict get $design pcasc_gm_id]
    set vdsat_nc [lindex [Over max {Look nfet $corner vdsat_v [list l_um 1 vds_v 0.8 gm_id $ncasc_gm_id]}] 1]
    set vdsat_pc [lindex [Over max {Look pfet $corner vdsat_v [list l_um 1 vds_v 0.8 gm_id $pcasc_gm_id]}] 1]
    set vdsat_sink [expr {$headroom - $vdsat_nc - 2.0 * $margin}]
    set vdsat_psrc [expr {$headroom_p - $vdsat_pc - 2.0 * $margin}]
    foreach {name value} [list sink $vdsat_sink psrc $vdsat_psrc] {
        if {$value < 0.1} {
            error "sizer: swing_vpp: [dict get $targets swing_vpp] Vpp leaves [format %.3f $value] V of vdsat for the $name devices"
        }
    }
    set planned_sink [expr {$vdsat_sink + $margin}]
    set planned_psrc [expr {$vdsat_psrc + $margin}]

    # Sinks and sources: gm/ID from vdsat, L the shortest that meets the
    # noise limit, else the longest. The noise limit is the budget's
    # share and not a row, so a miss is printed and the SNDR row judges it.
    set chosen {}
    foreach l [dict get $design lengths] {
        set vds_sink $planned_sink
        set vds_psrc $planned_psrc
        set sink_gm_id [lindex [Over max {GmIdForVdsat nfet $corner $l $vds_sink $vdsat_sink swing_vpp}] 1]
        set psrc_gm_id [lindex [Over max {GmIdForVdsat pfet $corner $l $vds_psrc $vdsat_psrc swing_vpp}] 1]

        # The VDS planned under each cascode: the vdsat reached, and the margin
        set vds_sink [expr {[lindex [Over max {Look nfet $corner vdsat_v [list l_um $l vds_v $vds_sink gm_id $sink_gm_id]}] 1] + $margin}]
        set vds_psrc [expr {[lindex [Over max {Look pfet $corner vdsat_v [list l_um $l vds_v $vds_psrc gm_id $psrc_gm_id]}] 1] + $margin}]
        set sink_density [lindex [Over min {DensityAt nfet $corner $l $vds_sink $sink_gm_id swing_vpp}] 1]
        set psrc_density [lindex [Over min {DensityAt pfet $corner $l $vds_psrc $psrc_gm_id swing_vpp}] 1]
        set sink_w [Width [expr {$unit / $sink_density}] sink.w]
        set psrc_w [Width [expr {$unit / $psrc_density}] psrc.w]
        set trial [dict create \
            pair      [Group $pair_w $pair_l $pair_nf $pair_count] \
            tail      [Group $psrc_w $l 4 [expr {$tail_fingers / 4}]] \
            sink      [Group $sink_w $l 2 [expr {$sink_fingers / 3}]] \
            sink_cmfb [Group $sink_w $l 2 [expr {$sink_fingers / 6}]] \
            psrc      [Group $psrc_w $l 2 [expr {$branch_fingers / 2}]]]
        set trial [dict merge $trial $cmfb]
        set trial [Cascodes $trial $spec $corners $branch_ua $unit $ncasc_gm_id $pcasc_gm_id \
            [dict get $design noise_cascode_l]]
        set trial [Bias $trial $spec $unit $vds_sink $vds_psrc]
        set noise [lindex [Over max {dict get [predict $trial $spec $limits $corner] noise_v2}] 1]
        set chosen $trial
        if {$noise <= [dict get $limits noise_v2_max]} {
            break
        }
    }

    # Cascode length: the shortest that keeps the gain and its margin, at
    # the centre and at the swing edge, at every corner
    set goal [expr {[dict get $targets gain_db] + [dict get $design gain_margin_db]}]
    set sized {}
    foreach l [dict get $design cascode_lengths] {
        set trial [Cascodes $chosen $spec $corners $branch_ua $unit $ncasc_gm_id $pcasc_gm_id $l]
        set trial [Bias $trial $spec $unit $vds_sink $vds_psrc]
        set gain [lindex [Over min {dict get [predict $trial $spec $limits $corner] gain_db}] 1]
        set edge [lindex [Over min {dict get [predict $trial $spec $limits $corner] gain_edge_db}] 1]
        if {$gain >= $goal && $edge >= $goal} {
            set sized $trial
            break
        }
    }
    if {$sized eq {}} {
        error "sizer: gain_db: [format %.1f $gain] dB at the centre and [format %.1f $edge] dB at the swing edge with the longest cascodes, under [format %.1f $goal] dB"
    }

    set sizes {}
    foreach group [concat [::sweda::netlist::groups] switch_n switch_p c_sense c_switch] {
        dict set sizes $group [dict get $sized $group]
    }
    set choices [dict create \
        tail_ua $tail_ua sink_ua [expr {$sink_fingers * $unit}] branch_ua $branch_ua \
        pair_gm_id $pair_gm_id pair_corner $pair_corner \
        sink_gm_id $sink_gm_id psrc_gm_id $psrc_gm_id \
        vds_sink $vds_sink vds_psrc $vds_psrc \
        noise_v2 $noise noise_met [expr {$noise <= [dict get $limits noise_v2_max]}] \
        gain_db $gain gain_edge_db $edge]
    return [dict create sizes $sizes choices $choices]
}

# Cascodes of length l at their gm/ID, with the bias replicas
proc ::sweda::sizer::Cascodes {sizes spec corners branch_ua unit ncasc_gm_id pcasc_gm_id l} {
    variable design
    set finger_max [dict get $design cascode_finger_max]
    set vcm [dict get $spec vcm]
    set density_n [lindex [Over min {DensityAt nfet $corner $l 0.8 $ncasc_gm_id gain_db}] 1]
    set density_p [lindex [Over min {DensityAt pfet $corner $l 0.8 $pcasc_gm_id gain_db}] 1]
    foreach {group density} [list ncasc $density_n pcasc $density_p] {
        set width [expr {$branch_ua / $density}]
        set nf [expr {2 * int(ceil($width / (2.0 * $finger_max) - 1e-9))}]
        dict set sizes $group [Group [Width [expr {$width / $nf}] $group.w] $l $nf 1]

        # Replica carries IBIAS at the cascode's density
        set replica [expr {$width * 2.0 * $unit / $branch_ua / 2.0}]
        dict set sizes [dict get {ncasc bias_ncr pcasc bias_pcr} $group] [Group [Width $replica $group.w] $l 2 1]
    }
    return $sizes
}

# Bias mirrors and the two cascode diodes, sized at tt
#
# VCN puts the planned VDS across the sinks under the NMOS cascode (with
# its body effect), and VCP the planned VSD across the PMOS sources.
proc ::sweda::sizer::Bias {sizes spec unit vds_sink vds_psrc} {
    variable design
    set ibias [dict get $spec ibias_ua]
    set vdd [dict get $spec vdd]
    set vcm [dict get $spec vcm]
    dict with sizes sink {
        set sink_w $w
        set sink_l $l
    }
    dict with sizes psrc {
        set psrc_w $w
        set psrc_l $l
    }
    dict set sizes bias_n [Group $sink_w $sink_l 2 1]
    dict set sizes bias_nm [Group $sink_w $sink_l 2 1]
    dict set sizes bias_p [Group $psrc_w $psrc_l 2 1]
    dict set sizes bias_pm [Group $psrc_w $psrc_l 2 1]

    set branch [expr {$unit * [dict get $sizes psrc nf] * [dict get $sizes psrc count]}]
    set ncasc [dict get $sizes ncasc]
    set vgs_nc [expr {[Vgs nfet tt [dict get $ncasc l] [expr {$vcm - $vds_sink}] \
        [expr {$branch / [Total $sizes ncasc]}]] + [Body $vds_sink]}]
    set vsg_pc [Vgs pfet tt [dict get $sizes pcasc l] [expr {$vdd - $vds_psrc - $vcm}] \
        [expr {$branch / [Total $sizes pcasc]}]]
    set l [dict get $design diode_l]
    foreach {group kind vgs} [list bias_cn nfet [expr {$vds_sink + $vgs_nc}] bias_cp pfet [expr {$vds_psrc + $vsg_pc}]] {
        set density [Density $kind tt $l $vgs $vgs]
        dict set sizes $group [Group [Width [expr {$ibias / $density}] $group.w] $l 1 1]
    }
    return $sizes
}

# Predictions at every corner, and the gain with every cascode at 0.5 um
proc ::sweda::sizer::predictions {sizes spec limits} {
    variable corners
    set short $sizes
    foreach group {ncasc pcasc bias_ncr bias_pcr} {
        dict set short $group l 0.5
    }
    set rows {}
    foreach corner [dict keys $corners] {
        set row [predict $sizes $spec $limits $corner]
        dict set row gain_short_db [dict get [predict $short $spec $limits $corner] gain_db]
        dict set rows $corner $row
    }
    return $rows
}

# Columns of predicted.csv
proc ::sweda::sizer::Columns {} {
    return {gm_us gain_db gain_edge_db ugf_mhz pm_deg current_ua slew_vus vgs_ibias_v vsg_vbp_v vgs_cmfb_v vgs_vcn_v vsg_vcp_v
        gain_short_db pair_gm_us tail_ua branch_ua cout_pf fold_v src_v noise_v2 white_nv}
}

proc ::sweda::sizer::csv {rows header} {
    variable corners
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    lappend lines [join [concat corner process temp_c [Columns]] ,]
    dict for {corner row} $rows {
        set fields [list $corner [dict get $corners $corner process] [dict get $corners $corner temp_c]]
        foreach column [Columns] {
            lappend fields [format %.6g [dict get $row $column]]
        }
        lappend lines [join $fields ,]
    }
    return "[join $lines \n]\n"
}

# sizes.tcl text
proc ::sweda::sizer::sizes_text {sizes header} {
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    lappend lines "dict create \\"
    dict for {group size} $sizes {
        set fields {}
        dict for {key value} $size {
            lappend fields $key $value
        }
        lappend lines [format "    %-9s {%s} \\" $group $fields]
    }
    lset lines end [string range [lindex $lines end] 0 end-2]
    return "[join $lines \n]\n"
}

# Comment lines of the choices behind the sizes
proc ::sweda::sizer::choice_lines {choices} {
    dict with choices {
        return [list \
            [format "currents: tail %.0f uA, sinks %.0f uA and cascode branches %.0f uA per side" $tail_ua $sink_ua $branch_ua] \
            [format "gm/ID at the worst corner: pair %.1f (%s), sinks %.1f, PMOS sources %.1f" $pair_gm_id $pair_corner $sink_gm_id $psrc_gm_id] \
            [format "planned VDS: sinks %.3f V, PMOS sources %.3f V" $vds_sink $vds_psrc] \
            [format "worst corner: gain %.1f dB at the centre and %.1f dB at the swing edge, noise %.3g V2 in band" $gain_db $gain_edge_db $noise_v2]]
    }
}

# Printed summary: worst corner of each figure against its target
proc ::sweda::sizer::summary {rows spec limits} {
    set targets [targets $spec $limits]
    set lines {}
    foreach {figure sense target unit} [list \
            gain_db min [dict get $targets gain_db] dB \
            ugf_mhz min [dict get $targets ugf_mhz] MHz \
            pm_deg min [dict get $spec pm_deg] deg \
            current_ua max [dict get $spec current_ua] uA \
            slew_vus min [dict get $targets slew_vus] V/us \
            noise_v2 max [dict get $limits noise_v2_max] V2 \
            gain_short_db min [dict get $targets gain_db] dB] {
        set values {}
        dict for {corner row} $rows {
            lappend values $corner [dict get $row $figure]
        }
        lassign [worst $values $sense] corner value
        set word [expr {$sense eq "min" ? "at least" : "at most"}]
        lappend lines [format "  %-14s %10.4g %-5s at %-8s (%s %.4g)" $figure $value $unit $corner $word $target]
    }
    return $lines
}

package provide sweda::sizer 0.1
