# Detector comparator decisions on transistors around the trained AGC code

namespace eval strobe {
    variable ui 80e-12
    variable pattern [expr {127 * $ui}]
    # first strobe after the precharged start, in units of the pdet step's settling
    variable settle_factor 1.3
    variable count 3
    # time points after each strobe edge while the comparator resolves
    variable fine_step 4e-12
    variable fine_span 200e-12
    variable precharge_stop 70e-9
    # 1 adds a run at the center code itself
    variable with_center 0
    # the sweep of make strobe_sweep, in codes from the trained one and runs at once
    variable sweep_offsets {-3 -2 -1 0 1 2 3}
    variable sweep_count 16
    variable sweep_interval 32e-9
    variable sweep_limit 4
}

# Strobe interval that spreads count decisions evenly over the PRBS7 pattern
# The logic strobes every 32 ns, 3.15 pattern periods, so over many strobes
# its decisions see every phase of the pattern. Three decisions 32 ns apart
# would fall within 0.3 of a period, so the bench strobes every 3 + 1/count
# periods instead (33.9 ns for three decisions).
proc strobe::interval {count} {
    variable pattern
    return [expr {$pattern * (3 + 1.0 / $count)}]
}

# Logic strobe as a PWL source from the first edge
# Colinear points every fine_step after each edge hold the time step there.
# With only the 8 ps limit, Newton failed at the rising strobe in 5 of 16
# reduced ff decks and the step then fell to 1e-23 s.
proc strobe::clock {first_edge count {interval {}}} {
    variable fine_step
    variable fine_span
    if {$interval eq ""} {
        set interval [strobe::interval $count]
    }
    set vdd [spice::get vdd]
    set edge 50e-12
    set high 15.95e-9
    set points [list "0 0"]
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$first_edge + $k * $interval}]
        set fall [expr {$rise + $edge + $high}]
        foreach {start from to} [list $rise 0.0 $vdd $fall $vdd 0.0] {
            set times [list [expr {$start + $edge}]]
            for {set i 0} {$i * $fine_step <= $fine_span} {incr i} {
                lappend times [expr {$start + $i * $fine_step}]
            }
            set written {}
            foreach time [lsort -real $times] {
                set ramp [expr {min(($time - $start) / $edge, 1.0)}]
                set point [format "%.6e %.6g" $time [expr {$from + ($to - $from) * $ramp}]]
                if {[lindex $point 0] ni $written} {
                    lappend written [lindex $point 0]
                    lappend points $point
                }
            }
        }
    }
    return "vckdet ckdet_src 0 pwl(\n+ [join $points "\n+ "]\n+ )"
}

# Start cards for the detector's filter, from the detector alone at 200 mVppd
proc strobe::precharge {name txfile} {
    variable pattern
    variable precharge_stop
    set from [expr {$precharge_stop - 2 * $pattern}]
    set figures [spice::run $name [spice::deck strobe_precharge.sp] [dict create txfile $txfile \
        from [frontend::ns $from] stop [frontend::ns $precharge_stop]]]
    set cards {}
    foreach {key node} {precharge_vdet vdet precharge_sq xdet.sq precharge_mid xdet.mid
                        precharge_pm xdet.pm} {
        set value [lindex [spice::need $figures $key] 0]
        if {$value <= 0 || $value >= [spice::get vdd]} {
            error "precharge of $node at $value V lies outside the supply"
        }
        lappend cards ".ic v($node)=$value"
    }
    return [join $cards \n]
}

# Code offsets one span below and above the center code
proc strobe::offsets {span} {
    variable with_center
    if {![string is integer -strict $span] || $span < 1} {
        error "span $span is not a whole number of codes"
    }
    return [expr {$with_center ? [list -$span 0 $span] : [list -$span $span]}]
}

# Too-large decisions one span below and above the center code, launch in Vppd
proc strobe::decisions {launch_vppd center_code span} {
    return [strobe::finish [strobe::start $launch_vppd $center_code [strobe::offsets $span]]]
}

