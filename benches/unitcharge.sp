woltam unitcharge: unit charge at the lowest and highest V_i of the loop
.param tc=25n t0=10n tfb=0.5n te=100p vi_low=0.45 vi_high=0.65

vdd vdd 0 {vdd}

* the logic supply rises after the operating point, as in the fbarray bench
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

* codes 4 4 then 0 to 7, one per clock; the fb bus settles before the window opens at every corner, as in the
* fbarray bench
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
.save v(low) v(high) i(vvi) i(vdd) v(vdd) v(win) v(clk) v(xdut.selb0) v(xdut.selb1) v(xdut.selb2) v(xdut.selb3) v(xdut.selb4) v(xdut.selb5) v(xdut.selb6) v(xdut.dump0)

.control
tran 5p 86n
let tc = 25e-9
let t0 = 10e-9
* q_u at mid-swing, from the four units of clock 1 against clock 2
let ta = t0 + tc
let tb = ta + tc
let tm = tb + tc
meas tran q4 integ i(vvi) from=$&ta to=$&tb
meas tran q0 integ i(vvi) from=$&tb to=$&tm
let q_u_mid = (q4 - q0) / 4
set window = ( $&ta $&tb $&tm $&q_u_mid )
let level = v(low)[0]
set levels = ( $&level )
let level = v(high)[0]
set levels = ( $levels $&level )
set charges = ( )
foreach level $levels
  alter vvi dc = $level
  tran 5p 86n
  meas tran q4 integ i(vvi) from=$window[1] to=$window[2]
  meas tran q0 integ i(vvi) from=$window[2] to=$window[3]
  let q_u_level = (q4 - q0) / 4 * 1e15
  set charges = ( $charges $&q_u_level )
end
echo "q_u_low_fc = $charges[1]"
echo "q_u_high_fc = $charges[2]"
* the row bounds the size of the change, either sign
let change = ($charges[2] - $charges[1]) / ($window[4] * 1e15) * 100
let size = abs(change)
echo "q_u_change_signed_pct = $&change"
echo "q_u_change_pct = $&size"
.endc
