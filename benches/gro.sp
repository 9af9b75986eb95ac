gro bench
.option method=gear reltol=1e-4

* supplies, one per cell for its current
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdds vdds 0 {vdd}

* clock, p2 = clk high from 12.5 ns
vclk clks 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclk clks clk 100
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

* enable for the whole p2
xand1 en1a clk rst_n vdds 0 sg13g2_and2_1
xbuf1 en1 en1a vdds 0 sg13g2_buf_1

* enable for the last half of p2
vhalf halfs 0 pulse(0 {vdd} 18.75n 100p 100p 6.15n 25n)
rhalf halfs half 100
xand2 en2a half rst_n vdds 0 sg13g2_and2_1
xbuf2 en2 en2a vdds 0 sg13g2_buf_1

* flip-flop loads on the first ring
xinv clkn clk vdds 0 sg13g2_inv_1
xff0 q0 qn0 clkn ph1_0 rst_n vdds 0 sg13g2_dfrbp_1
xff1 q1 qn1 clkn ph1_1 rst_n vdds 0 sg13g2_dfrbp_1
xff2 q2 qn2 clkn ph1_2 rst_n vdds 0 sg13g2_dfrbp_1
xff3 q3 qn3 clkn ph1_3 rst_n vdds 0 sg13g2_dfrbp_1
xff4 q4 qn4 clkn ph1_4 rst_n vdds 0 sg13g2_dfrbp_1
xff5 q5 qn5 clkn ph1_5 rst_n vdds 0 sg13g2_dfrbp_1
xff6 q6 qn6 clkn ph1_6 rst_n vdds 0 sg13g2_dfrbp_1

* enable of the converter with the detector crossed before p2
rclkg clks clkg 100
xclkgen vdds 0 clkg vdds rst_n 0 clkp sclk win winb en4 pre woltam_clkgen
xff40 q40 qn40 clkn ph4_0 rst_n vdds 0 sg13g2_dfrbp_1
xff41 q41 qn41 clkn ph4_1 rst_n vdds 0 sg13g2_dfrbp_1
xff42 q42 qn42 clkn ph4_2 rst_n vdds 0 sg13g2_dfrbp_1
xff43 q43 qn43 clkn ph4_3 rst_n vdds 0 sg13g2_dfrbp_1
xff44 q44 qn44 clkn ph4_4 rst_n vdds 0 sg13g2_dfrbp_1
xff45 q45 qn45 clkn ph4_5 rst_n vdds 0 sg13g2_dfrbp_1
xff46 q46 qn46 clkn ph4_6 rst_n vdds 0 sg13g2_dfrbp_1

* copy of c_ref for its value at the corner
vcref cref 0 pwl(0 0 10n 1)
xcref cref 0 cap_cmim w=15.0e-6 l=15.0e-6

* power-up pattern, reset from 100 ns to 150 ns
vrst3 rst3_n 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd})
xand3 en3a clk rst3_n vdds 0 sg13g2_and2_1
xbuf3 en3 en3a vdds 0 sg13g2_buf_1

xdut1 vdd1 0 en1 clk rst_n ph1_0 ph1_1 ph1_2 ph1_3 ph1_4 ph1_5 ph1_6 woltam_gro
xdut2 vdd2 0 en2 clk rst_n ph2_0 ph2_1 ph2_2 ph2_3 ph2_4 ph2_5 ph2_6 woltam_gro
xdut3 vdd3 0 en3 clk rst3_n ph3_0 ph3_1 ph3_2 ph3_3 ph3_4 ph3_5 ph3_6 woltam_gro
xdut4 vdds 0 en4 clk rst_n ph4_0 ph4_1 ph4_2 ph4_3 ph4_4 ph4_5 ph4_6 woltam_gro

.ic v(xdut3.n0)=0 v(xdut3.n1)=0 v(xdut3.n2)={vdd} v(xdut3.n3)={vdd} v(xdut3.n4)=0 v(xdut3.n5)={vdd} v(xdut3.n6)={vdd}

.save v(xdut1.vbn) v(xdut1.vbp) i(vdd1)
.save v(xdut1.n0) v(xdut1.n1) v(xdut1.n2) v(xdut1.n3) v(xdut1.n4) v(xdut1.n5) v(xdut1.n6)
.save v(xdut2.n0) v(xdut2.n1) v(xdut2.n2) v(xdut2.n3) v(xdut2.n4) v(xdut2.n5) v(xdut2.n6)
.save v(xdut4.n0) v(xdut4.n1) v(xdut4.n2) v(xdut4.n3) v(xdut4.n4) v(xdut4.n5) v(xdut4.n6) i(vcref)
.save v(xdut3.n0) v(xdut3.n1) v(xdut3.n2) v(xdut3.n3) v(xdut3.n4) v(xdut3.n5) v(xdut3.n6)
.save @n.xdut1.xmmaster.nsg13_lv_nmos[ids] v(vdd1)

.control
* start from zero node voltages, since no operating point is found at ss_cold once the window line is in the deck
tran 0.1n 1010n uic
let half = v(vdd1)[0]/2

