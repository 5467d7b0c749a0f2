#!/usr/bin/env tclsh
# AGC string fit at the typical corner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $here lib bench.tcl]
source [file join $here blocks agc.tcl]
set ::env(PYTHONPATH) [spice::pythonpath $root]

set options [dict create --out [file join $root build agcfit] --low-db -11.35 --range-db 20.9 \
    --taper-db 0.02 --taper-codes 26 --string [file join $root circuits agc_string.txt]]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "usage: agcfit.tcl ?--out DIR? ?--low-db DB? ?--range-db DB? ?--taper-db DB?\
            ?--taper-codes N? ?--string FILE?"
        exit 2
    }
    dict set options $key $value
}
set out [file normalize [dict get $options --out]]
set target [file normalize [dict get $options --string]]
set passes 4
set settled 0.02

# Cells of the chain, with the DAC written from a string file
proc write_netlist {path string} {
    global root
    set out [open $path w]
    foreach cell {pad_term vga1 vga2 ctle pdet} {
        puts $out [spice::slurp [file join $root circuits $cell.sp]]
    }
    puts $out [exec [spice::interpreter] [file join $root circuits agc_dac.py] $string 2>@ stderr]
    close $out
}

# Run a module of the model or of the bench measurements before the corner is set
proc python {args} {
    if {[catch {exec [spice::interpreter] {*}$args 2>@ stderr} output]} {
        error "python $args failed: $output"
    }
    return $output
}

if {[catch {
    file mkdir $out
    puts "agcfit: tt header in $out"
    set header [file join $out header.spice]
    set values [spice::figures [python -m rxmeasure.agcfit header --corner tt --out $header]]
    set string [file join $out string_0.txt]
    file copy -force $target $string

    # Measure the law, keep the string once it lies on the line, else scale its taps
    set accepted {}
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set dir [file join $out pass_$pass]
        file mkdir $dir
        set netlist [file join $dir cells.spice]
        write_netlist $netlist $string
        set ::env(SIGNOFF_HEADER) $header
        set ::env(SIGNOFF_NETLIST) $netlist
        set ::env(SIGNOFF_DIR) $dir
        set ::env(SIGNOFF_CORNER) tt
        foreach key {vdd temp rscale cscale cwire} {
            set ::env(SIGNOFF_[string toupper $key]) [lindex [spice::need $values $key] 0]
        }
        spice::context

        puts "agcfit: pass $pass, the 64-code law"
        agc::gain_table
        set next [file join $out string_$pass.txt]
        set figures [spice::figures [python -m rxmeasure.agcfit fit \
            --table [file join $dir vga_gain_table.txt] --old $string --out $next \
            --low-db [dict get $options --low-db] --range-db [dict get $options --range-db] \
            --taper-db [dict get $options --taper-db] \
            --taper-codes [dict get $options --taper-codes] \
            --command "tclsh benches/agcfit.tcl (make agcfit)"]]
        dict for {key value} $figures {
            puts [format "%s = %.6g" $key $value]
        }
        if {[lindex [spice::need $figures agcfit_error_db] 0] < $settled} {
            set accepted $string
            break
        }
        set string $next
    }
    if {$accepted eq ""} {
        error "the law was still more than $settled dB off the line after $passes passes"
    }
    file copy -force $accepted $target
    puts "agcfit: wrote $target"
    puts "agcfit: now run python3 circuits/agc_dac.py > circuits/agc_dac.sp"
} message failure]} {
    puts stderr "agcfit: $message"
    exit 1
}
