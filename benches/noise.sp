woltam_vtoi input-referred noise
vdd vdd 0 {vdd}
ibias vdd ibias 10u
vu iu 0 {vdd-0.65}
vr ir 0 0.55
xb vdd 0 ibias vfg ib1 iu ir woltam_bias
xv vdd 0 vin im loop loop vfg ib1 woltam_vtoi
vs vin 0 dc 0.65 ac 1
vim im 0 0.55

* 1 ohm transresistance turns the output noise current into a voltage for .noise
hsense sense 0 vim 1

.option method=gear reltol=1e-4

.control
op
noise v(sense) vs dec 20 1k 1meg 1
print inoise_total onoise_total
setplot noise2
* estimate from .noise: output current noise times r_in, 1 khz to 1 mhz
let vtoi = onoise_total*33e3*1e6
echo "vtoi_uvrms = $&vtoi"
.endc
