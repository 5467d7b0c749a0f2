#!/usr/bin/env tclsh
# sunward-rx command benches

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib bench.tcl]
foreach file [lsort [glob -nocomplain [file join $here blocks *.tcl]]] {
    source $file
}

set mode [lindex $argv 0]
if {$mode ni {blocks lane offset systematic law eye}} {
    puts stderr "usage: rxbench.tcl blocks|lane|offset|systematic|law|eye"
    exit 2
}

if {[catch {
    spice::context
    if {$mode eq "lane"} {
        # the lane measures again only the blocks that its model is built from
        bench::run_steps blocks {channel vga ctle summer trim slicer pdet model_ac model_noise model_limit model_large model}
        bench::run_steps lane
    } else {
        bench::run_steps $mode
    }

    # report what the bench cost, its ngspice runs included
    exec true
    spice::report bench_cpu_s [spice::process_cpu_seconds]
} message options]} {
    puts stderr "rxbench $mode: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
exit 0
