# Settled start of the lane's analog front end

namespace eval settle {
    variable clocked {slicer error_slicer clkbuf clkdiv dff demux12}
    # DFE feedback of both summers, in units of vdd, as a run of zeros leaves it
    variable held {do 0 dob 1 de 0 deb 1}
}

# Split SPICE text into cards, each with its continuation lines
proc settle::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $cards]} {
            lset cards end "[lindex $cards end]\n$line"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

proc settle::tokens {card} {
    return [regexp -all -inline {\S+} [string map {"\n+" " "} $card]]
}

# Drop every instance of a clocked cell
proc settle::unclocked {text} {
    variable clocked
    set kept {}
    foreach card [settle::cards $text] {
        set tokens [settle::tokens $card]
        if {[string match -nocase x* [lindex $tokens 0]] && [lindex $tokens end] in $clocked} {
            continue
        }
        lappend kept $card
    }
    return [join $kept \n]
}

# The lane top without its clocked cells, under the name rx_lane_front
# Instance and net names stay those of rx_lane, so every node of the operating
# point has the same name in the lane run. The summers' feedback inputs, which
# the slicers drove, are held at the levels of a run of zeros.
proc settle::front {} {
    variable held
    set text [spice::slurp [file join [spice::get root] circuits rx_lane.sp]]
    set body [settle::unclocked $text]
    if {![regsub {\.subckt\s+rx_lane\M} $body ".subckt rx_lane_front" body]
        || ![regsub {\.ends\s+rx_lane\M} $body ".ends rx_lane_front" body]} {
        error "rx_lane.sp has no subcircuit rx_lane"
    }

    # hold the feedback nets that are still used
    set used {}
    foreach card [settle::cards $body] {
        set tokens [settle::tokens $card]
        if {[string match -nocase x* [lindex $tokens 0]]} {
            lappend used {*}[lrange $tokens 1 end-1]
        }
    }
    set holds {}
    dict for {net level} $held {
        if {$net in $used} {
            lappend holds "vhold_$net hold_$net vss {$level*vdd}" "rhold_$net hold_$net $net 1k"
        }
    }
    if {![regsub {\n\.ends rx_lane_front} $body "\n[join $holds \n]\n.ends rx_lane_front" body]} {
        error "cannot close rx_lane_front"
    }
    return $body
}

# Operating-point deck of a run's deck: clocked cells out, the lane top as its front
proc settle::op_deck {body {solver sparse}} {
    set cards {}
    foreach card [settle::cards [settle::unclocked [settle::uncontrolled $body]]] {
        set tokens [settle::tokens $card]
        if {[string match -nocase x* [lindex $tokens 0]] && [lindex $tokens end] eq "rx_lane"} {
            regsub {rx_lane\s*$} $card rx_lane_front card
            set card "[settle::front]\n$card"
        }
        lappend cards $card
    }

    # Give the output nets that only the clocked cells drove a path to ground.
    # The gain decks use the same option for the AGC DAC's operating point at ff.
    lappend cards ".option rshunt=1e12" ".control" "option $solver" "op" "set numdgt=10" \
        "print all" ".endc"
    return [join $cards \n]
}

# Deck text ahead of its control block
proc settle::uncontrolled {body} {
    set control [string first .control $body]
    if {$control >= 0} {
        set body [string range $body 0 [expr {$control - 1}]]
    }
    return $body
}

# Every node of a run's deck, from one short step
proc settle::nodes {name body subs} {
    set deck "[settle::uncontrolled $body]\n.control\ntran 1f 1f uic\ndisplay\n.endc"
    spice::run $name $deck $subs
    return [settle::node_names [spice::slurp [file join [spice::get dir] $name run.log]]]
}

# Node voltages in ngspice's display, less the models' internal nodes
proc settle::node_names {log} {
    set nodes {}
    foreach line [split $log \n] {
        if {[regexp {^\s+(\S+)\s+: voltage,} $line -> node] && ![string match *#* $node]} {
            lappend nodes [string tolower $node]
        }
    }
    return $nodes
}

# The front's operating point
# At ff the sparse solver found none for the lone bit at code 46, in gmin and
# source stepping, while KLU does. Such a deck runs once more with KLU.
proc settle::operating_point {name body subs} {
    if {![catch {spice::run $name [settle::op_deck $body] $subs} analog options]} {
        return $analog
    }
    spice::stopped_on $name $analog $options \
        "*operating point could not be simulated*"
    puts stderr "settle: the sparse solver found no operating point for $name, so it runs with KLU"
    return [spice::run $name [settle::op_deck $body klu] $subs]
}

# Start cards for a run's deck, which then runs without uic
# Analog nodes get nodesets from the front's operating point, so the run's own
# operating point also gives the channel's line and inductors their currents.
# Nodes of the clocked cells are held at zero through it, as a start from zero
# leaves them. Node voltages given with uic never reach the BSIM-CMG charges.
proc settle::conditions {name body {subs {}}} {
    variable held
    set subs [dict merge $subs [dict create settle ""]]
    set analog [settle::operating_point ${name}_op $body $subs]
    set nodes [settle::nodes ${name}_nodes $body $subs]

    # nodeset the analog nodes, hold the rest
    set cards {}
    set counts [dict create nodeset 0 ic 0]
    foreach node $nodes {
        set net [lindex [split $node .] end]
        if {[llength [split $node .]] <= 2 && [dict exists $held $net]} {
            lappend cards ".ic v($node)=[expr {[dict get $held $net] * [spice::get vdd]}]"
            dict incr counts ic
        } elseif {[dict exists $analog $node]} {
            lappend cards ".nodeset v($node)=[dict get $analog $node]"
            dict incr counts nodeset
        } else {
            lappend cards ".ic v($node)=0"
            dict incr counts ic
        }
    }
    if {[dict get $counts nodeset] < 10 || [dict get $counts ic] < 10} {
        error "settled start of $name: [dict get $counts nodeset] nodesets and [dict get $counts ic] held nodes"
    }
    puts stderr "settle: $name, [dict get $counts nodeset] analog nodes, [dict get $counts ic] held"
    return [join $cards \n]
}

# Run a lane deck from its settled start
proc settle::run {name body subs} {
    return [settle::finish [settle::start $name $body $subs]]
}

# Start a lane deck from its settled start in the background
proc settle::start {name body subs} {
    dict set subs settle [settle::conditions $name $body $subs]
    return [list [spice::start $name $body $subs] $body $subs]
}

# Index of the first of several started lane decks to end
proc settle::next {starteds} {
    while 1 {
        set index 0
        foreach started $starteds {
            if {[spice::done [lindex $started 0]]} {
                return $index
            }
            incr index
        }
        after 1000
    }
}

# Wait for a lane deck
# KLU finds no operating point for the lone bit and the PRBS7 run at code 0
# at ff (gmin and source stepping fail), but does with every node shunted by
# 10 Gohm, as in the gain decks. With every wire load doubled, the PRBS7 run
# at ff stopped on its time step at 5 ps after a singular matrix instead.
# Such a deck runs once more with that shunt.
proc settle::finish {started} {
    lassign $started run body subs
    set name [lindex $run 0]
    if {![catch {spice::finish $run} figures options]} {
        return $figures
    }
    if {![regexp -line {^option klu$} $body]} {
        return -options $options $figures
    }
    spice::stopped_on $name $figures $options \
        "*Transient op failed*" "*TRAN:  Timestep too small*"
    puts stderr "settle: $name stopped under KLU, so it runs again with a 10 Gohm shunt"
    regsub -line {^option klu$} $body {option klu rshunt=1e10} body
    return [spice::run $name $body $subs]
}
