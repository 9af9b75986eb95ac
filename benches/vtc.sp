woltam vtc: charge per clock over nine input levels
.param vin=0.45

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsrc src 0 {vin}
rsrc src vin 50
csrc vin 0 2p

* V_i is the loop's own node: the bench drives it through the swing the loop gives, window charge in P1, ramp in P2
vvi vi 0 pulse(0.53 0.69 0 0.5n 12n 12n 25n)
vclkp clkp 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)

xbias vdd 0 ibias vfg ib1 iu ir woltam_bias
xvtoi vdd 0 vin im fvf fvf vfg ib1 cascode cascode woltam_vtoi
vmeter sink im 0
xidc vdd 0 vi sink ir clkp 0 0 crossed 0 woltam_idc
ccrossed crossed 0 5f
viu iu 0 {vdd-0.65}

.save v(vin) i(vmeter) v(xvtoi.x)
.tran 20p 100n

.control
let levels = vector(9)*0.05 + 0.45
let charges = vector(9)
let nodes = vector(9)
let k = 0
while k < 9
  let level = levels[k]
  alter vsrc dc = $&level
  run
  meas tran q integ i(vmeter) from=50n to=100n
  let charges[k] = q/2
  meas tran vx avg v(xvtoi.x) from=50n to=100n
  let nodes[k] = vx
  let k = k + 1
end

* endpoint line over the full scale, error in percent of the span
let span = charges[8] - charges[0]
let line = charges[0] + span*vector(9)/8
let worst = vecmax(abs(charges - line))/abs(span)*100
let v_x = nodes[4]
let q_mid_fc = abs(charges[4])*1e15
let span_fc = abs(span)*1e15
echo "inl_pct = $&worst"
echo "q_mid_fc = $&q_mid_fc"
echo "span_fc = $&span_fc"
echo "v_x = $&v_x"
.endc
