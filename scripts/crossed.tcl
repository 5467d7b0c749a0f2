# Model and lane at the crossed corners

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set jobs 2
set benches {blocks lane}
set results doc/results/crossed.txt

# name, corner and settings of each crossing of the design note "Crossed corners"
set crossings {
    ss_cold     {ss {temp=-40 vdd=0.665 rscale=1.2 cscale=1.1}}
    ff_hot      {ff {temp=105 vdd=0.665 rscale=0.8 cscale=0.9}}
    ff_hot_hv   {ff {temp=105 vdd=0.735 rscale=0.8 cscale=0.9}}
    ss_passives {ss {temp=105 vdd=0.665 rscale=0.8 cscale=0.9}}
    ff_passives {ff {temp=-40 vdd=0.735 rscale=1.2 cscale=1.1}}
}
set names [dict keys $crossings]

foreach {option value} $argv {
    switch -- $option {
        --jobs {set jobs $value}
        --crossings {set names [split $value ,]}
        --benches {set benches [split $value ,]}
        --results {set results $value}
        default {
            puts stderr "usage: crossed.tcl ?--jobs N? ?--crossings [join [dict keys $crossings] ,]?\
                ?--benches blocks,lane? ?--results FILE?"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossed: --jobs $jobs is not a positive whole number"
    exit 2
}
foreach name $names {
    if {![dict exists $crossings $name]} {
        puts stderr "crossed: no crossing is named $name"
        exit 2
    }
}
foreach bench $benches {
    if {$bench ni {blocks lane}} {
        puts stderr "crossed: the bench $bench is not blocks or lane"
        exit 2
    }
}

# figures each bench's section of the results gives
set figures {
    blocks {vga_gain_range_db vga_max_step_db stat_eye_height_mv timing_margin_ui agc_settle_us}
    lane {bit_errors bits_compared bit_errors_630 bits_compared_630 stat_eye_height_mv
          timing_margin_ui}
}

set started [clock seconds]
proc elapsed {} {
    set seconds [expr {[clock seconds] - $::started}]
    return [format "%3d:%02d" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

proc command {bench name} {
    lassign [dict get $::crossings $name] corner settings
    set line [list signoff sim signoff/lane.toml $bench --corner $corner]
    foreach setting $settings {
        lappend line --at $setting
    }
    return [concat $line [list --out build/crossed/$bench-$name]]
}

proc launch {bench name} {
    global running
    set report [open build/crossed/$bench-$name.report w]
    set pipe [open |[concat [command $bench $name] [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ended $pipe $report $bench $name]
    dict set running $pipe [list $bench $name [clock seconds]]
    puts "crossed [elapsed]: $bench at $name started"
    flush stdout
}

proc ended {pipe report bench name} {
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
    lappend done [list $bench $name $code $took]
    puts "crossed [elapsed]: $bench at $name ended with exit $code after [expr {$took / 60}] minutes"
    flush stdout
    set finished 1
}

# Run a queue of bench and crossing pairs, jobs at once
proc run_queue {queue} {
    global running jobs
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            launch {*}[lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait finished
    }
}

# Read a bench's printed figures from its command log
proc printed {bench name} {
    set logs [glob -nocomplain build/crossed/$bench-$name/spec/$bench/*/command.log]
    if {[llength $logs] != 1} {
        return {}
    }
    set in [open [lindex $logs 0] r]
    set text [read $in]
    close $in
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> figure value]
                && [string is double -strict $value]} {
            dict set values $figure $value
        }
    }
    return $values
}

# Shorten a row's verdict that names no figure to the row and the crossing
proc verdict {line} {
    set line [string trim $line]
    if {[regexp {^(row \S+, not measured): .*? at (.+?), no line} $line -> head where]} {
        return "$head at $where"
    }
    return $line
}

file mkdir build/crossed
set running {}
set done {}

# Run the model's bench at every crossing
if {"blocks" in $benches} {
    set queue {}
    foreach name $names {
        lappend queue [list blocks $name]
    }
    run_queue $queue
}

# Run the lane once at the crossing with the smallest statistical eye
set worst {}
set lane_note {}
if {"lane" in $benches} {
    set smallest {}
    foreach name $names {
        set values [printed blocks $name]
        if {[dict exists $values stat_eye_height_mv]} {
            set eye [dict get $values stat_eye_height_mv]
            if {$smallest eq "" || $eye < $smallest} {
                set smallest $eye
                set worst $name
            }
        }
    }
    if {$worst eq ""} {
        set lane_note "not run, because no crossing printed a statistical eye"
        puts "crossed [elapsed]: lane $lane_note"
    } else {
        puts "crossed [elapsed]: the smallest statistical eye is [format %.1f $smallest] mV at $worst"
        run_queue [list [list lane $worst]]
    }
}

# Write the results, failures too
set commit [string trim [exec git rev-parse HEAD]]
set dirty [expr {[string length [string trim [exec git status --porcelain --untracked-files=no]]] ? " (with uncommitted changes)" : ""}]
file mkdir [file dirname $results]
set out [open $results w]
puts $out "# Crossed corners, schematic transistors"
puts $out "# Written by scripts/crossed.tcl (make crossed) at commit $commit$dirty."
puts $out "# The blocks figures come from the model that the blocks bench builds from the"
puts $out "# schematic's block figures, the lane's from its PRBS7 runs on transistors at"
puts $out "# 100 and 630 mVppd, at the crossing with the smallest statistical eye."
puts $out "# The capture rows are held at tt alone, so signoff counts them as not"
puts $out "# measured at every crossing."
set failed 0
set failures {}
foreach name $names {
    foreach bench {blocks lane} {
        set entry [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $done $bench] $name]
        if {![llength $entry]} {
            continue
        }
        lassign $entry - - code took
        lassign [dict get $crossings $name] corner settings
        set values [printed $bench $name]
        puts $out ""
        puts $out "\[$bench $name\]"
        puts $out "crossing = $corner [join $settings { }]"
        puts $out "command = [command $bench $name]"
        puts $out "exit = $code"
        puts $out "minutes = [format %.1f [expr {$took / 60.0}]]"
        foreach figure [dict get $figures $bench] {
            if {[dict exists $values $figure]} {
                puts $out "$figure = [dict get $values $figure]"
            } else {
                puts $out "$figure = not printed"
                set failed 1
            }
        }
        if {$code != 0} {
            set failed 1
        }

        # signoff's verdict on each row, the failed ones kept for the summary
        set in [open build/crossed/$bench-$name.report r]
        set report [read $in]
        close $in
        foreach line [split $report \n] {
            if {[regexp {^row } $line]} {
                puts $out "signoff: [verdict $line]"
                if {![string match "*, met *" $line]} {
                    lappend failures "$bench $name: [verdict $line]"
                }
            }
        }
    }
}
if {"lane" in $benches && $worst eq ""} {
    puts $out ""
    puts $out "\[lane\]"
    puts $out "exit = $lane_note"
    set failed 1
}

# list every row that failed at any crossing
puts $out ""
puts $out "\[failed rows\]"
if {[llength $failures]} {
    set failed 1
    foreach line $failures {
        puts $out $line
    }
} else {
    puts $out "none"
}
close $out
puts "crossed [elapsed]: wrote $results"
exit $failed
