# Model and lane at the crossed corners

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts batch.tcl]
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
batch::setup crossed $jobs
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

proc command {bench name} {
    lassign [dict get $::crossings $name] corner settings
    set line [list signoff sim signoff/lane.toml $bench --corner $corner]
    foreach setting $settings {
        lappend line --at $setting
    }
    return [concat $line [list --out build/crossed/$bench-$name]]
}

proc entry {bench name} {
    return [list [list $bench $name] [command $bench $name] build/crossed/$bench-$name.report]
}

# Rows held at tt alone, which a crossing can't measure
proc typical_rows {} {
    set rows {}
    foreach path {signoff/lane.toml signoff/lane.limits.toml} {
        set in [open $path r]
        set text [read $in]
        close $in
        foreach block [regexp -all -inline -indices {\[\[spec\]\]} $text] {
            set rest [string range $text [lindex $block 1] end]
            set next [string first {[[} $rest 2]
            if {$next > 0} {
                set rest [string range $rest 0 $next-1]
            }
            if {[regexp -line {^name\s*=\s*"([^"]+)"} $rest -> row]
                    && [regexp -line {^corners\s*=\s*\[\s*"tt"\s*\]} $rest]} {
                lappend rows $row
            }
        }
    }
    return $rows
}

# Shorten a row's verdict that names no figure to the row and the crossing
proc verdict {line} {
    if {[regexp {^(row \S+, not measured): .*? at (.+?), no line} $line -> head where]} {
        return "$head at $where"
    }
    return $line
}

file mkdir build/crossed

# Run the model's bench at every crossing
if {"blocks" in $benches} {
    set queue {}
    foreach name $names {
        lappend queue [entry blocks $name]
    }
    batch::run $queue
}

# Run the lane once at the crossing with the smallest statistical eye
set worst {}
set lane_note {}
if {"lane" in $benches} {
    set smallest {}
    foreach name $names {
        set values [batch::printed build/crossed/blocks-$name blocks]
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
        batch::say "lane $lane_note"
    } else {
        batch::say "the smallest statistical eye is [format %.1f $smallest] mV at $worst"
        batch::run [list [entry lane $worst]]
    }
}

# Write the results, failures too
file mkdir [file dirname $results]
set out [open $results w]
puts $out "# Crossed corners, schematic transistors"
puts $out "# Written by scripts/crossed.tcl (make crossed) at commit [batch::commit]."
puts $out "# The blocks figures come from the model that the blocks bench builds from the"
puts $out "# schematic's block figures, the lane's from its PRBS7 runs on transistors at"
puts $out "# 100 and 630 mVppd, at the crossing with the smallest statistical eye."
puts $out "# Rows that signoff/lane.toml holds at tt alone are listed as not measured"
puts $out "# at each crossing, apart from the failed rows."
set typical [typical_rows]
set failed 0
set failures {}
foreach name $names {
    foreach bench {blocks lane} {
        set key [list $bench $name]
        if {![llength [batch::outcome $key]]} {
            continue
        }
        lassign [dict get $crossings $name] corner settings
        if {[batch::section $out "$bench $name" [command $bench $name] $key \
                build/crossed/$bench-$name $bench [dict get $figures $bench]]} {
            set failed 1
        }
        puts $out "crossing = $corner [join $settings { }]"

        # Keep each row that missed for the summary
        # signoff sim exits 1 for the rows held at tt alone, so a run's exit
        # code fails the study only when no row tells why.
        set missed [llength $failures]
        set rows [batch::rows build/crossed/$bench-$name.report]
        set code [lindex [batch::outcome $key] 0]
        foreach line $rows {
            set line [verdict $line]
            puts $out "signoff: $line"
            regexp {^row (\S+),} $line -> row
            if {[string match "*, met *" $line]} {
                continue
            }
            if {$row in $typical && [string match "*, not measured*" $line]} {
                continue
            }
            lappend failures "$bench $name: $line"
        }
        if {$code != 0 && [llength $failures] == $missed && ![llength $rows]} {
            lappend failures "$bench $name: exit $code with no row printed"
        }
    }
}
if {"lane" in $benches && $worst eq ""} {
    puts $out ""
    puts $out "\[lane\]"
    puts $out "exit = $lane_note"
    set failed 1
}

# List every row that failed at any crossing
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
batch::say "wrote $results"
exit $failed
