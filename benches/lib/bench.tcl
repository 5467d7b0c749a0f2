# Step registry shared by the blocks and lane benches

namespace eval bench {
    variable steps {}
    variable measured {}
}

# Register a measurement step: stage is blocks or lane, order sorts the steps
proc bench::register {stage order name command} {
    variable steps
    lappend steps [list $stage $order $name $command]
}

# Run a stage's steps in order, or only those named
proc bench::run_steps {stage {only {}}} {
    variable steps
    variable measured
    foreach step [lsort -integer -index 1 [lsearch -all -inline -index 0 $steps $stage]] {
        lassign $step - - name command
        if {[llength $only] && $name ni $only} {
            continue
        }
        puts stderr "bench: $name"
        set figures [uplevel #0 $command]
        dict set measured $name $figures
    }
}

# Figures of an earlier step, for a later one
proc bench::measured {step key} {
    variable measured
    if {![dict exists $measured $step $key]} {
        error "step $step did not measure $key"
    }
    return [dict get $measured $step $key]
}
