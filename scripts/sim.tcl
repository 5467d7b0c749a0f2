# One bench at one corner through signoff

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv bench corner
if {$bench eq "" || $corner eq ""} {
    puts stderr "usage: sim.tcl BENCH CORNER"
    exit 2
}
puts "sim: $bench at $corner"
if {[catch {exec signoff sim signoff/lane.toml $bench --corner $corner >@ stdout 2>@ stderr}]} {
    puts stderr "sim: signoff sim $bench failed"
    exit 1
}
