# Tests of the lane runs' settled start

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches blocks settle.tcl]
dict set spice::ctx root [file dirname $here]
dict set spice::ctx vdd 0.7

# replace a bench procedure for one test, keeping the original
set stubbed {}
proc stub {name arguments body} {
    if {$name ni $::stubbed} {
        lappend ::stubbed $name
        rename ::$name ::saved_[string map {:: _} $name]
    }
    proc ::$name $arguments $body
}

proc unstub {} {
    foreach name $::stubbed {
        rename ::$name {}
        rename ::saved_[string map {:: _} $name] ::$name
    }
    set ::stubbed {}
}

# instance names and cells of a deck's x cards
proc instances {text} {
    set found {}
    foreach card [settle::cards $text] {
        set tokens [settle::tokens $card]
        if {[string match -nocase x* [lindex $tokens 0]]} {
            lappend found [lindex $tokens 0] [lindex $tokens end]
        }
    }
    return $found
}

set deck {* lane run
vsupply vdd 0 {vdd}
xtx txp txn tx
xlane rxp rxn vcm ckp ckn ckdet vref ib0 ib1 ib2 ib3 ib4 ib5 ib6
+ agc0 agc1 agc2 agc3 agc4 agc5 tap0 tap1 tap2 tap3 tap4 tap5
+ elev0 elev1 elev2 elev3 elev4 d0 d1 d2 d3 d4 d5 d6 d7 ck1g5 err agcdec vdd 0 rx_lane
{{settle}}
.control
tran 0.5p 1n 0 4p
.endc}

test cards-1 {continuation lines stay with their card} -body {
    settle::cards "xa a b\n+ c d cell\nr1 a 0 1k"
} -result [list "xa a b\n+ c d cell" "r1 a 0 1k"]

test unclocked-1 {every clocked cell goes, analog cells and the rest stay} -body {
    instances [settle::unclocked "xse a b clk q qb vdd 0 slicer\nxd q\n+ ck qr vdd 0 dff\nxv a b c d vc ib vdd 0 vga1\nr1 a 0 1k"]
} -result {xv vga1}

test front-1 {the lane top keeps its analog instances under its own names} -body {
    instances [settle::front]
} -result {xpad pad_term xvga1 vga1 xvga2 vga2 xdac agc_dac xdet pdet xctle ctle xsume summer xsumo summer xtrime trim_dac xtrimo trim_dac xlevel level_dac}

test front-2 {the summers' feedback is held at a zero's levels} -body {
    set text [settle::front]
    list [regexp {\nvhold_do hold_do vss \{0\*vdd\}\n} $text] \
        [regexp {\nvhold_dob hold_dob vss \{1\*vdd\}\n} $text] \
        [regexp {\nrhold_de hold_de de 1k\n} $text] \
        [regexp {^\* sunward-rx lane top\n+\.subckt rx_lane_front rxp rxn} $text] \
        [regexp {\n\.ends rx_lane_front$} [string trimright $text]]
} -result {1 1 1 1 1}

test op_deck-1 {the operating-point deck runs the front in the lane's place} -body {
    set text [settle::op_deck $deck]
    list [regexp {\nxlane rxp rxn[^\n]*\n\+[^\n]*\n\+[^\n]* vdd 0 rx_lane_front\n} $text] \
        [string first "tran " $text] [regexp {\.control\noption sparse\nop\n} $text] \
        [expr {[lsearch -exact [instances $text] rx_lane] >= 0}]
} -result {1 -1 1 0}

test nodes-1 {node names come from the display, device nodes and currents left out} -body {
    settle::node_names "    XLane.v1p           : voltage, real, 3 long
    n.xlane.xse.ni1#di  : voltage, real, 3 long
    time                : time, real, 3 long \[default scale\]
    vsupply#branch      : current, real, 3 long
    vdd                 : voltage, real, 3 long"
} -result {xlane.v1p vdd}

# run's nodes and the front's operating point for the start cards
proc fake_runs {nodes analog} {
    set ::fake_nodes $nodes
    set ::fake_analog $analog
    stub spice::run {name body subs} {return $::fake_analog}
    stub settle::nodes {name body subs} {return $::fake_nodes}
}

set run_nodes {vdd rxp xlane.v1p xlane.v1n xlane.v2p xlane.v2n xlane.vc1 xlane.vc2 xlane.eqp
    xlane.xvga1.cmgate xlane.do xlane.dob xlane.de xlane.deb
    xlane.xse.op xlane.xse.om xlane.xdiv.m1 xlane.xdiv.m2 xlane.xdiv.s1 xlane.xdiv.s2
    xlane.xre.m xlane.xre.s xlane.xm1e.a xlane.xm1e.b xlane.xm1o.a xlane.xm1o.b xlane.xse.do}
set front_op {vdd 0.7 rxp 0.5 xlane.v1p 0.4992 xlane.v1n 0.4992 xlane.v2p 0.4985 xlane.v2n 0.4985
    xlane.vc1 0.489 xlane.vc2 0.433 xlane.eqp 0.502 xlane.xvga1.cmgate 0.383 xlane.do 0 xlane.dob 0.7
    xlane.de 0 xlane.deb 0.7 xlane.hold_do 0 xlane.xse.do 0.3}

