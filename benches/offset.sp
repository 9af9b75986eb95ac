woltam_vtoi offset: charge per clock at 0.65 V against the nominal transfer
.param vin=0.65 q_u=125f

vdd vdd 0 {vdd}
ibias vdd ibias 10u
vsrc src 0 {vin}
rsrc src vin 50
csrc vin 0 2p
vunit unit 0 {q_u}

* V_i is the loop's own node: the bench drives it through the swing the loop gives, as in the vtc bench
vvi vi 0 pulse(0.53 0.69 0 0.5n 12n 12n 25n)
vclkp clkp 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)

xbias vdd 0 ibias vfg ib1 iu ir woltam_bias
xvtoi vdd 0 vin im fvf fvf vfg ib1 cascode cascode woltam_vtoi
vmeter sink im 0
xidc vdd 0 vi sink ir clkp 0 0 crossed 0 woltam_idc
ccrossed crossed 0 5f
viu iu 0 {vdd-0.65}

.save i(vmeter) v(xvtoi.x) v(unit)
.tran 20p 100n

.control
run
meas tran q integ i(vmeter) from=50n to=100n
meas tran v_x avg v(xvtoi.x) from=50n to=100n
let q_u = v(unit)[0]
let q_fc = abs(q)/2*1e15
let code = abs(q)/2/q_u
let offset_pct = (code - 2.9)/2.4*100
echo "q_fc = $&q_fc"
echo "v_x = $&v_x"
echo "offset_pct = $&offset_pct"
.endc
