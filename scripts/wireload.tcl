# Lane and offset benches with every wire load doubled

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set jobs 3
set cwire 0.3e-15
set corners {tt ss ff}
set benches {lane offset}
set results doc/results/wire_load.txt
foreach {option value} $argv {
    switch -- $option {
        --jobs {set jobs $value}
        --corners {set corners [split $value ,]}
        --benches {set benches [split $value ,]}
        --results {set results $value}
        default {
            puts stderr "usage: wireload.tcl ?--jobs N? ?--corners tt,ss,ff? ?--benches lane,offset? ?--results FILE?"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "wireload: --jobs $jobs is not a positive whole number"
    exit 2
}

# figures the study compares, with the 630 mVppd suffix where the lane has one
set figures {
    lane {eye_height_mv eye_width_ui eye_height_even_mv eye_height_odd_mv eye_width_even_ui
          eye_width_odd_ui bit_errors bits_compared eye_height_mv_630 eye_width_ui_630
          bit_errors_630 bits_compared_630 lane_agc_code lane_tap_code lane_elev_code
          lane_agc_code_630 model_eye_error_pct stat_eye_height_mv timing_margin_ui
          energy_pj_per_bit agc_flip_codes lane_cpu_s_per_bit}
    offset {offset_3sigma_mv samples offset_mean_mv offset_sigma_mv offset_nominal_mv}
}

set started [clock seconds]
proc elapsed {} {
    set seconds [expr {[clock seconds] - $::started}]
    return [format "%3d:%02d" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# Queue one signoff sim a bench and corner
set queue {}
foreach bench $benches {
    if {![dict exists $figures $bench]} {
        puts stderr "wireload: no figures are listed for the bench $bench"
        exit 2
    }
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
file mkdir build/wireload
set running {}
set done {}

proc command {bench corner} {
    return [list signoff sim signoff/lane.toml $bench --corner $corner \
        --at cwire=$::cwire --out build/wireload/$bench-$corner]
}

proc launch {bench corner} {
    global running
    set report [open build/wireload/$bench-$corner.report w]
    set pipe [open |[concat [command $bench $corner] [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ended $pipe $report $bench $corner]
    dict set running $pipe [list $bench $corner [clock seconds]]
    puts "wireload [elapsed]: $bench at $corner started"
    flush stdout
}

proc ended {pipe report bench corner} {
    global running done finished
    puts -nonewline $report [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $report
    fconfigure $pipe -blocking 1
    set code [expr {[catch {close $pipe}] ? 1 : 0}]
    set took [expr {[clock seconds] - [lindex [dict get $running $pipe] 2]}]
    dict unset running $pipe
    lappend done [list $bench $corner $code $took]
    puts "wireload [elapsed]: $bench at $corner ended with exit $code after [expr {$took / 60}] minutes"
    flush stdout
    set finished 1
}

# Run the queue, jobs at once
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        launch {*}[lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait finished
}

# Read a bench's printed figures from its command log
proc printed {bench corner} {
    set logs [glob -nocomplain build/wireload/$bench-$corner/spec/$bench/*/command.log]
    if {[llength $logs] != 1} {
        return {}
    }
    set in [open [lindex $logs 0] r]
    set text [read $in]
    close $in
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Write the results, failures too
set commit [string trim [exec git rev-parse HEAD]]
set dirty [expr {[string length [string trim [exec git status --porcelain --untracked-files=no]]] ? " (with uncommitted changes)" : ""}]
file mkdir [file dirname $results]
set out [open $results w]
puts $out "# Every wire load doubled (cwire $cwire F), schematic transistors"
puts $out "# Written by scripts/wireload.tcl (make wireload) at commit $commit$dirty."
puts $out "# The lane's figures come from its PRBS7 runs on transistors (bits_compared"
puts $out "# bits each) and its model, the offset's from its mismatch samples."
set failed 0
foreach entry [lsort -index 1 [lsort -index 0 $done]] {
    lassign $entry bench corner code took
    set values [printed $bench $corner]
    puts $out ""
    puts $out "\[$bench $corner\]"
    puts $out "command = [command $bench $corner]"
    puts $out "exit = $code"
    puts $out "minutes = [format %.1f [expr {$took / 60.0}]]"
    foreach name [dict get $figures $bench] {
        if {[dict exists $values $name]} {
            puts $out "$name = [dict get $values $name]"
        } else {
            puts $out "$name = not printed"
            set failed 1
        }
    }
    if {$code != 0} {
        set failed 1
    }
    # signoff's verdict on each row
    set in [open build/wireload/$bench-$corner.report r]
    set report [read $in]
    close $in
    foreach line [split $report \n] {
        if {[regexp {^row } $line]} {
            puts $out "signoff: [string trim $line]"
        }
    }
}
close $out
puts "wireload [elapsed]: wrote $results"
exit $failed
