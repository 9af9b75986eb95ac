woltam timing: sampling, sorter and window line from CLK fall
vdd vdd 0 pwl(0 0 3n {vdd})
vclk clkr 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xclkbuf clkb clkr vdd 0 sg13g2_buf_2
rclk clkb clk 50
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vcrossed crossed 0 {vdd}
xclk vdd 0 clk crossed rst_n 0 clkp sclk win winb en pre woltam_clkgen

* phases flip late in every other P2, so the code steps between 7 and 0 and every fb bit moves
vphase phase 0 pulse(0 {vdd} 14n 100p 100p 49.9n 100n)
xph0 ph0 phase vdd 0 sg13g2_buf_1
xph1 ph1 phase vdd 0 sg13g2_buf_1
xph2 ph2 phase vdd 0 sg13g2_buf_1
xph3 ph3 phase vdd 0 sg13g2_buf_1
xph4 ph4 phase vdd 0 sg13g2_buf_1
xph5 ph5 phase vdd 0 sg13g2_buf_1
xph6 ph6 phase vdd 0 sg13g2_buf_1
xsamp vdd 0 sclk rst_n ph0 ph1 ph2 ph3 ph4 ph5 ph6 t0 t1 t2 t3 t4 t5 t6 woltam_sampler
xthermo vdd 0 0 t0 t1 t2 t3 t4 t5 t6 c0 c1 c2 c3 c4 c5 c6 fb0 fb1 fb2 fb3 fb4 fb5 fb6 woltam_thermo

* next stage: the array's unit drivers
xload vdd 0 iu win fb0 fb1 fb2 fb3 fb4 fb5 fb6 vi woltam_fbarray
iu iu 0 10u
vvi vi 0 0.55

.save v(clk) v(win) v(sclk) v(en) v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(vdd)
.tran 50p 130n

.control
run
let half = v(vdd)[length(v(vdd)) - 1]/2
let t_f = 0
let t_fb = 0
let t_w = 0
foreach edge 3 4
  meas tran tfall when v(clk)=$&half fall=$edge
  meas tran twin when v(win)=$&half rise=1 from=$&tfall
  meas tran tclose when v(win)=$&half fall=1 from=$&twin
  let k = 0
  while k < 7
    meas tran tbit when v(fb$&k)=$&half cross=1 from=$&tfall
    if tbit - tfall > t_fb
      let t_fb = tbit - tfall
    end
    let k = k + 1
  end
  if twin - tfall > t_f
    let t_f = twin - tfall
  end
  let t_w = tclose - twin
end
let t_f_ns = t_f*1e9
let t_fb_ns = t_fb*1e9
let fb_margin_ns = (t_f - t_fb)*1e9
let t_w_ns = t_w*1e9
echo "t_f_ns = $&t_f_ns"
echo "t_fb_ns = $&t_fb_ns"
echo "fb_margin_ns = $&fb_margin_ns"
echo "t_w_ns = $&t_w_ns"
.endc
