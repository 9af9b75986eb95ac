woltam_vtoi regulated output cascode loop gain
* two copies of the loop, one per injection, broken between the amplifier's output and the gate of MC
* the I_m node is held by a source, which stands for C_i and the loop's own level of V_i
vdd vdd 0 {vdd}

* voltage injection
ibias1 vdd ibias1 10u
vu1 iu1 0 {vdd-0.65}
vr1 ir1 0 0.55
xb1 vdd 0 ibias1 vfg1 ib1_1 iu1 ir1 woltam_bias
xv1 vdd 0 vin1 im1 fvf1 fvf1 vfg1 ib1_1 drv1 gate1 woltam_vtoi
vs1 src1 0 0.65
rs1 src1 vin1 1k
vim1 im1 0 0.55
vp1 gate1 drv1 dc 0 ac 1

* current injection
ibias2 vdd ibias2 10u
vu2 iu2 0 {vdd-0.65}
vr2 ir2 0 0.55
xb2 vdd 0 ibias2 vfg2 ib1_2 iu2 ir2 woltam_bias
xv2 vdd 0 vin2 im2 fvf2 fvf2 vfg2 ib1_2 drv2 gate2 woltam_vtoi
vs2 src2 0 0.65
rs2 src2 vin2 1k
vim2 im2 0 0.55
vp2 gate2 drv2 dc 0 ac 0
ip2 0 gate2 dc 0 ac 1

.option method=gear reltol=1e-4

.control
set pmmin = 1000
foreach node 0.40 0.70
  alter vim1 dc=$node
  alter vim2 dc=$node
  foreach vin 0.45 0.85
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
    echo "i_m node $node V, vin $vin: loop gain $&tdc dB, unity gain $&ugfm MHz, margin $&pm deg"
    if pm < $pmmin
      set pmmin = "$&pm"
      set ugfmin = "$&ugfm"
    end
  end
end
echo "phase_margin_deg = $pmmin"
echo "unity_gain_mhz = $ugfmin"
.endc
