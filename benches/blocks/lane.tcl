# Transistor lane: the logic trains on the model, then PRBS7 through the channel on its codes

namespace eval lane {
    variable ui 80e-12
    variable preamble 16
    variable max_latency 120
    variable start 3e-9
    # UI simulated after the flight of the word that follows the compared bits
    # The demux hands out a word about 11 UI after its first bit's flight
    # (latency 33.5 UI from launch at tt, 23 UI of it flight).
    variable tail_ui 24
    # launch in Vppd, bits compared, and the suffix of the run's figures
    variable runs {
        {0.1 254 ""}
        {0.63 127 _630}
    }
    variable seed 7
    # the detector's strobe check around the trained code, launch in Vppd and span in codes
    variable strobe_launch 0.1
    variable strobe_span 1
    # a mismatch sample trimmed by the offset calibration, for make trimlane
    variable trimmed [expr {[info exists ::env(RX_TRIMMED_LANE)] ? $::env(RX_TRIMMED_LANE) : ""}]
}

# Code sources, CMOS levels through 1 kohm
proc lane::code_lines {prefix bits value} {
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [expr {($value >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "v$prefix$bit ${prefix}${bit}_src 0 $level"
        lappend lines "r$prefix$bit ${prefix}${bit}_src $prefix$bit 1k"
    }
    return [join $lines \n]
}

# The trim codes are sign and magnitude, bit 5 set for a negative value.
# atten is the input attenuator's setting, 1 for the tap.
proc lane::codes {agc tap elev {trim_even 0} {trim_odd 0} {atten 0}} {
    set level [expr {$atten ? "{vdd}" : "0"}]
    return [join [list [lane::code_lines agc 6 $agc] [lane::code_lines tap 6 $tap] \
        [lane::code_lines elev 5 $elev] [lane::code_lines trime 6 $trim_even] \
        [lane::code_lines trimo 6 $trim_odd] "vatten atten_src 0 $level" \
        "ratten atten_src atten 1k"] \n]
}

proc lane::python_figures {args} {
    return [spice::figures [spice::python {*}$args]]
}

# The logic's training on the model
# The model draws each decision from the chance of "too large" against code
# error that the pdet step measured on transistors at the strobe instants.
proc lane::train {} {
    variable runs
    variable seed
    set model [bench::measured model model_file]
    set dir [file join [spice::get dir] train]
    file mkdir $dir
    set result [dict create model_file $model]

    # train at each launch in Icarus around the model
    foreach run $runs {
        lassign $run launch - suffix
        set folder [file join $dir launch[expr {int(round($launch * 1e3))}]]
        file mkdir $folder
        puts stderr "train: [expr {$launch * 1e3}] mVppd in Icarus"
        set figures [lane::python_figures [file join [spice::get root] benches logic train.py] \
            --model $model --launch [expr {$launch * 1e3}] --dir $folder --seed $seed]
        lassign [spice::need $figures train_state train_fail_step agc_code tap_code elev_code \
            trim_even_code trim_odd_code train_us agc_floor train_errors balance_code] \
            state step agc tap elev trim_even trim_odd took floor errors balance
        foreach {name value} [list train_state $state train_fail_step $step agc_code $agc \
                tap_code $tap elev_code $elev trim_even_code $trim_even trim_odd_code $trim_odd \
                train_us $took agc_floor $floor train_errors $errors model_balance_code $balance] {
            spice::report lane_$name$suffix $value
            dict set result $name$suffix $value
        }
        if {$state != 1} {
            error "training at [expr {$launch * 1e3}] mVppd ended in fail at step $step"
        }
    }
    return $result
}

# Start a lone bit through the transmitter, channel and analog chain
proc lane::lone_bit {name launch agc} {
    variable ui
    set bit_start 3e-9
    set low [expr {0.5 - $launch}]
    set high [expr {0.5 + $launch}]
    set subs [dict create codes [lane::codes $agc 0 0] vref [bench::measured pdet pdet_vref_v] \
        out $name low $low high $high stop 6.5n edge0 $bit_start \
        edge1 [expr {$bit_start + 20e-12}] edge2 [expr {$bit_start + $ui}] \
        edge3 [expr {$bit_start + $ui + 20e-12}]]
    return [dict create file [file join [spice::get dir] $name pulse.txt] start $bit_start \
        started [settle::start $name [spice::deck lane_chain_pulse.sp] $subs]]
}

# Planner's AGC code as a cross-check, a lone bit at the trained code, and the clock's delay
proc lane::chain {} {
    variable runs
    set dir [file join [spice::get dir] chain]
    file mkdir $dir
    set result {}
    set bits {}

    set table [file join $dir gain.txt]
    set out [open $table w]
    for {set code 0} {$code < 64} {incr code} {
        puts $out "$code [bench::measured vga [format vga_gain_db_c%02d $code]]"
    }
    close $out

    # pads' low-frequency level for a 1 V source, which no code moves
    set pads [spice::run pads [spice::deck lane_pads.sp]]
    set pad_lf [lindex [spice::need $pads pad_lf] 0]

    foreach run $runs {
        lassign $run launch - suffix
        set pad_mvppd [expr {2e3 * $launch * $pad_lf}]
        set need [expr {20 * log10(200.0 / $pad_mvppd)}]
        set planned [lindex [spice::need [lane::python_figures -m rxmeasure.plan agc \
            --gain-table $table --need-db $need] agc_code] 0]
        set agc [bench::measured train agc_code$suffix]
        spice::report lane_pad_lf_mvppd$suffix $pad_mvppd
        spice::report lane_agc_need_db$suffix $need
        spice::report lane_planner_agc_code$suffix $planned
        lappend bits $suffix [lane::lone_bit chain$suffix $launch $agc]
    }

    # the lone bits run side by side, each finished as it ends so that a rerun starts at once
    while {[dict size $bits]} {
        set suffix [lindex [dict keys $bits] [settle::next [lmap bit [dict values $bits] {
            dict get $bit started}]]]
        set bit [dict get $bits $suffix]
        dict unset bits $suffix
        settle::finish [dict get $bit started]
        dict set result pulse_file$suffix [dict get $bit file]
        dict set result bit_start$suffix [dict get $bit start]
    }

    set clock [spice::run clock [spice::deck lane_clock.sp] [dict create codes [lane::codes 0 0 0]]]
    set delay [lindex [spice::need $clock clkbuf_delay] 0]
    spice::report lane_clkbuf_delay_ps $delay
    dict set result clkbuf_delay_ps $delay
    return $result
}

# Lane netlist, mismatch include and trim codes of a PRBS run
# With a trimmed sample the sample's cells take its phase of the lane, and that
# phase's trim code is the one its offset calibration found.
proc lane::trimmed_sample {dir trim_even trim_odd} {
    variable trimmed
    set lane [file join [spice::get root] circuits rx_lane.sp]
    if {$trimmed eq ""} {
        return [list $lane "* no mismatch sample" $trim_even $trim_odd]
    }
    set sample [spice::figures [spice::python -m rxmeasure.trimlane lane $trimmed $lane \
        [file join $dir rx_lane_trimmed.sp]]]
    lassign [spice::need $sample trimlane_index trimlane_code] index code
    set index [expr {int($index)}]
    spice::python -m rxmeasure.mismatch [spice::get netlist] [file join $dir mismatch.sp] \
        --cells summer,slicer,error_slicer,trim_dac --first $index --count 1
    if {$index % 2} {
        set trim_odd [expr {int($code)}]
    } else {
        set trim_even [expr {int($code)}]
    }
    puts stderr "lane: mismatch sample $index on the [expr {$index % 2 ? "odd" : "even"}] phase,\
        trim code [expr {int($code)}]"
    return [list [file join $dir rx_lane_trimmed.sp] ".include \"[file join $dir mismatch.sp]\"" \
        $trim_even $trim_odd]
}

# Start one PRBS7 run of the transistor lane on the trained codes
proc lane::prbs_start {launch compared suffix} {
    variable ui
    variable preamble
    variable max_latency
    variable start
    variable tail_ui
    set name lane$suffix
    set dir [file join [spice::get dir] $name]
    file mkdir $dir

    # sampling phase from the lone bit, the planner's tap and level beside the trained ones
    set level_lsb [bench::measured slicer level_dac_lsb_mv]
    set level_zero [bench::measured slicer level_dac_zero_mv]
    set level_top [bench::measured slicer level_dac_max_mv]
    set plan [lane::python_figures -m rxmeasure.plan codes \
        --lone-bit [bench::measured chain pulse_file$suffix] \
        --bit-start [bench::measured chain bit_start$suffix] \
        --tap-lsb-mv [bench::measured summer summer_tap_mv_lsb] --level-lsb-mv $level_lsb \
        --clkbuf-delay [expr {[bench::measured chain clkbuf_delay_ps] * 1e-12}] \
        --start $start]
    lassign [spice::need $plan tap_code elev_code flight_ps clock_delay_ps h0_mv] \
        planned_tap planned_elev flight clock_delay h0
    foreach key {flight_ps clock_delay_ps h0_mv h1_mv hm1_mv} {
        spice::report lane_$key$suffix [dict get $plan $key]
    }
    spice::report lane_planner_tap_code$suffix $planned_tap
    spice::report lane_planner_elev_code$suffix $planned_elev
    spice::report level_dac_top_mv$suffix $level_top
    spice::report level_margin$suffix [expr {$level_top / $h0}]

    set agc [bench::measured train agc_code$suffix]
    set tap [bench::measured train tap_code$suffix]
    set elev [bench::measured train elev_code$suffix]
    set trim_even [bench::measured train trim_even_code$suffix]
    set trim_odd [bench::measured train trim_odd_code$suffix]
    lassign [lane::trimmed_sample $dir $trim_even $trim_odd] lane mismatch trim_even trim_odd
    puts stderr "lane: [expr {$launch * 1e3}] mVppd on the trained codes agc $agc tap $tap elev $elev\
        trim $trim_even and $trim_odd"

    # transmitter and run description
    set bits [expr {$preamble + $compared + $max_latency + 8}]
    set flight_s [expr {$flight * 1e-12}]
    spice::python -m rxmeasure.measure tx --bits $bits --first $preamble --count $compared \
        --max-latency $max_latency --launch $launch --common 0.5 --start $start \
        --flight $flight_s --vdd [spice::get vdd] --dir $dir \
        --error-level [expr {($level_zero + $elev * $level_lsb) * 1e-3}]
    set stop [expr {$start + ($preamble + $compared + 8) * $ui + $flight_s + $tail_ui * $ui}]

    set subs [dict create vcm 0.5 vref [bench::measured pdet pdet_vref_v] \
        clock_delay [format %.4gp $clock_delay] codes [lane::codes $agc $tap $elev $trim_even $trim_odd] \
        lane $lane mismatch $mismatch \
        stop [format %.6gn [expr {$stop * 1e9}]] run $name]
    return [dict create name $name dir $dir launch $launch suffix $suffix agc $agc tap $tap \
        simulated_bits [expr {$stop / $ui}] \
        started [settle::start $name [spice::deck lane_prbs.sp] $subs]]
}

# Wait for a PRBS7 run, then measure it and compare its eye with the model's
proc lane::prbs_finish {run} {
    dict with run {}
    settle::finish $started
    spice::report lane_cpu_s_per_bit$suffix \
        [expr {[spice::cpu_seconds [lindex $started 0]] / $simulated_bits}]
    set figures [lane::python_figures -m rxmeasure.measure lane \
        [file join $dir waves.txt] [file join $dir meta.json]]
    set names {bit_errors bits_compared latency_ui eye_height_mv eye_width_ui
               eye_height_even_mv eye_height_odd_mv eye_width_even_ui eye_width_odd_ui
               energy_pj_per_bit err_slicer_changes}

    # The rows pair the errors of the lowest launch. At the top of the range the
    # level trained on the model may lie above the whole swing.
    if {$suffix eq "" || [dict exists $figures err_checked]} {
        lappend names err_bit_position err_lag_bytes err_checked err_mismatches err_aperture_ps \
            err_level_shift_mv
    } else {
        puts stderr "lane: the error slicer changed [dict get $figures err_slicer_changes] times\
            at [expr {$launch * 1e3}] mVppd, too few to pair its errors"
    }
    foreach key $names {
        spice::report $key$suffix [lindex [spice::need $figures $key] 0]
    }
    spice::report [expr {$suffix eq "" ? "launch_mvppd" : "launch${suffix}_mvppd"}] \
        [lindex [spice::need $figures launch_mvppd] 0]

    # the model's pattern eye on the same codes
    set eye [lindex [spice::need $figures eye_height_mv] 0]
    set model [lane::python_figures -m sunward_rx.eye compare \
        --model [bench::measured train model_file] --agc $agc --tap $tap \
        --launch [expr {$launch * 1e3}] --transistor-eye-mv $eye]
    foreach key {model_eye_height_mv model_eye_error_pct} {
        spice::report $key$suffix [lindex [spice::need $model $key] 0]
    }
    return $figures
}

# Start the detector's strobe check around the code trained at its launch
proc lane::flip_start {} {
    variable runs
    variable strobe_launch
    variable strobe_span
    set run [lsearch -inline -exact -real -index 0 $runs $strobe_launch]
    if {![llength $run]} {
        error "no PRBS7 run trains at the strobe check's launch of $strobe_launch Vppd"
    }
    set agc [bench::measured train agc_code[lindex $run 2]]
    puts stderr "lane: strobe check at [expr {$strobe_launch * 1e3}] mVppd around agc $agc"
    return [strobe::start $strobe_launch $agc [strobe::offsets $strobe_span]]
}

# Measure the strobe check and report how far its flip lies from the trained code
proc lane::flip_finish {strobe} {
    set figures [strobe::finish $strobe]
    set distance [dict get $figures flip_distance]
    spice::report agc_flip_codes $distance
    return [dict set figures agc_flip_codes $distance]
}

# PRBS7 runs at every launch and the strobe check, side by side
proc lane::prbs {} {
    variable runs
    set started {}
    foreach run $runs {
        lappend started [lane::prbs_start {*}$run]
    }
    set strobe [lane::flip_start]

    # finish each run as it ends, so that a rerun starts at once
    set result {}
    while {[llength $started]} {
        set index [settle::next [lmap run $started {dict get $run started}]]
        set run [lindex $started $index]
        set started [lreplace $started $index $index]
        dict set result [dict get $run name] [lane::prbs_finish $run]
    }
    dict set result strobe [lane::flip_finish $strobe]
    return $result
}

bench::register lane 5 train lane::train
bench::register lane 6 chain lane::chain
bench::register lane 10 prbs lane::prbs
