# Unit tests, then the whole sign-off

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts python.tcl]
need_python
# The lane model (model) and the bench measurements and plots (benches/python)

foreach {suite title} {
    tests/spice.test "Tcl bench library" tests/clocked.test "Tcl clocked benches"
    tests/settle.test "Tcl settled start" tests/model.test "Tcl model steps"
    tests/offset.test "Tcl offset bench" tests/strobe.test "Tcl strobe bench"
    tests/frontend.test "Tcl front-end bench" tests/eye.test "Tcl eye bench"
} {
    puts "test: $title"
    if {[catch {exec tclsh $suite >@ stdout 2>@ stderr}]} {
        puts stderr "test: $title failed"
        exit 1
    }
}

puts "test: pytest"
if {[catch {exec $::python -m pytest -q tests >@ stdout 2>@ stderr}]} {
    puts stderr "test: pytest failed"
    exit 1
}

if {"--only-units" in $argv} {
    exit 0
}
exit [catch {exec tclsh scripts/signoff.tcl >@ stdout 2>@ stderr}]
