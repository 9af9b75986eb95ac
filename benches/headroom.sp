woltam headroom: saturation margins of the V-to-I at both ends of full scale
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

.save @n.xvtoi.xm1.nsg13_lv_nmos[vds] @n.xvtoi.xm1.nsg13_lv_nmos[vdss]
.save @n.xvtoi.xm2.nsg13_lv_nmos[vds] @n.xvtoi.xm2.nsg13_lv_nmos[vdss]
.save @n.xvtoi.xmm.nsg13_lv_nmos[vds] @n.xvtoi.xmm.nsg13_lv_nmos[vdss]
.save @n.xvtoi.xmc.nsg13_lv_nmos[vds] @n.xvtoi.xmc.nsg13_lv_nmos[vdss]
.tran 20p 100n

.control
set margins = ( )
foreach level 0.45 0.85
  alter vsrc dc = $level
  run
  foreach device m1 m2 mm mc
    let margin = @n.xvtoi.x{$device}.nsg13_lv_nmos[vds] - @n.xvtoi.x{$device}.nsg13_lv_nmos[vdss]
    meas tran least min margin from=50n to=100n
    let least_mv = least*1000
    echo "vin $level, $device: v_ds - v_dsat $&least_mv mV"
    set margins = ( $margins $&least_mv )
  end
end
let sat_margin_mv = 1000
foreach margin $margins
  if $margin < sat_margin_mv
    let sat_margin_mv = $margin
  end
end
echo "sat_margin_mv = $&sat_margin_mv"
.endc
