* woltam_clkgen
.subckt woltam_clkgen VDD VSS CLK CROSSED RST_N TEST CLKP SCLK WIN WINB EN PRE

* clock input
xclkin clkb CLK VDD VSS sg13g2_inv_2
xclkp CLKP clkb VDD VSS sg13g2_inv_4

* sampling clock, t_s after CLK fall
xsdly sdly clkb VDD VSS sg13g2_dlygate4sd3_1
xsbuf SCLK sdly VDD VSS sg13g2_buf_4

* window line, t_f after each CLK edge
* each inverter and delay cell pair passes one rising and one falling edge for either clock edge,
* so both window edges see the same transitions and T_w stays at T/2
xw1 w1 clkb VDD VSS sg13g2_inv_1
xw2 w2 w1 VDD VSS sg13g2_dlygate4sd3_1
xw3 w3 w2 VDD VSS sg13g2_inv_1
xw4 w4 w3 VDD VSS sg13g2_dlygate4sd3_1
xw5 w5 w4 VDD VSS sg13g2_inv_1
xw6 w6 w5 VDD VSS sg13g2_dlygate4sd3_1
xw7 w7 w6 VDD VSS sg13g2_inv_1
xw8 w8 w7 VDD VSS sg13g2_dlygate4sd3_1
xw9 w9 w8 VDD VSS sg13g2_inv_1
xw10 w10 w9 VDD VSS sg13g2_dlygate4sd1_1
xw11 w11 w10 VDD VSS sg13g2_inv_1
xw12 w12 w11 VDD VSS sg13g2_dlygate4sd1_1
xwb1 WINB w12 VDD VSS sg13g2_inv_2
xwb2 WIN WINB VDD VSS sg13g2_inv_4

* oscillator gate, closed while the window is open
xen EN CROSSED CLKP WINB RST_N VDD VSS sg13g2_and4_1

* integrator preset: in test mode from CLK fall until the window opens, and throughout reset
* so that the loop leaves reset with V_i at the detector threshold
xpren pren TEST clkb WINB VDD VSS sg13g2_nand3_1
xpre PRE pren RST_N VDD VSS sg13g2_nand2_1

.ends
