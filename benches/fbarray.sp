fbarray bench
.param tc=25n t0=10n tfb=0.5n te=100p vi_low=0.45 vi_high=0.65

vdd vdd 0 {vdd}

* the logic supply rises after the operating point, which no stepping found at ss and 1.08 V with typical
* resistors while the clock tree started powered
vdl vdl 0 pwl(0 0 3n {vdd})
vclk clksource 0 pulse({vdd} 0 {t0} 100p 100p 12.4n {tc})
rclk clksource clk 100

xclkgen vdl 0 clk 0 vdl 0 clkp sclk win winb en pre woltam_clkgen

* reference from the bias, its other outputs held at their levels
ibias vdd ibias 10u
xbias vdd 0 ibias vfg ib1 iu ir woltam_bias
vib1 ib1 0 {vdd-0.5}
vir ir 0 0.5

* V_i is the loop's own node: this source holds it at mid-swing, then at the lowest and highest levels the loop reaches when the window opens
vvi vi 0 0.55
vlow low 0 {vi_low}
vhigh high 0 {vi_high}
xdut vdd 0 iu win fb0 fb1 fb2 fb3 fb4 fb5 fb6 vi woltam_fbarray

* codes 4 4 then 0 to 7, one per clock; the fb bus settles about 0.65 ns after CLK falls, before the window opens at
* every corner (1.125 ns at ff_hot), as the sorter's bus does in the converter
vc0 c0 0 pwl(0 {vdd} {t0+2*tc+tfb} {vdd} {t0+2*tc+tfb+te} 0 {t0+3*tc+tfb} 0 {t0+3*tc+tfb+te} {vdd})
vc1 c1 0 pwl(0 {vdd} {t0+2*tc+tfb} {vdd} {t0+2*tc+tfb+te} 0 {t0+4*tc+tfb} 0 {t0+4*tc+tfb+te} {vdd})
vc2 c2 0 pwl(0 {vdd} {t0+2*tc+tfb} {vdd} {t0+2*tc+tfb+te} 0 {t0+5*tc+tfb} 0 {t0+5*tc+tfb+te} {vdd})
vc3 c3 0 pwl(0 {vdd} {t0+2*tc+tfb} {vdd} {t0+2*tc+tfb+te} 0 {t0+6*tc+tfb} 0 {t0+6*tc+tfb+te} {vdd})
vc4 c4 0 pwl(0 0 {t0+7*tc+tfb} 0 {t0+7*tc+tfb+te} {vdd})
vc5 c5 0 pwl(0 0 {t0+8*tc+tfb} 0 {t0+8*tc+tfb+te} {vdd})
vc6 c6 0 pwl(0 0 {t0+9*tc+tfb} 0 {t0+9*tc+tfb+te} {vdd})
xb0 fb0 c0 vdl 0 sg13g2_buf_1
xb1 fb1 c1 vdl 0 sg13g2_buf_1
xb2 fb2 c2 vdl 0 sg13g2_buf_1
xb3 fb3 c3 vdl 0 sg13g2_buf_1
xb4 fb4 c4 vdl 0 sg13g2_buf_1
xb5 fb5 c5 vdl 0 sg13g2_buf_1
xb6 fb6 c6 vdl 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.save v(fb6) v(low) v(high) i(vvi) i(vdd) v(vdd) v(win) v(clk) v(xdut.selb0) v(xdut.selb1) v(xdut.selb2) v(xdut.selb3) v(xdut.selb4) v(xdut.selb5) v(xdut.selb6) v(xdut.dump0)

.control
tran 20p 261n
let tc = 25e-9
let t0 = 10e-9
let vmid = v(vdd)[0] / 2
let q = vector(8)
let k = 0
while k < 8
  let ta = t0 + (k + 2) * tc
  let tb = ta + tc
  meas tran qclk integ i(vvi) from=$&ta to=$&tb
  let q[k] = qclk
  let k = k + 1
end
let q = q * 1e15
let q_u_fc = (q[7] - q[0]) / 7
let err = abs(q - q[0] - vector(8) * q_u_fc) / q_u_fc
let inl_pct = vecmax(err) / 2.4 * 100
let ta = t0 + 9 * tc
meas tran idd avg i(vdd) from=$&ta to=$&tb
let idd_ua = -idd * 1e6
let ton = vector(7)
let toff = vector(7)
let k = 0
while k < 7
  meas tran tfall when v(xdut.selb$&k)=$&vmid fall=1 td=$&ta
  meas tran trise when v(xdut.selb$&k)=$&vmid rise=1 td=$&ta
  let ton[k] = tfall
  let toff[k] = trise
  let k = k + 1
end
let skew_ps = max(vecmax(ton) - vecmin(ton), vecmax(toff) - vecmin(toff)) * 1e12
meas tran win_rise when v(win)=$&vmid rise=1 td=$&ta
meas tran win_fall when v(win)=$&vmid fall=1 td=$&ta
let win_ns = (win_fall - win_rise) * 1e9
meas tran fb_rise when v(fb6)=$&vmid rise=1 td=$&ta
let fb_lead_ns = (win_rise - fb_rise) * 1e9
let unit = (q[1,7] - q[0,6]) / q_u_fc - 1
let unit_sigma_pct = sqrt(mean(unit * unit) * 7 / 6) * 100
let unit_max_pct = vecmax(abs(unit)) * 100
let tm = ta + 6e-9
let tn = ta + 10e-9
meas tran ivi7 avg i(vvi) from=$&tm to=$&tn
let i_u_ua = ivi7 / 7 * 1e6
let tm = tm - 2 * tc
let tn = tn - 2 * tc
meas tran ivi5 avg i(vvi) from=$&tm to=$&tn
let i_u5_ua = ivi5 / 5 * 1e6
* level of unit 0's own dump node over the clock of code 7
meas tran vdump_max max v(xdut.dump0) from=$&ta to=$&tb
meas tran vdump_min min v(xdut.dump0) from=$&ta to=$&tb
print q unit

let q0_fc = q[0]
let q7_fc = q[7]
echo "q0_fc = $&q0_fc"
echo "q7_fc = $&q7_fc"
echo "q_u_fc = $&q_u_fc"
echo "inl_pct = $&inl_pct"
echo "skew_ps = $&skew_ps"
echo "win_ns = $&win_ns"
echo "fb_lead_ns = $&fb_lead_ns"
echo "i_u_ua = $&i_u_ua"
echo "i_u5_ua = $&i_u5_ua"
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "unit_max_pct = $&unit_max_pct"
echo "vdump_max = $&vdump_max"
echo "vdump_min = $&vdump_min"
echo "idd_ua = $&idd_ua"

.endc
