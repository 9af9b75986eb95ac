startup bench
.option method=gear reltol=1e-4

* start as in conv: supply ramp, clock from 400 ns, reset released at 900 ns
vdd vdd 0 pwl(0 0 100n {vdd})
vclk clks 0 pulse(0 {vdd} 400n 100p 100p 12.4n 25n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 900n 0 900.1n {vdd})
rrst rsts rst_n 100

* oscillator enabled in p2 once out of reset
xand ena clk rst_n vdd 0 sg13g2_and2_1
xbuf en ena vdd 0 sg13g2_buf_1

xdut vdd 0 en clk rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 woltam_gro

.save @n.xdut.xmmaster.nsg13_lv_nmos[ids]

.control
tran 0.1n 2025n

* reference current in the first measured clock and in a settled one
meas tran ifirst avg @n.xdut.xmmaster.nsg13_lv_nmos[ids] from=1000n to=1025n
meas tran isettled avg @n.xdut.xmmaster.nsg13_lv_nmos[ids] from=2000n to=2025n
let i_first_ua = ifirst*1e6
let i_settled_ua = isettled*1e6
let error_pct = 100*abs(ifirst/isettled - 1)
echo "i_first_ua = $&i_first_ua"
echo "i_settled_ua = $&i_settled_ua"
echo "error_pct = $&error_pct"
.endc
