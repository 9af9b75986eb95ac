v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {integrator caps} -40 -120 0 0 0.3 0.3 {}
T {c_i 4.2 pF with c_c 2.1 pF: q_u near 20 mV} -40 -90 0 0 0.2 0.2 {}
T {ramp driver} -40 190 0 0 0.3 0.3 {}
T {detector and test-mode auto-zero} -40 490 0 0 0.3 0.3 {}
T {test-mode logic} -40 790 0 0 0.3 0.3 {}
T {i_m steering} -40 1090 0 0 0.3 0.3 {}
T {test-mode preset of v_i} 580 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MZS l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.8p as=6.8p pd=40.68u ps=40.68u}
C {lab_pin.sym} 620 1170 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 580 1200 0 0 {name=l180 lab=PREB}
C {lab_pin.sym} 620 1230 0 1 {name=l181 lab=NZP}
C {lab_pin.sym} 620 1200 0 1 {name=l182 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MZP l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.8p as=6.8p pd=40.68u ps=40.68u}
C {lab_pin.sym} 820 1170 0 1 {name=l183 lab=NZP}
C {lab_pin.sym} 780 1200 0 0 {name=l184 lab=VI}
C {lab_pin.sym} 820 1230 0 1 {name=l185 lab=VI}
C {lab_pin.sym} 820 1200 0 1 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MZN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 1020 1170 0 1 {name=l187 lab=VI}
C {lab_pin.sym} 980 1200 0 0 {name=l188 lab=VI}
C {lab_pin.sym} 1020 1230 0 1 {name=l189 lab=NZN}
C {lab_pin.sym} 1020 1200 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MZE l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 1220 1170 0 1 {name=l191 lab=NZN}
C {lab_pin.sym} 1180 1200 0 0 {name=l192 lab=PRE}
C {lab_pin.sym} 1220 1230 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l194 lab=VSS}
T {self-biased pair: under 1 ns on v_i, on only in pre} 580 1240 0 0 0.2 0.2 {}
T {v_i has no charge balance in test mode. each preset pulls it back into range,} 580 1270 0 0 0.2 0.2 {}
T {and the auto-zero makes the count independent of where it lands} 580 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C7 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 lab=VI}
C {lab_pin.sym} 600 30 0 1 {name=l14 lab=STEP}
T {c_s: test-mode step near 40 mV} 580 40 0 0 0.2 0.2 {}
T {step falls after the auto-zero opens and centres the p1 excursion} 780 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MSTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 870 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l114 lab=PREB}
C {lab_pin.sym} 820 930 0 1 {name=l115 lab=STEP}
C {lab_pin.sym} 820 900 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MSTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 870 0 1 {name=l117 lab=STEP}
C {lab_pin.sym} 980 900 0 0 {name=l118 lab=PREB}
C {lab_pin.sym} 1020 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=l120 lab=VSS}
T {c_s load: the step falls over about 1 ns, after the auto-zero opens} 780 960 0 0 0.2 0.2 {}
T {wire loads} -40 1390 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VI}
C {iopin.sym} -300 90 0 0 {name=p4 lab=IM}
C {iopin.sym} -300 120 0 0 {name=p5 lab=IR}
C {ipin.sym} -300 150 0 0 {name=p6 lab=CLKP}
C {ipin.sym} -300 180 0 0 {name=p7 lab=PRE}
C {ipin.sym} -300 210 0 0 {name=p8 lab=TEST}
C {opin.sym} -300 240 0 0 {name=p9 lab=CROSSED}
C {ipin.sym} -300 270 0 0 {name=p10 lab=WIN}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=26.4e-6 l=26.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VI}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=26.4e-6 l=26.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=VI}
C {lab_pin.sym} 100 30 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=26.4e-6 l=26.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=VI}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C4 model=cap_cmim w=26.4e-6 l=26.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=VI}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C5 model=cap_cmim w=26.4e-6 l=26.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=VI}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=PL}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C6 model=cap_cmim w=26.4e-6 l=26.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=VI}
C {lab_pin.sym} 500 30 0 1 {name=l12 lab=PL}
T {c_c: plate swing about 0.4 V} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C8 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=VI}
C {lab_pin.sym} 800 30 0 1 {name=l16 lab=DI}
T {c_az: 100 times the detector gate} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MR0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=IR}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=IR}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {ramp master, 10 uA in} -20 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MR1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 220 270 0 1 {name=l21 lab=SNK}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=IR}
C {lab_pin.sym} 220 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MR2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=SNK}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=IR}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MR3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=SNK}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=IR}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MR4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 270 0 1 {name=l33 lab=SNK}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=IR}
C {lab_pin.sym} 820 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=VSS}
T {four copies: i_r 40 uA} 180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MSA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1020 270 0 1 {name=l37 lab=PL}
C {lab_pin.sym} 980 300 0 0 {name=l38 lab=CLKP}
C {lab_pin.sym} 1020 330 0 1 {name=l39 lab=SNK}
C {lab_pin.sym} 1020 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MSB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1220 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} 1220 330 0 1 {name=l43 lab=SNK}
C {lab_pin.sym} 1220 300 0 1 {name=l44 lab=VSS}
T {steering keeps the sink saturated} 980 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MSP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 1420 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l46 lab=CLKP}
C {lab_pin.sym} 1420 330 0 1 {name=l47 lab=PL}
C {lab_pin.sym} 1420 300 0 1 {name=l48 lab=VDD}
T {plate snaps back within 1 ns} 1380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MIBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=CLKP}
C {lab_pin.sym} 1620 330 0 1 {name=l51 lab=CLKB}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MIBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1820 270 0 1 {name=l53 lab=CLKB}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=CLKP}
C {lab_pin.sym} 1820 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MDP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=DI}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=DET}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MDN l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.136p as=0.136p pd=1.48u ps=1.48u}
C {lab_pin.sym} 220 570 0 1 {name=l61 lab=DET}
C {lab_pin.sym} 180 600 0 0 {name=l62 lab=DI}
C {lab_pin.sym} 220 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l64 lab=VSS}
T {long l: low crowbar current, trip near 0.55 V} -20 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=DET}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=DET2}
C {lab_pin.sym} 420 600 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 620 570 0 1 {name=l69 lab=DET2}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=DET}
C {lab_pin.sym} 620 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=DET2}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=CROSSED}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1020 570 0 1 {name=l77 lab=CROSSED}
C {lab_pin.sym} 980 600 0 0 {name=l78 lab=DET2}
C {lab_pin.sym} 1020 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l80 lab=VSS}
T {drives the gate logic} 780 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MDCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 570 0 1 {name=l81 lab=VI}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=TESTB}
C {lab_pin.sym} 1220 630 0 1 {name=l83 lab=DI}
C {lab_pin.sym} 1220 600 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MDCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1420 570 0 1 {name=l85 lab=VI}
C {lab_pin.sym} 1380 600 0 0 {name=l86 lab=TEST}
C {lab_pin.sym} 1420 630 0 1 {name=l87 lab=DI}
C {lab_pin.sym} 1420 600 0 1 {name=l88 lab=VDD}
T {dc path in normal mode} 1180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MAZN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=DI}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=PRE}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=DET}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MAZP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1820 570 0 1 {name=l93 lab=DI}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=PREB}
C {lab_pin.sym} 1820 630 0 1 {name=l95 lab=DET}
C {lab_pin.sym} 1820 600 0 1 {name=l96 lab=VDD}
T {auto-zero: threshold taken from v_i} 1580 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=TEST}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=TESTB}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 220 870 0 1 {name=l101 lab=TESTB}
C {lab_pin.sym} 180 900 0 0 {name=l102 lab=TEST}
C {lab_pin.sym} 220 930 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 220 900 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 870 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 380 900 0 0 {name=l106 lab=PRE}
C {lab_pin.sym} 420 930 0 1 {name=l107 lab=PREB}
C {lab_pin.sym} 420 900 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 620 870 0 1 {name=l109 lab=PREB}
C {lab_pin.sym} 580 900 0 0 {name=l110 lab=PRE}
C {lab_pin.sym} 620 930 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l112 lab=VSS}
T {tm2 = test and p2} 1580 940 0 0 0.2 0.2 {}
T {preb: 4/2 um for about 30 um of gate and 50 fF of drawn wiring, so that it settles within the preset pulse} 380 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MNA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1620 870 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1580 900 0 0 {name=l130 lab=TEST}
C {lab_pin.sym} 1620 930 0 1 {name=l131 lab=TM2N}
C {lab_pin.sym} 1620 900 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MNA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1820 870 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1780 900 0 0 {name=l134 lab=CLKP}
C {lab_pin.sym} 1820 930 0 1 {name=l135 lab=TM2N}
C {lab_pin.sym} 1820 900 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2020 870 0 1 {name=l137 lab=TM2N}
C {lab_pin.sym} 1980 900 0 0 {name=l138 lab=TEST}
C {lab_pin.sym} 2020 930 0 1 {name=l139 lab=NA1}
C {lab_pin.sym} 2020 900 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MNA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2220 870 0 1 {name=l141 lab=NA1}
C {lab_pin.sym} 2180 900 0 0 {name=l142 lab=CLKP}
C {lab_pin.sym} 2220 930 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2220 900 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MTMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2420 870 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2380 900 0 0 {name=l146 lab=TM2N}
C {lab_pin.sym} 2420 930 0 1 {name=l147 lab=TM2}
C {lab_pin.sym} 2420 900 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=MTMN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 2620 870 0 1 {name=l149 lab=TM2}
C {lab_pin.sym} 2580 900 0 0 {name=l150 lab=TM2N}
C {lab_pin.sym} 2620 930 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2620 900 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=SM1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l153 lab=VI}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=TM2N}
C {lab_pin.sym} 20 1230 0 1 {name=l155 lab=IM}
C {lab_pin.sym} 20 1200 0 1 {name=l156 lab=VSS}
T {i_m into v_i: 4u keeps the drop near 15 mV at ss_cold} -20 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=SM2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 220 1170 0 1 {name=l157 lab=VDUM}
C {lab_pin.sym} 180 1200 0 0 {name=l158 lab=TM2}
C {lab_pin.sym} 220 1230 0 1 {name=l159 lab=IM}
C {lab_pin.sym} 220 1200 0 1 {name=l160 lab=VSS}
T {test mode p2: to the dummy} 180 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MDUM l=1u w=3.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.19p as=1.19p pd=7.68u ps=7.68u}
C {lab_pin.sym} 420 1170 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 380 1200 0 0 {name=l162 lab=VDUM}
C {lab_pin.sym} 420 1230 0 1 {name=l163 lab=VDUM}
C {lab_pin.sym} 420 1200 0 1 {name=l164 lab=VDD}
T {dummy near 0.6 V at 15 uA} 380 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l165 lab=VI}
C {lab_pin.sym} 0 1530 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 1500 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 1470 0 1 {name=l167 lab=PL}
C {lab_pin.sym} 100 1530 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1500 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1470 0 1 {name=l169 lab=DI}
C {lab_pin.sym} 200 1530 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=l171 lab=DET}
C {lab_pin.sym} 300 1530 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l173 lab=CROSSED}
C {lab_pin.sym} 400 1530 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 500 1500 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l175 lab=IM}
C {lab_pin.sym} 500 1530 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=l177 lab=SNK}
C {lab_pin.sym} 600 1530 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MRZS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2020 570 0 1 {name=lrz1a lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=lrz1b lab=PREB}
C {lab_pin.sym} 2020 630 0 1 {name=lrz1c lab=RZP}
C {lab_pin.sym} 2020 600 0 1 {name=lrz1d lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MRZP l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 2220 570 0 1 {name=lrz2a lab=RZP}
C {lab_pin.sym} 2180 600 0 0 {name=lrz2b lab=DI}
C {lab_pin.sym} 2220 630 0 1 {name=lrz2c lab=DI}
C {lab_pin.sym} 2220 600 0 1 {name=lrz2d lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MRZN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2420 570 0 1 {name=lrz3a lab=DI}
C {lab_pin.sym} 2380 600 0 0 {name=lrz3b lab=DI}
C {lab_pin.sym} 2420 630 0 1 {name=lrz3c lab=RZN}
C {lab_pin.sym} 2420 600 0 1 {name=lrz3d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MRZE l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 2620 570 0 1 {name=lrz4a lab=RZN}
C {lab_pin.sym} 2580 600 0 0 {name=lrz4b lab=PRE}
C {lab_pin.sym} 2620 630 0 1 {name=lrz4c lab=VSS}
C {lab_pin.sym} 2620 600 0 1 {name=lrz4d lab=VSS}
T {auto-zero drive: five detector copies, same l, on only in pre} 1980 640 0 0 0.2 0.2 {}
T {the detector alone settles 70 to 85 mV short of its trip in a 2.5 ns pre} 1980 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MRS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2820 570 0 1 {name=lrs0a lab=DET}
C {lab_pin.sym} 2780 600 0 0 {name=lrs0b lab=CLKP}
C {lab_pin.sym} 2820 630 0 1 {name=lrs0c lab=RS1}
C {lab_pin.sym} 2820 600 0 1 {name=lrs0d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 600 0 0 {name=MRS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3020 570 0 1 {name=lrs1a lab=RS1}
C {lab_pin.sym} 2980 600 0 0 {name=lrs1b lab=WIN}
C {lab_pin.sym} 3020 630 0 1 {name=lrs1c lab=RS2}
C {lab_pin.sym} 3020 600 0 1 {name=lrs1d lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 600 0 0 {name=MRS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3220 570 0 1 {name=lrs2a lab=RS2}
C {lab_pin.sym} 3180 600 0 0 {name=lrs2b lab=PREB}
C {lab_pin.sym} 3220 630 0 1 {name=lrs2c lab=VSS}
C {lab_pin.sym} 3220 600 0 1 {name=lrs2d lab=VSS}
T {det reset from clk rise until the window closes, before the ramp can cross:} 2780 640 0 0 0.2 0.2 {}
T {the weak first stage slews det down too slowly in p1 with v_i just above v_th} 2780 665 0 0 0.2 0.2 {}
T {off in the preset, whose auto-zero shorts det to di} 2780 690 0 0 0.2 0.2 {}
