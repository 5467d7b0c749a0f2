# Transistor lane: PRBS7 through the channel with codes chosen from the block figures

namespace eval lane {
    variable ui 80e-12
    variable preamble 16
    variable compared 254
    variable max_latency 120
    variable start 2e-9
    variable launch 0.1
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

# AGC code, the chain's response at that code, and the clock's delay
proc lane::chain {} {
    variable launch
    set dir [file join [spice::get dir] chain]
    file mkdir $dir

    set table [file join $dir gain.txt]
    set out [open $table w]
    for {set code 0} {$code < 64} {incr code} {
        puts $out "$code [bench::measured vga [format vga_gain_db_c%02d $code]]"
    }
    close $out

    # pads' low-frequency level, which no code moves
    set codes [lane::code_lines agc 6 0]\n[lane::code_lines tap 6 0]\n[lane::code_lines elev 5 0]
    set vref [bench::measured pdet pdet_vref_v]
    set probe [spice::run pads [spice::deck lane_chain_ac.sp] \
        [dict create codes $codes vref $vref out pads]]
    set pad_mvppd [expr {2e3 * $launch * [lindex [spice::need $probe pad_lf] 0]}]
    spice::report lane_pad_lf_mvppd $pad_mvppd
    set need [expr {20 * log10(200.0 / $pad_mvppd)}]
    set agc [lindex [spice::need [spice::figures [spice::python -m sunward_rx.plan agc \
        --gain-table $table --need-db $need]] agc_code] 0]
    spice::report lane_agc_need_db $need
    spice::report lane_agc_code $agc

    set codes [lane::code_lines agc 6 $agc]\n[lane::code_lines tap 6 0]\n[lane::code_lines elev 5 0]
    spice::run chain [spice::deck lane_chain_ac.sp] [dict create codes $codes vref $vref out chain]
    set clock [spice::run clock [spice::deck lane_clock.sp] [dict create codes $codes]]
    set delay [lindex [spice::need $clock clkbuf_delay] 0]
    spice::report lane_clkbuf_delay_ps $delay
    return [dict create agc_code $agc ac_file [file join $dir even.txt] clkbuf_delay_ps $delay]
}

proc lane::run {} {
    variable ui
    variable preamble
    variable compared
    variable max_latency
    variable start
    variable launch
    set dir [file join [spice::get dir] lane]
    file mkdir $dir

    # tap, level and sampling phase from the model's pulse
    set plan [spice::figures [spice::python -m sunward_rx.plan codes \
        --chain-ac [bench::measured chain ac_file] --launch $launch \
        --tap-lsb-mv [bench::measured summer summer_tap_mv_lsb] \
        --level-lsb-mv [bench::measured slicer level_dac_lsb_mv] \
        --clkbuf-delay [expr {[bench::measured chain clkbuf_delay_ps] * 1e-12}] \
        --start $start]]
    lassign [spice::need $plan tap_code elev_code flight_ps clock_delay_ps h0_mv h1_mv] \
        tap elev flight clock_delay h0 h1
    set agc [bench::measured chain agc_code]
    foreach name {tap_code elev_code flight_ps clock_delay_ps h0_mv h1_mv} {
        spice::report lane_$name [dict get $plan $name]
    }

    # transmitter and run description
    set bits [expr {$preamble + $compared + $max_latency + 8}]
    set flight_s [expr {$flight * 1e-12}]
    spice::python -m sunward_rx.measure tx --bits $bits --first $preamble --count $compared \
        --max-latency $max_latency --launch $launch --common 0.5 --start $start \
        --flight $flight_s --vdd [spice::get vdd] --dir $dir \
        --error-level [expr {$elev * [bench::measured slicer level_dac_lsb_mv] * 1e-3}]
    set stop [expr {$start + ($preamble + $compared + 8) * $ui + $flight_s + 60 * $ui}]

    set codes [lane::code_lines agc 6 $agc]\n[lane::code_lines tap 6 $tap]\n[lane::code_lines elev 5 $elev]
    set subs [dict create vcm 0.5 vref [bench::measured pdet pdet_vref_v] \
        clock_delay [format %.4gp $clock_delay] codes $codes \
        stop [format %.6gn [expr {$stop * 1e9}]]]
    spice::run lane [spice::deck lane_prbs.sp] $subs 60

    set figures [spice::figures [spice::python -m sunward_rx.measure lane \
        [file join $dir waves.txt] [file join $dir meta.json]]]
    foreach name {bit_errors bits_compared launch_mvppd latency_ui eye_height_mv eye_width_ui
                  eye_height_even_mv eye_height_odd_mv eye_width_even_ui eye_width_odd_ui
                  energy_pj_per_bit err_bit_position err_lag_bytes err_checked err_mismatches} {
        spice::report $name [lindex [spice::need $figures $name] 0]
    }
    return $figures
}

bench::register lane 5 chain lane::chain
bench::register lane 10 lane lane::run
