v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ports} -1200 -760 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -670 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -640 0 0 {name=p3 lab=IREF}
C {ipin.sym} -1200 -610 0 0 {name=p4 lab=WIN}
C {ipin.sym} -1200 -580 0 0 {name=p5 lab=FB0}
C {ipin.sym} -1200 -550 0 0 {name=p6 lab=FB1}
C {ipin.sym} -1200 -520 0 0 {name=p7 lab=FB2}
C {ipin.sym} -1200 -490 0 0 {name=p8 lab=FB3}
C {ipin.sym} -1200 -460 0 0 {name=p9 lab=FB4}
C {ipin.sym} -1200 -430 0 0 {name=p10 lab=FB5}
C {ipin.sym} -1200 -400 0 0 {name=p11 lab=FB6}
C {iopin.sym} -1200 -370 0 0 {name=p12 lab=VI}

T {master and dump} -900 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -400 0 0 {name=MM l=10u w=200u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=38p as=41.75p pd=206.08u ps=231.68u}
C {lab_pin.sym} -880 -430 0 1 {name=lmms lab=VDD}
C {lab_pin.sym} -920 -400 0 0 {name=lmmg lab=GATE}
C {lab_pin.sym} -880 -370 0 1 {name=lmmd lab=MT}
C {lab_pin.sym} -880 -400 0 1 {name=lmmb lab=VDD}
T {master, four units at 40u: gate line settles in 1 us, not 2} -860 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 -400 0 0 {name=CGATE model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -700 -430 0 1 {name=lcgatea lab=GATE}
C {lab_pin.sym} -700 -370 0 1 {name=lcgateb lab=VSS}
T {bias line along the row} -680 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -200 0 0 {name=MMC l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=7.6p as=9.1p pd=43.04u ps=53.64u}
C {lab_pin.sym} -880 -230 0 1 {name=lmmcs lab=MT}
C {lab_pin.sym} -920 -200 0 0 {name=lmmcg lab=IREF}
C {lab_pin.sym} -880 -170 0 1 {name=lmmcd lab=GATE}
C {lab_pin.sym} -880 -200 0 1 {name=lmmcb lab=VDD}
T {cascode of the master, four unit cascodes: master and units see one drain voltage} -860 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -200 0 0 {name=RCAS w=1e-6 l=14.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 -230 0 1 {name=lrcasp lab=GATE}
C {lab_pin.sym} -700 -170 0 1 {name=lrcasm lab=IREF}
T {3.77k at tt: 0.15 v at 40 ua, which the units keep above their cascodes} -680 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -520 -200 0 0 {name=CIREF model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -520 -230 0 1 {name=lcirefa lab=IREF}
C {lab_pin.sym} -520 -170 0 1 {name=lcirefb lab=VSS}
T {cascode gate line along the switch row} -500 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -900 0 0 0 {name=CVI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -900 -30 0 1 {name=lcvia lab=VI}
C {lab_pin.sym} -900 30 0 1 {name=lcvib lab=VSS}
T {vi wire along the row} -880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -700 0 0 0 {name=CWIN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -700 -30 0 1 {name=lcwina lab=WIN}
C {lab_pin.sym} -700 30 0 1 {name=lcwinb lab=VSS}
T {one window line to all drivers} -680 40 0 0 0.2 0.2 {}

T {row end dummies} -400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MDUMMYL l=10u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=9.5p as=13.25p pd=51.52u ps=77.12u}
C {lab_pin.sym} -380 -430 0 1 {name=ldls lab=VDD}
C {lab_pin.sym} -420 -400 0 0 {name=ldlg lab=VDD}
C {lab_pin.sym} -380 -370 0 1 {name=ldld lab=VDD}
C {lab_pin.sym} -380 -400 0 1 {name=ldlb lab=VDD}
T {row end dummy, gate tied off} -360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -400 0 0 {name=MDUMMYR l=10u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=9.5p as=13.25p pd=51.52u ps=77.12u}
C {lab_pin.sym} 4220 -430 0 1 {name=ldrs lab=VDD}
C {lab_pin.sym} 4180 -400 0 0 {name=ldrg lab=VDD}
C {lab_pin.sym} 4220 -370 0 1 {name=ldrd lab=VDD}
C {lab_pin.sym} 4220 -400 0 1 {name=ldrb lab=VDD}
T {row end dummy, gate tied off} 4240 -470 0 0 0.2 0.2 {}

T {unit 0} 0 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MU0 l=10u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=9.5p as=13.25p pd=51.52u ps=77.12u}
C {lab_pin.sym} 20 -430 0 1 {name=lmu0s lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=lmu0g lab=GATE}
C {lab_pin.sym} 20 -370 0 1 {name=lmu0d lab=DRAIN0}
C {lab_pin.sym} 20 -400 0 1 {name=lmu0b lab=VDD}
T {500 um2: sigma 0.03 %; w/l=5 keeps vsd knee near 0.3 v} 40 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -400 0 0 {name=CD0 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=lcd0a lab=DRAIN0}
C {lab_pin.sym} 400 -370 0 1 {name=lcd0b lab=VSS}
T {drain wire from both rows to the cascode} 420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MC0 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 420 -230 0 1 {name=lmc0s lab=DRAIN0}
C {lab_pin.sym} 380 -200 0 0 {name=lmc0g lab=IREF}
C {lab_pin.sym} 420 -170 0 1 {name=lmc0d lab=SW0}
C {lab_pin.sym} 420 -200 0 1 {name=lmc0b lab=VDD}
T {cascode against the pair: only this short node swings} 440 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 -200 0 0 {name=CSW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=lcsw0a lab=SW0}
C {lab_pin.sym} 520 -170 0 1 {name=lcsw0b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MS0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 20 -230 0 1 {name=lms0s lab=SW0}
C {lab_pin.sym} -20 -200 0 0 {name=lms0g lab=SELB0}
C {lab_pin.sym} 20 -170 0 1 {name=lms0d lab=VI}
C {lab_pin.sym} 20 -200 0 1 {name=lms0b lab=VDD}
T {w=6u; its vt mismatch moves only the short node under the cascode} 40 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MD0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 220 -230 0 1 {name=lmd0s lab=SW0}
C {lab_pin.sym} 180 -200 0 0 {name=lmd0g lab=SEL0}
C {lab_pin.sym} 220 -170 0 1 {name=lmd0d lab=DUMP0}
C {lab_pin.sym} 220 -200 0 1 {name=lmd0b lab=VDD}
T {same as the vi switch} 240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA0 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 20 -30 0 1 {name=lmpa0s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lmpa0g lab=WIN}
C {lab_pin.sym} 20 30 0 1 {name=lmpa0d lab=SELB0}
C {lab_pin.sym} 20 0 0 1 {name=lmpa0b lab=VDD}
T {nand pull-up, stdcell size} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPB0 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 220 -30 0 1 {name=lmpb0s lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=lmpb0g lab=FB0}
C {lab_pin.sym} 220 30 0 1 {name=lmpb0d lab=SELB0}
C {lab_pin.sym} 220 0 0 1 {name=lmpb0b lab=VDD}
T {nand pull-up, stdcell size} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 170 0 1 {name=lmna0d lab=SELB0}
C {lab_pin.sym} -20 200 0 0 {name=lmna0g lab=WIN}
C {lab_pin.sym} 20 230 0 1 {name=lmna0s lab=STACK0}
C {lab_pin.sym} 20 200 0 1 {name=lmna0b lab=VSS}
T {win on top of the stack: late input} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 370 0 1 {name=lmnb0d lab=STACK0}
C {lab_pin.sym} -20 400 0 0 {name=lmnb0g lab=FB0}
C {lab_pin.sym} 20 430 0 1 {name=lmnb0s lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=lmnb0b lab=VSS}
T {w=1u: stack of two} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPI0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3808p as=0.3808p pd=2.92u ps=2.92u}
C {lab_pin.sym} 420 -30 0 1 {name=lmpi0s lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=lmpi0g lab=SELB0}
C {lab_pin.sym} 420 30 0 1 {name=lmpi0d lab=SEL0}
C {lab_pin.sym} 420 0 0 1 {name=lmpi0b lab=VDD}
T {inverter as sg13g2_inv_1} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNI0 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2516p as=0.2516p pd=2.16u ps=2.16u}
C {lab_pin.sym} 420 170 0 1 {name=lmni0d lab=SEL0}
C {lab_pin.sym} 380 200 0 0 {name=lmni0g lab=SELB0}
C {lab_pin.sym} 420 230 0 1 {name=lmni0s lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=lmni0b lab=VSS}
T {inverter as sg13g2_inv_1} 440 240 0 0 0.2 0.2 {}

T {unit 1} 600 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MU1 l=10u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=9.5p as=13.25p pd=51.52u ps=77.12u}
C {lab_pin.sym} 620 -430 0 1 {name=lmu1s lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=lmu1g lab=GATE}
C {lab_pin.sym} 620 -370 0 1 {name=lmu1d lab=DRAIN1}
C {lab_pin.sym} 620 -400 0 1 {name=lmu1b lab=VDD}
T {500 um2 for matching, as unit 0} 640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=CD1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 1 {name=lcd1a lab=DRAIN1}
C {lab_pin.sym} 1000 -370 0 1 {name=lcd1b lab=VSS}
T {drain wire from both rows to the cascode} 1020 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MC1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 1020 -230 0 1 {name=lmc1s lab=DRAIN1}
C {lab_pin.sym} 980 -200 0 0 {name=lmc1g lab=IREF}
C {lab_pin.sym} 1020 -170 0 1 {name=lmc1d lab=SW1}
C {lab_pin.sym} 1020 -200 0 1 {name=lmc1b lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1120 -200 0 0 {name=CSW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=lcsw1a lab=SW1}
C {lab_pin.sym} 1120 -170 0 1 {name=lcsw1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MS1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 620 -230 0 1 {name=lms1s lab=SW1}
C {lab_pin.sym} 580 -200 0 0 {name=lms1g lab=SELB1}
C {lab_pin.sym} 620 -170 0 1 {name=lms1d lab=VI}
C {lab_pin.sym} 620 -200 0 1 {name=lms1b lab=VDD}
T {w=6u; its vt mismatch moves only the short node under the cascode} 640 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 820 -230 0 1 {name=lmd1s lab=SW1}
C {lab_pin.sym} 780 -200 0 0 {name=lmd1g lab=SEL1}
C {lab_pin.sym} 820 -170 0 1 {name=lmd1d lab=DUMP1}
C {lab_pin.sym} 820 -200 0 1 {name=lmd1b lab=VDD}
T {same as the vi switch} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPA1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 620 -30 0 1 {name=lmpa1s lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=lmpa1g lab=WIN}
C {lab_pin.sym} 620 30 0 1 {name=lmpa1d lab=SELB1}
C {lab_pin.sym} 620 0 0 1 {name=lmpa1b lab=VDD}
T {nand pull-up, stdcell size} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 820 -30 0 1 {name=lmpb1s lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=lmpb1g lab=FB1}
C {lab_pin.sym} 820 30 0 1 {name=lmpb1d lab=SELB1}
C {lab_pin.sym} 820 0 0 1 {name=lmpb1b lab=VDD}
T {nand pull-up, stdcell size} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 620 170 0 1 {name=lmna1d lab=SELB1}
C {lab_pin.sym} 580 200 0 0 {name=lmna1g lab=WIN}
C {lab_pin.sym} 620 230 0 1 {name=lmna1s lab=STACK1}
C {lab_pin.sym} 620 200 0 1 {name=lmna1b lab=VSS}
T {win on top of the stack: late input} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 620 370 0 1 {name=lmnb1d lab=STACK1}
C {lab_pin.sym} 580 400 0 0 {name=lmnb1g lab=FB1}
C {lab_pin.sym} 620 430 0 1 {name=lmnb1s lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=lmnb1b lab=VSS}
T {w=1u: stack of two} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPI1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3808p as=0.3808p pd=2.92u ps=2.92u}
C {lab_pin.sym} 1020 -30 0 1 {name=lmpi1s lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=lmpi1g lab=SELB1}
C {lab_pin.sym} 1020 30 0 1 {name=lmpi1d lab=SEL1}
C {lab_pin.sym} 1020 0 0 1 {name=lmpi1b lab=VDD}
T {inverter as sg13g2_inv_1} 1040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNI1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2516p as=0.2516p pd=2.16u ps=2.16u}
C {lab_pin.sym} 1020 170 0 1 {name=lmni1d lab=SEL1}
C {lab_pin.sym} 980 200 0 0 {name=lmni1g lab=SELB1}
C {lab_pin.sym} 1020 230 0 1 {name=lmni1s lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=lmni1b lab=VSS}
T {inverter as sg13g2_inv_1} 1040 240 0 0 0.2 0.2 {}

T {unit 2} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MU2 l=10u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=9.5p as=13.25p pd=51.52u ps=77.12u}
C {lab_pin.sym} 1220 -430 0 1 {name=lmu2s lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=lmu2g lab=GATE}
C {lab_pin.sym} 1220 -370 0 1 {name=lmu2d lab=DRAIN2}
C {lab_pin.sym} 1220 -400 0 1 {name=lmu2b lab=VDD}
T {500 um2 for matching, as unit 0} 1240 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 -400 0 0 {name=CD2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 1 {name=lcd2a lab=DRAIN2}
C {lab_pin.sym} 1600 -370 0 1 {name=lcd2b lab=VSS}
T {drain wire from both rows to the cascode} 1620 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MC2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 1620 -230 0 1 {name=lmc2s lab=DRAIN2}
C {lab_pin.sym} 1580 -200 0 0 {name=lmc2g lab=IREF}
C {lab_pin.sym} 1620 -170 0 1 {name=lmc2d lab=SW2}
C {lab_pin.sym} 1620 -200 0 1 {name=lmc2b lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1720 -200 0 0 {name=CSW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=lcsw2a lab=SW2}
C {lab_pin.sym} 1720 -170 0 1 {name=lcsw2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MS2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 1220 -230 0 1 {name=lms2s lab=SW2}
C {lab_pin.sym} 1180 -200 0 0 {name=lms2g lab=SELB2}
C {lab_pin.sym} 1220 -170 0 1 {name=lms2d lab=VI}
C {lab_pin.sym} 1220 -200 0 1 {name=lms2b lab=VDD}
T {w=6u; its vt mismatch moves only the short node under the cascode} 1240 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 1420 -230 0 1 {name=lmd2s lab=SW2}
C {lab_pin.sym} 1380 -200 0 0 {name=lmd2g lab=SEL2}
C {lab_pin.sym} 1420 -170 0 1 {name=lmd2d lab=DUMP2}
C {lab_pin.sym} 1420 -200 0 1 {name=lmd2b lab=VDD}
T {same as the vi switch} 1440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPA2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 1220 -30 0 1 {name=lmpa2s lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=lmpa2g lab=WIN}
C {lab_pin.sym} 1220 30 0 1 {name=lmpa2d lab=SELB2}
C {lab_pin.sym} 1220 0 0 1 {name=lmpa2b lab=VDD}
T {nand pull-up, stdcell size} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPB2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 1420 -30 0 1 {name=lmpb2s lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=lmpb2g lab=FB2}
C {lab_pin.sym} 1420 30 0 1 {name=lmpb2d lab=SELB2}
C {lab_pin.sym} 1420 0 0 1 {name=lmpb2b lab=VDD}
T {nand pull-up, stdcell size} 1440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 170 0 1 {name=lmna2d lab=SELB2}
C {lab_pin.sym} 1180 200 0 0 {name=lmna2g lab=WIN}
C {lab_pin.sym} 1220 230 0 1 {name=lmna2s lab=STACK2}
C {lab_pin.sym} 1220 200 0 1 {name=lmna2b lab=VSS}
T {win on top of the stack: late input} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 370 0 1 {name=lmnb2d lab=STACK2}
C {lab_pin.sym} 1180 400 0 0 {name=lmnb2g lab=FB2}
C {lab_pin.sym} 1220 430 0 1 {name=lmnb2s lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=lmnb2b lab=VSS}
T {w=1u: stack of two} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPI2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3808p as=0.3808p pd=2.92u ps=2.92u}
C {lab_pin.sym} 1620 -30 0 1 {name=lmpi2s lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=lmpi2g lab=SELB2}
C {lab_pin.sym} 1620 30 0 1 {name=lmpi2d lab=SEL2}
C {lab_pin.sym} 1620 0 0 1 {name=lmpi2b lab=VDD}
T {inverter as sg13g2_inv_1} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MNI2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2516p as=0.2516p pd=2.16u ps=2.16u}
C {lab_pin.sym} 1620 170 0 1 {name=lmni2d lab=SEL2}
C {lab_pin.sym} 1580 200 0 0 {name=lmni2g lab=SELB2}
C {lab_pin.sym} 1620 230 0 1 {name=lmni2s lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=lmni2b lab=VSS}
T {inverter as sg13g2_inv_1} 1640 240 0 0 0.2 0.2 {}

T {unit 3} 1800 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MU3 l=10u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=9.5p as=13.25p pd=51.52u ps=77.12u}
C {lab_pin.sym} 1820 -430 0 1 {name=lmu3s lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=lmu3g lab=GATE}
C {lab_pin.sym} 1820 -370 0 1 {name=lmu3d lab=DRAIN3}
C {lab_pin.sym} 1820 -400 0 1 {name=lmu3b lab=VDD}
T {500 um2 for matching, as unit 0} 1840 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -400 0 0 {name=CD3 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2200 -430 0 1 {name=lcd3a lab=DRAIN3}
C {lab_pin.sym} 2200 -370 0 1 {name=lcd3b lab=VSS}
T {drain wire from both rows to the cascode} 2220 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MC3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 2220 -230 0 1 {name=lmc3s lab=DRAIN3}
C {lab_pin.sym} 2180 -200 0 0 {name=lmc3g lab=IREF}
C {lab_pin.sym} 2220 -170 0 1 {name=lmc3d lab=SW3}
C {lab_pin.sym} 2220 -200 0 1 {name=lmc3b lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2320 -200 0 0 {name=CSW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=lcsw3a lab=SW3}
C {lab_pin.sym} 2320 -170 0 1 {name=lcsw3b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MS3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 1820 -230 0 1 {name=lms3s lab=SW3}
C {lab_pin.sym} 1780 -200 0 0 {name=lms3g lab=SELB3}
C {lab_pin.sym} 1820 -170 0 1 {name=lms3d lab=VI}
C {lab_pin.sym} 1820 -200 0 1 {name=lms3b lab=VDD}
T {w=6u; its vt mismatch moves only the short node under the cascode} 1840 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MD3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 2020 -230 0 1 {name=lmd3s lab=SW3}
C {lab_pin.sym} 1980 -200 0 0 {name=lmd3g lab=SEL3}
C {lab_pin.sym} 2020 -170 0 1 {name=lmd3d lab=DUMP3}
C {lab_pin.sym} 2020 -200 0 1 {name=lmd3b lab=VDD}
T {same as the vi switch} 2040 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPA3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 1820 -30 0 1 {name=lmpa3s lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=lmpa3g lab=WIN}
C {lab_pin.sym} 1820 30 0 1 {name=lmpa3d lab=SELB3}
C {lab_pin.sym} 1820 0 0 1 {name=lmpa3b lab=VDD}
T {nand pull-up, stdcell size} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPB3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 2020 -30 0 1 {name=lmpb3s lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=lmpb3g lab=FB3}
C {lab_pin.sym} 2020 30 0 1 {name=lmpb3d lab=SELB3}
C {lab_pin.sym} 2020 0 0 1 {name=lmpb3b lab=VDD}
T {nand pull-up, stdcell size} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1820 170 0 1 {name=lmna3d lab=SELB3}
C {lab_pin.sym} 1780 200 0 0 {name=lmna3g lab=WIN}
C {lab_pin.sym} 1820 230 0 1 {name=lmna3s lab=STACK3}
C {lab_pin.sym} 1820 200 0 1 {name=lmna3b lab=VSS}
T {win on top of the stack: late input} 1840 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1820 370 0 1 {name=lmnb3d lab=STACK3}
C {lab_pin.sym} 1780 400 0 0 {name=lmnb3g lab=FB3}
C {lab_pin.sym} 1820 430 0 1 {name=lmnb3s lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=lmnb3b lab=VSS}
T {w=1u: stack of two} 1840 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPI3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3808p as=0.3808p pd=2.92u ps=2.92u}
C {lab_pin.sym} 2220 -30 0 1 {name=lmpi3s lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=lmpi3g lab=SELB3}
C {lab_pin.sym} 2220 30 0 1 {name=lmpi3d lab=SEL3}
C {lab_pin.sym} 2220 0 0 1 {name=lmpi3b lab=VDD}
T {inverter as sg13g2_inv_1} 2240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MNI3 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2516p as=0.2516p pd=2.16u ps=2.16u}
C {lab_pin.sym} 2220 170 0 1 {name=lmni3d lab=SEL3}
C {lab_pin.sym} 2180 200 0 0 {name=lmni3g lab=SELB3}
C {lab_pin.sym} 2220 230 0 1 {name=lmni3s lab=VSS}
C {lab_pin.sym} 2220 200 0 1 {name=lmni3b lab=VSS}
T {inverter as sg13g2_inv_1} 2240 240 0 0 0.2 0.2 {}

T {unit 4} 2400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MU4 l=10u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=9.5p as=13.25p pd=51.52u ps=77.12u}
C {lab_pin.sym} 2420 -430 0 1 {name=lmu4s lab=VDD}
C {lab_pin.sym} 2380 -400 0 0 {name=lmu4g lab=GATE}
C {lab_pin.sym} 2420 -370 0 1 {name=lmu4d lab=DRAIN4}
C {lab_pin.sym} 2420 -400 0 1 {name=lmu4b lab=VDD}
T {500 um2 for matching, as unit 0} 2440 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -400 0 0 {name=CD4 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 2800 -430 0 1 {name=lcd4a lab=DRAIN4}
C {lab_pin.sym} 2800 -370 0 1 {name=lcd4b lab=VSS}
T {drain wire from both rows to the cascode} 2820 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MC4 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 2820 -230 0 1 {name=lmc4s lab=DRAIN4}
C {lab_pin.sym} 2780 -200 0 0 {name=lmc4g lab=IREF}
C {lab_pin.sym} 2820 -170 0 1 {name=lmc4d lab=SW4}
C {lab_pin.sym} 2820 -200 0 1 {name=lmc4b lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 2920 -200 0 0 {name=CSW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2920 -230 0 1 {name=lcsw4a lab=SW4}
C {lab_pin.sym} 2920 -170 0 1 {name=lcsw4b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MS4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 2420 -230 0 1 {name=lms4s lab=SW4}
C {lab_pin.sym} 2380 -200 0 0 {name=lms4g lab=SELB4}
C {lab_pin.sym} 2420 -170 0 1 {name=lms4d lab=VI}
C {lab_pin.sym} 2420 -200 0 1 {name=lms4b lab=VDD}
T {w=6u; its vt mismatch moves only the short node under the cascode} 2440 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MD4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 2620 -230 0 1 {name=lmd4s lab=SW4}
C {lab_pin.sym} 2580 -200 0 0 {name=lmd4g lab=SEL4}
C {lab_pin.sym} 2620 -170 0 1 {name=lmd4d lab=DUMP4}
C {lab_pin.sym} 2620 -200 0 1 {name=lmd4b lab=VDD}
T {same as the vi switch} 2640 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPA4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 2420 -30 0 1 {name=lmpa4s lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=lmpa4g lab=WIN}
C {lab_pin.sym} 2420 30 0 1 {name=lmpa4d lab=SELB4}
C {lab_pin.sym} 2420 0 0 1 {name=lmpa4b lab=VDD}
T {nand pull-up, stdcell size} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPB4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 2620 -30 0 1 {name=lmpb4s lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=lmpb4g lab=FB4}
C {lab_pin.sym} 2620 30 0 1 {name=lmpb4d lab=SELB4}
C {lab_pin.sym} 2620 0 0 1 {name=lmpb4b lab=VDD}
T {nand pull-up, stdcell size} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MNA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2420 170 0 1 {name=lmna4d lab=SELB4}
C {lab_pin.sym} 2380 200 0 0 {name=lmna4g lab=WIN}
C {lab_pin.sym} 2420 230 0 1 {name=lmna4s lab=STACK4}
C {lab_pin.sym} 2420 200 0 1 {name=lmna4b lab=VSS}
T {win on top of the stack: late input} 2440 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 2420 370 0 1 {name=lmnb4d lab=STACK4}
C {lab_pin.sym} 2380 400 0 0 {name=lmnb4g lab=FB4}
C {lab_pin.sym} 2420 430 0 1 {name=lmnb4s lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=lmnb4b lab=VSS}
T {w=1u: stack of two} 2440 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPI4 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3808p as=0.3808p pd=2.92u ps=2.92u}
C {lab_pin.sym} 2820 -30 0 1 {name=lmpi4s lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=lmpi4g lab=SELB4}
C {lab_pin.sym} 2820 30 0 1 {name=lmpi4d lab=SEL4}
C {lab_pin.sym} 2820 0 0 1 {name=lmpi4b lab=VDD}
T {inverter as sg13g2_inv_1} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MNI4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2516p as=0.2516p pd=2.16u ps=2.16u}
C {lab_pin.sym} 2820 170 0 1 {name=lmni4d lab=SEL4}
C {lab_pin.sym} 2780 200 0 0 {name=lmni4g lab=SELB4}
C {lab_pin.sym} 2820 230 0 1 {name=lmni4s lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=lmni4b lab=VSS}
T {inverter as sg13g2_inv_1} 2840 240 0 0 0.2 0.2 {}

T {unit 5} 3000 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -400 0 0 {name=MU5 l=10u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=9.5p as=13.25p pd=51.52u ps=77.12u}
C {lab_pin.sym} 3020 -430 0 1 {name=lmu5s lab=VDD}
C {lab_pin.sym} 2980 -400 0 0 {name=lmu5g lab=GATE}
C {lab_pin.sym} 3020 -370 0 1 {name=lmu5d lab=DRAIN5}
C {lab_pin.sym} 3020 -400 0 1 {name=lmu5b lab=VDD}
T {500 um2 for matching, as unit 0} 3040 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 -400 0 0 {name=CD5 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3400 -430 0 1 {name=lcd5a lab=DRAIN5}
C {lab_pin.sym} 3400 -370 0 1 {name=lcd5b lab=VSS}
T {drain wire from both rows to the cascode} 3420 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -200 0 0 {name=MC5 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 3420 -230 0 1 {name=lmc5s lab=DRAIN5}
C {lab_pin.sym} 3380 -200 0 0 {name=lmc5g lab=IREF}
C {lab_pin.sym} 3420 -170 0 1 {name=lmc5d lab=SW5}
C {lab_pin.sym} 3420 -200 0 1 {name=lmc5b lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 3520 -200 0 0 {name=CSW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=lcsw5a lab=SW5}
C {lab_pin.sym} 3520 -170 0 1 {name=lcsw5b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MS5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 3020 -230 0 1 {name=lms5s lab=SW5}
C {lab_pin.sym} 2980 -200 0 0 {name=lms5g lab=SELB5}
C {lab_pin.sym} 3020 -170 0 1 {name=lms5d lab=VI}
C {lab_pin.sym} 3020 -200 0 1 {name=lms5b lab=VDD}
T {w=6u; its vt mismatch moves only the short node under the cascode} 3040 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MD5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 3220 -230 0 1 {name=lmd5s lab=SW5}
C {lab_pin.sym} 3180 -200 0 0 {name=lmd5g lab=SEL5}
C {lab_pin.sym} 3220 -170 0 1 {name=lmd5d lab=DUMP5}
C {lab_pin.sym} 3220 -200 0 1 {name=lmd5b lab=VDD}
T {same as the vi switch} 3240 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPA5 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 3020 -30 0 1 {name=lmpa5s lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=lmpa5g lab=WIN}
C {lab_pin.sym} 3020 30 0 1 {name=lmpa5d lab=SELB5}
C {lab_pin.sym} 3020 0 0 1 {name=lmpa5b lab=VDD}
T {nand pull-up, stdcell size} 3040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPB5 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 3220 -30 0 1 {name=lmpb5s lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=lmpb5g lab=FB5}
C {lab_pin.sym} 3220 30 0 1 {name=lmpb5d lab=SELB5}
C {lab_pin.sym} 3220 0 0 1 {name=lmpb5b lab=VDD}
T {nand pull-up, stdcell size} 3240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MNA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3020 170 0 1 {name=lmna5d lab=SELB5}
C {lab_pin.sym} 2980 200 0 0 {name=lmna5g lab=WIN}
C {lab_pin.sym} 3020 230 0 1 {name=lmna5s lab=STACK5}
C {lab_pin.sym} 3020 200 0 1 {name=lmna5b lab=VSS}
T {win on top of the stack: late input} 3040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MNB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3020 370 0 1 {name=lmnb5d lab=STACK5}
C {lab_pin.sym} 2980 400 0 0 {name=lmnb5g lab=FB5}
C {lab_pin.sym} 3020 430 0 1 {name=lmnb5s lab=VSS}
C {lab_pin.sym} 3020 400 0 1 {name=lmnb5b lab=VSS}
T {w=1u: stack of two} 3040 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MPI5 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3808p as=0.3808p pd=2.92u ps=2.92u}
C {lab_pin.sym} 3420 -30 0 1 {name=lmpi5s lab=VDD}
C {lab_pin.sym} 3380 0 0 0 {name=lmpi5g lab=SELB5}
C {lab_pin.sym} 3420 30 0 1 {name=lmpi5d lab=SEL5}
C {lab_pin.sym} 3420 0 0 1 {name=lmpi5b lab=VDD}
T {inverter as sg13g2_inv_1} 3440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 200 0 0 {name=MNI5 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2516p as=0.2516p pd=2.16u ps=2.16u}
C {lab_pin.sym} 3420 170 0 1 {name=lmni5d lab=SEL5}
C {lab_pin.sym} 3380 200 0 0 {name=lmni5g lab=SELB5}
C {lab_pin.sym} 3420 230 0 1 {name=lmni5s lab=VSS}
C {lab_pin.sym} 3420 200 0 1 {name=lmni5b lab=VSS}
T {inverter as sg13g2_inv_1} 3440 240 0 0 0.2 0.2 {}

T {unit 6} 3600 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=MU6 l=10u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=9.5p as=13.25p pd=51.52u ps=77.12u}
C {lab_pin.sym} 3620 -430 0 1 {name=lmu6s lab=VDD}
C {lab_pin.sym} 3580 -400 0 0 {name=lmu6g lab=GATE}
C {lab_pin.sym} 3620 -370 0 1 {name=lmu6d lab=DRAIN6}
C {lab_pin.sym} 3620 -400 0 1 {name=lmu6b lab=VDD}
T {500 um2 for matching, as unit 0} 3640 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4000 -400 0 0 {name=CD6 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 4000 -430 0 1 {name=lcd6a lab=DRAIN6}
C {lab_pin.sym} 4000 -370 0 1 {name=lcd6b lab=VSS}
T {drain wire from both rows to the cascode} 4020 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -200 0 0 {name=MC6 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.9p as=3.4p pd=10.76u ps=21.36u}
C {lab_pin.sym} 4020 -230 0 1 {name=lmc6s lab=DRAIN6}
C {lab_pin.sym} 3980 -200 0 0 {name=lmc6g lab=IREF}
C {lab_pin.sym} 4020 -170 0 1 {name=lmc6d lab=SW6}
C {lab_pin.sym} 4020 -200 0 1 {name=lmc6b lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 4120 -200 0 0 {name=CSW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4120 -230 0 1 {name=lcsw6a lab=SW6}
C {lab_pin.sym} 4120 -170 0 1 {name=lcsw6b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=MS6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 3620 -230 0 1 {name=lms6s lab=SW6}
C {lab_pin.sym} 3580 -200 0 0 {name=lms6g lab=SELB6}
C {lab_pin.sym} 3620 -170 0 1 {name=lms6d lab=VI}
C {lab_pin.sym} 3620 -200 0 1 {name=lms6b lab=VDD}
T {w=6u; its vt mismatch moves only the short node under the cascode} 3640 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -200 0 0 {name=MD6 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.04p as=2.04p pd=12.68u ps=12.68u}
C {lab_pin.sym} 3820 -230 0 1 {name=lmd6s lab=SW6}
C {lab_pin.sym} 3780 -200 0 0 {name=lmd6g lab=SEL6}
C {lab_pin.sym} 3820 -170 0 1 {name=lmd6d lab=DUMP6}
C {lab_pin.sym} 3820 -200 0 1 {name=lmd6b lab=VDD}
T {same as the vi switch} 3840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPA6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 3620 -30 0 1 {name=lmpa6s lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=lmpa6g lab=WIN}
C {lab_pin.sym} 3620 30 0 1 {name=lmpa6d lab=SELB6}
C {lab_pin.sym} 3620 0 0 1 {name=lmpa6b lab=VDD}
T {nand pull-up, stdcell size} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MPB6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2856p as=0.2856p pd=2.36u ps=2.36u}
C {lab_pin.sym} 3820 -30 0 1 {name=lmpb6s lab=VDD}
C {lab_pin.sym} 3780 0 0 0 {name=lmpb6g lab=FB6}
C {lab_pin.sym} 3820 30 0 1 {name=lmpb6d lab=SELB6}
C {lab_pin.sym} 3820 0 0 1 {name=lmpb6b lab=VDD}
T {nand pull-up, stdcell size} 3840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MNA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3620 170 0 1 {name=lmna6d lab=SELB6}
C {lab_pin.sym} 3580 200 0 0 {name=lmna6g lab=WIN}
C {lab_pin.sym} 3620 230 0 1 {name=lmna6s lab=STACK6}
C {lab_pin.sym} 3620 200 0 1 {name=lmna6b lab=VSS}
T {win on top of the stack: late input} 3640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=MNB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 3620 370 0 1 {name=lmnb6d lab=STACK6}
C {lab_pin.sym} 3580 400 0 0 {name=lmnb6g lab=FB6}
C {lab_pin.sym} 3620 430 0 1 {name=lmnb6s lab=VSS}
C {lab_pin.sym} 3620 400 0 1 {name=lmnb6b lab=VSS}
T {w=1u: stack of two} 3640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MPI6 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.3808p as=0.3808p pd=2.92u ps=2.92u}
C {lab_pin.sym} 4020 -30 0 1 {name=lmpi6s lab=VDD}
C {lab_pin.sym} 3980 0 0 0 {name=lmpi6g lab=SELB6}
C {lab_pin.sym} 4020 30 0 1 {name=lmpi6d lab=SEL6}
C {lab_pin.sym} 4020 0 0 1 {name=lmpi6b lab=VDD}
T {inverter as sg13g2_inv_1} 4040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=MNI6 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.2516p as=0.2516p pd=2.16u ps=2.16u}
C {lab_pin.sym} 4020 170 0 1 {name=lmni6d lab=SEL6}
C {lab_pin.sym} 3980 200 0 0 {name=lmni6g lab=SELB6}
C {lab_pin.sym} 4020 230 0 1 {name=lmni6s lab=VSS}
C {lab_pin.sym} 4020 200 0 1 {name=lmni6b lab=VSS}
T {inverter as sg13g2_inv_1} 4040 240 0 0 0.2 0.2 {}
T {dump followers} -1200 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -1200 0 0 {name=MDUMP0 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.14p as=2.28p pd=12.38u ps=24.76u}
C {lab_pin.sym} -1180 -1230 0 1 {name=lmdump0d lab=DUMP0}
C {lab_pin.sym} -1220 -1200 0 0 {name=lmdump0g lab=VSS}
C {lab_pin.sym} -1180 -1170 0 1 {name=lmdump0s lab=VSS}
C {lab_pin.sym} -1180 -1200 0 1 {name=lmdump0b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -1200 0 0 {name=MDUMP1 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.14p as=2.28p pd=12.38u ps=24.76u}
C {lab_pin.sym} -980 -1230 0 1 {name=lmdump1d lab=DUMP1}
C {lab_pin.sym} -1020 -1200 0 0 {name=lmdump1g lab=VSS}
C {lab_pin.sym} -980 -1170 0 1 {name=lmdump1s lab=VSS}
C {lab_pin.sym} -980 -1200 0 1 {name=lmdump1b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1200 0 0 {name=MDUMP2 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.14p as=2.28p pd=12.38u ps=24.76u}
C {lab_pin.sym} -780 -1230 0 1 {name=lmdump2d lab=DUMP2}
C {lab_pin.sym} -820 -1200 0 0 {name=lmdump2g lab=VSS}
C {lab_pin.sym} -780 -1170 0 1 {name=lmdump2s lab=VSS}
C {lab_pin.sym} -780 -1200 0 1 {name=lmdump2b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -1200 0 0 {name=MDUMP3 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.14p as=2.28p pd=12.38u ps=24.76u}
C {lab_pin.sym} -580 -1230 0 1 {name=lmdump3d lab=DUMP3}
C {lab_pin.sym} -620 -1200 0 0 {name=lmdump3g lab=VSS}
C {lab_pin.sym} -580 -1170 0 1 {name=lmdump3s lab=VSS}
C {lab_pin.sym} -580 -1200 0 1 {name=lmdump3b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1200 0 0 {name=MDUMP4 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.14p as=2.28p pd=12.38u ps=24.76u}
C {lab_pin.sym} -380 -1230 0 1 {name=lmdump4d lab=DUMP4}
C {lab_pin.sym} -420 -1200 0 0 {name=lmdump4g lab=VSS}
C {lab_pin.sym} -380 -1170 0 1 {name=lmdump4s lab=VSS}
C {lab_pin.sym} -380 -1200 0 1 {name=lmdump4b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -1200 0 0 {name=MDUMP5 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.14p as=2.28p pd=12.38u ps=24.76u}
C {lab_pin.sym} -180 -1230 0 1 {name=lmdump5d lab=DUMP5}
C {lab_pin.sym} -220 -1200 0 0 {name=lmdump5g lab=VSS}
C {lab_pin.sym} -180 -1170 0 1 {name=lmdump5s lab=VSS}
C {lab_pin.sym} -180 -1200 0 1 {name=lmdump5b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1200 0 0 {name=MDUMP6 l=1u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.14p as=2.28p pd=12.38u ps=24.76u}
C {lab_pin.sym} 20 -1230 0 1 {name=lmdump6d lab=DUMP6}
C {lab_pin.sym} -20 -1200 0 0 {name=lmdump6g lab=VSS}
C {lab_pin.sym} 20 -1170 0 1 {name=lmdump6s lab=VSS}
C {lab_pin.sym} 20 -1200 0 1 {name=lmdump6b lab=VDD}
T {one dump device a unit: a shared dump node swings with the code (0.59 v at code 0 to near 0 at code 7),} -1200 -1140 0 0 0.2 0.2 {}
T {and its coupling to the drains on v_i turns that into a code-dependent charge.} -1200 -1115 0 0 0.2 0.2 {}
T {pmos, gate and drain on vss, w=12u l=1u: dump near 0.58 v at 10 ua, close to v_i mid-swing, so the drain} -1200 -1090 0 0 0.2 0.2 {}
T {moves little at the window edges; 12 um2 for the spread of that level. its dump node needs one track} -1200 -1065 0 0 0.2 0.2 {}
