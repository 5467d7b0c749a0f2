#!/usr/bin/env tclsh
# AGC string fit at the typical corner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib bench.tcl]
source [file join $here blocks agc.tcl]
set ::env(PYTHONPATH) [file join $root model]

set options [dict create --out [file join $root build agcfit] --low-db -10.1 --range-db 21.0 \
    --hold 0.44 --string [file join $root circuits agc_string.txt]]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "usage: agcfit.tcl ?--out DIR? ?--low-db DB? ?--range-db DB? ?--hold V? ?--string FILE?"
        exit 2
    }
    dict set options $key $value
}
set out [file normalize [dict get $options --out]]
set target [file normalize [dict get $options --string]]
set hold [dict get $options --hold]
set passes 6
set settled 20.0

# Control voltages of the stage sweeps, 2.5 mV apart
proc sweep_points {} {
    set points {}
    for {set step 0} {$step <= 140} {incr step} {
        lappend points [format %.4f [expr {0.25 + 0.0025 * $step}]]
    }
    return $points
}

# Cells of the chain, with the DAC written from a string file
proc write_netlist {path string} {
    global root
    set out [open $path w]
    foreach cell {pad_term vga1 vga2 ctle pdet} {
        puts $out [spice::slurp [file join $root circuits $cell.sp]]
    }
    puts $out [exec python3 [file join $root circuits agc_dac.py] $string 2>@ stderr]
    close $out
}

# Run a module of the model package before the corner is set
proc python {args} {
    if {[catch {exec python3 {*}$args 2>@ stderr} output]} {
        error "python3 $args failed: $output"
    }
    return $output
}

if {[catch {
    file mkdir $out
    puts "agcfit: tt header and cells in $out"
    set header [file join $out header.spice]
    set values [spice::figures [python -m sunward_rx.agcfit header --corner tt --out $header]]
    set netlist [file join $out cells.spice]
    set string [file join $out string_0.txt]
    file copy -force $target $string
    write_netlist $netlist $string

    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) $out
    set ::env(SIGNOFF_CORNER) tt
    foreach key {vdd temp rscale cscale cwire} {
        set ::env(SIGNOFF_[string toupper $key]) [lindex [spice::need $values $key] 0]
    }
    spice::context

    puts "agcfit: stage curves"
    spice::run vga_fit [spice::deck vga_fit.sp] \
        [dict create points [sweep_points] hold $hold loads [agc::loads]]
    set curves [file join $out vga_fit run.log]

    # Refit until no tap moves with the current that the new string draws
    for {set pass 1} {$pass <= $passes} {incr pass} {
        puts "agcfit: pass $pass, string current and base"
        set name agc_string_$pass
        spice::run $name [spice::deck agc_string.sp] [agc::code_subs 0]
        set next [file join $out string_$pass.txt]
        set figures [spice::figures [python -m sunward_rx.agcfit fit --curves $curves \
            --string [file join $out $name run.log] --old $string --out $next \
            --low-db [dict get $options --low-db] --range-db [dict get $options --range-db] \
            --hold $hold --command "tclsh benches/agcfit.tcl (make agcfit)"]]
        dict for {key value} $figures {
            puts [format "%s = %.6g" $key $value]
        }
        set string $next
        write_netlist $netlist $string
        if {[lindex [spice::need $figures agcfit_change_uv] 0] < $settled} {
            break
        }
    }
    if {$pass > $passes} {
        error "a tap still moved by more than $settled uV after $passes passes"
    }
    file copy -force $string $target
    puts "agcfit: wrote $target"
    puts "agcfit: now run python3 circuits/agc_dac.py > circuits/agc_dac.sp"
} message failure]} {
    puts stderr "agcfit: $message"
    exit 1
}
