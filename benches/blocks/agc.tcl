# AGC amplifier benches

namespace eval agc {
    variable codes 64
    variable mid_code 32
    variable compression_code 0
    variable large_mvppd 560.0
    variable small_mvppd 56.0
    variable large_levels {560.0 280.0 88.0}
    variable target_mvppd 200.0
    variable edge 20e-12
    # The input attenuator's setting change, as the logic makes it: a step down
    # at code setting_in in the direct setting goes to setting_in + setting_n
    # attenuated, and a step up at setting_out attenuated to setting_out -
    # setting_n direct (design note "Input attenuator").
    variable setting_n 20
    variable setting_in 29
    variable setting_out 62
}

# Static code bits as deck placeholders
proc agc::code_subs {code} {
    set subs {}
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set subs agc$bit [expr {($code >> $bit) & 1 ? [spice::get vdd] : 0}]
    }
    return $subs
}

# Code bits that step from one code to another at each given time
proc agc::code_steps {codes times} {
    variable edge
    set vdd [spice::get vdd]
    set subs {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set level [expr {([lindex $codes 0] >> $bit) & 1 ? $vdd : 0}]
        set points [list 0 $level]
        foreach code [lrange $codes 1 end] time $times {
            set next [expr {($code >> $bit) & 1 ? $vdd : 0}]
            lappend points $time $level [expr {$time + $edge}] $next
            set level $next
        }
        dict set subs agc$bit "PWL([join $points { }])"
    }
    return $subs
}

# vga2 drives the real ctle and pdet inputs where they exist
proc agc::loads {} {
    set root [spice::get root]
    set cwire [spice::get cwire]
    set lines {}
    if {[file exists [file join $root circuits ctle.sp]]} {
        lappend lines "xctle v2p v2n eqp eqn ib3 vdd 0 ctle" \
            "cw_eqp eqp 0 $cwire" "cw_eqn eqn 0 $cwire"
    } else {
        puts stderr "agc: no ctle netlist, vga2 loaded by 10 fF a side in its place"
        lappend lines "cctlep v2p 0 10f" "cctlen v2n 0 10f"
    }
    if {[file exists [file join $root circuits pdet.sp]]} {
        lappend lines "xdet v2p v2n vdet ib4 vdd 0 pdet" "cw_vdet vdet 0 $cwire"
    } else {
        puts stderr "agc: no pdet netlist, vga2 loaded by 10 fF a side in its place"
        lappend lines "cdetp v2p 0 10f" "cdetn v2n 0 10f"
    }
    return [join $lines \n]
}

proc agc::ac_source {} {
    return "vinp srcp vcm dc 0 ac 0.5\nvinn srcn vcm dc 0 ac 0.5 180"
}

# Sine of mvppd at the pads through the termination's divider, with an AC source too
proc agc::sine_source {mvppd} {
    set termination [expr {50.0 * [spice::get rscale]}]
    set amplitude [expr {$mvppd * 1e-3 * ($termination + 50.0) / (4.0 * $termination)}]
    return "vinp srcp vcm dc 0 ac 0.5 sin(0 $amplitude 1g)\nvinn srcn vcm dc 0 ac 0.5 180 sin(0 -$amplitude 1g)"
}

# Level of the attenuator's setting, 1 for the tap
proc agc::setting_subs {atten} {
    return [dict create atten [expr {$atten ? [spice::get vdd] : 0}]]
}

proc agc::chain_subs {source code_subs {atten 0}} {
    return [dict merge $code_subs [agc::setting_subs $atten] \
        [dict create source $source loads [agc::loads]]]
}

proc agc::gain_table {} {
    variable codes
    variable setting_n
    variable setting_in
    variable setting_out
    set body [spice::deck vga_chain.sp]\n[spice::deck vga_gain.sp]
    set table [file join [spice::get dir] vga_gain_table.txt]
    set out [open $table w]
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        set name [format vga_gain_db_c%02d $code]
        set figures [spice::run [format vga_gain_c%02d $code] $body \
            [agc::chain_subs [agc::ac_source] [agc::code_subs $code]]]
        set gain [lindex [spice::need $figures gain] 0]
        puts $out "$code $gain"
        spice::report $name $gain
        dict set result $name $gain
    }
    close $out

    # both setting changes, each against the direct law's gain at its code
    set changes {}
    foreach direct [list $setting_in [expr {$setting_out - $setting_n}]] \
            attenuated [list [expr {$setting_in + $setting_n}] $setting_out] {
        set figures [spice::run [format vga_gain_atten_c%02d $attenuated] $body \
            [agc::chain_subs [agc::ac_source] [agc::code_subs $attenuated] 1]]
        set gain [lindex [spice::need $figures gain] 0]
        spice::report [format vga_gain_atten_db_c%02d $attenuated] $gain
        lappend changes $direct=$attenuated=$gain
    }
    set setting [spice::figures [spice::python -m rxmeasure.setting $table \
        --down [lindex $changes 0] --up [lindex $changes 1]]]
    foreach name {agc_setting_step_db agc_setting_monotonic agc_setting_down_db agc_setting_up_db} {
        set value [lindex [spice::need $setting $name] 0]
        spice::report $name $value
        dict set result $name $value
    }

    set law [spice::figures [spice::python -m rxmeasure.gainlaw $table]]
    foreach name {vga_gain_range_db vga_linearity_db vga_max_step_db vga_mean_step_db
                  vga_monotonic vga_min_gain_db vga_max_gain_db} {
        set value [lindex [spice::need $law $name] 0]
        spice::report $name $value
        dict set result $name $value
    }
    return $result
}

