# Tests of the model's bench steps

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches blocks model.tcl]

test excess-1 {a large swing of exactly ratio times the small one gives 0 dB} -body {
    format %.4f [model::power_excess_db 0.08 0.0 0.01 0.0 8.0]
} -result 0.0000

test excess-2 {the mean of each swing is taken out before the ratio} -body {
    # rms 0.1 over a mean of 0.06 leaves 0.08; rms 0.005 over 0.003 leaves 0.004
    format %.3f [model::power_excess_db 0.1 0.06 0.005 0.003 10.0]
} -result 6.021

test excess-3 {a compressed large swing gives a negative excess} -body {
    expr {[model::power_excess_db 0.04 0.0 0.01 0.0 8.0] < -5.9}
} -result 1

test excess-4 {no swing fails} -body {
    model::power_excess_db 0.01 0.01 0.01 0.0 8.0
} -returnCodes error -result {no swing at vga2's output}

test excess-5 {a garbled figure fails} -body {
    model::power_excess_db 0.08 nan? 0.01 0.0 8.0
} -returnCodes error -match glob -result {not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
