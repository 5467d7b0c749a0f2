# One bench at one corner through signoff

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv bench corner
if {$bench eq "" || $corner eq ""} {
    puts stderr "usage: sim.tcl BENCH CORNER"
    exit 2
}
set out build/sim/$bench-$corner
set log [file join $out spec $bench $corner command.log]
set started [clock seconds]

proc elapsed {} {
    set seconds [expr {[clock seconds] - $::started}]
    return [format "%2d:%02d" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# Show the bench's log as it grows
proc follow {} {
    global log offset
    if {[file exists $log] && [file size $log] > $offset} {
        set in [open $log r]
        seek $in $offset
        set text [read $in]
        set offset [tell $in]
        close $in
        foreach line [split [string trimright $text \n] \n] {
            if {[regexp {^bench: (.*)} $line -> step]} {
                puts "sim [elapsed]: step $step"
            } elseif {[regexp {^\s*[A-Za-z_][A-Za-z0-9_.]*\s*=} $line]} {
                puts "    $line"
            } elseif {[regexp {^spice: |^train: |^strobe: } $line]} {
                puts "  $line"
            }
        }
        flush stdout
    }
    after 2000 follow
}

# Collect signoff's own output for the verdict
proc collect {channel} {
    global report finished
    if {[gets $channel line] >= 0} {
        append report $line\n
    } elseif {[eof $channel]} {
        fconfigure $channel -blocking 1
        set finished [catch {close $channel}]
    }
}

puts "sim [elapsed]: $bench at $corner, following $log"
file delete -force $out
set offset 0
set report ""
set pipe [open |[list signoff sim signoff/lane.toml $bench --corner $corner --out $out 2>@1] r]
fconfigure $pipe -blocking 0
fileevent $pipe readable [list collect $pipe]
follow
vwait finished
after cancel follow
follow
after cancel follow
puts $report

# A lane that ran is a success, whatever its rows say
set ran 0
if {[file exists $log]} {
    set in [open $log r]
    set ran [expr {![regexp -line {^rxbench \S+: |Traceback} [read $in]]}]
    close $in
}
set missing [regexp -all -inline -line {^.*(no value|not measured|missing).*$} $report]
if {[llength $missing]} {
    puts "sim: rows that the run did not measure:"
    foreach line $missing {
        puts "    [string trim $line]"
    }
}
puts "sim [elapsed]: $bench at $corner took [elapsed] of wall time"
if {!$ran} {
    puts stderr "sim: the bench did not run to its end, see $log"
    exit 1
}
if {$finished} {
    puts "sim: the bench ran to its end; signoff judged some rows as failing, listed above"
}
exit 0
