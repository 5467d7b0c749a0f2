# Clock buffer, dividers, slicers, level DAC and the back end's captures

namespace eval clocked {
    variable period 160e-12
    # level code whose threshold, with code 0's, gives the level step
    variable level_probe 16
}

proc clocked::measure {args} {
    return [spice::figures [spice::python -m rxmeasure.clocked_measure {*}$args]]
}

proc clocked::clock {} {
    variable period
    set figures [spice::run clocked_clock [spice::deck clocked_clock.sp]]
    set dir [file join [spice::get dir] clocked_clock]
    set edges [clocked::measure clock [file join $dir clock.txt] --vdd [spice::get vdd] \
        --period $period --start 0.7e-9 --stop 2.05e-9]
    set result [dict create]
    foreach name {clkbuf_duty_pct clkbuf_skew_ps clkdiv_ok} {
        dict set result $name [lindex [spice::need $edges $name] 0]
    }
    foreach name {clkbuf_ma clkdiv_ma} {
        dict set result $name [lindex [spice::need $figures $name] 0]
    }
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

bench::register blocks 60 clock clocked::clock

# Staircase source: level k holds through the period whose sampling edge is near
# first + k * period, and steps while clk is low.
proc clocked::stair {common sign levels first} {
    variable period
    set points {}
    set index 0
    foreach level $levels {
        set value [expr {$common + $sign * $level / 2.0}]
        if {$index > 0} {
            set step [expr {$first + ($index - 0.5) * $period}]
            lappend points [format %.4e [expr {$step - 5e-12}]] $previous
            lappend points [format %.4e [expr {$step + 5e-12}]] [format %.6f $value]
        } else {
            lappend points 0 [format %.6f $value]
        }
        set previous [format %.6f $value]
        incr index
    }
    return [join $points " "]
}

# Thresholds of the error slicer at level code 0 and a middle code, narrowed in two
# passes, each error slicer on an even summer with its data slicer as in the lane
# The staircases drive the summers' inputs, and each threshold is read as the
# summer's differential output at the rising ck0 midpoint, where the lane's
# samples are read. The data slicer's kickback on the summer's own load puts
# the threshold well above that of a staircase through a resistor.
# The first pass at the middle code spans half to one and a half times the
# DAC's own level, so a level gain far from 1 fails rather than clamps.
proc clocked::thresholds {probe level} {
    variable period
    set count 12
    set first 290e-12
    set common [bench::measured summer summer_in_cm_v]
    set gain [bench::measured summer summer_gain]
    set ranges [dict create 0 [list [expr {-0.03 / $gain}] [expr {0.03 / $gain}]] \
        $probe [list [expr {0.5 * $level / $gain}] [expr {1.5 * $level / $gain}]]]
    set codes [join [list [lane::code_lines lc0 5 0] [lane::code_lines lc1 5 $probe]] \n]
    set widened 0
    for {set pass 1} {$pass <= 2} {incr pass} {
        set subs [dict create stop [expr {$first + ($count + 0.2) * $period}] codes $codes]
        set specs {}
        set index 0
        dict for {code range} $ranges {
            lassign $range low high
            set step [expr {($high - $low) / ($count - 1)}]
            set levels {}
            for {set k 0} {$k < $count} {incr k} {
                lappend levels [expr {$low + $k * $step}]
            }
            dict set subs stair_p$index [clocked::stair $common 1 $levels $first]
            dict set subs stair_n$index [clocked::stair $common -1 $levels $first]
            lappend specs --level threshold_c$code=q$index,$low,$step,$count,sum$index
            incr index
        }
        set name clocked_threshold_$pass[expr {$widened ? "_wide$widened" : ""}]
        spice::run $name [spice::deck clocked_threshold.sp] $subs
        if {[catch {clocked::measure staircase [file join [spice::get dir] $name stair.txt] \
                --vdd [spice::get vdd] --period $period --clock ck0_0 \
                --start [expr {$first - 20e-12}] {*}$specs} found]} {
            # Widen a first staircase that missed a threshold, at most twice
            if {$pass > 1 || $widened >= 2} {
                error $found
            }
            incr widened
            puts "clocked: threshold staircase widened, try $widened"
            set wider {}
            dict for {code range} $ranges {
                lassign $range low high
                set middle [expr {($low + $high) / 2}]
                set span [expr {$high - $low}]
                dict set wider $code [list [expr {$middle - $span}] [expr {$middle + $span}]]
            }
            set ranges $wider
            incr pass -1
            continue
        }
        set seen {}
        dict for {code range} $ranges {
            lassign $range low high
            set step [expr {($high - $low) / ($count - 1)}]
            set middle [lindex [spice::need $found threshold_c$code] 0]
            dict set seen $code [lindex [spice::need $found threshold_c${code}_seen] 0]
            dict set ranges $code [list [expr {$middle - 0.6 * $step}] [expr {$middle + 0.6 * $step}]]
        }
    }
    return $seen
}

proc clocked::level {} {
    set figures [spice::run clocked_level [spice::deck clocked_level.sp]]
    set levels {}
    for {set code 0} {$code < 32} {incr code} {
        lappend levels [lindex [spice::need $figures level_c$code] 0]
    }
    return [list $levels [lindex [spice::need $figures level_cm_c31] 0]]
}

proc clocked::slicer {} {
    variable period
    set subs [dict create half_a 0.010 half_b 0.001 common [bench::measured summer summer_out_cm_v]]
    set supply [spice::run clocked_slicer [spice::deck clocked_slicer.sp] $subs]
    set dir [file join [spice::get dir] clocked_slicer]
    set figures [clocked::measure slicer [file join $dir slicer.txt] --vdd [spice::get vdd] \
        --period $period --start 0.4e-9]
    set result [dict create]
    foreach name {slicer_clk_q_ps slicer_sr_ps slicer_ok} {
        dict set result $name [lindex [spice::need $figures $name] 0]
    }
    dict set result slicer_ma [lindex [spice::need $supply slicer_ma] 0]
    set result [dict merge $result [clocked::error_level]]
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

# Level DAC and the error slicer's threshold against it
# The summer's output cannot reach the top code's threshold at every corner,
# so the top is drawn through the thresholds at code 0 and the middle code on
# the DAC's own levels.
proc clocked::error_level {} {
    variable level_probe
    set result [dict create]
    lassign [clocked::level] levels common
    set monotonic 1
    for {set code 1} {$code < 32} {incr code} {
        if {[lindex $levels $code] <= [lindex $levels [expr {$code - 1}]]} {
            set monotonic 0
        }
    }
    set span [expr {([lindex $levels 31] - [lindex $levels 0]) * 1e-3}]
    set probe_span [expr {([lindex $levels $level_probe] - [lindex $levels 0]) * 1e-3}]
    if {$span <= 0 || $probe_span <= 0 || [lindex $levels 31] <= 0} {
        error "level DAC span is not positive: $span V"
    }
    set thresholds [clocked::thresholds $level_probe \
        [expr {[lindex $levels $level_probe] * 1e-3}]]
    set zero [expr {round([dict get $thresholds 0] * 1e6) * 1e-6}]
    set probe [expr {round([dict get $thresholds $level_probe] * 1e6) * 1e-6}]
    set gain [expr {($probe - $zero) / $probe_span}]
    if {$gain <= 0} {
        set monotonic 0
    }
    set top [expr {$zero + $gain * $span}]
    dict set result error_slicer_ref_gain $gain
    dict set result level_dac_zero_mv [expr {$zero * 1e3}]
    dict set result level_dac_lsb_mv [expr {($top - $zero) * 1e3 / 31}]
    dict set result level_dac_max_mv [expr {$top * 1e3}]
    dict set result level_dac_probe_mv [expr {$probe * 1e3}]
    dict set result level_dac_monotonic $monotonic
    dict set result level_dac_cm_v $common
    return $result
}

bench::register blocks 70 slicer clocked::slicer

# Data source of one search case: a 15 ps edge through 100 ohm
proc clocked::data_source {name points} {
    set vdd [spice::get vdd]
    set pwl {}
    foreach {time level} $points {
        lappend pwl [format %.4e $time] [expr {$level ? $vdd : 0}]
    }
    return "vd_$name d_${name}_src 0 pwl([join $pwl { }])\nrd_$name d_${name}_src d_$name 100"
}

# Instances of one search run; offsets maps each case to its setup or hold offset
proc clocked::flop_deck {block cases edges offsets} {
    set lines {}
    set vectors {}
    dict for {name spec} $cases {
        lassign $spec output kind new test
        set old [expr {1 - $new}]
        set edge [dict get $edges $kind]
        set offset [dict get $offsets $name]
        set ramp 9.375e-12
        if {$test eq "setup"} {
            set change [expr {$edge - $offset}]
            set points [list 0 $old [expr {$change - $ramp}] $old [expr {$change + $ramp}] $new]
        } else {
            set change [expr {$edge - 70e-12}]
            set back [expr {$edge + $offset}]
            set points [list 0 $old [expr {$change - $ramp}] $old [expr {$change + $ramp}] $new \
                [expr {$back - $ramp}] $new [expr {$back + $ramp}] $old]
        }
        lappend lines [clocked::data_source $name $points]
        if {$block eq "dff"} {
            lappend lines "x_$name d_$name clk q_$name vdd 0 dff"
            lappend lines "c_$name q_$name 0 2f"
            lappend vectors v(q_$name)
        } else {
            lappend lines "x_$name d_$name clk q0_$name q1_$name vdd 0 demux12"
            lappend lines "c0_$name q0_$name 0 2f"
            lappend lines "c1_$name q1_$name 0 2f"
            lappend vectors v(${output}_$name)
        }
    }
    return [list [join $lines \n] [join $vectors " "]]
}

# Setup and hold of dff or demux12 by bisection, every case in each run
proc clocked::flop_search {block period} {
    if {$block eq "dff"} {
        set cases [dict create \
            setup_rise_r {q rise 1 setup} setup_fall_r {q rise 0 setup} \
            hold_rise_r {q rise 1 hold} hold_fall_r {q rise 0 hold}]
    } else {
        set cases [dict create \
            setup_rise_r {q0 rise 1 setup} setup_fall_r {q0 rise 0 setup} \
            hold_rise_r {q0 rise 1 hold} hold_fall_r {q0 rise 0 hold} \
            setup_rise_f {q1 fall 1 setup} setup_fall_f {q1 fall 0 setup} \
            hold_rise_f {q1 fall 1 hold} hold_fall_f {q1 fall 0 hold}]
    }
    set low -40e-12
    set high 50e-12
    set subs [dict create period $period high [expr {$period / 2 - 18.75e-12}] \
        stop [expr {100e-12 + 4 * $period}]]
    set edges [dict create rise [expr {122e-12 + 2 * $period}] fall [expr {122e-12 + 2.5 * $period}]]

    # one run of all cases at the given offsets, with delays for the pass test
    set run 0
    set search [dict create]
    dict for {name spec} $cases {
        dict set search $name [list $low $high]
    }
    set delays {}
    foreach stage {calibrate check bisect bisect bisect bisect bisect bisect bisect} {
        set offsets [dict create]
        dict for {name range} $search {
            lassign $range lo hi
            dict set offsets $name [expr {$stage eq "calibrate" ? $hi :
                                          $stage eq "check" ? $lo : ($lo + $hi) / 2}]
        }
        lassign [clocked::flop_deck $block $cases $edges $offsets] instances vectors
        dict set subs instances $instances
        dict set subs vectors $vectors
        set name clocked_${block}_search_[incr run]
        spice::run $name [spice::deck clocked_flop.sp] $subs
        set specs {}
        dict for {case spec} $cases {
            lassign $spec output kind new
            set vector [expr {$block eq "dff" ? "q_$case" : "${output}_$case"}]
            set item "$case=$vector,$kind,$new"
            if {$stage ne "calibrate"} {
                append item ,[dict get $delays $case]
            }
            lappend specs --case $item
        }
        set found [clocked::measure flop [file join [spice::get dir] $name flop.txt] \
            --vdd [spice::get vdd] --period $period {*}$specs]
        if {$stage eq "calibrate"} {
            dict set edges rise [lindex [spice::need $found edge_rise] 0]
            dict set edges fall [lindex [spice::need $found edge_fall] 0]
            dict for {case spec} $cases {
                dict set delays $case [lindex [spice::need $found tcq_$case] 0]
            }
            continue
        }
        dict for {case range} $search {
            set pass [lindex [spice::need $found pass_$case] 0]
            if {$stage eq "check"} {
                if {$pass} {
                    error "$block case $case passes even at [expr {$low * 1e12}] ps"
                }
                continue
            }
            lassign $range lo hi
            set middle [dict get $offsets $case]
            dict set search $case [expr {$pass ? [list $lo $middle] : [list $middle $hi]}]
        }
    }

    # setup and hold of each edge kind, the worst polarity
    set result [dict create]
    foreach kind {r f} {
        foreach test {setup hold} {
            set worst {}
            foreach polarity {rise fall} {
                set case ${test}_${polarity}_$kind
                if {[dict exists $search $case]} {
                    set value [lindex [dict get $search $case] 1]
                    if {$worst eq "" || $value > $worst} {
                        set worst $value
                    }
                }
            }
            if {$worst ne ""} {
                dict set result ${test}_$kind $worst
            }
        }
    }
    return $result
}

# Differential PRBS7 source points, bit 0 centred on the first slicer edge
proc clocked::prbs_points {bits first ui sign} {
    set points [list 0 [format %.6f [expr {0.5 + $sign * 0.015 * (2 * [lindex $bits 0] - 1)}]]]
    set ramp 10e-12
    for {set index 1} {$index < [llength $bits]} {incr index} {
        set boundary [expr {$first + ($index - 0.5) * $ui}]
        set before [expr {0.5 + $sign * 0.015 * (2 * [lindex $bits [expr {$index - 1}]] - 1)}]
        set after [expr {0.5 + $sign * 0.015 * (2 * [lindex $bits $index] - 1)}]
        lappend points [format %.4e [expr {$boundary - $ramp}]] [format %.6f $before]
        lappend points [format %.4e [expr {$boundary + $ramp}]] [format %.6f $after]
    }
    return [join $points " "]
}

# The pattern comes from the model, which also decodes the captured words
proc clocked::prbs7 {count} {
    return [spice::python -m rxmeasure.measure prbs7 $count]
}

proc clocked::capture {} {
    # setup and hold of the flops at this corner
    set dff [clocked::flop_search dff 160e-12]
    set demux [clocked::flop_search demux12 160e-12]
    set result [dict create]
    dict set result dff_setup_ps [expr {[dict get $dff setup_r] * 1e12}]
    dict set result dff_hold_ps [expr {[dict get $dff hold_r] * 1e12}]
    dict set result demux12_rise_setup_ps [expr {[dict get $demux setup_r] * 1e12}]
    dict set result demux12_rise_hold_ps [expr {[dict get $demux hold_r] * 1e12}]
    dict set result demux12_fall_setup_ps [expr {[dict get $demux setup_f] * 1e12}]
    dict set result demux12_fall_hold_ps [expr {[dict get $demux hold_f] * 1e12}]

    # back end on PRBS7
    set ui 80e-12
    set count 88
    set first 122e-12
    set bits [clocked::prbs7 $count]
    set subs [dict create data_p [clocked::prbs_points $bits $first $ui 1] \
        data_n [clocked::prbs_points $bits $first $ui -1] \
        stop [expr {$first + ($count + 0.5) * $ui}]]
    spice::run clocked_capture [spice::deck clocked_capture.sp] $subs
    set figures [clocked::measure capture [file join [spice::get dir] clocked_capture capture.txt] \
        --vdd [spice::get vdd] --start 1.0e-9 --ui $ui --first-bit $first --bits $count \
        --timing dff_rise=[dict get $dff setup_r],[dict get $dff hold_r] \
        --timing demux_rise=[dict get $demux setup_r],[dict get $demux hold_r] \
        --timing demux_fall=[dict get $demux setup_f],[dict get $demux hold_f]]
    foreach capture {retime_even retime_error demux1_even demux1_odd demux2 err} {
        foreach side {setup hold} {
            set name capture_${capture}_${side}_ps
            dict set result $name [lindex [spice::need $figures $name] 0]
        }
    }
    dict set result capture_bits_ok [lindex [spice::need $figures capture_bits_ok] 0]
    if {[dict get $result capture_bits_ok]} {
        for {set index 0} {$index < 8} {incr index} {
            dict set result capture_d${index}_bit [lindex [spice::need $figures capture_d${index}_bit] 0]
        }
        foreach name {capture_latency_ui capture_err_bit capture_words} {
            dict set result $name [lindex [spice::need $figures $name] 0]
        }
    }
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

# The capture bench runs at the typical corner only.
proc clocked::capture_typical {} {
    if {[spice::get corner] ne "tt"} {
        return {}
    }
    return [clocked::capture]
}

bench::register blocks 80 capture clocked::capture_typical
