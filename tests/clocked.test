# Tests of the level DAC figures of the clocked bench

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches blocks clocked.tcl]
source [file join $here .. benches blocks lane.tcl]
set root [file dirname $here]

# replace a bench procedure for one test, keeping the original
set stubbed {}
proc stub {name arguments body} {
    if {$name ni $::stubbed} {
        lappend ::stubbed $name
        rename ::$name ::saved_[string map {:: _} $name]
    }
    proc ::$name $arguments $body
}

# put back every replaced procedure
proc unstub {} {
    foreach name $::stubbed {
        rename ::$name {}
        rename ::saved_[string map {:: _} $name] ::$name
    }
    set ::stubbed {}
}

# levels of a straight string, in mV
proc straight {step} {
    set levels {}
    for {set code 0} {$code < 32} {incr code} {
        lappend levels [expr {$code * $step}]
    }
    return $levels
}

puts "clocked.test: level figures from a known string and thresholds"

test level-1 {gain, step, top and zero from the two thresholds} -setup {
    stub clocked::level {} {return [list [straight 7.0] 0.54]}
    stub clocked::thresholds {probe level} {return [dict create 0 0.002 16 0.114]}
} -body {
    set result [clocked::error_level]
    list [format %.4f [dict get $result error_slicer_ref_gain]] \
        [format %.3f [dict get $result level_dac_lsb_mv]] \
        [format %.3f [dict get $result level_dac_max_mv]] \
        [format %.3f [dict get $result level_dac_zero_mv]] \
        [dict get $result level_dac_monotonic] [dict get $result level_dac_cm_v]
} -cleanup unstub -result {1.0000 7.000 219.000 2.000 1 0.54}

test level-2 {a level pair of half the gain shows as k of 0.5} -setup {
    stub clocked::level {} {return [list [straight 7.0] 0.54]}
    stub clocked::thresholds {probe level} {return [dict create 0 0.0 16 0.056]}
} -body {
    set result [clocked::error_level]
    list [format %.3f [dict get $result error_slicer_ref_gain]] \
        [format %.3f [dict get $result level_dac_lsb_mv]]
} -cleanup unstub -result {0.500 3.500}

test level-3 {the threshold search starts from the middle code's level in volts} -setup {
    stub clocked::level {} {return [list [straight 7.0] 0.54]}
    stub clocked::thresholds {probe level} {
        set ::seen [list $probe [format %.4f $level]]
        return [dict create 0 0.0 16 0.112]
    }
} -body {
    clocked::error_level
    set ::seen
} -cleanup unstub -result {16 0.1120}

test level-4 {a code below its neighbour is not monotonic} -setup {
    stub clocked::level {} {return [list [lreplace [straight 7.0] 12 12 76.0] 0.54]}
    stub clocked::thresholds {probe level} {return [dict create 0 0.0 16 0.112]}
} -body {
    dict get [clocked::error_level] level_dac_monotonic
} -cleanup unstub -result 0

test level-5 {a falling string fails} -setup {
    stub clocked::level {} {return [list [lreverse [straight 7.0]] 0.54]}
    stub clocked::thresholds {probe level} {return [dict create 0 0.0 16 0.112]}
} -body {
    clocked::error_level
} -cleanup unstub -returnCodes error -match glob -result {level DAC span is not positive*}

test level-6 {a threshold that falls as the level rises is not monotonic} -setup {
    stub clocked::level {} {return [list [straight 7.0] 0.54]}
    stub clocked::thresholds {probe level} {return [dict create 0 0.01 16 -0.1]}
} -body {
    dict get [clocked::error_level] level_dac_monotonic
} -cleanup unstub -result 0

test level-7 {a code missing from the DC run fails} -setup {
    stub spice::run {name body {subs {}}} {
        set figures {}
        for {set code 0} {$code < 32} {incr code} {
            if {$code != 5} {
                dict set figures level_c$code [expr {$code * 7.0}]
            }
        }
        dict set figures level_cm_c31 0.54
        return $figures
    }
    stub spice::get {key} {expr {$key eq "root" ? $::root : "/nonexistent"}}
} -body {
    clocked::level
} -cleanup unstub -returnCodes error -result {figure level_c5 was not measured}

puts "clocked.test: the first pass spans half to one and a half times the level at the summer"

test thresholds-1 {first-pass staircase at the middle code from its level over the summer's gain} -setup {
    set bench::measured [dict create summer [dict create summer_in_cm_v 0.5 summer_gain 2.0]]
    set ::specs {}
    stub spice::run {name body {subs {}}} {return {}}
    stub spice::get {key} {expr {$key eq "root" ? $::root : "/nonexistent"}}
    stub clocked::measure {args} {
        lappend ::specs [lsearch -all -inline -glob $args threshold_c16=*]
        return [dict create threshold_c0 0.0 threshold_c16 0.056 threshold_c0_seen 0.001 \
            threshold_c16_seen 0.121]
    }
} -body {
    set found [clocked::thresholds 16 0.112]
    lassign [split [lindex $::specs 0 0] ,] - low step count carried
    list [format %.4f $low] [format %.4f [expr {$low + ($count - 1) * $step}]] $carried \
        [format %.4f [dict get $found 16]] [format %.4f [dict get $found 0]]
} -cleanup unstub -result {0.0280 0.0840 sum1 0.1210 0.0010}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
