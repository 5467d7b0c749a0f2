# Channel ladder against the channel model

namespace eval channel {
    variable ui 80e-12
    variable rise 20e-12
    variable launch 100e-12
    variable stop 10e-9
    variable step 0.5e-12
}

proc channel::measure {} {
    variable ui
    variable rise
    variable launch
    variable stop
    variable step

    # Run the ladder, clearing the last pulse so that a failed run leaves none
    set waveform [file join [spice::get dir] channel_pulse pulse.txt]
    file delete -force $waveform
    set body [spice::deck channel_pulse.sp]
    set subs [dict create \
        edge0 $launch edge1 [expr {$launch + $rise}] \
        edge2 [expr {$launch + $ui}] edge3 [expr {$launch + $ui + $rise}] \
        stop $stop step $step]
    set figures [spice::run channel_pulse $body $subs]
    lassign [spice::need $figures channel_spice_loss_db] spice_loss
    if {![file readable $waveform]} {
        error "channel_pulse wrote no pulse"
    }

    # Model loss, then the ladder's pulse against the FFT pulse
    lassign [spice::need [spice::figures [spice::python -m sunward_rx.channel loss]] channel_loss_db] loss
    set comparison [spice::figures [spice::python -m sunward_rx.pulse compare $waveform \
        --ui-ps [expr {$ui * 1e12}] --rise-ps [expr {$rise * 1e12}] \
        --launch-ps [expr {$launch * 1e12}]]]
    lassign [spice::need $comparison channel_pulse_error_pct channel_delay_ps] pulse_error delay

    set result [dict create channel_loss_db $loss channel_spice_loss_db $spice_loss \
        channel_pulse_error_pct $pulse_error channel_delay_ps $delay]
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

bench::register blocks 10 channel channel::measure