# Start one run a code at the center code's offsets, at most limit at once
# An empty interval spreads the decisions over the pattern. Runs past the
# limit start in strobe::finish as earlier ones end.
proc strobe::start {launch_vppd center_code offsets {prefix strobe} {count {}} {interval {}}
                    {limit 2}} {
    variable ui
    variable settle_factor
    variable precharge_stop

    if {$count eq ""} {
        set count $::strobe::count
    }
    if {$interval eq ""} {
        set interval [strobe::interval $count]
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "$count is not a number of decisions"
    }
    if {![string is integer -strict $limit] || $limit < 1} {
        error "$limit is not a number of runs"
    }
    set codes {}
    foreach offset $offsets {
        set code [expr {$center_code + $offset}]
        if {$code < 0 || $code > 63} {
            error "code $code lies outside the DAC, so the center code $center_code is too near an end"
        }
        lappend codes $code
    }
    if {$codes ne [lsort -integer -unique $codes]} {
        error "offsets $offsets are not distinct and rising"
    }
    set suffix [format %.0f [expr {$launch_vppd * 1e3}]]
    set dir [file join [spice::get dir] ${prefix}_$suffix]
    file mkdir $dir

    # The precharged detector loses level while the first bits cross the
    # channel, and rings back through its complex pole pair. At tt it read 4 to
    # 5 mV low at 16 ns and was within 0.2 mV at 24 ns, 1.24 times the pdet
    # step's settling after 3 dB.
    set first_edge [expr {ceil($settle_factor * [bench::measured pdet pdet_settle_ns]) * 1e-9}]

    # transmitters from their common level, at the launch and at the precharge's level
    set stop [expr {$first_edge + $interval * ($count - 1) + 2.5e-9}]
    set txfile [file join $dir tx.sp]
    file delete $txfile
    set target [expr {[bench::measured pdet pdet_launch_200_mvppd] * 1e-3}]
    spice::python -m rxmeasure.pdet_measure tx --out $txfile --from-common \
        --bits [expr {int(ceil(max($stop, $precharge_stop) / $ui)) + 8}] \
        tx=0:$launch_vppd tx_target=0:$target
    frontend::need_file $txfile
    set precharge [strobe::precharge ${prefix}_precharge_$suffix $txfile]

    # one run a code, side by side
    set clock [strobe::clock $first_edge $count $interval]
    set vref [bench::measured pdet pdet_vref_v]
    set jobs {}
    set tables {}
    foreach code $codes {
        set name ${prefix}_${suffix}_c$code
        set table [file join [spice::get dir] $name waves.txt]
        file delete $table
        lappend jobs [list $name [dict create txfile $txfile vref $vref precharge $precharge \
            codes [lane::code_lines agc 6 $code] clock $clock stop [frontend::ns $stop] out $table]]
        lappend tables $table
    }
    set body [spice::deck strobe_frontend.sp]
    set started {}
    foreach job [lrange $jobs 0 [expr {$limit - 1}]] {
        lappend started [spice::start {*}[linsert $job 1 $body]]
    }
    return [dict create codes $codes center_code $center_code suffix $suffix prefix $prefix \
        count $count first_edge $first_edge vref $vref body $body jobs $jobs started $started \
        tables $tables]
}

# Wait for the runs of strobe::start and measure their decisions
proc strobe::finish {strobe} {
    dict with strobe {}
    set limit [llength $started]
    set runs {}
    set index 0
    foreach code $codes table $tables {
        spice::finish [lindex $started $index]
        set next [lindex $jobs [expr {$index + $limit}]]
        if {[llength $next]} {
            lappend started [spice::start {*}[linsert $next 1 $body]]
        }
        frontend::need_file $table
        lappend runs $code=$table:v(agcdec)
        incr index
    }

    # count every strobe from the first
    set figures [spice::figures [spice::python -m rxmeasure.pdet_measure decisions \
        --vdd [spice::get vdd] --after [expr {$first_edge - 1e-9}] --minimum $count \
        --clock v(ckdet) --center $center_code --wave v(vdet) --vref $vref {*}$runs]]
    set result [dict create codes $codes center_code $center_code]
    foreach key {p_too_large too_large counts margins_mv} {
        dict set result $key {}
    }
    foreach code $codes {
        set offset [expr {$code - $center_code}]
        set label [expr {$offset < 0 ? "m[expr {-$offset}]" : ($offset > 0 ? "p$offset" : "0")}]
        lassign [spice::need $figures p_too_large_c$code too_large_c$code count_c$code \
            margin_mv_c$code] fraction large total margin
        dict lappend result p_too_large $fraction
        dict lappend result too_large $large
        dict lappend result counts $total
        dict lappend result margins_mv $margin
        spice::report ${prefix}_p_c${label}_$suffix $fraction
        spice::report ${prefix}_large_c${label}_$suffix $large
        spice::report ${prefix}_count_c${label}_$suffix $total
        spice::report ${prefix}_margin_mv_c${label}_$suffix $margin
    }
    lassign [spice::need $figures flip_code flip_distance monotonic] flip distance monotonic
    dict set result flip_code $flip
    dict set result flip_distance $distance
    dict set result monotonic $monotonic
    spice::report ${prefix}_flip_code_$suffix $flip
    spice::report ${prefix}_flip_distance_$suffix $distance
    spice::report ${prefix}_monotonic_$suffix $monotonic
    return $result
}

# Sweep of the trained code and three codes either side, strobed as the logic strobes
# It runs only when SUNWARD_STROBE_SWEEP is 1 (make strobe_sweep), because it
# costs about 12 CPU hours over the three corners.
proc strobe::sweep {} {
    variable sweep_offsets
    variable sweep_count
    variable sweep_interval
    variable sweep_limit
    if {![info exists ::env(SUNWARD_STROBE_SWEEP)] || $::env(SUNWARD_STROBE_SWEEP) ne "1"} {
        return {}
    }
    set agc [bench::measured train agc_code]
    puts stderr "strobe: sweep around agc $agc, $sweep_count decisions every\
        [expr {$sweep_interval * 1e9}] ns"
    spice::report sweep_center_code_100 $agc
    return [strobe::finish [strobe::start 0.1 $agc $sweep_offsets sweep $sweep_count \
        $sweep_interval $sweep_limit]]
}

bench::register lane 8 strobe_sweep strobe::sweep
