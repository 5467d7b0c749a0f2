# Clock tree preparation

# Keep the word clock's gate
# repair_clock_inverters clones an inverter that drives clock pins next to
# each register and deletes it. The generated clock ckw is defined on that
# inverter's output, so the tree builder then crashes (signal 11).
foreach pin [get_property [get_clocks ckw] sources] {
    set gate [get_cells -of_objects $pin]
    puts "pre_cts: keeping [get_full_name $gate], the source of ckw"
    set_dont_touch $gate
}
