# rx_logic timed at one corner

foreach name {FLOW_CORNER FLOW_LIBS FLOW_ODB FLOW_SPEF FLOW_RC FLOW_SDC} {
    if {![info exists ::env($name)]} {
        puts stderr "corner: $name is not set"
        exit 1
    }
}
set corner $::env(FLOW_CORNER)
set spef $::env(FLOW_SPEF)
set layer_rc $::env(FLOW_RC)
if {($spef eq "") == ($layer_rc eq "")} {
    puts stderr "corner: give FLOW_SPEF for a routed layout or FLOW_RC for a placed one, not both"
    exit 1
}

# Load the corner's cells, the layout and its parasitics
foreach lib $::env(FLOW_LIBS) {
    read_liberty $lib
}
read_db $::env(FLOW_ODB)
if {$spef ne ""} {
    read_spef $spef
}

# Read the constraints, with propagated clocks once the tree is built
set ::clock_tree_built [expr {$spef ne ""}]
source $::env(FLOW_SDC)

# Estimate the placed wires with the platform's layer RC
# The estimate follows the constraints, which mark the clock nets.
if {$layer_rc ne ""} {
    source $layer_rc
    estimate_parasitics -placement
}

puts "corner $corner"
report_units

# Worst slack, setup and hold
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Sum the cell and net delays of a register to register path
# A cell arc ends on an output pin, a wire on an input pin.
proc path_delays {path_end} {
    set points [get_property $path_end points]
    set cell 0.0
    set net 0.0
    set previous ""
    foreach point $points {
        set arrival [get_property $point arrival]
        if {$previous ne ""} {
            set step [expr {$arrival - $previous}]
            if {[get_property [get_property $point pin] direction] eq "output"} {
                set cell [expr {$cell + $step}]
            } else {
                set net [expr {$net + $step}]
            }
        }
        set previous $arrival
    }
    return [list $cell $net]
}

proc register_paths {side} {
    set found [find_timing_paths -path_delay $side -group_path_count 20 -endpoint_path_count 1 \
        -sort_by_slack -from [all_registers -clock_pins] -to [all_registers -data_pins]]
    if {[llength $found] == 0} {
        error "no register to register path for $side"
    }
    return $found
}

# Read back the derate from the worst paths, with and without it
# Each path is timed again under unit derates through its own pins. Twenty
# paths keep the sum of their net delays well above the timer's rounding.
foreach {side sense} {max late min early} {
    set cell 0.0
    set net 0.0
    set routes {}
    foreach path_end [register_paths $side] {
        set through {}
        foreach point [get_property $path_end points] {
            lappend through [get_property $point pin]
        }
        lappend routes $through
        lassign [path_delays $path_end] path_cell path_net
        set cell [expr {$cell + $path_cell}]
        set net [expr {$net + $path_net}]
    }
    foreach type {cell_delay net_delay} {
        set_timing_derate -$sense -$type 1.0
    }
    set cell_plain 0.0
    set net_plain 0.0
    foreach through $routes {
        set pins [list -from [lindex $through 0] -to [lindex $through end]]
        foreach pin [lrange $through 1 end-1] {
            lappend pins -through $pin
        }
        set plain [find_timing_paths -path_delay $side -group_path_count 1 {*}$pins]
        if {[llength $plain] != 1} {
            error "path from [get_full_name [lindex $through 0]] not found again"
        }
        lassign [path_delays [lindex $plain 0]] path_cell path_net
        set cell_plain [expr {$cell_plain + $path_cell}]
        set net_plain [expr {$net_plain + $path_net}]
    }
    puts [format "derate %s cell %.9g %.9g" $sense $cell $cell_plain]
    puts [format "derate %s net %.9g %.9g" $sense $net $net_plain]
    source $::env(FLOW_SDC)
}
