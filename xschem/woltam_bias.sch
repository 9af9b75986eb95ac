v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {nmos mirrors} -200 -60 0 0 0.3 0.3 {}
T {pmos mirrors} -200 -760 0 0 0.3 0.3 {}
T {level and replica follower} 2200 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -610 0 0 {name=p4 lab=VFG}
C {iopin.sym} -400 -580 0 0 {name=p5 lab=IB1}
C {iopin.sym} -400 -550 0 0 {name=p6 lab=IU}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=IR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC0 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.08p as=8.48p pd=33.52u ps=36.36u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=N0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {l=2u w/l=4 per unit: weak inversion cascode} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=8u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.52p as=2.12p pd=9.52u ps=12.36u}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=N0}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {input diode, 2u x 8u unit fingers: low gm/i, since every copy carries its noise} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNC1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=IB1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN1 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=N1}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}
T {one unit: 2.5u to ib1} 440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNC2 l=2u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=24.32p as=26.72p pd=134.08u ps=136.92u}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=IU}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN2 l=8u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.08p as=6.68p pd=38.08u ps=40.92u}
C {lab_pin.sym} 820 170 0 1 {name=l21 lab=N2}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 820 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l24 lab=VSS}
T {sixteen units: 40u to iu, for the array master at 1:4} 840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNC3 l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.08p as=8.48p pd=33.52u ps=36.36u}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=PG}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=N3}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN3 l=8u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.52p as=2.12p pd=9.52u ps=12.36u}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=N3}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=VSS}
T {four units: 10u master, noise of copies down} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN4 l=8u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 170 0 1 {name=l33 lab=VCP}
C {lab_pin.sym} 1580 200 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 1620 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l36 lab=VSS}
T {one unit: 2.5u into the vcp diode} 1640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN5 l=8u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.76p as=1.36p pd=4.76u ps=9.36u}
C {lab_pin.sym} 2020 170 0 1 {name=l37 lab=LVL}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 2020 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l40 lab=VSS}
T {two units: 5u sink on level, no room to cascode} 2040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNB l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2420 170 0 1 {name=l41 lab=VCN}
C {lab_pin.sym} 2380 200 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 2420 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l44 lab=VSS}
T {w/l=1/8: vcn leaves 0.29 v on the units, above their 0.23 v v_dsat} 2440 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2820 170 0 1 {name=l105 lab=IBIAS}
C {lab_pin.sym} 2780 200 0 0 {name=l106 lab=IBIAS}
C {lab_pin.sym} 2820 230 0 1 {name=l107 lab=VCN}
C {lab_pin.sym} 2820 200 0 1 {name=l108 lab=VSS}
T {start-up: lifts vcn while ibias has no path, off once ibias sits below vcn} 2840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP0 l=8u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.04p as=4.24p pd=17.52u ps=20.36u}
C {lab_pin.sym} 20 -630 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 20 -570 0 1 {name=l47 lab=P0}
C {lab_pin.sym} 20 -600 0 1 {name=l48 lab=VDD}
T {four 4u x 8u units, 10u master} 40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPC0 l=2u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=12.16p as=16.96p pd=65.52u ps=68.36u}
C {lab_pin.sym} 20 -430 0 1 {name=l49 lab=P0}
C {lab_pin.sym} -20 -400 0 0 {name=l50 lab=VCP}
C {lab_pin.sym} 20 -370 0 1 {name=l51 lab=PG}
C {lab_pin.sym} 20 -400 0 1 {name=l52 lab=VDD}
T {unit cascode 16u x 2u} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP1 l=8u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.04p as=4.24p pd=17.52u ps=20.36u}
C {lab_pin.sym} 420 -630 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 380 -600 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 420 -570 0 1 {name=l55 lab=P1}
C {lab_pin.sym} 420 -600 0 1 {name=l56 lab=VDD}
T {four units: 10u to ir} 440 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPC1 l=2u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=12.16p as=16.96p pd=65.52u ps=68.36u}
C {lab_pin.sym} 420 -430 0 1 {name=l57 lab=P1}
C {lab_pin.sym} 380 -400 0 0 {name=l58 lab=VCP}
C {lab_pin.sym} 420 -370 0 1 {name=l59 lab=IR}
C {lab_pin.sym} 420 -400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 -630 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 -600 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 820 -570 0 1 {name=l63 lab=P2}
C {lab_pin.sym} 820 -600 0 1 {name=l64 lab=VDD}
T {one unit: 2.5u into replica} 840 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPC2 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {lab_pin.sym} 820 -430 0 1 {name=l65 lab=P2}
C {lab_pin.sym} 780 -400 0 0 {name=l66 lab=VCP}
C {lab_pin.sym} 820 -370 0 1 {name=l67 lab=VFG}
C {lab_pin.sym} 820 -400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MP3 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1220 -630 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 1220 -570 0 1 {name=l71 lab=P3}
C {lab_pin.sym} 1220 -600 0 1 {name=l72 lab=VDD}
T {one unit: 2.5u into level diode} 1240 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPC3 l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=5.44p as=5.44p pd=32.68u ps=32.68u}
C {lab_pin.sym} 1220 -430 0 1 {name=l73 lab=P3}
C {lab_pin.sym} 1180 -400 0 0 {name=l74 lab=VCP}
C {lab_pin.sym} 1220 -370 0 1 {name=l75 lab=LVLG}
C {lab_pin.sym} 1220 -400 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MP4 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1620 -630 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l78 lab=PG}
C {lab_pin.sym} 1620 -570 0 1 {name=l79 lab=VCN}
C {lab_pin.sym} 1620 -600 0 1 {name=l80 lab=VDD}
T {one unit: 2.5u into the vcn diode} 1640 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPB l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1620 -430 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l82 lab=VCP}
C {lab_pin.sym} 1620 -370 0 1 {name=l83 lab=VCP}
C {lab_pin.sym} 1620 -400 0 1 {name=l84 lab=VDD}
T {w/l=2/8: vcp keeps the l=8u units saturated} 1640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MPL l=4u w=10.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.57p as=3.57p pd=21.68u ps=21.68u}
C {lab_pin.sym} 2220 -430 0 1 {name=l85 lab=LVLG}
C {lab_pin.sym} 2180 -400 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2220 -370 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2220 -400 0 1 {name=l88 lab=LVLG}
T {pmos vsg less nmos vgs: drifts cancel} 2240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=MB l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 2620 -430 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2580 -400 0 0 {name=l90 lab=LVLG}
C {lab_pin.sym} 2620 -370 0 1 {name=l91 lab=LVL}
C {lab_pin.sym} 2620 -400 0 1 {name=l92 lab=VSS}
T {level follower, 2.5u} 2640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=M1R l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 3020 -230 0 1 {name=l93 lab=VFG}
C {lab_pin.sym} 2980 -200 0 0 {name=l94 lab=VFG}
C {lab_pin.sym} 3020 -170 0 1 {name=l95 lab=LVL}
C {lab_pin.sym} 3020 -200 0 1 {name=l96 lab=VSS}
T {replica of vtoi m1 at 2.5u, drain on its gate} 3040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -200 0 0 {name=CF model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -230 0 1 {name=l99 lab=VFG}
C {lab_pin.sym} 3400 -170 0 1 {name=l100 lab=VSS}
T {0.5p: holds vfg against kicks from x, settles by 500 ns} 3420 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 100 0 0 {name=CPL model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3400 70 0 1 {name=l101 lab=LVL}
C {lab_pin.sym} 3400 130 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 100 0 0 {name=CPV model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 70 0 1 {name=l103 lab=VFG}
C {lab_pin.sym} 3600 130 0 1 {name=l104 lab=VSS}
T {wire load estimates} 3400 160 0 0 0.2 0.2 {}
