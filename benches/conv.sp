woltam conv: dc step, charge-corrected mean code and supply power
.include ../spice/woltam.spice
.param vin=0.65

* KLU in place of the default Sparse 1.3 solver: each figure within a tenth of its row's limit of what
* Sparse gives, at about half the CPU at ss_cold (design notes, CI within its time)
.option klu

* supply ramp, bias current, source impedance
vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias 10u
vsrc src 0 {vin}
rsrc src vin 50
csrc vin 0 2p

* the clock stays stopped while the array's gate line settles, and runs 20 clocks in reset for the
* oscillator reference, whose current is then within 0.5 % at the first measured clock
vclk clkr 0 pulse(0 {vdd} 400n 100p 100p 12.4n 25n)
xclkbuf clkb clkr vdd 0 sg13g2_buf_2
rclk clkb clk 50
vrst rstr 0 pwl(0 0 900n 0 900.1n {vdd})
rrst rstr rst_n 100

* bench levels readable by the control section
vlevel level 0 {vin}
vsupply supply 0 {vdd}

xdut vdd 0 vin ibias clk rst_n 0 code0 code1 code2 code3 code4 code5 code6 woltam
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f

.save v(level) v(supply) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) i(vdd)
.save v(xdut.vi) v(xdut.win) v(xdut.fb0) v(xdut.fb1) v(xdut.fb2) v(xdut.fb3) v(xdut.fb4) v(xdut.fb5) v(xdut.fb6)
.tran 0.2n 1415n

.control
run
let period = 25n
let clocks = 16
let vin = v(level)[0]
let vdd = v(supply)[length(v(supply)) - 1]
let half = vdd/2

* four clocks discarded after reset, then one code and one V_i sample a clock
let start = 1000n + period/2
let y = vector(clocks)
let vi = vector(clocks + 1)
let fb_late = 0
let n = 0
while n < clocks
  let tfall = start + n*period
  let tread = tfall + 20n
  let tvi = tfall - 0.1n
  meas tran vi_p2 find v(xdut.vi) at=$&tvi
  let vi[n] = vi_p2
  meas tran b0 find v(code0) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  meas tran b3 find v(code3) at=$&tread
  meas tran b4 find v(code4) at=$&tread
  meas tran b5 find v(code5) at=$&tread
  meas tran b6 find v(code6) at=$&tread
  let y[n] = (b0 gt half) + (b1 gt half) + (b2 gt half) + (b3 gt half) + (b4 gt half) + (b5 gt half) + (b6 gt half)

  * every fb bit settled 0.2 ns before the window opens and steady until it closes
  let tlook = tfall + 0.1n
  meas tran topen when v(xdut.win)=$&half rise=1 from=$&tlook
  let tguard = topen - 0.2n
  let tclose = topen + period/2 - 0.2n
  let k = 0
  while k < 7
    meas tran fb_high max v(xdut.fb$&k) from=$&tguard to=$&tclose
    meas tran fb_low min v(xdut.fb$&k) from=$&tguard to=$&tclose
    let fb_late = fb_late + ((fb_high - fb_low) gt half)
    let k = k + 1
  end
  let n = n + 1
end
let tvi = start + clocks*period - 0.1n
meas tran vi_p2 find v(xdut.vi) at=$&tvi
let vi[clocks] = vi_p2

* step of one unit from this run: V_i's change over a clock against that clock's code
let dv = vi[1,clocks] - vi[0,clocks - 1]
let sy = mean(y)*clocks
let sdv = mean(dv)*clocks
let syy = mean(y*y)*clocks
let sydv = mean(y*dv)*clocks
let spread = clocks*syy - sy*sy
if spread < 0.5
  echo "error: every measured code is the same, so q_u cannot be taken from this run"
end
let q_u = (clocks*sydv - sy*sdv)/spread

* charge-corrected mean
let correction = (vi[clocks] - vi[0])/q_u
let mean_code = (sy - correction)/clocks
let nominal = 2.9 + 6.0*(vin - 0.65)
let code_error_pct = abs(mean_code - nominal)/2.4*100
let code_max = vecmax(y)
let vi_change_mv = abs(vi[clocks] - vi[0])*1e3

* supply power, the bias current included once through VDD
let tend = start + clocks*period
meas tran isupply avg i(vdd) from=$&start to=$&tend
let power_uw = -isupply*vdd*1e6

let q_u_mv = q_u*1e3
let vi_first = vi[0]
let vi_last = vi[clocks]
print y
echo "mean_code = $&mean_code"
echo "code_sum = $&sy"
echo "correction = $&correction"
echo "q_u_mv = $&q_u_mv"
echo "vi_first = $&vi_first"
echo "vi_last = $&vi_last"
echo "vi_change_mv = $&vi_change_mv"
echo "code_max = $&code_max"
echo "code_error_pct = $&code_error_pct"
echo "power_uw = $&power_uw"
echo "fb_late = $&fb_late"
rusage time totiter traniter tranpoints
.endc
