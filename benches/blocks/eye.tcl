# Statistical eye from the front end's responses

namespace eval eye {
    variable responses {}
}

# Find the code whose gain lies nearest the need on a rising law, by bisection
# gain is a command prefix that returns a code's gain in dB. Ties go to the lower
# code, as in the blocks bench's choice from the whole table.
proc eye::nearest_code {need gain {lowest 0} {highest 63}} {
    set low $lowest
    set high [expr {$highest + 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[eye::gain_of $gain $middle] >= $need} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }

    # check the law across the last pair, then take the nearer code
    set upper [expr {min(max($low, $lowest + 1), $highest)}]
    set lower [expr {$upper - 1}]
    set under [eye::gain_of $gain $lower]
    set over [eye::gain_of $gain $upper]
    if {$under >= $over} {
        error "the gain law does not rise from code $lower to $upper"
    }
    if {$low > $highest} {
        return $highest
    }
    if {$low == $lowest} {
        return $lowest
    }
    return [expr {$need - $under <= $over - $need ? $lower : $upper}]
}

proc eye::gain_of {gain code} {
    set value [{*}$gain $code]
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite]
            || !$finite} {
        error "gain at code $code is not a finite number: $value"
    }
    return $value
}

# Run the pads and VGAs at a code once, returning its gain and its two response files
proc eye::response {code} {
    variable responses
    if {![dict exists $responses $code]} {
        set run [model::ac_run [format eye_ac_c%02d $code] $code]
        puts stderr "eye: code $code gives [format %.3f [lindex $run 0]] dB"
        dict set responses $code $run
    }
    return [dict get $responses $code]
}

proc eye::gain_db {code} {
    return [lindex [eye::response $code] 0]
}

# Measure the statistical eye at the code that brings the lowest launch to the detector's target
# This eye leaves out three parts of the blocks bench's model. The summer stays
# linear, without the limiter that took about 2 to 3 mV off the model's eye at
# each corner. The code comes from the small-signal law, without the VGAs'
# large-signal excess. The detector's comparator in the noise deck is referred to
# half the supply in place of the detector's measured threshold, which moved the
# summer's noise at tt by under 0.01%.
proc eye::measure {} {
    set launch $model::pulse_launch

    # take the pads' level at the middle code, where the pads' load barely moves
    lassign [eye::response $agc::mid_code] - padsfile
    set lf [spice::figures [spice::python -m sunward_rx.frontend_model pad-lf --pads $padsfile]]
    set pad_lf [lindex [spice::need $lf pad_lf] 0]

    # find the code by bisection over the small-signal law
    set need [expr {20 * log10($agc::target_mvppd / ($pad_lf * $launch))}]
    set agc [eye::nearest_code $need eye::gain_db]
    lassign [eye::response $agc] gain padsfile vgafile
    set frontend [model::frontend_args [list $agc=$padsfile] [list $agc=$vgafile]]
    set lsb [bench::measured summer summer_tap_mv_lsb]

    # take the tap from the pulse at that code
    set shape [spice::figures [spice::python -m sunward_rx.frontend_model cursors \
        {*}$frontend --agc $agc --launch $launch --tap-lsb-mv $lsb]]
    set tap [lindex [spice::need $shape tap_code] 0]

    # integrate the noise at the summer and check the cascade against the whole chain
    set noise [model::noise_at eye_noise $agc $tap [expr {[spice::get vdd] / 2.0}] $frontend]

    # compute the eye at 1e-12
    set stat [spice::figures [spice::python -m sunward_rx.eye stat-ac {*}$frontend \
        --agc $agc --launch $launch --tap-lsb-mv $lsb --tap $tap \
        --noise-mv [dict get $noise noise_summer_mv_rms]]]

    set result [dict create eye_pad_lf $pad_lf eye_need_db $need eye_gain_db $gain \
        eye_ac_runs [dict size $eye::responses]]
    set result [dict merge $result $noise]
    set names {stat_agc_code stat_tap_code stat_launch_mvppd stat_noise_mv_rms stat_rj_rms_ps
               stat_dj_pp_ui stat_ber stat_sample_ps stat_eye_height_mv stat_left_ui stat_right_ui
               timing_margin_ui}
    foreach name $names value [spice::need $stat {*}$names] {
        dict set result $name $value
    }
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

bench::register eye 10 vga agc::stages
bench::register eye 20 ctle frontend::ctle
bench::register eye 30 summer frontend::summer
bench::register eye 40 eye eye::measure
