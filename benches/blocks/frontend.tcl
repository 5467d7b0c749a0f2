# Front-end block benches

namespace eval frontend {
    variable ui 80e-12
    variable period_bits 127
    variable periods 12
    variable settle_v 2e-3
}

# Measure the pad's termination and capacitance
proc frontend::pad {} {
    set figures [spice::run pad [spice::deck frontend_pad.sp]]
    lassign [spice::need $figures pad_cap_ff pad_term_ohm] cap ohm
    spice::report pad_cap_ff $cap
    spice::report pad_term_ohm $ohm
    return [dict create pad_cap_ff $cap pad_term_ohm $ohm]
}

# Measure the CTLE at vga2's output common mode under both summers
proc frontend::ctle {} {
    set acfile [file join [spice::get dir] ctle ctle_ac.txt]
    file delete $acfile
    set subs [dict create acfile $acfile incm [bench::measured vga vga_out_cm_v]]
    set figures [spice::run ctle [spice::deck frontend_ctle.sp] $subs]
    lassign [spice::need $figures ctle_dc_gain_db ctle_nyquist_db ctle_out_cm_v ctle_ma] \
        dc nyquist cm current
    frontend::need_file $acfile

    set result [dict create ctle_dc_gain_db $dc ctle_peak_db [expr {$nyquist - $dc}] \
        ctle_out_cm_v $cm ctle_ma $current ac_file $acfile]
    foreach name {ctle_dc_gain_db ctle_peak_db ctle_out_cm_v ctle_ma} {
        spice::report $name [dict get $result $name]
    }
    return $result
}

# Measure the even summer behind the CTLE
proc frontend::summer {} {
    set acfile [file join [spice::get dir] summer summer_ac.txt]
    file delete $acfile
    set subs [dict create acfile $acfile vgacm [bench::measured vga vga_out_cm_v] \
        half [expr {[spice::get vdd] / 2.0}]]
    set figures [spice::run summer [spice::deck frontend_summer.sp] $subs]
    frontend::need_file $acfile

    # derive the tap figures from the six operating points
    set cases {d0_fb1 d0_fb0 d31_s0_fb0 d31_s0_fb1 d31_s1_fb1 d31_s1_fb0}
    set pairs {}
    foreach name $cases value [spice::need $figures {*}$cases] {
        lappend pairs $name=$value
    }
    set tap [spice::figures [spice::python -m sunward_rx.frontend_measure tap {*}$pairs]]

    set result [dict create ac_file $acfile]
    foreach name {summer_gain summer_tau_ps summer_load_ohm summer_in_cm_v summer_out_cm_v
                  summer_ma summer_full_cm_v summer_full_ma summer_settle_ps} {
        dict set result $name [lindex [spice::need $figures $name] 0]
    }
    foreach name {summer_tap_mv_lsb summer_tap_max_mv summer_tap_spread_mv summer_tap_sign_ok} {
        dict set result $name [lindex [spice::need $tap $name] 0]
    }

    # time the DFE loop with 20 mV at the odd slicer
    set incm [dict get $result summer_in_cm_v]
    set input [expr {0.02 / [dict get $result summer_gain]}]
    set loop [spice::run summer_dfe [spice::deck frontend_dfe.sp] [dict create \
        vgacm [bench::measured vga vga_out_cm_v] \
        low [expr {$incm - $input / 2}] high [expr {$incm + $input / 2}] \
        half [expr {[spice::get vdd] / 2.0}]]]
    lassign [spice::need $loop dfe_loop_rise_ps dfe_loop_fall_ps dfe_step_a_mv dfe_step_b_mv \
        dfe_step_c_mv dfe_input_mv] rise fall step_a step_b step_c input_mv
    if {$step_a * $step_b >= 0} {
        error "the odd decision did not toggle the even summer's tap"
    }
    if {abs($step_a - $step_c) > 1.0} {
        error "the DFE loop had not settled from start-up ([format %.2f $step_a] and\
            [format %.2f $step_c] mV)"
    }
    dict set result summer_loop_ps [expr {max($rise, $fall)}]
    dict set result summer_loop_input_mv $input_mv

    dict for {name value} $result {
        if {$name ne "ac_file"} {
            spice::report $name $value
        }
    }
    return $result
}

# Set the detector threshold on the waveform the AGC loop will see
proc frontend::pdet {} {
    variable ui
    variable period_bits
    variable periods
    variable settle_v

    # find the launch that puts 200 mVppd at the channel output at low frequency
    set lf [lindex [spice::need [spice::run pdet_lf [spice::deck frontend_pdet_lf.sp]] \
        pdet_channel_lf] 0]
    if {$lf <= 0.05 || $lf > 0.5} {
        error "channel low-frequency ratio $lf is not plausible"
    }
    set transmitters {}
    foreach level {100 200 400} {
        set launch($level) [expr {$level * 1e-3 / (2.0 * $lf)}]
        lappend transmitters tx_$level=$launch($level)
    }

    # write one transmitter for each level
    set dir [file join [spice::get dir] pdet]
    file mkdir $dir
    set txfile [file join $dir tx.sp]
    file delete $txfile
    set bits [expr {$period_bits * $periods}]
    spice::python -m sunward_rx.frontend_measure tx --out $txfile --bits $bits {*}$transmitters
    frontend::need_file $txfile

    # average over the last two strobe periods of three PRBS7 periods each
    set strobe [expr {3 * $period_bits * $ui}]
    set stop [expr {$periods * $period_bits * $ui}]
    set subs [dict create txfile $txfile stop [format %.6gn [expr {$stop * 1e9}]] \
        last [format %.6gn [expr {($stop - $strobe) * 1e9}]] \
        before [format %.6gn [expr {($stop - 2 * $strobe) * 1e9}]] \
        strobe [format %.6gn [expr {$strobe * 1e9}]] \
        strobe_high [format %.6gn [expr {$strobe * 0.5e9 - 0.05}]]]
    set figures [spice::run pdet [spice::deck frontend_pdet.sp] $subs]

    # check that each level has settled
    set result [dict create pdet_channel_lf $lf pdet_launch_200_mvppd [expr {1e3 * $launch(200)}]]
    foreach level {100 200 400} {
        lassign [spice::need $figures pdet_vdet_${level}_v pdet_before_${level}_v] last before
        if {abs($last - $before) > $settle_v} {
            error "vdet at $level mVppd moved [format %.1f [expr {1e3 * ($last - $before)}]] mV\
                over the last strobe period, so it has not settled"
        }
        dict set result pdet_vdet_${level}_v $last
    }

    dict set result pdet_rises [expr {[dict get $result pdet_vdet_100_v] < [dict get $result pdet_vdet_200_v]
        && [dict get $result pdet_vdet_200_v] < [dict get $result pdet_vdet_400_v]}]
    dict set result pdet_vref_v [dict get $result pdet_vdet_200_v]
    dict set result pdet_ma [lindex [spice::need $figures pdet_ma] 0]
    foreach name {pdet_ma pdet_vref_v pdet_vdet_100_v pdet_vdet_400_v pdet_rises pdet_launch_200_mvppd} {
        spice::report $name [dict get $result $name]
    }
    return $result
}

proc frontend::need_file {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "ngspice wrote no $path"
    }
}

bench::register blocks 15 pad frontend::pad
bench::register blocks 30 ctle frontend::ctle
bench::register blocks 40 summer frontend::summer
bench::register blocks 50 pdet frontend::pdet