test conditions-1 {analog nodes get nodesets, clocked nodes zero, feedback its levels} -setup {
    fake_runs $run_nodes $front_op
} -body {
    set cards [split [settle::conditions lane $deck] \n]
    list [llength $cards] [lsearch -inline $cards *xlane.v1p*] [lsearch -inline $cards *cmgate*] \
        [lsearch -inline $cards *xlane.dob)*] [lsearch -inline $cards *xlane.de)*] \
        [lsearch -inline $cards *xdiv.m1*] [lsearch -inline $cards *xse.do)*] \
        [llength [lsearch -all $cards .nodeset*]]
} -cleanup unstub -result [list 27 ".nodeset v(xlane.v1p)=0.4992" \
    ".nodeset v(xlane.xvga1.cmgate)=0.383" ".ic v(xlane.dob)=0.7" ".ic v(xlane.de)=0.0" \
    ".ic v(xlane.xdiv.m1)=0" ".nodeset v(xlane.xse.do)=0.3" 11]

test conditions-2 {an operating point that printed nothing fails} -setup {
    fake_runs $run_nodes {}
} -body {
    settle::conditions lane $deck
} -cleanup unstub -returnCodes error -match glob -result {settled start of lane: 0 nodesets*}

test conditions-3 {a run with no clocked nodes fails} -setup {
    fake_runs [lrange $run_nodes 0 9] $front_op
} -body {
    settle::conditions lane $deck
} -cleanup unstub -returnCodes error -match glob -result {settled start of lane:*}

# lane runs that fail, with the log that each attempt leaves
proc fake_lane_runs {logs} {
    set ::fake_logs $logs
    set ::fake_bodies {}
    set ::fake_dir [makeDirectory settle_runs]
    dict set spice::ctx dir $::fake_dir
    stub settle::conditions {name body subs} {return ".nodeset v(vdd)=0.7"}
    stub spice::start {name body subs} {
        lappend ::fake_bodies $body
        set log [lindex $::fake_logs [expr {[llength $::fake_bodies] - 1}]]
        set dir [file join $::fake_dir $name]
        file mkdir $dir
        set out [open [file join $dir run.log] w]
        puts $out $log
        close $out
        return [list $name $dir]
    }
    stub spice::finish {run} {
        lassign $run name dir
        if {[string trim [spice::slurp [file join $dir run.log]]] ne ""} {
            error "ngspice failed on $name"
        }
        return {gain 2.0}
    }
}

set klu_body ".control\noption klu\ntran 1p 1n\n.endc"

test run-1 {a KLU deck without an operating point runs again with a shunt} -setup {
    fake_lane_runs [list "Error: Transient op failed, timestep too small" ""]
} -body {
    list [settle::run chain $klu_body {}] [llength $::fake_bodies] \
        [regexp -line {^option klu rshunt=1e10$} [lindex $::fake_bodies 1]] \
        [regexp -line {^option klu$} [lindex $::fake_bodies 1]]
} -cleanup unstub -result {{gain 2.0} 2 1 0}

test run-5 {a KLU deck that stops on its time step runs again with a shunt} -setup {
    fake_lane_runs [list "doAnalyses: TRAN:  Timestep too small; time = 5.071e-12, timestep = 5e-24: trouble with node \"xch.pt\"" ""]
} -body {
    list [settle::run lane $klu_body {}] [llength $::fake_bodies] \
        [regexp -line {^option klu rshunt=1e10$} [lindex $::fake_bodies 1]]
} -cleanup unstub -result {{gain 2.0} 2 1}

test run-2 {any other failure is not run again} -setup {
    fake_lane_runs [list "Error: no such vector even" ""]
} -body {
    settle::run chain $klu_body {}
} -cleanup unstub -returnCodes error -result {ngspice failed on chain}

test run-3 {a deck without KLU is not run again} -setup {
    fake_lane_runs [list "Error: Transient op failed, timestep too small" ""]
} -body {
    settle::run chain ".control\ntran 1p 1n\n.endc" {}
} -cleanup unstub -returnCodes error -result {ngspice failed on chain}

test run-4 {the sparse run's own failure fails} -setup {
    fake_lane_runs [list "Error: Transient op failed" "Error: Transient op failed"]
} -body {
    settle::run chain $klu_body {}
} -cleanup unstub -returnCodes error -result {ngspice failed on chain}

# operating-point runs that fail under the sparse solver with a given log
proc fake_op_runs {log} {
    set ::fake_log $log
    set ::fake_solvers {}
    set ::fake_dir [makeDirectory settle_ops]
    dict set spice::ctx dir $::fake_dir
    stub spice::run {name body subs} {
        regexp -line {^option (\S+)$} $body -> solver
        lappend ::fake_solvers $solver
        file mkdir [file join $::fake_dir $name]
        set out [open [file join $::fake_dir $name run.log] w]
        puts $out [expr {$solver eq "klu" ? "" : $::fake_log}]
        close $out
        if {$solver ne "klu"} {
            error "ngspice failed on $name"
        }
        return {vdd 0.7}
    }
}

test op-1 {an operating point that the sparse solver cannot find runs with KLU} -setup {
    fake_op_runs "Error: The operating point could not be simulated successfully."
} -body {
    list [settle::operating_point chain_op $deck {}] $::fake_solvers
} -cleanup unstub -result {{vdd 0.7} {sparse klu}}

test op-2 {any other failure of the operating point fails} -setup {
    fake_op_runs "Error: unknown subckt: xlane"
} -body {
    settle::operating_point chain_op $deck {}
} -cleanup unstub -returnCodes error -result {ngspice failed on chain_op}

test next-1 {the first deck to end is found whatever its place} -setup {
    set dir [makeDirectory settle_next]
    foreach name {early late} {
        file mkdir [file join $dir $name]
    }
    set out [open [file join $dir late status] w]
    puts $out 0
    close $out
} -body {
    settle::next [list [list [list early [file join $dir early]] body {}] \
        [list [list late [file join $dir late]] body {}]]
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
