# Refit the AGC string at the typical corner and rewrite the DAC netlist

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts python.tcl]
need_python
puts "agcfit: measuring the 64-code law at tt and scaling the string tap by tap"
if {[catch {exec tclsh benches/agcfit.tcl {*}$argv >@ stdout 2>@ stderr}]} {
    puts stderr "agcfit: the fit failed, circuits/agc_string.txt may be partial"
    exit 1
}
puts "agcfit: writing circuits/agc_dac.sp"
if {[catch {exec $::python circuits/agc_dac.py > circuits/agc_dac.sp.new 2>@ stderr}]} {
    file delete -force circuits/agc_dac.sp.new
    puts stderr "agcfit: the writer failed, circuits/agc_dac.sp is unchanged"
    exit 1
}
file rename -force circuits/agc_dac.sp.new circuits/agc_dac.sp
