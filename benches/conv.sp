woltam conv: dc step, charge-corrected mean code and supply power
.include ../spice/woltam.spice
.param vin=0.65

* supply ramp, bias current, source impedance
vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias 10u
vsrc src 0 {vin}
rsrc src vin 50
csrc vin 0 2p

* clock and reset with real edges
vclk clkr 0 pulse(0 {vdd} 1.8u 100p 100p 12.4n 25n)
xclkbuf clkb clkr vdd 0 sg13g2_buf_2
rclk clkb clk 50
vrst rstr 0 pwl(0 0 1.8u 0 1.8001u {vdd})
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

.save v(level) v(supply) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(clk) i(vdd)
.save v(xdut.vi) v(xdut.win) v(xdut.fb0) v(xdut.fb1) v(xdut.fb2) v(xdut.fb3) v(xdut.fb4) v(xdut.fb5) v(xdut.fb6)
* the feedback units' 30 pF gate line settles with a time constant near 0.25 us, so the clock stays stopped
* and V_i preset for 1.8 us of the supply ramp. The clock starts and reset ends there, then 16 clocks are
* discarded while the oscillator reference comes up and 16 are measured. With 8 discarded every tt level read
* 1 to 1.7 % FS higher than with 32.
.tran 0.2n 2635n

.control
run
let period = 25n
let clocks = 16
let qu = 0.0195
let vin = v(level)[0]
let vdd = v(supply)[length(v(supply)) - 1]
let half = vdd/2
let start = 1.8u + 16*period + period/2
let n = 0
let ysum = 0
let fb_late = 0
while n < clocks
  let tfall = start + n*period
  let tread = tfall + 20n
  meas tran b0 find v(code0) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  meas tran b3 find v(code3) at=$&tread
  meas tran b4 find v(code4) at=$&tread
  meas tran b5 find v(code5) at=$&tread
  meas tran b6 find v(code6) at=$&tread
  let ysum = ysum + (b0 gt half) + (b1 gt half) + (b2 gt half) + (b3 gt half) + (b4 gt half) + (b5 gt half) + (b6 gt half)

  * every fb bit settled 0.2 ns before the window opens and steady until it closes
  let tlook = tfall + 0.1n
  meas tran topen when v(xdut.win)=$&half rise=1 from=$&tlook
  let tguard = topen - 0.2n
  let tclose = topen + period/2 - 0.2n
  let k = 0
  while k < 7
    meas tran fbhi max v(xdut.fb$&k) from=$&tguard to=$&tclose
    meas tran fblo min v(xdut.fb$&k) from=$&tguard to=$&tclose
    let fb_late = fb_late + ((fbhi - fblo) gt half)
    let k = k + 1
  end
  let n = n + 1
end

* integrator state at the end of P2, first and last clock
let tfirst = start - 0.1n
let tlast = start + clocks*period - 0.1n
meas tran vi_first find v(xdut.vi) at=$&tfirst
meas tran vi_last find v(xdut.vi) at=$&tlast
let mean_code = (ysum - (vi_last - vi_first)/qu)/clocks
let nominal = 2.9 + 6.0*(vin - 0.65)
let code_error_pct = abs(mean_code - nominal)/2.4*100

let tend = start + clocks*period
meas tran isupply avg i(vdd) from=$&start to=$&tend
let power_uw = (10u - isupply)*vdd*1e6

echo "mean_code = $&mean_code"
echo "code_sum = $&ysum"
echo "code_error_pct = $&code_error_pct"
echo "power_uw = $&power_uw"
echo "fb_late = $&fb_late"
.endc
