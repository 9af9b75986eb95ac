woltam testmode: open-loop count of one input level
.param vin=0.65

vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias 10u
vsrc src 0 {vin}
rsrc src vin 50
csrc vin 0 2p

vclk clkr 0 pulse(0 {vdd} 0.6u 100p 100p 12.4n 25n)
xclkbuf clkb clkr vdd 0 sg13g2_buf_2
rclk clkb clk 50
vrst rstr 0 pwl(0 0 0.6u 0 0.6001u {vdd})
rrst rstr rst_n 100
xtestbuf test vdd vdd 0 sg13g2_buf_1

vsupply supply 0 {vdd}
xdut vdd 0 vin ibias clk rst_n test code0 code1 code2 code3 code4 code5 code6 woltam
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f

.save v(supply) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
* the clock stays stopped for the first 0.6 us of the supply ramp. The clock starts and reset ends there, then
* 8 clocks are discarded while the oscillator reference comes up (within about 5 %, alike at every level) and
* 16 are counted. The count is scaled by four to the 64-clock window of the test logic, so that each run stays
* within 15 minutes on the stock ngspice.
.tran 0.2n 1210n

.control
run
let period = 25n
let vdd = v(supply)[length(v(supply)) - 1]
let half = vdd/2
let start = 0.6u + 8*period + period/2
let n = 0
let count = 0
while n < 16
  let tread = start + n*period + 20n
  meas tran b0 find v(code0) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  meas tran b3 find v(code3) at=$&tread
  meas tran b4 find v(code4) at=$&tread
  meas tran b5 find v(code5) at=$&tread
  meas tran b6 find v(code6) at=$&tread
  let count = count + (b0 gt half) + (b1 gt half) + (b2 gt half) + (b3 gt half) + (b4 gt half) + (b5 gt half) + (b6 gt half)
  let n = n + 1
end
let count64 = 4*count
echo "count16 = $&count"
echo "count = $&count64"
.endc
