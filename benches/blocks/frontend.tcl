# Front-end block benches

namespace eval frontend {
    variable ui 80e-12
    variable period_bits 127
    variable strobe_after 100e-9
    variable strobe_count 13
}

# Measure the pad's termination and capacitance, and the attenuator's path
# into vga1's gates, in both settings
proc frontend::pad {} {
    set result {}
    set lf {}
    set path [spice::deck vga_chain.sp]\n[spice::deck pad_path.sp]
    foreach atten {0 1} suffix {"" _atten} {
        set figures [spice::run pad$suffix [spice::deck frontend_pad.sp] [agc::setting_subs $atten]]
        lassign [spice::need $figures pad_cap_ff pad_term_ohm] cap ohm
        dict set result pad_cap${suffix}_ff $cap
        dict set result pad_term${suffix}_ohm $ohm

        set figures [spice::run pad_path$suffix $path [agc::chain_subs [agc::ac_source] \
            [agc::code_subs $::agc::mid_code] $atten]]
        lassign [spice::need $figures path_lf_db path_bw_ghz] gain bandwidth
        dict set result pad_bw${suffix}_ghz $bandwidth
        lappend lf $gain
    }
    dict set result atten_db [expr {[lindex $lf 0] - [lindex $lf 1]}]
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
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
    set tap [spice::figures [spice::python -m rxmeasure.frontend_measure tap {*}$pairs]]

    set result [dict create ac_file $acfile]
    foreach name {summer_gain summer_tau_ps summer_load_ohm summer_in_cm_v summer_out_cm_v
                  summer_ma summer_full_cm_v summer_full_ma summer_settle_ps} {
        dict set result $name [lindex [spice::need $figures $name] 0]
    }
    foreach name {summer_tap_mv_lsb summer_tap_max_mv summer_tap_spread_mv summer_tap_sign_ok} {
        dict set result $name [lindex [spice::need $tap $name] 0]
    }

    dict for {name value} $result {
        if {$name ne "ac_file"} {
            spice::report $name $value
        }
    }
    return $result
}

