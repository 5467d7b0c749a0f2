# Transistor lane: PRBS7 through the channel with codes chosen from the block figures

namespace eval lane {
    variable ui 80e-12
    variable preamble 16
    variable max_latency 120
    variable start 3e-9
    # launch in Vppd, bits compared, and the suffix of the run's figures
    variable runs {
        {0.1 254 ""}
        {0.63 127 _630}
    }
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

proc lane::codes {agc tap elev} {
    return [join [list [lane::code_lines agc 6 $agc] [lane::code_lines tap 6 $tap] \
        [lane::code_lines elev 5 $elev]] \n]
}

# A lone bit through the transmitter, channel and analog chain
proc lane::lone_bit {name launch agc} {
    variable ui
    set bit_start 3e-9
    set low [expr {0.5 - $launch}]
    set high [expr {0.5 + $launch}]
    set subs [dict create codes [lane::codes $agc 0 0] vref [bench::measured pdet pdet_vref_v] \
        out $name low $low high $high stop 6.5n edge0 $bit_start \
        edge1 [expr {$bit_start + 20e-12}] edge2 [expr {$bit_start + $ui}] \
        edge3 [expr {$bit_start + $ui + 20e-12}]]
    spice::run $name [spice::deck lane_chain_pulse.sp] $subs
    return [dict create file [file join [spice::get dir] $name pulse.txt] start $bit_start]
}

# AGC code for each launch, a lone bit at that code, and the clock's delay
proc lane::chain {} {
    variable runs
    set dir [file join [spice::get dir] chain]
    file mkdir $dir
    set result {}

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
        set agc [lindex [spice::need [spice::figures [spice::python -m sunward_rx.plan agc \
            --gain-table $table --need-db $need]] agc_code] 0]
        spice::report lane_pad_lf_mvppd$suffix $pad_mvppd
        spice::report lane_agc_need_db$suffix $need
        spice::report lane_agc_code$suffix $agc
        set bit [lane::lone_bit chain$suffix $launch $agc]
        dict set result agc_code$suffix $agc
        dict set result pulse_file$suffix [dict get $bit file]
        dict set result bit_start$suffix [dict get $bit start]
    }

    set clock [spice::run clock [spice::deck lane_clock.sp] [dict create codes [lane::codes 0 0 0]]]
    set delay [lindex [spice::need $clock clkbuf_delay] 0]
    spice::report lane_clkbuf_delay_ps $delay
    dict set result clkbuf_delay_ps $delay
    return $result
}

# One PRBS7 run of the transistor lane
proc lane::prbs {launch compared suffix} {
    variable ui
    variable preamble
    variable max_latency
    variable start
    set name lane$suffix
    set dir [file join [spice::get dir] $name]
    file mkdir $dir

    # tap, level and sampling phase from the model's pulse
    set level_lsb [bench::measured slicer level_dac_lsb_mv]
    set plan [spice::figures [spice::python -m sunward_rx.plan codes \
        --lone-bit [bench::measured chain pulse_file$suffix] \
        --bit-start [bench::measured chain bit_start$suffix] \
        --tap-lsb-mv [bench::measured summer summer_tap_mv_lsb] --level-lsb-mv $level_lsb \
        --clkbuf-delay [expr {[bench::measured chain clkbuf_delay_ps] * 1e-12}] \
        --start $start]]
    lassign [spice::need $plan tap_code elev_code flight_ps clock_delay_ps] \
        tap elev flight clock_delay
    set agc [bench::measured chain agc_code$suffix]
    foreach key {tap_code elev_code flight_ps clock_delay_ps h0_mv h1_mv hm1_mv} {
        spice::report lane_$key$suffix [dict get $plan $key]
    }

    # transmitter and run description
    set bits [expr {$preamble + $compared + $max_latency + 8}]
    set flight_s [expr {$flight * 1e-12}]
    spice::python -m sunward_rx.measure tx --bits $bits --first $preamble --count $compared \
        --max-latency $max_latency --launch $launch --common 0.5 --start $start \
        --flight $flight_s --vdd [spice::get vdd] --dir $dir \
        --error-level [expr {$elev * $level_lsb * 1e-3}]
    set stop [expr {$start + ($preamble + $compared + 8) * $ui + $flight_s + 60 * $ui}]

    set subs [dict create vcm 0.5 vref [bench::measured pdet pdet_vref_v] \
        clock_delay [format %.4gp $clock_delay] codes [lane::codes $agc $tap $elev] \
        stop [format %.6gn [expr {$stop * 1e9}]] run $name]
    spice::run $name [spice::deck lane_prbs.sp] $subs 60

    set figures [spice::figures [spice::python -m sunward_rx.measure lane \
        [file join $dir waves.txt] [file join $dir meta.json]]]
    set names {bit_errors bits_compared latency_ui eye_height_mv eye_width_ui
               eye_height_even_mv eye_height_odd_mv eye_width_even_ui eye_width_odd_ui
               energy_pj_per_bit err_bit_position err_lag_bytes err_checked err_mismatches
               err_aperture_ps}
    foreach key $names {
        spice::report $key$suffix [lindex [spice::need $figures $key] 0]
    }
    spice::report [expr {$suffix eq "" ? "launch_mvppd" : "launch${suffix}_mvppd"}] \
        [lindex [spice::need $figures launch_mvppd] 0]
    return $figures
}

bench::register lane 5 chain lane::chain
foreach run $lane::runs {
    lassign $run launch compared suffix
    bench::register lane [expr {10 + [lsearch $lane::runs $run]}] lane$suffix \
        [list lane::prbs $launch $compared $suffix]
}
