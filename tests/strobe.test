# Tests of the strobe bench's own procedures

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches blocks frontend.tcl]
source [file join $here .. benches blocks strobe.tcl]
dict set spice::ctx root [file dirname $here]
dict set spice::ctx vdd 0.7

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

cleanupTests
