# ngspice runner for the command benches

namespace eval spice {
    variable ctx {}
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
}

# Read the corner from signoff's environment
proc spice::context {} {
    variable ctx
    variable root
    foreach {key var} {
        header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR corner SIGNOFF_CORNER
        vdd SIGNOFF_VDD temp SIGNOFF_TEMP rscale SIGNOFF_RSCALE cscale SIGNOFF_CSCALE cwire SIGNOFF_CWIRE
    } {
        if {![info exists ::env($var)] || $::env($var) eq ""} {
            error "$var is not set: run this bench through signoff"
        }
        dict set ctx $key $::env($var)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $ctx $key]]} {
            error "cannot read [dict get $ctx $key]"
        }
    }
    dict set ctx root $root
    return $ctx
}

proc spice::get {key} {
    variable ctx
    return [dict get $ctx $key]
}

# Write a deck in its own folder and run it
# The body may use {{name}} placeholders from subs; header, netlist, root and the
# corner values are always available.
proc spice::run {name body {subs {}}} {
    return [spice::finish [spice::start $name $body $subs]]
}

# Write a deck and start ngspice on it in the background
# A run's shell writes ngspice's exit status to the file status when it ends.
proc spice::start {name body {subs {}}} {
    variable ctx
    variable osdi
    set dir [file join [dict get $ctx dir] $name]
    file mkdir $dir
    foreach file {run.log status cpu} {
        file delete [file join $dir $file]
    }
    set map {}
    dict for {key value} [dict merge $ctx $subs] {
        lappend map "{{$key}}" $value
    }
    set deck [file join $dir deck.sp]
    set out [open $deck w]
    puts $out "* $name"
    puts $out ".include \"[dict get $ctx header]\""
    puts $out ".include \"[dict get $ctx netlist]\""
    puts $out [string map $map $body]
    puts $out ".end"
    close $out
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "osdi $osdi"
    close $init
    puts stderr "spice: $name ([dict get $ctx corner])"
    exec sh -c "cd '$dir' && ngspice -b deck.sp > run.log 2>&1; code=\$?; times > cpu; echo \$code > status" &
    return [list $name $dir]
}

# Whether a started run has ended
proc spice::done {run} {
    set status [file join [lindex $run 1] status]
    return [expr {[file exists $status] && [file size $status] > 0}]
}

# Wait for a started run, check its log and return its figures
proc spice::finish {run} {
    lassign $run name dir
    set status [file join $dir status]
    while {![spice::done $run]} {
        after 1000
    }
    set code [string trim [spice::slurp $status]]
    set log [file join $dir run.log]
    set text [expr {[file exists $log] ? [spice::slurp $log] : ""}]
    if {$code ne "0"} {
        error "ngspice failed on $name: exit status $code (see $log)"
    }
    spice::check_log $name $text $log
    return [spice::figures $text]
}

# CPU seconds of an ended run, user and system, from the shell's times
proc spice::cpu_seconds {run} {
    set path [file join [lindex $run 1] cpu]
    if {![file exists $path]} {
        error "[lindex $run 0] has no CPU time (no $path)"
    }
    set lines [split [string trim [spice::slurp $path]] \n]
    if {[llength $lines] != 2
            || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "[lindex $run 0]: unreadable CPU time in $path"
    }
    return [expr {60 * ($um + $sm) + $us + $ss}]
}

# Text of a named run's log in the bench's folder, empty when it wrote none
proc spice::log_text {name} {
    set log [file join [spice::get dir] $name run.log]
    return [expr {[file exists $log] ? [spice::slurp $log] : ""}]
}

# Rethrow a failed run unless its log shows one of the given stops (any case)
# Each bench decides what it changes for its one rerun.
proc spice::stopped_on {name message options args} {
    set log [spice::log_text $name]
    foreach pattern $args {
        if {[string match -nocase $pattern $log]} {
            return
        }
    }
    return -options $options $message
}

proc spice::slurp {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# Fail on anything that voids a run
# A warning that a stepping method failed is not fatal: ngspice goes on to the
# next method and says "Error" if the last one fails too.
proc spice::check_log {name text log} {
    foreach line [split $text \n] {
        set fatal [regexp -nocase {\merror\M|aborted|timestep too small|no simulations run|meas.*failed|unable to find definition} $line]
        if {!$fatal && ![regexp -nocase {^\s*warning:} $line]} {
            set fatal [regexp -nocase {failed|singular matrix} $line]
        }
        if {$fatal} {
            error "ngspice reported a fault in $name: [string trim $line] (see $log)"
        }
    }
}

# Collect "name = number" lines, the last value of each name
proc spice::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.\[\]]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
            && [string is double -strict $value]} {
            dict set result [string tolower $key] $value
        }
    }
    return $result
}

# Fetch figures that a later step needs, failing where one is missing
proc spice::need {figures args} {
    set values {}
    foreach key $args {
        set key [string tolower $key]
        if {![dict exists $figures $key]} {
            error "figure $key was not measured"
        }
        lappend values [dict get $figures $key]
    }
    return $values
}

# Print a figure for signoff
proc spice::report {name value} {
    if {![string is double -strict $value]} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# CPU seconds of this process and of every child it has reaped, from /proc
# Detached ngspice runs are reaped at the next exec, so call exec first. The
# kernel reports these times in ticks of 1/100 s on every Linux host.
proc spice::process_cpu_seconds {{stat /proc/self/stat} {ticks 100}} {
    set text [string trim [spice::slurp $stat]]
    set close [string last ")" $text]
    if {$close < 0} {
        error "unreadable process status in $stat"
    }
    set fields [split [string trim [string range $text [expr {$close + 1}] end]]]
    set times [lrange $fields 11 14]
    if {[llength $times] != 4} {
        error "unreadable process status in $stat"
    }
    set total 0
    foreach value $times {
        if {![string is integer -strict $value] || $value < 0} {
            error "unreadable process status in $stat"
        }
        incr total $value
    }
    return [expr {double($total) / $ticks}]
}

# Read a deck body from benches/decks
proc spice::deck {name} {
    return [spice::slurp [file join [spice::get root] benches decks $name]]
}

# The virtual environment's interpreter, which make setup makes under build/
proc spice::interpreter {} {
    variable root
    set python [file join $root build venv bin python3]
    if {![file executable $python]} {
        error "no virtual environment at $python: run make setup first"
    }
    return $python
}

# PYTHONPATH for the lane model (model, package sunward_rx) and the bench
# measurements (benches/python, package rxmeasure)
proc spice::pythonpath {root} {
    return [join [list [file join $root model] [file join $root benches python]] :]
}

# Run a module of the model or of the bench measurements and return what it printed
proc spice::python {args} {
    set ::env(PYTHONPATH) [spice::pythonpath [spice::get root]]
    set python [spice::interpreter]
    if {[catch {exec $python {*}$args 2>@ stderr} output]} {
        error "python $args failed: $output"
    }
    return $output
}
