# Transistor lane at tt with the worst mismatch sample, trimmed by the offset calibration

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts python.tcl]
source [file join $root scripts batch.tcl]
need_python
set offset_run ""
set lane_run ""
set results doc/results/trimmed_lane.txt
foreach {option value} $argv {
    switch -- $option {
        --offset-run {set offset_run $value}
        --lane-run {set lane_run $value}
        --results {set results $value}
        default {
            puts stderr "usage: trimlane.tcl ?--offset-run FOLDER? ?--lane-run FOLDER? ?--results FILE?"
            exit 2
        }
    }
}
batch::setup trimlane 1
file mkdir build/trimlane

# Calibrate the mismatch samples at tt, unless a finished offset run is given
set queue {}
if {$offset_run eq ""} {
    set offset_run build/trimlane/offset
    set offset_command [list signoff sim signoff/lane.toml offset --corner tt --out $offset_run]
    batch::run [list [list offset $offset_command build/trimlane/offset.report]]
    if {[lindex [batch::outcome offset] 0] != 0} {
        batch::say "the offset bench failed, see build/trimlane/offset.report"
        exit 1
    }
} else {
    set offset_command "(an earlier run in $offset_run)"
}

# Pick the sample with the largest untrimmed offset
set sample [file normalize build/trimlane/sample.json]
if {[catch {exec $python -m rxmeasure.trimlane pick $offset_run/spec/offset/tt $sample \
        2>@ stderr} picked]} {
    batch::say "no sample could be picked from $offset_run"
    exit 1
}
batch::say "picked: [join [split $picked \n] {, }]"

# Run the lane with that sample on its phase, unless a finished lane run of
# the same sample is given
if {$lane_run eq ""} {
    set lane_run build/trimlane/lane
    set ::env(RX_TRIMMED_LANE) $sample
    set lane_command [list signoff sim signoff/lane.toml lane --corner tt --out $lane_run]
    batch::run [list [list lane $lane_command build/trimlane/lane.report]]
    set lane_report build/trimlane/lane.report
} else {
    set lane_command "(an earlier run in $lane_run)"
    set lane_report ""
}

# Write the results, failures too
set figures {bit_errors bits_compared eye_height_mv eye_width_ui eye_height_even_mv
             eye_height_odd_mv eye_width_even_ui eye_width_odd_ui lane_agc_code lane_tap_code
             lane_elev_code energy_pj_per_bit bit_errors_630 bits_compared_630 eye_height_mv_630}
file mkdir [file dirname $results]
set out [open $results w]
puts $out "# Transistor lane at tt with one mismatch sample on its phase, schematic"
puts $out "# Written by scripts/trimlane.tcl (make trimlane) at commit [batch::commit]."
puts $out "# The sample is the offset bench's mismatch sample with the largest untrimmed"
puts $out "# offset. Its summer, trim DAC and slicer (and the error slicer on the even"
puts $out "# phase) take that phase of the lane, at the trim code that the logic's"
puts $out "# calibration found on the sample's transistors in the offset bench."
puts $out ""
puts $out "\[sample\]"
puts $out "offset run = $offset_command"
foreach line [split $picked \n] {
    puts $out [string trim $line]
}
puts $out "# The other phase keeps the nominal cells and the trim code trained on the"
puts $out "# model, as the lane bench's own runs do."
set failed [batch::section $out "lane tt" $lane_command lane $lane_run lane $figures]
if {$lane_report ne ""} {
    foreach line [batch::rows $lane_report] {
        puts $out "signoff: $line"
    }
}
close $out
batch::say "wrote $results"
exit $failed
