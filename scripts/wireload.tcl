# Lane and offset benches with every wire load doubled

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts batch.tcl]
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
batch::setup wireload $jobs

# Figures the study compares, with the 630 mVppd suffix where the lane has one
set figures {
    lane {eye_height_mv eye_width_ui eye_height_even_mv eye_height_odd_mv eye_width_even_ui
          eye_width_odd_ui bit_errors bits_compared eye_height_mv_630 eye_width_ui_630
          bit_errors_630 bits_compared_630 lane_agc_code lane_tap_code lane_elev_code
          lane_agc_code_630 model_eye_error_pct stat_eye_height_mv timing_margin_ui
          energy_pj_per_bit agc_flip_codes lane_cpu_s_per_bit}
    offset {offset_3sigma_mv samples offset_mean_mv offset_sigma_mv offset_nominal_mv}
}

proc command {bench corner} {
    return [list signoff sim signoff/lane.toml $bench --corner $corner \
        --at cwire=$::cwire --out build/wireload/$bench-$corner]
}

# Queue one signoff sim a bench and corner
file mkdir build/wireload
set queue {}
foreach bench $benches {
    if {![dict exists $figures $bench]} {
        puts stderr "wireload: no figures are listed for the bench $bench"
        exit 2
    }
    foreach corner $corners {
        lappend queue [list [list $bench $corner] [command $bench $corner] \
            build/wireload/$bench-$corner.report]
    }
}
batch::run $queue

# Write the results, failures too
file mkdir [file dirname $results]
set out [open $results w]
puts $out "# Every wire load doubled (cwire $cwire F), schematic transistors"
puts $out "# Written by scripts/wireload.tcl (make wireload) at commit [batch::commit]."
puts $out "# The lane's figures come from its PRBS7 runs on transistors (bits_compared"
puts $out "# bits each) and its model, the offset's from its mismatch samples."
set failed 0
foreach bench $benches {
    foreach corner $corners {
        set key [list $bench $corner]
        if {[batch::section $out "$bench $corner" [command $bench $corner] $key \
                build/wireload/$bench-$corner $bench [dict get $figures $bench]]
                || [lindex [batch::outcome $key] 0] != 0} {
            set failed 1
        }
        foreach line [batch::rows build/wireload/$bench-$corner.report] {
            puts $out "signoff: $line"
        }
    }
}
close $out
batch::say "wrote $results"
exit $failed
