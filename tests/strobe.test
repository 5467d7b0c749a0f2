# Tests of the strobe bench's own procedures

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches blocks frontend.tcl]
source [file join $here .. benches blocks strobe.tcl]
source [file join $here .. benches blocks lane.tcl]
dict set spice::ctx root [file dirname $here]
dict set spice::ctx vdd 0.7
set runs [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] strobe_test_[pid]]
file mkdir $runs
dict set spice::ctx dir $runs

# replace a bench procedure for one test, keeping the original
set stubbed {}
proc stub {name arguments body} {
    if {$name ni $::stubbed} {
        lappend ::stubbed $name
        rename ::$name ::saved_[string map {:: _} $name]
    }
    proc ::$name $arguments $body
}

proc unstub {} {
    foreach name $::stubbed {
        rename ::$name {}
        rename ::saved_[string map {:: _} $name] ::$name
    }
    set ::stubbed {}
}

# time and value pairs of a PWL card
proc pwl_points {card} {
    set body [string map {"\n+" " "} $card]
    regexp {pwl\(([^)]*)\)} $body -> numbers
    set points {}
    foreach {time value} $numbers {
        lappend points [list $time $value]
    }
    return $points
}

proc pwl_at {points at} {
    foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
        lassign $earlier t0 v0
        lassign $later t1 v1
        if {$at >= $t0 && $at <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    error "$at lies outside the PWL"
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test interval-1 {decisions spread evenly over the PRBS7 pattern, about 32 ns apart} -body {
    set pattern [expr {127 * 80e-12}]
    lmap count {3 5} {
        set interval [strobe::interval $count]
        list [format %.4f [expr {$interval * 1e9}]] \
            [format %.4f [expr {fmod($interval, $pattern) / $pattern}]]
    }
} -result {{33.8667 0.3333} {32.5120 0.2000}}

test clock-1 {edges one interval apart from the first, 50 ps ramps, high 15.95 ns} -body {
    set points [pwl_points [strobe::clock 26e-9 2]]
    set second [expr {26e-9 + [strobe::interval 2]}]
    list [near [pwl_at $points 26.025e-9] 0.35 1e-9] [near [pwl_at $points 26.05e-9] 0.7 1e-9] \
        [near [pwl_at $points 42.025e-9] 0.35 1e-9] [near [pwl_at $points 42.06e-9] 0.0 1e-9] \
        [near [pwl_at $points [expr {$second + 25e-12}]] 0.35 1e-9] \
        [near [pwl_at $points [expr {$second - 0.1e-9}]] 0.0 1e-9] \
        [near [pwl_at $points 30e-9] 0.7 1e-9] [near [pwl_at $points 20e-9] 0.0 1e-9]
} -result {1 1 1 1 1 1 1 1}

test clock-2 {points every 4 ps for 200 ps after each edge, times rising} -body {
    set points [pwl_points [strobe::clock 26e-9 2]]
    set second [expr {26e-9 + [strobe::interval 2]}]
    set times [lmap point $points {lindex $point 0}]
    set rising [expr {[lsort -real -unique $times] eq $times}]
    set first [llength [lmap time $times {expr {$time >= 26e-9 && $time <= 26.2001e-9 ? 1 : [continue]}}]]
    set later [llength [lmap time $times {
        expr {$time >= $second - 1e-15 && $time <= $second + 0.2001e-9 ? 1 : [continue]}}]]
    list $rising $first $later [llength $points]
} -result {1 52 52 209}

test precharge-1 {the filter's four nodes start at the run's means} -setup {
    stub spice::run {name body subs} {
        return {precharge_vdet 0.4415 precharge_sq 0.2334 precharge_mid 0.4136 precharge_pm 0.3269}
    }
} -body {
    split [strobe::precharge pre tx.sp] \n
} -cleanup unstub -result {{.ic v(vdet)=0.4415} {.ic v(xdet.sq)=0.2334} {.ic v(xdet.mid)=0.4136} {.ic v(xdet.pm)=0.3269}}

test precharge-2 {a missing mean fails} -setup {
    stub spice::run {name body subs} {return {precharge_vdet 0.4415 precharge_sq 0.2334}}
} -body {
    strobe::precharge pre tx.sp
} -cleanup unstub -returnCodes error -match glob -result {figure precharge_mid was not measured}

test precharge-3 {a mean outside the supply fails} -setup {
    stub spice::run {name body subs} {
        return {precharge_vdet 0.4415 precharge_sq 0.2334 precharge_mid 0.9 precharge_pm 0.3269}
    }
} -body {
    strobe::precharge pre tx.sp
} -cleanup unstub -returnCodes error -match glob -result {precharge of xdet.mid*outside the supply}

test decisions-1 {a code beyond the DAC's end fails before any run} -body {
    strobe::decisions 0.1 63 1
} -returnCodes error -match glob -result {code 64 lies outside the DAC*}

test decisions-2 {the span must be a whole number of codes} -body {
    strobe::decisions 0.1 49 0
} -returnCodes error -match glob -result {span 0 is not*}

test clock-3 {a given interval sets the edges, 32 ns as the logic strobes} -body {
    set points [pwl_points [strobe::clock 26e-9 16 32e-9]]
    list [near [pwl_at $points 58.025e-9] 0.35 1e-9] [near [pwl_at $points 506.025e-9] 0.35 1e-9] \
        [near [pwl_at $points 57.9e-9] 0.0 1e-9]
} -result {1 1 1}

test offsets-1 {one span either side, with the center when asked} -body {
    set plain [strobe::offsets 2]
    set strobe::with_center 1
    list $plain [strobe::offsets 1]
} -cleanup {set strobe::with_center 0} -result {{-2 2} {-1 0 1}}

# stubs for the runs of strobe::start, which log what they start
proc stub_runs {} {
    set ::log {}
    stub bench::measured {step key} {
        return [dict get {pdet_settle_ns 19.4 pdet_launch_200_mvppd 350.0 pdet_vref_v 0.4417
                          agc_code 50} $key]
    }
    stub spice::python {args} {
        if {[lindex $args 2] eq "tx"} {
            set out [open [lindex $args [expr {[lsearch $args --out] + 1}]] w]
            puts $out "* transmitters"
            close $out
            lappend ::log "tx [lindex $args end-1]"
            return ""
        }
        lappend ::log decisions
        return $::decided
    }
    stub strobe::precharge {name txfile} {return ".ic v(vdet)=0.44"}
    stub spice::start {name body subs} {
        lappend ::log "start $name [dict get $subs stop]"
        file mkdir [file dirname [dict get $subs out]]
        set out [open [dict get $subs out] w]
        puts $out "time v(vdet)"
        close $out
        return [list $name [file dirname [dict get $subs out]]]
    }
    stub spice::finish {run} {
        lappend ::log "finish [lindex $run 0]"
        return {}
    }
}

set decided {
too_large_c49 = 0
count_c49 = 3
p_too_large_c49 = 0
too_large_c51 = 3
count_c51 = 3
p_too_large_c51 = 1
margin_mv_c49 = -4.98
margin_mv_c51 = 2.74
flip_code = 51
flip_distance = 1
monotonic = 1
}

test start-1 {both codes start at once, first strobe 1.3 times the settling, three decisions} -setup {
    stub_runs
} -body {
    set strobe [strobe::start 0.1 50 {-1 1}]
    list [dict get $strobe codes] [format %.3g [dict get $strobe first_edge]] \
        [dict get $strobe count] $::log
} -cleanup unstub -result {{49 51} 2.6e-08 3 {{tx tx=0:0.1} {start strobe_100_c49 96.2333n} {start strobe_100_c51 96.2333n}}}

test start-2 {past the limit a run starts as an earlier one ends} -setup {
    stub_runs
} -body {
    set strobe [strobe::start 0.1 50 {-1 1} sweep 16 32e-9 1]
    set ::log [lrange $::log 1 end]
    strobe::finish $strobe
    set ::log
} -cleanup unstub -result {{start sweep_100_c49 508.5n} {finish sweep_100_c49} {start sweep_100_c51 508.5n} {finish sweep_100_c51} decisions}

test start-3 {offsets that are not rising fail before any run} -setup {
    stub_runs
} -body {
    strobe::start 0.1 50 {1 -1}
} -cleanup unstub -returnCodes error -match glob -result {offsets 1 -1 are not distinct*}

test finish-1 {figures carry the flip, its distance and each code's margin} -setup {
    stub_runs
} -body {
    set result [strobe::finish [strobe::start 0.1 50 {-1 1}]]
    list [dict get $result too_large] [dict get $result margins_mv] [dict get $result flip_code] \
        [dict get $result flip_distance]
} -cleanup unstub -result {{0 3} {-4.98 2.74} 51 1}

test finish-2 {a code that the measurement did not report fails} -setup {
    stub_runs
    set saved $decided
    set decided [string map {margin_mv_c51 other} $decided]
} -body {
    strobe::finish [strobe::start 0.1 50 {-1 1}]
} -cleanup {
    unstub
    set decided $saved
} -returnCodes error -match glob -result {figure margin_mv_c51 was not measured}

test flip-1 {the lane's check runs around the code trained at 100 mVppd} -setup {
    stub_runs
} -body {
    set output [lane::flip_finish [lane::flip_start]]
    list [dict get $output agc_flip_codes] [lrange $::log 1 2]
} -cleanup unstub -result {1 {{start strobe_100_c49 96.2333n} {start strobe_100_c51 96.2333n}}}

test flip-2 {a launch that no PRBS7 run trains at fails} -setup {
    stub_runs
    set lane::strobe_launch 0.2
} -body {
    lane::flip_start
} -cleanup {
    unstub
    set lane::strobe_launch 0.1
} -returnCodes error -match glob -result {no PRBS7 run trains at*}

test sweep-1 {without SUNWARD_STROBE_SWEEP the sweep starts nothing} -setup {
    stub_runs
    unset -nocomplain ::env(SUNWARD_STROBE_SWEEP)
} -body {
    list [strobe::sweep] $::log
} -cleanup unstub -result {{} {}}

test sweep-2 {the sweep strobes every 32 ns at seven codes, four at once} -setup {
    stub_runs
    set ::env(SUNWARD_STROBE_SWEEP) 1
    stub strobe::finish {strobe} {
        return [list [dict get $strobe codes] [dict get $strobe count] \
            [llength [dict get $strobe started]]]
    }
} -body {
    list [strobe::sweep] [lindex $::log 1]
} -cleanup {
    unstub
    unset ::env(SUNWARD_STROBE_SWEEP)
} -result {{{47 48 49 50 51 52 53} 16 4} {start sweep_100_c47 508.5n}}

file delete -force $runs
cleanupTests
