# Tests of the bench library

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib bench.tcl]

test figures-1 {name = number lines, last value wins} -body {
    spice::figures "gain_db = 3.5\nnoise\nGain_dB = -1.25e-1\nbw = 1.2e10\n"
} -result {gain_db -1.25e-1 bw 1.2e10}

test figures-2 {garbled values are not figures} -body {
    spice::figures "gain = nan\nbw = 12 GHz\nx = \n= 4\n"
} -result {}

test need-1 {a missing figure fails} -body {
    spice::need {a 1} a b
} -returnCodes error -result {figure b was not measured}

test need-2 {figures come back in the order asked} -body {
    spice::need {a 1 b 2} b a
} -result {2 1}

test log-1 {a timestep failure voids the run} -body {
    spice::check_log deck "doAnalyses: TRAN:  Timestep too small; time = 1e-9" run.log
} -returnCodes error -match glob -result {ngspice reported a fault in deck*}

test log-2 {a failed measure voids the run} -body {
    spice::check_log deck "meas tran tdelay failed!" run.log
} -returnCodes error -match glob -result {*failed*}

test log-4 {a stepping method that fails on the way is only a warning} -body {
    spice::check_log deck "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: singular matrix:  check node a\n" run.log
} -result {}

test log-5 {an operating point that fails in the end voids the run} -body {
    spice::check_log deck "Warning: source stepping failed\nError: The operating point could not be simulated successfully." run.log
} -returnCodes error -match glob -result {*operating point could not be simulated*}

test log-6 {a measure that fails voids the run} -body {
    spice::check_log deck " meas tran tdelay when v(a)=0.35 rise=1 failed!" run.log
} -returnCodes error -match glob -result {*failed!*}

test log-3 {a clean log passes} -body {
    spice::check_log deck "Circuit: deck\ngain = 2\n" run.log
} -result {}

test report-1 {a figure must be a number} -body {
    spice::report gain abc
} -returnCodes error -result {figure gain is not a number: abc}

test report-2 {figures print as name = number} -body {
    spice::report gain_db -3.25
} -output "gain_db = -3.25\n"

test context-1 {benches run only under signoff} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
} -body {
    spice::context
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

test measured-1 {a later step reads an earlier step's figure} -setup {
    bench::register blocks 1 first {dict create gain 2}
    bench::run_steps blocks
} -body {
    bench::measured first gain
} -result 2

test measured-2 {a figure never measured fails} -body {
    bench::measured first bw
} -returnCodes error -result {step first did not measure bw}

test steps-1 {a stage runs only the steps named, in order} -setup {
    set bench::steps {}
    set ::order {}
    bench::register blocks 20 late {lappend ::order late; dict create}
    bench::register blocks 10 early {lappend ::order early; dict create}
    bench::register blocks 15 skipped {lappend ::order skipped; dict create}
} -body {
    bench::run_steps blocks {late early}
    set ::order
} -result {early late}

# write a run folder with a cpu file of the given text
proc cpu_run {text} {
    set dir [makeDirectory cpu_run]
    if {$text ne ""} {
        set out [open [file join $dir cpu] w]
        puts -nonewline $out $text
        close $out
    }
    return [list deck $dir]
}

test cpu-1 {a run's CPU time is the children's user and system time} -body {
    spice::cpu_seconds [cpu_run "0m0.004000s 0m0.002000s\n1m2.500000s 0m0.500000s\n"]
} -cleanup {removeDirectory cpu_run} -result 63.0

test cpu-2 {a run without its times fails} -body {
    spice::cpu_seconds [cpu_run ""]
} -cleanup {removeDirectory cpu_run} -returnCodes error -match glob -result {deck has no CPU time*}

test cpu-3 {garbled times fail} -body {
    spice::cpu_seconds [cpu_run "0m0.004000s 0m0.002000s\n62.5 0.5\n"]
} -cleanup {removeDirectory cpu_run} -returnCodes error -match glob -result {deck: unreadable CPU time*}

test log-text-1 {a run's log is read by its name, and a run without one reads empty} -setup {
    set dir [makeDirectory log_text]
    dict set spice::ctx dir $dir
    file mkdir [file join $dir deck]
    set out [open [file join $dir deck run.log] w]
    puts -nonewline $out "Timestep too small"
    close $out
} -body {
    list [spice::log_text deck] [spice::log_text other]
} -cleanup {removeDirectory log_text} -result {{Timestep too small} {}}

test cpu-1 {process CPU sums own and reaped children's user and system ticks} -setup {
    set path [makeFile "4242 (tcl sh) S 1 2 3 4 5 6 7 8 9 10 250 30 1200 20 20 0 1" stat_known]
} -body {
    spice::process_cpu_seconds $path
} -cleanup {removeFile stat_known} -result 15.0

test cpu-2 {a garbled process status fails} -setup {
    set path [makeFile "4242 tclsh S 1 2 3" stat_garbled]
} -body {
    spice::process_cpu_seconds $path
} -cleanup {removeFile stat_garbled} -returnCodes error -match glob -result {unreadable process status*}

test cpu-3 {this process reads a plausible figure} -body {
    expr {[spice::process_cpu_seconds] >= 0}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
