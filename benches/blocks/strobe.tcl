# Detector comparator decisions on transistors around the trained AGC code

namespace eval strobe {
    variable ui 80e-12
    variable period 32e-9
    variable first_edge 8e-9
    variable settle 70e-9
    variable count 16
    variable parallel 4
    variable minutes 240
    variable max_step 8p
}

# Write a deck in its own folder and start ngspice on it in the background
proc strobe::start {name body subs minutes} {
    set dir [file join [spice::get dir] $name]
    file mkdir $dir
    foreach file {run.log status cpu.txt} {
        file delete [file join $dir $file]
    }
    set map {}
    dict for {key value} [dict merge $spice::ctx $subs] {
        lappend map "{{$key}}" $value
    }
    set out [open [file join $dir deck.sp] w]
    puts $out "* $name"
    puts $out ".include \"[spice::get header]\""
    puts $out ".include \"[spice::get netlist]\""
    puts $out [string map $map $body]
    puts $out ".end"
    close $out
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "osdi $spice::osdi"
    close $init
    puts stderr "spice: $name ([spice::get corner]), in the background"
    exec sh -c "cd '$dir' && timeout [expr {$minutes * 60}] ngspice -b deck.sp > run.log 2>&1;\
        code=\$?; times > cpu.txt; echo \$code > status" &
    return $dir
}

# Wait for a background run and check its log
proc strobe::finish {name dir} {
    set status [file join $dir status]
    while {![file exists $status] || [file size $status] == 0} {
        after 2000
    }
    set code [string trim [spice::slurp $status]]
    set log [file join $dir run.log]
    set text [spice::slurp $log]
    if {$code ne "0"} {
        error "ngspice failed on $name with status $code (see $log)"
    }
    spice::check_log $name $text $log

    # the second line of the shell's times holds its children's user and system time
    set times [split [string trim [spice::slurp [file join $dir cpu.txt]]] \n]
    if {![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $times 1] -> um us sm ss]} {
        error "cannot read the CPU time of $name from [file join $dir cpu.txt]"
    }
    return [dict merge [spice::figures $text] [dict create cpu_s [expr {60 * $um + $us + 60 * $sm + $ss}]]]
}

# Too-large decisions at the codes center-span .. center+span, launch in Vppd
proc strobe::decisions {launch_vppd center_code span} {
    variable ui
    variable period
    variable first_edge
    variable settle
    variable count
    variable parallel
    variable minutes
    variable max_step

    set suffix [format %.0f [expr {$launch_vppd * 1e3}]]
    set dir [file join [spice::get dir] strobe_$suffix]
    file mkdir $dir

    # transmitter long enough for the last decision
    set first [expr {int(ceil(($settle - $first_edge) / $period))}]
    set stop [expr {$first_edge + $period * ($first + $count - 1) + 2.5e-9}]
    set txfile [file join $dir tx.sp]
    file delete $txfile
    spice::python -m sunward_rx.pdet_measure tx --out $txfile \
        --bits [expr {int(ceil($stop / $ui)) + 8}] tx=0:$launch_vppd
    frontend::need_file $txfile

    # one run a code, at most $parallel at once
    set codes {}
    for {set offset -$span} {$offset <= $span} {incr offset} {
        set code [expr {$center_code + $offset}]
        if {$code < 0 || $code > 63} {
            error "code $code lies outside the DAC, so the center code $center_code is too near an end"
        }
        lappend codes $code
    }
    set vref [bench::measured pdet pdet_vref_v]
    set body [spice::deck strobe_frontend.sp]
    set pending $codes
    set running {}
    set runs {}
    set cpu 0.0
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < $parallel} {
            set code [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set name strobe_${suffix}_c$code
            set table [file join [spice::get dir] $name waves.txt]
            set run_dir [strobe::start $name $body [dict create txfile $txfile vref $vref \
                codes [lane::code_lines agc 6 $code] stop [frontend::ns $stop] max_step $max_step \
                out $table] $minutes]
            lappend running [list $code $name $run_dir $table]
        }
        set next [lindex $running 0]
        set running [lrange $running 1 end]
        lassign $next code name run_dir table
        set figures [strobe::finish $name $run_dir]
        set cpu [expr {$cpu + [dict get $figures cpu_s]}]
        frontend::need_file $table
        lappend runs $code=$table:v(agcdec)
    }

    # decisions after the detector settled
    set figures [spice::figures [spice::python -m sunward_rx.pdet_measure decisions \
        --vdd [spice::get vdd] --after $settle --minimum $count --clock v(ckdet) {*}$runs]]
    set result [dict create codes $codes center_code $center_code cpu_s $cpu]
    set fractions {}
    set large {}
    set totals {}
    foreach code $codes {
        set offset [expr {$code - $center_code}]
        set label [expr {$offset < 0 ? "m[expr {-$offset}]" : ($offset > 0 ? "p$offset" : "0")}]
        lassign [spice::need $figures p_too_large_c$code too_large_c$code count_c$code] fraction n total
        lappend fractions $fraction
        lappend large $n
        lappend totals $total
        spice::report strobe_p_c${label}_$suffix $fraction
        spice::report strobe_large_c${label}_$suffix $n
        spice::report strobe_count_c${label}_$suffix $total
    }
    set flip [lindex [spice::need $figures flip_code] 0]
    dict set result p_too_large $fractions
    dict set result too_large $large
    dict set result counts $totals
    dict set result flip_code $flip
    spice::report strobe_flip_code_$suffix $flip
    spice::report strobe_flip_offset_$suffix [expr {$flip - $center_code}]
    spice::report strobe_cpu_s_$suffix $cpu
    return $result
}
