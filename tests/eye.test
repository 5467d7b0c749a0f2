# Tests of the eye bench's code search

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches blocks eye.tcl]

# A law of 0.5 dB a code from -10 dB, rippled by 0.1 dB, that notes each code it runs
proc law {code} {
    lappend ::asked $code
    return [expr {-10.0 + 0.5 * $code + 0.1 * sin($code)}]
}

proc straight {code} {
    return [expr {-10.0 + 0.5 * $code}]
}

# The nearest code from the whole table, ties to the lower code
proc nearest_in_table {need gain} {
    set best 0
    for {set code 1} {$code < 64} {incr code} {
        if {abs([$gain $code] - $need) < abs([$gain $best] - $need)} {
            set best $code
        }
    }
    return $best
}

test code-1 {every need gives the table's nearest code, in at most seven codes} -body {
    set misses {}
    set most 0
    for {set step 0} {$step < 260} {incr step} {
        set need [expr {-11.0 + 0.13 * $step}]
        set ::asked {}
        set found [eye::nearest_code $need law]
        set most [expr {max($most, [llength [lsort -unique $::asked]])}]
        if {$found != [nearest_in_table $need law]} {
            lappend misses $need
        }
    }
    list $misses [expr {$most <= 7}]
} -result {{} 1}

test code-2 {known codes on a straight law, ties to the lower code} -body {
    list [eye::nearest_code 3.2 straight] [eye::nearest_code 3.3 straight] \
        [eye::nearest_code 3.25 straight] [eye::nearest_code 3.0 straight]
} -result {26 27 26 26}

test code-3 {a need beyond either end of the law takes that end} -body {
    list [eye::nearest_code 30.0 straight] [eye::nearest_code -20.0 straight]
} -result {63 0}

test code-4 {a falling law fails} -body {
    proc falling {code} {expr {10.0 - 0.5 * $code}}
    eye::nearest_code 3.0 falling
} -returnCodes error -match glob -result {the gain law does not rise*}

test code-5 {a garbled or missing gain fails} -body {
    proc garbled {code} {return nan}
    proc missing {code} {return ""}
    list [catch {eye::nearest_code 3.0 garbled} first] $first \
        [catch {eye::nearest_code 3.0 missing} second] $second
} -result {1 {gain at code 32 is not a finite number: nan} 1 {gain at code 32 is not a finite number: }}

test code-6 {the search starts at the middle code, where the bench takes the pads' level} -body {
    set ::asked {}
    eye::nearest_code 5.0 law
    lindex $::asked 0
} -result 32

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
