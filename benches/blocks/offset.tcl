# Untrimmed offset of the summer and slicer from mismatch samples

namespace eval offset {
    variable cells {summer slicer error_slicer}
    # cells that keep their draws, every one when empty
    variable only {}
    variable samples 100
    variable group 25
    variable seed 7100
    variable runs 5
    # time step limit of every run, each stage's own when empty
    variable max_step {}
    # The VGAs' common-mode feedback carries the pads' vcm to the CTLE input.
    variable pads_common 0.5
    # The CTLE's load resistors stand for its output as the samples' source.
    variable source_ohm 200
    variable delvtrand_mv 10.0
}

# Summer gain, CTLE output common mode and the delvtrand check
proc offset::operating {} {
    variable pads_common
    variable delvtrand_mv
    set figures [spice::run offset_gain [spice::deck offset_gain.sp] \
        [dict create incm $pads_common]]
    lassign [spice::need $figures offset_in_cm_v offset_summer_gain delvtrand_n_mv \
        delvtrand_p_mv] common gain shift_n shift_p

    # A positive delvtrand lowers the threshold's magnitude in this model card.
    foreach kind {n p} shift [list $shift_n $shift_p] {
        if {abs($shift) < 0.85 * $delvtrand_mv || abs($shift) > 1.05 * $delvtrand_mv} {
            error "a $delvtrand_mv mV delvtrand moves the ${kind}mos diode by [format %.3f $shift] mV"
        }
    }
    return [dict create common $common gain $gain shift_n $shift_n shift_p $shift_p]
}

# Mismatched copies of the cells for one group of samples
proc offset::draw {path first count} {
    variable cells
    variable only
    variable seed
    set args [list --cells [join $cells ,] --first $first --count $count --seed $seed]
    if {[llength $only]} {
        lappend args --only [join $only ,]
    }
    spice::python -m rxmeasure.mismatch [spice::get netlist] $path {*}$args
}

# Run one search deck
# A deck that stops on a timestep too small runs once more at half the time
# step. At ff one coarse run stopped so on the bias generator's diode node,
# and the same deck passed at 3 ps and at 2 ps.
proc offset::simulate {name subs} {
    set deck [spice::deck offset_search.sp]
    set step [dict get $subs step]
    dict set subs step [format %.4e $step]
    if {![catch {spice::run $name $deck $subs} figures options]} {
        return $figures
    }
    spice::stopped_on $name $figures $options "*timestep too small*"
    file copy -force [file join [spice::get dir] $name run.log] \
        [file join [spice::get dir] $name run_first.log]
    puts stderr "offset: $name stopped on a timestep too small, so it runs again at half the step"
    dict set subs step [format %.4e [expr {$step / 2}]]
    return [spice::run $name $deck $subs]
}

# Search one group's thresholds, one run a stage, until every sample has its offset
proc offset::search {index state common} {
    variable runs
    variable source_ohm
    variable max_step
    set dir [spice::get dir]
    set cells [file join $dir offset_cells_$index.sp]
    set ohm [expr {$source_ohm * [spice::get rscale]}]
    for {set run 1} {$run <= $runs} {incr run} {
        set name offset_g${index}_r$run
        file mkdir [file join $dir $name]
        set samples [file join $dir $name samples.sp]
        set wave [file join $dir $name wave.txt]
        file delete $wave
        set options {}
        if {$max_step ne ""} {
            set options [list --max-step $max_step]
        }
        set output [spice::python -m rxmeasure.offset_measure stairs $state $samples \
            --common $common --source-ohm $ohm {*}$options]
        if {![regexp -line {^vectors: (.+)$} $output -> vectors]} {
            error "offset_measure wrote no vectors for $name"
        }
        lassign [spice::need [spice::figures $output] offset_stop offset_max_step] stop step
        offset::simulate $name [dict create cells $cells samples $samples \
            stop [format %.4e $stop] step $step vectors $vectors wavefile $wave]
        if {![file exists $wave]} {
            error "$name wrote no waveforms"
        }
        set pending [lindex [spice::need [spice::figures [spice::python -m \
            rxmeasure.offset_measure update $state $wave]] offset_pending] 0]
        puts stderr "offset: group $index run $run, [expr {int($pending)}] samples left"
        if {$pending == 0} {
            return
        }
    }
    error "offset group $index still has $pending samples without a threshold after $runs runs"
}

# Offset figures over every sample
proc offset::run {} {
    variable samples
    variable group
    set point [offset::operating]
    set dir [spice::get dir]
    set states {}
    for {set first 0} {$first < $samples} {incr first $group} {
        set index [expr {$first / $group}]
        set count [expr {min($group, $samples - $first)}]
        offset::draw [file join $dir offset_cells_$index.sp] $first $count

        # add the nominal cells to the first group, rising and falling
        set specs {}
        if {$index == 0} {
            lappend specs --sample nominal=,1 --sample nominal_fall=,-1
        }
        for {set sample $first} {$sample < $first + $count} {incr sample} {
            set name [format m%03d $sample]
            lappend specs --sample $name=_$name,1
        }
        set state [file join $dir offset_state_$index.json]
        spice::python -m rxmeasure.offset_measure start $state --vdd [spice::get vdd] {*}$specs
        offset::search $index $state [dict get $point common]
        lappend states $state
    }

    # summarise and print
    set figures [spice::figures [spice::python -m rxmeasure.offset_measure summary {*}$states]]
    set result [dict create]
    foreach name {offset_3sigma_mv samples offset_mean_mv offset_sigma_mv offset_nominal_mv
                  offset_memory_mv offset_worst_mv} {
        dict set result $name [lindex [spice::need $figures $name] 0]
    }
    dict set result offset_summer_gain [dict get $point gain]
    dict set result offset_in_cm_v [dict get $point common]
    dict set result offset_delvtrand_n_mv [dict get $point shift_n]
    dict set result offset_delvtrand_p_mv [dict get $point shift_p]
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

# Offset with no mismatch, rising and falling
proc offset::systematic {} {
    set point [offset::operating]
    set dir [spice::get dir]
    set cells [open [file join $dir offset_cells_nominal.sp] w]
    puts $cells "* no mismatched copies: the nominal cells alone"
    close $cells
    set state [file join $dir offset_state_nominal.json]
    spice::python -m rxmeasure.offset_measure start $state --vdd [spice::get vdd] \
        --sample nominal=,1 --sample nominal_fall=,-1
    offset::search nominal $state [dict get $point common]

    set figures [spice::figures [spice::python -m rxmeasure.offset_measure nominal $state]]
    set result [dict create]
    foreach name {offset_nominal_mv offset_systematic_mv offset_memory_mv} {
        dict set result $name [lindex [spice::need $figures $name] 0]
    }
    dict set result offset_summer_gain [dict get $point gain]
    dict for {name value} $result {
        spice::report $name $value
    }
    return $result
}

bench::register offset 10 offset offset::run
bench::register systematic 10 systematic offset::systematic