* ring phase 0 to 13 at mid p1 of each clock, steps as its unwrapped advance
foreach j 1 2 4
  if $j eq 1
    let r0 = v(xdut1.n0)
    let r1 = v(xdut1.n1)
    let r2 = v(xdut1.n2)
    let r3 = v(xdut1.n3)
    let r4 = v(xdut1.n4)
    let r5 = v(xdut1.n5)
    let r6 = v(xdut1.n6)
  end
  if $j eq 2
    let r0 = v(xdut2.n0)
    let r1 = v(xdut2.n1)
    let r2 = v(xdut2.n2)
    let r3 = v(xdut2.n3)
    let r4 = v(xdut2.n4)
    let r5 = v(xdut2.n5)
    let r6 = v(xdut2.n6)
  end
  if $j eq 4
    let r0 = v(xdut4.n0)
    let r1 = v(xdut4.n1)
    let r2 = v(xdut4.n2)
    let r3 = v(xdut4.n3)
    let r4 = v(xdut4.n4)
    let r5 = v(xdut4.n5)
    let r6 = v(xdut4.n6)
  end
  let steps = 0
  let pold = 0
  let c = 0
  while c le 40
    let ts = c*25n + 6n
    let ni = floor(mean(time lt ts)*length(time) + 0.5)
    let b0 = r0[ni] gt half
    let b1 = r1[ni] gt half
    let b2 = r2[ni] gt half
    let b3 = r3[ni] gt half
    let b4 = r4[ni] gt half
    let b5 = r5[ni] gt half
    let b6 = r6[ni] gt half
    let edge = 1*(b1 eq b0) + 2*(b2 eq b1) + 3*(b3 eq b2) + 4*(b4 eq b3) + 5*(b5 eq b4) + 6*(b6 eq b5)
    let level = b0*(b0 eq b6) + b1*(b1 eq b0) + b2*(b2 eq b1) + b3*(b3 eq b2) + b4*(b4 eq b3) + b5*(b5 eq b4) + b6*(b6 eq b5)
    let p = edge + 7*((edge - 2*floor(edge/2)) ne level)
    let dp = p - pold
    let dp = dp - 14*floor(dp/14)
    if c gt 20
      let steps = steps + dp
    end
    if c gt 0
      echo "ring $j clock $&c steps $&dp"
    end
    let pold = p
    let c = c + 1
  end
  if $j eq 1
    let k = steps/20
  end
  if $j eq 2
    let k_half = steps/20
  end
  if $j eq 4
    let steps_max = steps/20
  end
end
let hold_ratio = k_half/k
echo "k = $&k"
echo "hold_ratio = $&hold_ratio"
echo "steps_max = $&steps_max"

* reference settling, clock means of the bias lines within 1 mV of clock 39
let c = 39
let settle_clocks = 40
let done = 0
let m = (time ge 975n) * (time lt 1000n)
let nfinal = mean(v(xdut1.vbn)*m)/mean(m)
let pfinal = mean(v(xdut1.vbp)*m)/mean(m)
while c ge 0
  if done eq 0
    let m = (time ge c*25n) * (time lt c*25n + 25n)
    let dn = abs(mean(v(xdut1.vbn)*m)/mean(m) - nfinal)
    let dq = abs(mean(v(xdut1.vbp)*m)/mean(m) - pfinal)
    if (dn gt 1m) | (dq gt 1m)
      let settle_clocks = c + 1
      let done = 1
    end
  end
  let c = c - 1
end
echo "settle_clocks = $&settle_clocks"

meas tran iref avg @n.xdut1.xmmaster.nsg13_lv_nmos[ids] from=506n to=1006n
meas tran ivdd avg i(vdd1) from=506n to=1006n
let i_ref_ua = iref*1e6
let i_vdd_ua = -ivdd*1e6
echo "i_ref_ua = $&i_ref_ua"
echo "i_vdd_ua = $&i_vdd_ua"

* reference charge a clock against c_ref x vdd
meas tran icref avg i(vcref) from=2n to=8n
let q_ref_fc = iref*25n*1e15
let q_ideal_fc = -icref*10n*v(vdd1)[0]*1e15
let q_ref_ratio = q_ref_fc/q_ideal_fc
echo "q_ref_fc = $&q_ref_fc"
echo "q_ref_ratio = $&q_ref_ratio"

* edges of the ring started with three
foreach ts 99n 1006n
  let ni = floor(mean(time lt $ts)*length(time) + 0.5)
  let b0 = v(xdut3.n0)[ni] gt half
  let b1 = v(xdut3.n1)[ni] gt half
  let b2 = v(xdut3.n2)[ni] gt half
  let b3 = v(xdut3.n3)[ni] gt half
  let b4 = v(xdut3.n4)[ni] gt half
  let b5 = v(xdut3.n5)[ni] gt half
  let b6 = v(xdut3.n6)[ni] gt half
  let edges = (b0 eq b6) + (b1 eq b0) + (b2 eq b1) + (b3 eq b2) + (b4 eq b3) + (b5 eq b4) + (b6 eq b5)
  if $ts eq 99n
    echo "edges_before_reset = $&edges"
  else
    echo "edges_after_reset = $&edges"
  end
end
.endc
