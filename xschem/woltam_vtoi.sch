v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input resistor and follower} -200 -560 0 0 0.3 0.3 {}
T {regulated cascode mirror} 900 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=VIN}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=IM}
C {opin.sym} -400 -380 0 0 {name=p5 lab=DRV}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=GATE}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=VFG}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=IB1}
C {opin.sym} -400 -260 0 0 {name=p9 lab=CASDRV}
C {ipin.sym} -400 -230 0 0 {name=p10 lab=CASGATE}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RIN w=1e-6 l=128.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -200 30 0 1 {name=l2 lab=X}
T {l=128.2u: 33.0k at tt with heads} -190 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPD l=8u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.53p as=1.53p pd=9.68u ps=9.68u}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l4 lab=IB1}
C {lab_pin.sym} 20 -270 0 1 {name=l5 lab=IB1}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=VDD}
T {l=8u w=4.5u: low gm/i, pin near vdd-0.7} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPS l=8u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.53p as=1.53p pd=9.68u ps=9.68u}
C {lab_pin.sym} 320 -330 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l8 lab=IB1}
C {lab_pin.sym} 320 -270 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 320 -300 0 1 {name=l10 lab=VDD}
T {copy of diode: i_b1 = 2.5u} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=D1}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=VFG}
C {lab_pin.sym} 320 -70 0 1 {name=l13 lab=X}
C {lab_pin.sym} 320 -100 0 1 {name=l14 lab=VSS}
T {w/l=8: weak inversion, same as bias replica; drain on d1, above drv by the level shift} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M2 l=8u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=13.6p as=13.6p pd=80.68u ps=80.68u}
C {lab_pin.sym} 320 70 0 1 {name=l15 lab=X}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=GATE}
C {lab_pin.sym} 320 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l18 lab=VSS}
T {l=8u w/l=5: saturated on v_x at 22 ua, ff_hot} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l19 lab=GATE}
C {lab_pin.sym} 600 130 0 1 {name=l20 lab=VSS}
T {0.6p: dominant pole on gate} 620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MM l=8u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=13.6p as=13.6p pd=80.68u ps=80.68u}
C {lab_pin.sym} 920 70 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=GATE}
C {lab_pin.sym} 920 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l24 lab=VSS}
T {copy of m2 for 1:1} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MC l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=8.16p as=8.16p pd=48.68u ps=48.68u}
C {lab_pin.sym} 920 -130 0 1 {name=l25 lab=IM}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=CASGATE}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=Y}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=VSS}
T {w/l=24: weak inversion, saturated at 0.1 v} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MPT l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1320 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1280 -400 0 0 {name=l30 lab=IB1}
C {lab_pin.sym} 1320 -370 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 1320 -400 0 1 {name=l32 lab=VDD}
T {half of diode: 1.25u tail} 1340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1220 -230 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 lab=CASDRV}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1520 -230 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 1480 -200 0 0 {name=l38 lab=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l39 lab=LOAD}
C {lab_pin.sym} 1520 -200 0 1 {name=l40 lab=VDD}
T {pair senses y against x, wells on vdd for headroom} 1240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l41 lab=CASDRV}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=LOAD}
C {lab_pin.sym} 1220 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNB l=6u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l45 lab=LOAD}
C {lab_pin.sym} 1480 0 0 0 {name=l46 lab=LOAD}
C {lab_pin.sym} 1520 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l48 lab=VSS}
T {w/l=1/6: diode near the cascode gate level, no systematic offset} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 300 0 0 {name=CPX model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 270 0 1 {name=l49 lab=X}
C {lab_pin.sym} -200 330 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CPG model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l51 lab=GATE}
C {lab_pin.sym} 0 330 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=CPD model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 270 0 1 {name=l53 lab=DRV}
C {lab_pin.sym} 200 330 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=CPY model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l55 lab=Y}
C {lab_pin.sym} 400 330 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CPM model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l57 lab=IM}
C {lab_pin.sym} 600 330 0 1 {name=l58 lab=VSS}
T {wire load estimates} -200 360 0 0 0.2 0.2 {}
T {level shift} -200 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MLS l=10u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.51p as=0.51p pd=3.68u ps=3.68u}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=D1}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=DRV}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=D1}
T {gate on vss, own well: d1 sits one v_sg above vss, 0.5 to 0.6 v} 40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPS2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 320 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l66 lab=IB1}
C {lab_pin.sym} 320 630 0 1 {name=l67 lab=D1}
C {lab_pin.sym} 320 600 0 1 {name=l68 lab=VDD}
T {0.28u into d1 for the shift current, so m1 keeps i_b1} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPX l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 620 570 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=IB1}
C {lab_pin.sym} 620 630 0 1 {name=l71 lab=NX}
C {lab_pin.sym} 620 600 0 1 {name=l72 lab=VDD}
T {as mps2, into the sink diode: 0.28u taken from drv} 640 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNX l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 620 770 0 1 {name=l73 lab=NX}
C {lab_pin.sym} 580 800 0 0 {name=l74 lab=NX}
C {lab_pin.sym} 620 830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MNS l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 920 770 0 1 {name=l77 lab=DRV}
C {lab_pin.sym} 880 800 0 0 {name=l78 lab=NX}
C {lab_pin.sym} 920 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l80 lab=VSS}
T {w/l=1/2: weak inversion, mns saturated with drv at 0.16 v, ff_hot; 32 um2 for matching, since mns offsets i_m} 640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CFF model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l83 lab=D1}
C {lab_pin.sym} 1200 630 0 1 {name=l84 lab=DRV}
T {0.3p: carries the loop past mls, whose source pole would cost 45 deg} 1220 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l81 lab=D1}
C {lab_pin.sym} 800 330 0 1 {name=l82 lab=VSS}
