* setup and hold search on one flop type, one instance a case

* supplies ramp up from zero so the operating point has no latch states to solve
vsupply vdd 0 pwl(0 0 100p {vdd})
vckp ckp_src 0 pulse(0 {vdd} 100p 18.75p 18.75p {{high}} {{period}})
vckn ckn_src 0 pulse({vdd} 0 100p 18.75p 18.75p {{high}} {{period}})
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn clk clkn vdd 0 clkbuf
cw_clk clk 0 {cwire}
cw_clkn clkn 0 {cwire}

{{instances}}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p {{stop}} 0 1p
wrdata flop.txt v(clk) {{vectors}}
.endc
