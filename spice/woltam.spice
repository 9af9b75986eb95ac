* woltam
.subckt woltam VDD VSS VIN IBIAS CLK RST_N TEST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6

xbias VDD VSS IBIAS vfg ib1 iu ir woltam_bias
xvtoi VDD VSS VIN im fvf fvf vfg ib1 cascode cascode woltam_vtoi
xidc VDD VSS vi im ir clkp pre TEST crossed win woltam_idc
xfb VDD VSS iu win fb0 fb1 fb2 fb3 fb4 fb5 fb6 vi woltam_fbarray
xgro VDD VSS en clkp RST_N ph0 ph1 ph2 ph3 ph4 ph5 ph6 woltam_gro
xclk VDD VSS CLK crossed RST_N TEST clkp sclk win winb en pre woltam_clkgen
xsamp VDD VSS sclk RST_N ph0 ph1 ph2 ph3 ph4 ph5 ph6 t0 t1 t2 t3 t4 t5 t6 woltam_sampler
xthermo VDD VSS TEST t0 t1 t2 t3 t4 t5 t6 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 fb0 fb1 fb2 fb3 fb4 fb5 fb6 woltam_thermo

.ends
