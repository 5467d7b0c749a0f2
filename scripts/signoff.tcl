# Whole sign-off of the lane configuration

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
puts "signoff: pending items"
set pending [open signoff/pending r]
puts [read $pending]
close $pending
puts "signoff: signoff run signoff/lane.toml"
set status [catch {exec signoff run signoff/lane.toml >@ stdout 2>@ stderr}]
exit $status
