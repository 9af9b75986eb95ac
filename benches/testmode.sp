woltam testmode: open-loop count of one input level
.param vin=0.65

* KLU in place of the default Sparse 1.3 solver: the same counts as Sparse on the schematic core, at
* about half the CPU at ss_cold (design notes, CI within its time)
.option klu

vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias 10u
vsrc src 0 {vin}
rsrc src vin 50
csrc vin 0 2p

* start as in conv
vclk clkr 0 pulse(0 {vdd} 400n 100p 100p 12.4n 25n)
xclkbuf clkb clkr vdd 0 sg13g2_buf_2
rclk clkb clk 50
vrst rstr 0 pwl(0 0 900n 0 900.1n {vdd})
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

.save v(supply) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(xdut.vi)
.tran 0.2n 2510n

.control
run
let period = 25n
let vdd = v(supply)[length(v(supply)) - 1]
let half = vdd/2

* popcount(CODE) over the 64 clocks from reset, since V_i is preset every clock
let start = 900n + period/2
let n = 0
let count = 0
let first = 0
let last = 0
while n < 64
  let tread = start + n*period + 20n
  meas tran b0 find v(code0) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  meas tran b3 find v(code3) at=$&tread
  meas tran b4 find v(code4) at=$&tread
  meas tran b5 find v(code5) at=$&tread
  meas tran b6 find v(code6) at=$&tread
  let y = (b0 gt half) + (b1 gt half) + (b2 gt half) + (b3 gt half) + (b4 gt half) + (b5 gt half) + (b6 gt half)
  let count = count + y
  if n < 16
    let first = first + y
  end
  if n > 47
    let last = last + y
  end
  let n = n + 1
end

* settled start: the first and last 16 clocks of the window count alike
echo "count_first16 = $&first"
echo "count_last16 = $&last"
echo "count = $&count"
rusage time totiter traniter tranpoints
.endc
