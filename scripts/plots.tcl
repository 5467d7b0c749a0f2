# Datasheet plots from one whole sign-off run

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts python.tcl]
need_python
# The lane model (model) and the bench measurements and plots (benches/python)

# Read the run folder and the name that every plot carries
set runs build/signoff/lane/spec
set name ""
foreach {option value} $argv {
    switch -- $option {
        --run { set runs $value }
        --name { set name $value }
        default {
            puts stderr "usage: tclsh scripts/plots.tcl ?--run SPEC_FOLDER? ?--name RUN_NAME?"
            exit 1
        }
    }
}
if {$name eq ""} {
    set name "signoff run in [file normalize $runs]"
}
puts "plots: run folder $runs, named \"$name\""

proc plot {args} {
    puts "plots: python -m rxmeasure.plots [lindex $args 0] [lindex $args 1]"
    if {[catch {exec $::python -m rxmeasure.plots {*}$args --run $::name >@ stdout 2>@ stderr}]} {
        puts stderr "plots: failed"
        exit 1
    }
}

proc input {args} {
    set path [file join $::runs {*}$args]
    if {![file readable $path]} {
        puts stderr "plots: $path is missing"
        exit 1
    }
    return $path
}

# Channel loss of the model, checked against the run's printed row
plot channel doc/plots/channel_loss.png [input blocks tt command.log]

# Gain law at each corner
set tables {}
foreach corner {tt ss ff} {
    lappend tables $corner=[input blocks $corner vga_gain_table.txt]
}
plot gain doc/plots/gain_law.png {*}$tables

# Summer eyes of the 100 mVppd PRBS7 run
foreach corner {tt ss ff} {
    plot eye doc/plots/eye_$corner.png [input lane $corner lane waves.txt] \
        [input lane $corner lane meta.json] --corner $corner
}

# Bathtub of each corner model that the blocks bench built
set models {}
foreach corner {tt ss ff} {
    set model [input blocks $corner model model.json]
    lappend models $corner=$model,[input blocks $corner command.log]
}
plot bathtub doc/plots/bathtub.png {*}$models

# Training of the logic on the model at 100 mVppd
set traces {}
foreach corner {tt ss ff} {
    set dir [list lane $corner train launch100]
    lappend traces $corner=[input {*}$dir train_trace.csv],[input {*}$dir train.json]
}
plot training doc/plots/training.png {*}$traces --launch 100

puts "plots: done"
