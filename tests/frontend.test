# Tests of the front-end bench's own procedures

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches blocks frontend.tcl]
set work [makeDirectory frontend_work]
dict set spice::ctx dir $work

# stand-in for spice::run that fails its first call with the given log
proc stub_runs {first_log} {
    set ::bodies {}
    set ::first_log $first_log
    rename ::spice::run ::saved_spice_run
    proc ::spice::run {name body {subs {}}} {
        lappend ::bodies $body
        if {[llength $::bodies] == 1} {
            file mkdir [file join $::work $name]
            set out [open [file join $::work $name run.log] w]
            puts $out $::first_log
            close $out
            error "ngspice reported a fault in $name"
        }
        return {pdet_vdet_200_v 0.3}
    }
}

proc unstub_runs {} {
    rename ::spice::run {}
    rename ::saved_spice_run ::spice::run
}

set deck "* detector\ntran 2p {{stop}} 0 8p\nmeas tran x avg v(a)\n"

test pdet-run-1 {a time-step stop reruns once at half the step limit} -setup {
    stub_runs "doAnalyses: TRAN:  Timestep too small; time = 8.03e-09"
} -body {
    list [frontend::pdet_run pdet $deck] [llength $::bodies] \
        [regexp -line {^tran 2p \{\{stop\}\} 0 4p$} [lindex $::bodies 1]]
} -cleanup unstub_runs -result {{pdet_vdet_200_v 0.3} 2 1}

test pdet-run-2 {any other fault fails at once} -setup {
    stub_runs "Error: The operating point could not be simulated successfully."
} -body {
    frontend::pdet_run pdet $deck
} -cleanup unstub_runs -returnCodes error -result {ngspice reported a fault in pdet}

test pdet-run-3 {a deck without a step limit is not rerun} -setup {
    stub_runs "doAnalyses: TRAN:  Timestep too small; time = 8.03e-09"
} -body {
    catch {frontend::pdet_run pdet "* detector\ntran 2p {{stop}}\n"}
    llength $::bodies
} -cleanup unstub_runs -result 1

removeDirectory frontend_work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
