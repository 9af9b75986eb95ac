* woltam_clkgen
.subckt woltam_clkgen VDD VSS CLK CROSSED RST_N TEST CLKP SCLK WIN WINB EN PRE

* clock input
xclkin clkb CLK VDD VSS sg13g2_inv_2
xclkp CLKP clkb VDD VSS sg13g2_inv_4

* sampling clock, one inverter from CLK, so that a flip-flop that a late ring phase holds near its threshold has
* the most time to resolve before the window opens (at ss_cold the gate closes 0.26 ns after CLKP through the
* and4, and a step the ring takes between the sample and the gate's closing is counted in the next clock)
xsinv SCLK CLK VDD VSS sg13g2_inv_4

* window line, t_f after each CLK edge
* each delay cell follows an inverter and its twin follows the next one, so either clock edge passes every
* kind of cell once rising and once falling and T_w stays at T/2
xw1 w1 clkb VDD VSS sg13g2_inv_1
xw2 w2 w1 VDD VSS sg13g2_dlygate4sd3_1
xw3 w3 w2 VDD VSS sg13g2_inv_1
xw4 w4 w3 VDD VSS sg13g2_dlygate4sd3_1
xw5 w5 w4 VDD VSS sg13g2_inv_1
xw6 w6 w5 VDD VSS sg13g2_dlygate4sd2_1
xw7 w7 w6 VDD VSS sg13g2_inv_1
xw8 w8 w7 VDD VSS sg13g2_dlygate4sd2_1
xw9 w9 w8 VDD VSS sg13g2_inv_1
xw10 w10 w9 VDD VSS sg13g2_inv_1
* WIN drives the drawn array's 80 fF of wiring and gates: an inv_4 there gave t_f 2.000 ns at ss_cold
xwb1 WINB w10 VDD VSS sg13g2_inv_4
xwb2 WIN WINB VDD VSS sg13g2_inv_8

* oscillator gate, closed while the window is open
xen EN CROSSED CLKP WINB RST_N VDD VSS sg13g2_and4_1

* integrator preset: in test mode from CLK fall until the window opens, and throughout reset
* so that the loop leaves reset with V_i at the detector threshold
xpren pren TEST clkb WINB VDD VSS sg13g2_nand3_1
xpre PRE pren RST_N VDD VSS sg13g2_nand2_1

* wire loads
xcw1 clkb VSS cparasitic c=5f
xcw2 CLKP VSS cparasitic c=15f
xcw3 SCLK VSS cparasitic c=20f
xcw4 WINB VSS cparasitic c=5f
xcw5 EN VSS cparasitic c=10f
xcw6 PRE VSS cparasitic c=10f

.ends
