# rx_logic constraints (ps, fF)

current_design rx_logic

set ck1g5_period 640
set ckw_period [expr {2 * $ck1g5_period}]
set ocv_derate 0.05

# Byte clock from the analog divider
create_clock -name ck1g5 -period $ck1g5_period [get_ports ck1g5]

# Find the gate behind the word clock divider
# The tree builder crashes on a generated clock at the divider's own output,
# so ckw is defined on the inverter behind the flop's QN. The search follows
# the netlist, since synthesis names that inverter.
proc word_clock_gate {} {
    set registers {}
    foreach cell [all_registers -cells] {
        lappend registers [get_full_name $cell]
    }
    set divider {}
    foreach cell [get_cells -quiet {deser.ckw*}] {
        if {[get_full_name $cell] in $registers} {
            lappend divider $cell
        }
    }
    if {[llength $divider] != 1} {
        error "word clock divider not found"
    }
    set divider [lindex $divider 0]
    set divider_out [get_pins -of_objects $divider -filter "direction == output"]
    set gates {}
    foreach pin [get_pins -of_objects [get_nets -of_objects $divider_out] -filter "direction == input"] {
        set cell [get_cells -of_objects $pin]
        if {[string match INV* [get_property $cell ref_name]]} {
            lappend gates $cell
        }
    }
    if {[llength $gates] != 1} {
        error "word clock divider drives [llength $gates] inverters, expected one"
    }
    return [get_pins -of_objects [lindex $gates 0] -filter "direction == output"]
}

# Word clock, ck1g5 divided by two
create_generated_clock -name ckw -source [get_ports ck1g5] -divide_by 2 [word_clock_gate]

# Propagate clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Jitter of the analog clock divider
set_clock_uncertainty -setup 10 [all_clocks]

# Drive and load at the boundary
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]

# Demux bytes and the error bit
# The analog demux and the error retimer launch on the rising edge of ck1g5,
# and rx_deser captures them on the falling edge, half a period later.
set_input_delay -clock ck1g5 -max 150 [get_ports {d[*] err}]
set_input_delay -clock ck1g5 -min 20 [get_ports {d[*] err}]

# Reset, asserted at any time and released through two flops on ck1g5
set_input_delay -clock ck1g5 -max 320 [get_ports rst_n]
set_input_delay -clock ck1g5 -min 0 [get_ports rst_n]

# Detector decision
# The comparator resolves after each ckdet edge and its decision passes two
# flops on ckw, then waits seven word clocks before it is used. Half a word
# clock only bounds the wire to the first flop.
set_input_delay -clock ckw -max [expr {0.5 * $ckw_period}] [get_ports agcdec]
set_input_delay -clock ckw -min 0 [get_ports agcdec]

# Register bus from the host on the forwarded word clock
# The ckw port carries the word clock itself out to the host and has no
# output delay. The bus below is timed against it.
set_input_delay -clock ckw -max [expr {0.4 * $ckw_period}] [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock ckw -min 0 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_output_delay -clock ckw -max [expr {0.4 * $ckw_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock ckw -min 0 [get_ports {reg_rdata[*]}]

# DAC codes
# The DACs settle over many word clocks, so the budget only bounds the skew
# between bits.
set_output_delay -clock ckw -max [expr {0.4 * $ckw_period}] [get_ports {agc[*] tap[*] elev[*] trim_even[*] trim_odd[*]}]
set_output_delay -clock ckw -min 0 [get_ports {agc[*] tap[*] elev[*] trim_even[*] trim_odd[*]}]

# Status flags read by the host
set_output_delay -clock ckw -max [expr {0.4 * $ckw_period}] [get_ports {done fail}]
set_output_delay -clock ckw -min 0 [get_ports {done fail}]

# Comparator strobe at 31.25 MHz
set_output_delay -clock ckw -max [expr {0.4 * $ckw_period}] [get_ports ckdet]
set_output_delay -clock ckw -min 0 [get_ports ckdet]

# On-chip variation on cells and nets
set_timing_derate -early -cell_delay [expr {1.0 - $ocv_derate}]
set_timing_derate -early -net_delay [expr {1.0 - $ocv_derate}]
set_timing_derate -late -cell_delay [expr {1.0 + $ocv_derate}]
set_timing_derate -late -net_delay [expr {1.0 + $ocv_derate}]
