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

* a test current into the array's input reaches the unit gate line through the cascode bias resistor, and the
* line's own voltage gives the three units' transconductance without naming a device inside the array, whose
* extracted netlist names its devices by number
iinj 0 iu dc 0 ac 1

* lone rppd of R_in's size, to show that the resistor model makes noise
xrtest rtest 0 0 rppd w=1e-6 l=128.2e-6 m=1 b=0
vrtest rtest 0 0

* 1 ohm transresistances turn the output noise currents into voltages for .noise
hsense sense 0 vim 1
hunits units 0 vvi 1
hres res 0 vrtest 1

.option method=gear reltol=1e-4

.control
ac lin 1 1k 1k
let gm_units = abs(i(vvi) / v(xfb.gate))
set gm_units = "$&gm_units"

* V-to-I, input-referred through its own transconductance
noise v(sense) vs dec 20 1k 1meg 1
setplot noise1
let gm_in = mean(onoise_spectrum / inoise_spectrum)
set gm_in = "$&gm_in"
setplot noise2
let vtoi_uvrms = inoise_total * 1e6
set vtoi_uvrms = "$&vtoi_uvrms"

* array: three units conducting all the time, scaled to u = 2.9 units in a window of T/2
* the gate line's noise lies below the clock, so gating passes it with the square of the duty and it adds
* coherently over the units, while each unit's own channel noise is white and passes with the duty
* array_flat_uvrms passes every term with the duty, an upper bound
noise v(units) vs dec 20 1k 1meg 1
setplot noise4
let units_total = onoise_total
set units_total = "$&units_total"
noise v(xfb.gate) vs dec 20 1k 1meg 1
setplot noise6
let line_total = onoise_total * $gm_units
let own_total = sqrt($units_total^2 - line_total^2)
let duty_units = 2.9 / 3 * 0.5
let array_line_uvrms = duty_units * line_total / $gm_in * 1e6
let array_own_uvrms = sqrt(duty_units) * own_total / $gm_in * 1e6
let array_uvrms = sqrt(array_line_uvrms^2 + array_own_uvrms^2)
set array_uvrms = "$&array_uvrms"
set array_line_uvrms = "$&array_line_uvrms"
set array_own_uvrms = "$&array_own_uvrms"
let array_flat_uvrms = sqrt(duty_units) * $units_total / $gm_in * 1e6
set array_flat_uvrms = "$&array_flat_uvrms"

* rppd against 4kT/R over the same band
noise v(res) vs dec 20 1k 1meg 1
setplot noise8
let r_ohm = 260 * (128.2 + 0.86) / 1.006
let rppd_noise_ratio = onoise_total / sqrt(4 * 1.380649e-23 * 300 / r_ohm * 999e3)

* estimate from .noise, which has no periodic analysis
let total_uvrms = sqrt($vtoi_uvrms^2 + $array_uvrms^2)
echo "vtoi_uvrms = $vtoi_uvrms"
echo "array_uvrms = $array_uvrms"
echo "array_line_uvrms = $array_line_uvrms"
echo "array_own_uvrms = $array_own_uvrms"
echo "array_flat_uvrms = $array_flat_uvrms"
echo "total_uvrms = $&total_uvrms"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
