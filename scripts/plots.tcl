# Datasheet plots from the last whole sign-off run

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set ::env(PYTHONPATH) [file join $root model]
set runs [lindex [concat $argv build/signoff/lane/spec] 0]

proc plot {args} {
    puts "plots: $args"
    if {[catch {exec python3 {*}$args >@ stdout 2>@ stderr}]} {
        puts stderr "plots: failed"
        exit 1
    }
}

# channel loss from the model
plot -m sunward_rx.channel plot doc/plots/channel_loss.png

# gain law at each corner
set tables {}
foreach corner {tt ss ff} {
    set table [file join $runs blocks $corner vga_gain_table.txt]
    if {![file readable $table]} {
        puts stderr "plots: no gain table at $corner in $runs"
        exit 1
    }
    lappend tables $corner=$table
}
plot -m sunward_rx.plots gain doc/plots/gain_law.png {*}$tables

# summer eyes of the 100 mVppd PRBS7 run
foreach corner {tt ss} {
    set dir [file join $runs lane $corner lane]
    plot -m sunward_rx.plots eye [file join $dir waves.txt] [file join $dir meta.json] \
        doc/plots/eye_$corner.png --title "summer outputs, PRBS7 at 100 mVppd, $corner, 254 bits"
}
