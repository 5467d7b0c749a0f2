#!/usr/bin/env tclsh
# rx_logic through the stock OpenROAD flow

set root [file dirname [file dirname [file normalize [info script]]]]
set run [file normalize [file join $root build flow]]
if {[llength $argv] > 0} {
    set run [file normalize [lindex $argv 0]]
}
set target finish
if {[llength $argv] > 1} {
    set target [lindex $argv 1]
}
if {$target ni {synth floorplan place cts route finish}} {
    puts stderr "flow: unknown target $target; give one of synth floorplan place cts route finish"
    exit 1
}

# Keep every output out of the kit and out of the sources
if {![info exists ::env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 1
}
set flow_home [file normalize $::env(FLOW_HOME)]
proc inside {path folder} {
    return [expr {[string first $folder/ $path/] == 0}]
}
if {[inside $run $flow_home]} {
    puts stderr "flow: refusing run folder $run inside FLOW_HOME"
    exit 1
}
if {[inside $run $root] && ![inside $run [file join $root build]]} {
    puts stderr "flow: refusing run folder $run among the sources; use one under build"
    exit 1
}
file mkdir $run

# Run every stage up to the target, by default the routed and streamed layout
# The flow stops at finish at the latest. Its make lvs fails as installed, so
# it is not run.
set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$run NUM_CORES=2 $target]
puts "flow: [join $command]"
flush stdout
if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
    puts stderr "flow: make stopped: $message"
    exit 1
}
puts "flow: results in [file join $run results asap7 rx_logic base]"
