# Strobe sweep of the AGC detector at every corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts python.tcl]
need_python
set corners [expr {[llength $argv] ? $argv : {tt ss ff}}]
set out build/strobe_sweep
set results doc/strobe_sweep.txt
set offsets {-3 -2 -1 0 1 2 3}
set started [clock seconds]

proc elapsed {} {
    set seconds [expr {[clock seconds] - $::started}]
    return [format "%d:%02d:%02d" [expr {$seconds / 3600}] [expr {$seconds / 60 % 60}] \
        [expr {$seconds % 60}]]
}

# Write the lane bench alone with room for the sweep
# The lane bench's own limit of 110 minutes leaves no room for seven codes of
# 16 decisions, so the sweep runs it from a copy with 300 minutes. Anything
# in signoff/lane.toml beyond its library and benches stops the script, so
# that the copy cannot drift from it unnoticed.
file mkdir $out
set config [file join $out lane.toml]
if {[catch {exec $::python -c {
import json, sys, tomllib
with open("signoff/lane.toml", "rb") as handle:
    config = tomllib.load(handle)
extra = sorted(set(config) - {"include", "library", "bench", "spec", "fault"})
if extra:
    sys.exit(f"signoff/lane.toml has {', '.join(extra)}, which the sweep does not copy")
lane = [bench for bench in config["bench"] if bench["name"] == "lane"][0]
library = config["library"]
print(f'include = {json.dumps(config["include"])}\n')
print("[library]")
for key, value in library.items():
    print(f"{key} = {json.dumps(value)}")
print("\n[[bench]]")
for key, value in lane.items():
    print(f"{key} = {json.dumps(300 if key == 'minutes' else value)}")
} > $config} message]} {
    puts stderr "strobe_sweep: cannot write $config: $message"
    exit 1
}

set commit [exec git rev-parse HEAD]
set changed [expr {[exec git status --porcelain --untracked-files=no] ne ""}]
set ::env(SUNWARD_STROBE_SWEEP) 1
set rows {}
set flips {}
set failures {}

# run each corner and keep its figures
foreach corner $corners {
    set folder [file join $out $corner]
    set command [list signoff sim $config lane --corner $corner --out $folder]
    puts "strobe_sweep [elapsed]: $corner, [join $command]"
    catch {exec {*}$command >@ stdout 2>@ stderr}
    set log [file join $folder spec lane $corner command.log]
    set text ""
    if {[file exists $log]} {
        set in [open $log r]
        set text [read $in]
        close $in
    }
    set figures {}
    foreach {- key value} [regexp -all -inline -line {^(sweep_\w+) = (\S+)$} $text] {
        dict set figures $key $value
    }
    foreach line [regexp -all -inline -line {^rxbench \S+: .*$} $text] {
        lappend failures "$corner: $line"
    }
    if {![dict exists $figures sweep_flip_distance_100]} {
        lappend failures "$corner: the sweep printed no flip (see $log)"
        puts "strobe_sweep [elapsed]: $corner gave no flip"
        continue
    }
    set center [dict get $figures sweep_center_code_100]
    foreach offset $offsets {
        set label [expr {$offset < 0 ? "m[expr {-$offset}]" : ($offset > 0 ? "p$offset" : "0")}]
        set row [list $corner $center [expr {$center + $offset}]]
        foreach key {large count p margin_mv} {
            set name sweep_${key}_c${label}_100
            lappend row [expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}]
        }
        lappend rows $row
    }
    lappend flips [list $corner $center [dict get $figures sweep_flip_code_100] \
        [dict get $figures sweep_flip_distance_100] [dict get $figures sweep_monotonic_100]]
    puts "strobe_sweep [elapsed]: $corner flips at [dict get $figures sweep_flip_code_100]"
}

# write the results
set file [open $results w]
puts $file "Strobe sweep of the AGC detector on transistors"
puts $file ""
puts $file "Commit: $commit[expr {$changed ? " with local changes" : ""}]"
puts $file "Command: make strobe_sweep (scripts/strobe_sweep.tcl $corners), each corner as"
puts $file "  SUNWARD_STROBE_SWEEP=1 signoff sim $config lane --corner CORNER --out $out/CORNER"
puts $file "Run: transistor front end (strobe_frontend.sp) at 100 mVppd launch, 16 decisions"
puts $file "a code every 32 ns, codes from the code trained on the model; wall time [elapsed]"
puts $file ""
puts $file [format "%-6s %-7s %-4s %-9s %-9s %-11s %s" corner trained code "too large" decisions \
    "p too large" "margin mV"]
foreach row $rows {
    puts $file [format "%-6s %-7s %-4s %-9s %-9s %-11s %s" {*}$row]
}
puts $file ""
puts $file [format "%-6s %-7s %-9s %-13s %s" corner trained "flip code" "flip distance" monotonic]
foreach flip $flips {
    puts $file [format "%-6s %-7s %-9s %-13s %s" {*}$flip]
}
puts $file ""
puts $file [expr {[llength $failures] ? "Failures:" : "Failures: none"}]
foreach failure $failures {
    puts $file "  $failure"
}
close $file
puts "strobe_sweep [elapsed]: wrote $results"
exit [expr {[llength $failures] > 0}]
