woltam vtoi: output current slope against the input
vdd vdd 0 {vdd}
vin vin 0 0.55
xdut vdd 0 vin im fvf fvf vfg ib1 cascode cascode woltam_vtoi

* bias levels of the typical corner, V_i at mid-swing
vvfg vfg 0 0.509
iib1 ib1 0 2.5u
vim im 0 0.55

.control
dc vin 0.55 0.75 0.2
let slope_ua_per_v = (i(vim)[0] - i(vim)[1]) / 0.2 * 1e6
print slope_ua_per_v
.endc
.end
