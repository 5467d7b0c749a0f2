* pad termination, resistance and capacitance a side, in one setting of the attenuator

vsupply vdd 0 {vdd}
vcm vcm 0 0.5
vatten atten 0 {{atten}}

* Drive padp alone with padn held at the common mode. vga1 is left off so
* that the figure is the pad's own capacitance with the pass devices.
vpadp padp 0 dc 0.5 ac 1
vpadn padn 0 dc 0.5
xpad padp padn vcm atten gp gn vdd 0 pad_term

.control
ac lin 1 1meg 1meg
let pad_term_ohm = real(1 / -i(vpadp))
print pad_term_ohm
ac lin 1 1g 1g
let pad_cap_ff = 1e15 * imag(-i(vpadp)) / (2 * pi * 1e9)
print pad_cap_ff
.endc
