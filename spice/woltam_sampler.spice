* woltam_sampler
.subckt woltam_sampler VDD VSS SCLK RST_N PH0 PH1 PH2 PH3 PH4 PH5 PH6 T0 T1 T2 T3 T4 T5 T6

* present sample
xs0 s0 SCLK PH0 RST_N VDD VSS sg13g2_dfrbpq_1
xs1 s1 SCLK PH1 RST_N VDD VSS sg13g2_dfrbpq_1
xs2 s2 SCLK PH2 RST_N VDD VSS sg13g2_dfrbpq_1
xs3 s3 SCLK PH3 RST_N VDD VSS sg13g2_dfrbpq_1
xs4 s4 SCLK PH4 RST_N VDD VSS sg13g2_dfrbpq_1
xs5 s5 SCLK PH5 RST_N VDD VSS sg13g2_dfrbpq_1
xs6 s6 SCLK PH6 RST_N VDD VSS sg13g2_dfrbpq_1

* previous sample
xp0 p0 SCLK s0 RST_N VDD VSS sg13g2_dfrbpq_1
xp1 p1 SCLK s1 RST_N VDD VSS sg13g2_dfrbpq_1
xp2 p2 SCLK s2 RST_N VDD VSS sg13g2_dfrbpq_1
xp3 p3 SCLK s3 RST_N VDD VSS sg13g2_dfrbpq_1
xp4 p4 SCLK s4 RST_N VDD VSS sg13g2_dfrbpq_1
xp5 p5 SCLK s5 RST_N VDD VSS sg13g2_dfrbpq_1
xp6 p6 SCLK s6 RST_N VDD VSS sg13g2_dfrbpq_1

* stages that toggled
xt0 T0 s0 p0 VDD VSS sg13g2_xor2_1
xt1 T1 s1 p1 VDD VSS sg13g2_xor2_1
xt2 T2 s2 p2 VDD VSS sg13g2_xor2_1
xt3 T3 s3 p3 VDD VSS sg13g2_xor2_1
xt4 T4 s4 p4 VDD VSS sg13g2_xor2_1
xt5 T5 s5 p5 VDD VSS sg13g2_xor2_1
xt6 T6 s6 p6 VDD VSS sg13g2_xor2_1

* wire loads
xcw0 T0 VSS cparasitic c=3f
xcw1 T1 VSS cparasitic c=3f
xcw2 T2 VSS cparasitic c=3f
xcw3 T3 VSS cparasitic c=3f
xcw4 T4 VSS cparasitic c=3f
xcw5 T5 VSS cparasitic c=3f
xcw6 T6 VSS cparasitic c=3f

.ends
