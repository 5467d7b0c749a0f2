# Lane model from the block figures

namespace eval model {
    variable codes {0 16 32 48 63}
    variable launches {100 630}
    variable pulse_launch 100
    variable noise_lowest 1meg
    variable gain_tolerance_db 0.05
    variable chain_tolerance_pct 5.0
    variable limit_max_step 2p
    variable limit_gain_tolerance_pct 5.0
    variable limit_fit_tolerance_pct 3.0
    variable large_small_ratio 8.0
    variable large_settle 4e-9
    variable large_periods 1
    variable large_floor_code 0
    variable large_at_once 3
    variable ui 80e-12
}

# Detector target at vga2's output, the pdet step's threshold level at the channel output
proc model::target_mvppd {} {
    set lf [bench::measured pdet pdet_channel_lf]
    set launch [bench::measured pdet pdet_launch_200_mvppd]
    return [expr {2.0 * $lf * $launch}]
}

proc model::need_file {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "no $path was written"
    }
}

# Arguments naming the CTLE, summer and per-code responses, by default the model_ac step's
proc model::frontend_args {{pads_files {}} {vga_files {}}} {
    if {![llength $pads_files]} {
        set pads_files [bench::measured model_ac pads_files]
        set vga_files [bench::measured model_ac vga_files]
    }
    return [list --pads {*}$pads_files --vga {*}$vga_files \
        --ctle [bench::measured ctle ac_file] --summer [bench::measured summer ac_file]]
}

# Run the pads and VGAs at one code, returning the gain at 100 MHz and the two response files
proc model::ac_run {name code} {
    set body [spice::deck vga_chain.sp]\n[spice::deck model_ac.sp]
    set dir [file join [spice::get dir] $name]
    set padsfile [file join $dir pads_ac.txt]
    set vgafile [file join $dir vga_ac.txt]
    file delete $padsfile $vgafile
    set subs [dict merge [agc::chain_subs [agc::ac_source] [agc::code_subs $code]] \
        [dict create padsfile $padsfile vgafile $vgafile]]
    set gain [lindex [spice::need [spice::run $name $body $subs] model_ac_gain_db] 0]
    model::need_file $padsfile
    model::need_file $vgafile
    return [list $gain $padsfile $vgafile]
}

# Measure the pads and the VGAs at a spread of codes
proc model::ac {} {
    variable codes
    variable gain_tolerance_db
    set result [dict create pads_files {} vga_files {}]
    foreach code $codes {
        lassign [model::ac_run [format model_ac_c%02d $code] $code] gain padsfile vgafile

        # check the run against the gain table of the same deck
        set table [bench::measured vga [format vga_gain_db_c%02d $code]]
        if {abs($gain - $table) > $gain_tolerance_db} {
            error "model_ac at code $code gives [format %.3f $gain] dB against\
                [format %.3f $table] dB in the gain table"
        }
        dict lappend result pads_files $code=$padsfile
        dict lappend result vga_files $code=$vgafile
    }

    set middle [lindex $codes [expr {[llength $codes] / 2}]]
    set padsfile [file join [spice::get dir] [format model_ac_c%02d $middle] pads_ac.txt]
    set lf [spice::figures [spice::python -m sunward_rx.frontend_model pad-lf --pads $padsfile]]
    dict set result model_pad_lf [lindex [spice::need $lf pad_lf] 0]
    spice::report model_pad_lf [dict get $result model_pad_lf]
    return $result
}