# Time the DFE loop with 20 mV at the odd slicer
proc frontend::summer_loop {} {
    set incm [bench::measured summer summer_in_cm_v]
    set input [expr {0.02 / [bench::measured summer summer_gain]}]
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
    set result [dict create summer_loop_ps [expr {max($rise, $fall)}] summer_loop_input_mv $input_mv]
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

# Sweep the trim DAC on the even summer over every code
proc frontend::trim {} {
    set opfile [file join [spice::get dir] trim trim_sweep.txt]
    file delete $opfile
    set figures [spice::run trim [spice::deck frontend_trim.sp] [dict create opfile $opfile \
        vgacm [bench::measured vga vga_out_cm_v]]]
    frontend::need_file $opfile
    set gain [lindex [spice::need $figures trim_gain] 0]
    set trim [spice::figures [spice::python -m rxmeasure.trim_measure --sweep $opfile \
        --gain $gain]]

    set result {}
    foreach name {trim_lsb_mv trim_range_mv trim_monotonic trim_dnl_lsb trim_full_cm_v
                  trim_full_ma trim_lsb_out_mv} {
        dict set result $name [lindex [spice::need $trim $name] 0]
        spice::report $name [dict get $result $name]
    }
    return $result
}

# Run a detector deck, once more at half its step limit after a time-step stop
# At ff with high passives the strobe deck stopped at the first strobe, and at
# ff, 105 C and 0.735 V the level deck stopped at 89 ps. Copies of both ran to
# their ends at a 4 ps limit.
proc frontend::pdet_run {name body {subs {}}} {
    set pattern {^(tran \S+ \S+ 0 )(\d+)p$}
    if {![catch {spice::run $name $body $subs} figures options]} {
        return $figures
    }
    spice::stopped_on $name $figures $options "*Timestep too small*"
    if {![regexp -line $pattern $body -> head limit] || $limit < 2} {
        return -options $options $figures
    }
    set half [expr {$limit / 2}]
    puts stderr "pdet: $name stopped on its time step, so it runs again at a ${half} ps limit"
    regsub -line $pattern $body "\\1${half}p" body
    return [spice::run $name $body $subs]
}

# Set the detector threshold at the strobe instants the AGC loop will see
proc frontend::pdet {} {
    variable ui
    variable period_bits
    variable strobe_after
    variable strobe_count

    # find the launch that puts each level at the channel output at low frequency
    set lf [lindex [spice::need [spice::run pdet_lf [spice::deck frontend_pdet_lf.sp]] \
        pdet_channel_lf] 0]
    if {$lf <= 0.05 || $lf > 0.5} {
        error "channel low-frequency ratio $lf is not plausible"
    }
    set high [expr {200.0 * sqrt(2.0)}]
    foreach {name level} [list 100 100.0 178 [expr {200.0 / pow(10, 0.05)}] 200 200.0 \
                              224 [expr {200.0 * pow(10, 0.05)}] 400 400.0] {
        set mvppd($name) $level
        set launch($name) [expr {$level * 1e-3 / (2.0 * $lf)}]
    }

    # write the constant levels, and a step up by 3 dB after eight PRBS7 periods and back after fourteen
    set period [expr {$period_bits * $ui}]
    set dir [file join [spice::get dir] pdet]
    file mkdir $dir
    set transmitters {}
    foreach name {100 178 200 224 400} {
        lappend transmitters tx_$name=0:$launch($name)
    }
    set launch_high [expr {$high * 1e-3 / (2.0 * $lf)}]
    lappend transmitters "tx_step=0:$launch(200),[expr {8 * $period_bits}]:$launch_high,[expr {14 * $period_bits}]:$launch(200)"
    set txfile [file join $dir tx.sp]
    file delete $txfile
    set first [expr {int(ceil(($strobe_after - 8e-9) / 32e-9))}]
    set stop [expr {8e-9 + 32e-9 * ($first + $strobe_count - 1) + 1e-9}]
    spice::python -m rxmeasure.pdet_measure tx --out $txfile \
        --bits [expr {int(ceil($stop / $ui)) + 8}] {*}$transmitters
    frontend::need_file $txfile

    # constant levels over eight periods, comparators held in reset
    set levels [file join $dir levels.txt]
    file delete $levels
    set figures [frontend::pdet_run pdet [spice::deck frontend_pdet.sp] [dict create txfile $txfile \
        vref [expr {[spice::get vdd] / 2.0}] out $levels \
        from [frontend::ns [expr {6 * $period}]] stop [frontend::ns [expr {8 * $period}]]]]
    frontend::need_file $levels
    set vdet_200 [lindex [spice::need $figures pdet_vdet_200_v] 0]

    # the step over twenty periods
    set stepped [file join $dir step.txt]
    file delete $stepped
    frontend::pdet_run pdet_step [spice::deck frontend_pdet_step.sp] [dict create txfile $txfile \
        vref $vdet_200 out $stepped stop [frontend::ns [expr {20 * $period}]]]
    frontend::need_file $stepped

    # 200 mVppd strobed every 32 ns against its own mean
    set strobed [file join $dir strobe.txt]
    file delete $strobed
    set supply [frontend::pdet_run pdet_strobe [spice::deck frontend_pdet_strobe.sp] [dict create \
        txfile $txfile vref $vdet_200 out $strobed \
        after [frontend::ns $strobe_after] stop [frontend::ns $stop]]]
    frontend::need_file $strobed

    # threshold, ripple, slope and settling
    set columns {}
    foreach name {100 178 200 224 400} {
        lappend columns v(vdet$name)=$mvppd($name)
    }
    set step [spice::figures [spice::python -m rxmeasure.pdet_measure step \
        --levels $levels --level {*}$columns \
        --window [expr {6 * $period}] [expr {8 * $period}] \
        --step $stepped --step-wave v(vdet) --step-levels $mvppd(200) $high \
        --steps [expr {8 * $period}] [expr {14 * $period}] \
        --tails [expr {12 * $period}] [expr {14 * $period}] [expr {18 * $period}] [expr {20 * $period}] \
        --strobe $strobed --wave v(vdet) --clock v(ckdet) --vdd [spice::get vdd] \
        --after $strobe_after --minimum $strobe_count \
        --mean-step-db [bench::measured vga vga_mean_step_db] --period $period]]

    set result [dict create pdet_channel_lf $lf pdet_launch_200_mvppd [expr {1e3 * $launch(200)}] \
        pdet_ma [lindex [spice::need $supply pdet_ma] 0]]
    foreach {name key} {pdet_vref_v vref_v pdet_vdet_100_v vdet_100_v pdet_vdet_200_v vdet_200_v
                        pdet_vdet_400_v vdet_400_v pdet_rises rises
                        pdet_slope_mv_per_db slope_mv_per_db pdet_ripple_mv ripple_mv
                        pdet_ripple_codes ripple_codes pdet_settle_ns settle_ns
                        pdet_strobes strobes} {
        dict set result $name [lindex [spice::need $step $key] 0]
    }
    foreach name {pdet_ma pdet_vref_v pdet_vdet_100_v pdet_vdet_400_v pdet_rises pdet_launch_200_mvppd
                  pdet_slope_mv_per_db pdet_ripple_mv pdet_ripple_codes pdet_settle_ns} {
        spice::report $name [dict get $result $name]
    }
    return $result
}

proc frontend::ns {seconds} {
    return [format %.6gn [expr {$seconds * 1e9}]]
}

proc frontend::need_file {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "ngspice wrote no $path"
    }
}

bench::register blocks 15 pad frontend::pad
bench::register blocks 30 ctle frontend::ctle
bench::register blocks 40 summer frontend::summer
bench::register blocks 41 summer_loop frontend::summer_loop
bench::register blocks 42 trim frontend::trim
bench::register blocks 50 pdet frontend::pdet
