woltam fbarray: one unit steered to V_i in the open window
vdd vdd 0 {vdd}
iref iref 0 40u
vvi vi 0 0.55
xdut vdd 0 iref win fb0 fb1 fb2 fb3 fb4 fb5 fb6 vi woltam_fbarray

vwin win 0 {vdd}
vfb0 fb0 0 {vdd}
vfb1 fb1 0 0
vfb2 fb2 0 0
vfb3 fb3 0 0
vfb4 fb4 0 0
vfb5 fb5 0 0
vfb6 fb6 0 0

.control
op
let unit_ua = i(vvi) * 1e6
print unit_ua
.endc
.end