# Integrate the noise at the even summer near the balance code of the lowest launch
proc model::noise {} {
    variable pulse_launch
    set table [file join [spice::get dir] vga_gain_table.txt]
    model::need_file $table

    # code from the small-signal law, tap from the model's pulse at that code
    set pad_lf [bench::measured model_ac model_pad_lf]
    set need [expr {20 * log10([model::target_mvppd] / ($pad_lf * $pulse_launch))}]
    set agc [lindex [spice::need [spice::figures [spice::python -m rxmeasure.plan agc \
        --gain-table $table --need-db $need]] agc_code] 0]
    set shape [spice::figures [spice::python -m sunward_rx.frontend_model cursors \
        {*}[model::frontend_args] --agc $agc --launch $pulse_launch \
        --tap-lsb-mv [bench::measured summer summer_tap_mv_lsb]]]
    set tap [lindex [spice::need $shape tap_code] 0]

    set result [dict create noise_agc_code $agc noise_tap_code $tap]
    set result [dict merge $result [model::noise_at model_noise $agc $tap \
        [bench::measured pdet pdet_vref_v] [model::frontend_args]]]
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

# Integrate the noise at the even summer at one AGC and tap code, and check the cascade
proc model::noise_at {name agc tap vref frontend} {
    variable pulse_launch
    variable noise_lowest
    variable chain_tolerance_pct
    set chainfile [file join [spice::get dir] $name chain_ac.txt]
    file delete $chainfile
    set subs [dict create codes [lane::codes $agc $tap 0] vref $vref \
        chainfile $chainfile lowest $noise_lowest]
    set noise [lindex [spice::need [spice::run $name [spice::deck model_noise.sp] $subs] \
        noise_summer_mv_rms] 0]
    model::need_file $chainfile

    # the model's cascade against the whole chain at the same codes
    set check [spice::figures [spice::python -m sunward_rx.frontend_model chain \
        {*}$frontend --agc $agc --launch $pulse_launch --chain $chainfile]]
    lassign [spice::need $check model_chain_pulse_error_pct] chain_error
    if {$chain_error > $chain_tolerance_pct} {
        error "the model's cascade misses the whole chain's pulse by\
            [format %.2f $chain_error]% of its peak"
    }
    return [dict create noise_summer_mv_rms $noise model_chain_pulse_error_pct $chain_error]
}

# Drive the CTLE and the even summer with pulses past the summer's limit, and fit the limiter
proc model::limit {} {
    variable limit_max_step
    variable limit_gain_tolerance_pct
    variable limit_fit_tolerance_pct
    set dir [file join [spice::get dir] model_limit]
    file mkdir $dir
    set sourcefile [file join $dir pulses.sp]
    set wavefile [file join $dir wave.txt]
    file delete $sourcefile $wavefile
    set source [spice::figures [spice::python -m sunward_rx.limiter source --out $sourcefile]]
    model::need_file $sourcefile
    set stop [lindex [spice::need $source limit_stop_ns] 0]

    set subs [dict create incm [bench::measured vga vga_out_cm_v] sourcefile $sourcefile \
        wavefile $wavefile stop ${stop}n maxstep $limit_max_step]
    spice::run model_limit [spice::deck model_limit.sp] $subs
    model::need_file $wavefile

    # fit, then check the small-signal peak against the model's own AC responses
    set fit [spice::figures [spice::python -m sunward_rx.limiter fit --wave $wavefile \
        --ctle [bench::measured ctle ac_file] --summer [bench::measured summer ac_file]]]
    set result {}
    set names {limit_mv limit_sharpness limit_gain limit_ac_gain limit_gain_error_pct
               limit_fit_error_pct}
    foreach name $names value [spice::need $fit {*}$names] {
        dict set result $name $value
        spice::report $name $value
    }
    if {abs([dict get $result limit_gain_error_pct]) > $limit_gain_tolerance_pct} {
        error "the pulses' small-signal gain misses the AC cascade by\
            [format %.2f [dict get $result limit_gain_error_pct]]%"
    }
    if {[dict get $result limit_fit_error_pct] > $limit_fit_tolerance_pct} {
        error "the limiter misses a pulse by [format %.2f [dict get $result limit_fit_error_pct]]%\
            of its limit"
    }
    return $result
}

# dB by which a large launch's swing exceeds ratio times a small one's, from rms and mean
proc model::power_excess_db {big_rms big_avg small_rms small_avg ratio} {
    foreach value [list $big_rms $big_avg $small_rms $small_avg $ratio] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    set big [expr {sqrt(max(0.0, $big_rms ** 2 - $big_avg ** 2))}]
    set small [expr {sqrt(max(0.0, $small_rms ** 2 - $small_avg ** 2))}]
    if {$big <= 0 || $small <= 0 || $ratio <= 0} {
        error "no swing at vga2's output"
    }
    return [expr {20 * log10($big / ($small * $ratio))}]
}

# Gain in mean power above small signal, on channel-shaped PRBS7, at each pad level
# Each level runs at the code whose small-signal gain brings it to the detector's
# target, where the loop sits at that level. The detector follows mean power, and
# the vga step's sine of the same level overstates it: a PRBS after the channel
# reaches its full swing only on long runs. The top level's pads and vga2 give
# the VGAs' expansion, which the model carries to the summer. That level also
# runs at the floor code, where the loop rests at the top launch, because the
# branches fitted at the law's code overstate the expansion there.
proc model::large {} {
    variable large_small_ratio
    variable large_settle
    variable large_periods
    variable large_floor_code
    variable large_at_once
    variable ui
    set dir [file join [spice::get dir] model_large]
    file mkdir $dir
    set pad_lf [bench::measured model_ac model_pad_lf]
    set from $large_settle
    set stop [expr {$from + $large_periods * 127 * $ui}]
    set bits [expr {int(ceil($stop / $ui)) + 8}]

    # each level at its law's code, then the top level again at the floor code
    set jobs {}
    set top 0
    foreach {tag pad} [agc::large_tags] {
        set code [agc::level_code $pad]
        lappend jobs $tag $pad $code
        if {$pad > $top} {
            lassign [list $tag $pad $code] top_tag top top_code
        }
    }
    set fits [list $top_tag]
    if {$top_code != $large_floor_code} {
        set floor_tag [format %s_c%02d $top_tag $large_floor_code]
        lappend jobs $floor_tag $top $large_floor_code
        lappend fits $floor_tag
    }

    # run the chains side by side, the next one starting as the first ends
    set result {}
    set started {}
    set waiting $jobs
    while {[llength $waiting] || [llength $started]} {
        while {[llength $waiting] && [llength $started] / 5 < $large_at_once} {
            set waiting [lassign $waiting tag pad code]
            set launch [expr {$pad * 1e-3 / $pad_lf}]
            set txfile [file join $dir tx_$tag.sp]
            set wavefile [file join $dir chain_$tag.txt]
            file delete $txfile $wavefile
            spice::python -m rxmeasure.pdet_measure tx --out $txfile --bits $bits \
                tx_big=0:$launch tx_small=0:[expr {$launch / $large_small_ratio}]
            model::need_file $txfile
            lappend started $tag $code $launch $wavefile [spice::start model_large_$tag \
                [spice::deck model_large.sp] [dict create txfile $txfile wavefile $wavefile \
                codes [lane::code_lines agc 6 $code] from [format %.6gn [expr {$from * 1e9}]] \
                stop [format %.6gn [expr {$stop * 1e9}]]]]
        }
        set started [lassign $started tag code launch wavefile run]
        set figures [spice::finish $run]
        lassign [spice::need $figures big_rms big_avg small_rms small_avg] big_rms big_avg \
            small_rms small_avg
        if {[catch {model::power_excess_db $big_rms $big_avg $small_rms $small_avg \
                $large_small_ratio} excess]} {
            error "model_large_$tag: $excess"
        }
        dict set result model_large_launch_mvppd_$tag [expr {$launch * 1e3}]
        dict set result model_large_code_$tag $code
        dict set result model_large_excess_db_$tag $excess
        dict set result wave_file_$tag $wavefile
    }

    # the VGAs' expansion from the top level, at each of its codes
    dict set result expansion_files {}
    foreach tag $fits {
        set code [dict get $result model_large_code_$tag]
        set file [file join $dir [format expansion_c%02d.json $code]]
        file delete $file
        model::need_file [dict get $result wave_file_$tag]
        set fit [spice::figures [spice::python -m rxmeasure.expansion \
            {*}[model::frontend_args] --wave [dict get $result wave_file_$tag] \
            --code $code --from $from --stop $stop --out $file]]
        model::need_file $file
        dict lappend result expansion_files $file
        foreach name {expansion_vga_residual_mv expansion_vga_linear_gain} {
            dict set result [format %s_c%02d $name $code] [lindex [spice::need $fit $name] 0]
        }
    }
    foreach name [dict keys $result] {
        if {[string match model_large_* $name] || [string match expansion_vga_* $name]} {
            spice::report $name [dict get $result $name]
        }
    }
    return $result
}

# Large-signal rows for the model, pad mVppd against dB above small signal
proc model::large_signal {} {
    set rows {}
    foreach {tag pad} [agc::large_tags] {
        lappend rows $pad=[bench::measured model_large model_large_excess_db_$tag]
    }
    return $rows
}

# Code of each large-signal row, pad mVppd against the code it ran at
proc model::large_signal_codes {} {
    set rows {}
    foreach {tag pad} [agc::large_tags] {
        lappend rows $pad=[bench::measured model_large model_large_code_$tag]
    }
    return $rows
}

# Write the corner's model file, then its statistical eye and AGC settling
proc model::build {} {
    variable launches
    variable pulse_launch
    set dir [file join [spice::get dir] model]
    file mkdir $dir
    set json [file join $dir model.json]
    file delete $json

    set written [spice::figures [spice::python -m sunward_rx.modelbuild write \
        --corner [spice::get corner] --out $json \
        --gain-table [file join [spice::get dir] vga_gain_table.txt] \
        {*}[model::frontend_args] \
        --target-mvppd [model::target_mvppd] --large-signal {*}[model::large_signal] \
        --expansion {*}[bench::measured model_large expansion_files] \
        --large-signal-codes {*}[model::large_signal_codes] \
        --pdet-slope-mv-per-db [bench::measured pdet pdet_slope_mv_per_db] \
        --pdet-ripple-mv [bench::measured pdet pdet_ripple_mv] \
        --launch {*}$launches --pulse-launch $pulse_launch \
        --tap-lsb-mv [bench::measured summer summer_tap_mv_lsb] \
        --trim-lsb-mv [bench::measured trim trim_lsb_out_mv] \
        --level-lsb-mv [bench::measured slicer level_dac_lsb_mv] \
        --level-zero-mv [bench::measured slicer level_dac_zero_mv] \
        --noise-mv-rms [bench::measured model_noise noise_summer_mv_rms] \
        --noise-code [bench::measured model_noise noise_agc_code] \
        --limit-mv [bench::measured model_limit limit_mv] \
        --limit-sharpness [bench::measured model_limit limit_sharpness]]]
    model::need_file $json
    set result [dict create model_file $json]
    set names {model_target_mvppd model_pulse_code model_h0_mv model_h1_mv model_hm1_mv}
    foreach launch $launches {
        lappend names model_balance_code_$launch
    }
    foreach name $names value [spice::need $written {*}$names] {
        dict set result $name $value
    }

    # statistical eye at the pulse's code, then the PRBS7 eye at the same codes
    set stat [spice::figures [spice::python -m sunward_rx.eye stat --model $json]]
    set names {stat_agc_code stat_tap_code stat_launch_mvppd stat_noise_mv_rms stat_rj_rms_ps
               stat_dj_pp_ui stat_ber stat_sample_ps stat_eye_height_mv stat_left_ui stat_right_ui
               timing_margin_ui}
    foreach name $names value [spice::need $stat {*}$names] {
        dict set result $name $value
    }
    set pattern [spice::figures [spice::python -m sunward_rx.eye pattern --model $json \
        --agc [dict get $result stat_agc_code] --tap [dict get $result stat_tap_code]]]
    dict set result model_pattern_eye_mv [lindex [spice::need $pattern model_eye_height_mv] 0]
    dict for {name value} $result {
        if {$name ne "model_file"} {
            spice::report $name $value
        }
    }

    set settle [spice::figures [spice::python -m sunward_rx.agcloop settle --model $json]]
    dict set result agc_settle_us [lindex [spice::need $settle agc_settle_us] 0]
    spice::report agc_settle_us [dict get $result agc_settle_us]
    return $result
}

bench::register blocks 62 model_ac model::ac
bench::register blocks 64 model_noise model::noise
bench::register blocks 66 model_limit model::limit
bench::register blocks 68 model_large model::large
bench::register blocks 90 model model::build
