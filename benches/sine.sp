woltam sine: -6 dBFS in-band sine, 256 measured clocks
.include ../spice/woltam.spice

* 0.1 V about 0.65 V is -6 dBFS; two cycles in 256 clocks, 312.5 kHz
vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias 10u
vsrc src 0 sin(0.65 0.1 312.5k 1000n)
rsrc src vin 50
csrc vin 0 2p

vclk clkr 0 pulse(0 {vdd} 400n 100p 100p 12.4n 25n)
xclkbuf clkb clkr vdd 0 sg13g2_buf_2
rclk clkb clk 50
vrst rstr 0 pwl(0 0 900n 0 900.1n {vdd})
rrst rstr rst_n 100
vsupply supply 0 {vdd}

xdut vdd 0 vin ibias clk rst_n 0 code0 code1 code2 code3 code4 code5 code6 woltam
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f

.save v(supply) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
.tran 0.2n 7425n

.control
run
let period = 25n
let clocks = 256
let vdd = v(supply)[length(v(supply)) - 1]
let half = vdd/2

* the record starts where the sine does, four clocks after reset
let start = 1000n + period/2
let y = vector(clocks)
let n = 0
while n < clocks
  let tread = start + n*period + 20n
  meas tran b0 find v(code0) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  meas tran b3 find v(code3) at=$&tread
  meas tran b4 find v(code4) at=$&tread
  meas tran b5 find v(code5) at=$&tread
  meas tran b6 find v(code6) at=$&tread
  let y[n] = (b0 gt half) + (b1 gt half) + (b2 gt half) + (b3 gt half) + (b4 gt half) + (b5 gt half) + (b6 gt half)
  let n = n + 1
end

* y takes the transient's time as its scale, and wrdata then ran past its end and crashed
set transient = "$curplot"
setplot new
let codes = {$transient}.y
wrdata codes.txt codes
rusage time totiter traniter tranpoints
.endc
