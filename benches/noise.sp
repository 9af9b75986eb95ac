woltam front-end input-referred noise: V-to-I, bias and feedback array
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xb vdd 0 ibias vfg ib1 iu ir woltam_bias
xv vdd 0 vin im loop loop vfg ib1 cascode cascode woltam_vtoi
vs vin 0 dc 0.65 ac 1
vim im 0 0.55
vr ir 0 0.55

* three units held in the window, the rest dump
von on 0 {vdd}
xfb vdd 0 iu on on on on 0 0 0 0 vi woltam_fbarray
vvi vi 0 0.55

* lone rppd of R_in's size, to show that the resistor model makes noise
xrtest rtest 0 0 rppd w=1e-6 l=128.2e-6 m=1 b=0
vrtest rtest 0 0

* 1 ohm transresistances turn the output noise currents into voltages for .noise
hsense sense 0 vim 1
hunits units 0 vvi 1
hres res 0 vrtest 1

.option method=gear reltol=1e-4

.control
op

* V-to-I, input-referred through its own transconductance
noise v(sense) vs dec 20 1k 1meg 1
setplot noise1
let gm_in = mean(onoise_spectrum / inoise_spectrum)
set gm_in = "$&gm_in"
setplot noise2
let vtoi_uvrms = inoise_total * 1e6
set vtoi_uvrms = "$&vtoi_uvrms"

* array: three units conducting all the time, scaled to u = 2.9 units for T_w = T/2
noise v(units) vs dec 20 1k 1meg 1
setplot noise4
let array_uvrms = onoise_total * sqrt(2.9 / 3 * 0.5) / $gm_in * 1e6
set array_uvrms = "$&array_uvrms"

* rppd against 4kT/R over the same band
noise v(res) vs dec 20 1k 1meg 1
setplot noise6
let r_ohm = 260 * (128.2 + 0.86) / 1.006
let rppd_noise_ratio = onoise_total / sqrt(4 * 1.380649e-23 * 300 / r_ohm * 999e3)

* estimate from .noise, which has no periodic analysis: the array's gated noise taken as its duty share
let total_uvrms = sqrt($vtoi_uvrms^2 + $array_uvrms^2)
echo "vtoi_uvrms = $vtoi_uvrms"
echo "array_uvrms = $array_uvrms"
echo "total_uvrms = $&total_uvrms"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
