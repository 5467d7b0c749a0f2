# Batches of signoff sim runs

namespace eval batch {
    variable tag batch
    variable started [clock seconds]
    variable jobs 2
    variable running {}
    variable done {}
    variable finished 0
}

# Name the batch and its number of runs at once
proc batch::setup {name count} {
    variable tag $name
    variable jobs $count
    variable started [clock seconds]
    if {![string is integer -strict $count] || $count < 1} {
        puts stderr "$name: --jobs $count is not a positive whole number"
        exit 2
    }
}

proc batch::elapsed {} {
    variable started
    set seconds [expr {[clock seconds] - $started}]
    return [format "%3d:%02d" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

proc batch::say {text} {
    variable tag
    puts "$tag [elapsed]: $text"
    flush stdout
}

# Start one run; its output goes to REPORT
proc batch::launch {key command report} {
    variable running
    set file [open $report w]
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list batch::ended $pipe $file $key]
    dict set running $pipe [list $key [clock seconds]]
    say "[join $key { at }] started"
}

proc batch::ended {pipe file key} {
    variable running
    variable done
    variable finished
    puts -nonewline $file [read $pipe]
    if {![eof $pipe]} {
        return
    }
    close $file
    fconfigure $pipe -blocking 1
    set code [expr {[catch {close $pipe}] ? 1 : 0}]
    set took [expr {[clock seconds] - [lindex [dict get $running $pipe] 1]}]
    dict unset running $pipe
    lappend done [list $key $code $took]
    say "[join $key { at }] ended with exit $code after [expr {$took / 60}] minutes"
    set finished 1
}

# Run a queue of {key command report} entries, jobs at once
proc batch::run {queue} {
    variable running
    variable jobs
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            launch {*}[lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait batch::finished
    }
}

# Exit code and minutes of a finished run, or an empty list
proc batch::outcome {key} {
    variable done
    foreach entry $done {
        if {[lindex $entry 0] eq $key} {
            return [lrange $entry 1 2]
        }
    }
    return {}
}

# Figures that a bench printed in its command log under FOLDER
proc batch::printed {folder bench} {
    set logs [glob -nocomplain $folder/spec/$bench/*/command.log]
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

# signoff's verdict lines on the rows, from a run's output
proc batch::rows {report} {
    set in [open $report r]
    set text [read $in]
    close $in
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^row } $line]} {
            lappend lines [string trim $line]
        }
    }
    return $lines
}

# Commit of the working tree, marked when it has uncommitted changes
proc batch::commit {} {
    set commit [string trim [exec git rev-parse HEAD]]
    if {[string length [string trim [exec git status --porcelain --untracked-files=no]]]} {
        append commit " (with uncommitted changes)"
    }
    return $commit
}

# Write one run's section: command, exit, minutes and the listed figures
# A run that this batch did not start, an earlier one, has no exit or minutes.
# Returns 1 when the run left a figure out; the caller judges the exit code.
proc batch::section {out title command key folder bench figures} {
    set values [printed $folder $bench]
    set failed 0
    puts $out ""
    puts $out "\[$title\]"
    puts $out "command = $command"
    if {[llength [outcome $key]]} {
        lassign [outcome $key] code took
        puts $out "exit = $code"
        puts $out "minutes = [format %.1f [expr {$took / 60.0}]]"
    }
    foreach figure $figures {
        if {[dict exists $values $figure]} {
            puts $out "$figure = [dict get $values $figure]"
        } else {
            puts $out "$figure = not printed"
            set failed 1
        }
    }
    return $failed
}
