woltam idc: detector trip point with the detector input on V_i
vdd vdd 0 {vdd}
vvi vi 0 0.3
iir vdd ir 10u
xdut vdd 0 vi im ir clkp pre test crossed win woltam_idc

* test low closes the input switch, preset low opens the auto-zero
vclkp clkp 0 0
vpre pre 0 0
vtest test 0 0
vwin win 0 0

.control
dc vvi 0.3 0.9 1m
let half = v(vdd)[0] / 2
meas dc trip_v when v(crossed)=$&half fall=1
print trip_v
.endc
.end
