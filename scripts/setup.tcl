# Python packages that the model and the benches import

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
puts "setup: python packages"
set pip {python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt}
if {[catch {exec {*}$pip >@ stdout 2>@ stderr}]} {
    # A system Python refuses pip unless told that it may
    puts "setup: retrying with --break-system-packages"
    if {[catch {exec {*}$pip --break-system-packages >@ stdout 2>@ stderr}]} {
        puts stderr "setup: pip could not install requirements.txt"
        exit 1
    }
}
foreach tool {ngspice signoff} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "setup: $tool is not on PATH"
        exit 1
    }
}
