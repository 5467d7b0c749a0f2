# CPU of a whole sign-off run by bench and fault

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts python.tcl]
need_python
set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/lane"}]
puts "cputable: run folder $run"
exit [catch {exec $::python -m rxmeasure.cputable $run >@ stdout 2>@ stderr}]
