woltam bias: feedback reference current into a held level
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut vdd 0 ibias vfg ib1 iu ir woltam_bias

* outputs held near their levels in the converter
viu src_iu iu 0
vsrc_iu src_iu 0 {vdd-0.6}
vib1 ib1 0 {vdd-0.5}
vir ir 0 0.5

.save i(viu)
.tran 2n 2u

.control
run
meas tran iu avg i(viu) from=1.5u to=2u
let iu_ua = iu * 1e6
print iu_ua
.endc
.end