proc agc::stages {} {
    variable mid_code
    set body [spice::deck vga_chain.sp]\n[spice::deck vga_stage.sp]
    set figures [spice::run vga_stage $body \
        [agc::chain_subs [agc::ac_source] [agc::code_subs $mid_code]]]
    lassign [spice::need $figures vga1_bw vga2_bw vga1_cm vga2_cm vga1_ma vga2_ma dac_ua bias_ua] \
        bw1 bw2 cm1 cm2 ma1 ma2 dac bias
    set result [dict create \
        vga1_bw_ghz [expr {$bw1 / 1e9}] vga2_bw_ghz [expr {$bw2 / 1e9}] \
        vga1_out_cm_v $cm1 vga_out_cm_v $cm2 \
        vga1_ma $ma1 vga2_ma $ma2 agc_dac_ua $dac bias_cgm_ua $bias]
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

# Gain of a pp swing from the pads to the output, in dB above a small-signal gain
proc agc::excess_db {pad out small} {
    foreach value [list $pad $out $small] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {$pad <= 0 || $out <= 0} {
        error "no swing at the pads or the output"
    }
    return [expr {20 * log10($out / $pad) - $small}]
}

# Pad level in mVppd and excess at 1 GHz with a large sine at one code
proc agc::large_signal {name code mvppd} {
    set body [spice::deck vga_chain.sp]\n[spice::deck vga_compression.sp]
    set figures [spice::run $name $body \
        [agc::chain_subs [agc::sine_source $mvppd] [agc::code_subs $code]]]
    lassign [spice::need $figures small_db pad_pp out_pp] small pad out
    if {[catch {agc::excess_db $pad $out $small} excess]} {
        error "$name: $excess"
    }
    return [list [expr {$pad * 1e3}] $excess]
}

# Pad levels of the large-signal runs, as tag and mVppd
proc agc::large_tags {} {
    variable large_levels
    set tags {}
    foreach level $large_levels {
        lappend tags [format p%.0f $level] $level
    }
    return $tags
}

# Code whose small-signal gain brings a pad level to the detector's nominal target
proc agc::level_code {level} {
    variable target_mvppd
    set table [file join [spice::get dir] vga_gain_table.txt]
    set need [expr {20 * log10($target_mvppd / $level)}]
    return [lindex [spice::need [spice::figures [spice::python -m rxmeasure.plan agc \
        --gain-table $table --need-db $need]] agc_code] 0]
}

# Large-signal excess at the lowest code, and at the code that brings each pad level to the target
proc agc::compression {} {
    variable compression_code
    variable large_mvppd

    lassign [agc::large_signal vga_large $compression_code $large_mvppd] pad excess
    set result [dict create vga_large_pad_mvppd $pad vga_compression_db [expr {-$excess}]]

    foreach {tag level} [agc::large_tags] {
        set code [agc::level_code $level]
        if {$code == $compression_code && $level == $large_mvppd} {
            lassign [list [dict get $result vga_large_pad_mvppd] $excess] pad level_excess
        } else {
            lassign [agc::large_signal vga_large_$tag $code $level] pad level_excess
        }
        dict set result vga_large_code_$tag $code
        dict set result vga_large_pad_mvppd_$tag $pad
        dict set result vga_large_excess_db_$tag $level_excess
    }
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

proc agc::vga {} {
    return [dict merge [agc::gain_table] [agc::stages]]
}

# Largest wiper excursion beyond its settled values, 31 to 32 at 1 ns and back at 3.5 ns
proc agc::glitch {} {
    set body [spice::deck vga_chain.sp]\n[spice::deck agc_glitch.sp]
    set figures [spice::run agc_glitch $body \
        [agc::chain_subs [agc::ac_source] [agc::code_steps {31 32 31} {1e-9 3.5e-9}]]]
    set worst 0.0
    foreach wiper {vc1 vc2} {
        lassign [spice::need $figures ${wiper}_at31 ${wiper}_at32 ${wiper}_back] before after back
        foreach {edge from to} [list up $before $after down $after $back] {
            lassign [spice::need $figures ${wiper}_${edge}_max ${wiper}_${edge}_min] high low
            set top [expr {max($from, $to)}]
            set bottom [expr {min($from, $to)}]
            set worst [expr {max($worst, $high - $top, $bottom - $low)}]
        }
    }
    set worst [expr {$worst * 1e3}]
    spice::report agc_glitch_mv $worst
    return [dict create agc_glitch_mv $worst]
}

bench::register blocks 20 vga agc::vga
bench::register blocks 21 agc_glitch agc::glitch
bench::register blocks 22 vga_large agc::compression
bench::register law 10 law agc::gain_table
