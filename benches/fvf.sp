woltam_vtoi flipped voltage follower loop gain
* two copies of the loop, one per injection; middlebrook double injection gives the loop gain
* from drv to gate without loading errors, since the gate side is mostly capacitive
vdd vdd 0 {vdd}

* voltage injection
ibias1 vdd ibias1 10u
vu1 iu1 0 {vdd-0.65}
vr1 ir1 0 0.55
xb1 vdd 0 ibias1 vfg1 ib1_1 iu1 ir1 woltam_bias
xv1 vdd 0 vin1 im1 drv1 gate1 vfg1 ib1_1 cascode1 cascode1 woltam_vtoi
vs1 src1 0 0.65
rs1 src1 vin1 1k
vim1 im1 0 0.55
vp1 gate1 drv1 dc 0 ac 1

* current injection
ibias2 vdd ibias2 10u
vu2 iu2 0 {vdd-0.65}
vr2 ir2 0 0.55
xb2 vdd 0 ibias2 vfg2 ib1_2 iu2 ir2 woltam_bias
xv2 vdd 0 vin2 im2 drv2 gate2 vfg2 ib1_2 cascode2 cascode2 woltam_vtoi
vs2 src2 0 0.65
rs2 src2 vin2 1k
vim2 im2 0 0.55
vp2 gate2 drv2 dc 0 ac 0
ip2 0 gate2 dc 0 ac 1

.option method=gear reltol=1e-4

.control
set pmmin = 1000
foreach vin 0.45 0.65 0.85
  alter vs1 dc=$vin
  alter vs2 dc=$vin
  ac dec 40 1k 10g
  let tv = -v(drv1)/v(gate1)
  let ti = i(vp2)/(1-i(vp2))
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=$&ugf
  meas ac tdc find tdb at=1e3
  let pm = 180+phu
  let ugfm = ugf/1e6
  echo "vin $vin: loop gain $&tdc dB, unity gain $&ugfm MHz, margin $&pm deg"
  if pm < $pmmin
    set pmmin = "$&pm"
  end
  if $vin = 0.65
    set ugfmid = "$&ugfm"
  end
end
echo "phase_margin_deg = $pmmin"
echo "unity_gain_mhz = $ugfmid"

* bias point at 0.65 v
alter vs1 dc=0.65
op
let im = -i(vim1)*1e6
echo "v_x = $&v(xv1.x)"
echo "i_m_ua = $&im"
echo "v_fg = $&v(vfg1)"
.endc
