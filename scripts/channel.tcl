# Regenerate the channel's SPICE ladder from the RLGC model

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts python.tcl]
need_python

# Pin OpenBLAS to one kernel and one thread
# The vector fit is ill-conditioned enough that the AVX-512 kernels move its
# element values by up to 2% against the AVX2 ones, so the ladder would
# depend on the machine that wrote it.
set ::env(OPENBLAS_CORETYPE) Haswell
set ::env(OPENBLAS_NUM_THREADS) 1
set target benches/sub/channel.sp
puts "channel: fitting the ladder"
if {[catch {exec $::python -m sunward_rx.ladder > $target.new 2>@ stderr}]} {
    file delete -force $target.new
    puts stderr "channel: the generator failed, $target is unchanged"
    exit 1
}
file rename -force $target.new $target
puts "channel: wrote $target"
