# Python packages that the model and the benches import, in a virtual
# environment under build/ made from the python3 first on PATH
# A system Python (Debian's, for one) refuses pip outside a virtual
# environment, and its own packages may not uninstall (no RECORD file).

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts python.tcl]

set venv [file join $root build venv]
set stamp [file join $venv requirements.txt]
if {![file executable $python]} {
    puts "setup: making the virtual environment $venv"
    file delete -force $venv
    if {[catch {exec python3 -m venv $venv >@ stdout 2>@ stderr}]} {
        puts stderr "setup: python3 -m venv failed (Debian needs the python3-venv package)"
        exit 1
    }
}
# pip runs again only when requirements.txt changed since it last succeeded
set wanted [read_text requirements.txt]
if {![file exists $stamp] || [read_text $stamp] ne $wanted} {
    puts "setup: python packages into $venv"
    file delete $stamp
    if {[catch {exec $python -m pip install -q --disable-pip-version-check \
            --require-virtualenv -r requirements.txt >@ stdout 2>@ stderr}]} {
        puts stderr "setup: pip could not install requirements.txt into $venv"
        exit 1
    }
    file copy -force requirements.txt $stamp
}
foreach tool {ngspice signoff} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "setup: $tool is not on PATH"
        exit 1
    }
}
