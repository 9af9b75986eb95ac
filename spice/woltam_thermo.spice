* woltam_thermo
.subckt woltam_thermo VDD VSS TEST T0 T1 T2 T3 T4 T5 T6 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 FB0 FB1 FB2 FB3 FB4 FB5 FB6

* sorting network, 16 comparators in six layers
* the layers alternate polarity so that each comparator is one nand and one nor gate: on true inputs the nand
* gives the inverted minimum and the nor the inverted maximum, on inverted inputs the nor gives the minimum and
* the nand the maximum; a position that skips a layer passes an inverter
* suffix n marks an inverted position

* layer 1
xa10 l1_0n T0 T6 VDD VSS sg13g2_nand2_1
xo16 l1_6n T0 T6 VDD VSS sg13g2_nor2_1
xa12 l1_2n T2 T3 VDD VSS sg13g2_nand2_1
xo13 l1_3n T2 T3 VDD VSS sg13g2_nor2_1
xa14 l1_4n T4 T5 VDD VSS sg13g2_nand2_1
xo15 l1_5n T4 T5 VDD VSS sg13g2_nor2_1
xi11 l1_1n T1 VDD VSS sg13g2_inv_1

* layer 2
xa20 l2_0 l1_0n l1_2n VDD VSS sg13g2_nor2_1
xo22 l2_2 l1_0n l1_2n VDD VSS sg13g2_nand2_1
xa21 l2_1 l1_1n l1_4n VDD VSS sg13g2_nor2_1
xo24 l2_4 l1_1n l1_4n VDD VSS sg13g2_nand2_1
xa23 l2_3 l1_3n l1_6n VDD VSS sg13g2_nor2_1
xo26 l2_6 l1_3n l1_6n VDD VSS sg13g2_nand2_1
xi25 l2_5 l1_5n VDD VSS sg13g2_inv_1

* layer 3
xa30 l3_0n l2_0 l2_1 VDD VSS sg13g2_nand2_1
xo31 l3_1n l2_0 l2_1 VDD VSS sg13g2_nor2_1
xa32 l3_2n l2_2 l2_5 VDD VSS sg13g2_nand2_1
xo35 l3_5n l2_2 l2_5 VDD VSS sg13g2_nor2_1
xa33 l3_3n l2_3 l2_4 VDD VSS sg13g2_nand2_1
xo34 l3_4n l2_3 l2_4 VDD VSS sg13g2_nor2_1
xi36 l3_6n l2_6 VDD VSS sg13g2_inv_1

* layer 4, position 0 is final
xa41 l4_1 l3_1n l3_2n VDD VSS sg13g2_nor2_1
xo42 l4_2 l3_1n l3_2n VDD VSS sg13g2_nand2_1
xa44 l4_4 l3_4n l3_6n VDD VSS sg13g2_nor2_1
xo46 l4_6 l3_4n l3_6n VDD VSS sg13g2_nand2_1
xi43 l4_3 l3_3n VDD VSS sg13g2_inv_1
xi45 l4_5 l3_5n VDD VSS sg13g2_inv_1

* layer 5
xa52 l5_2n l4_2 l4_3 VDD VSS sg13g2_nand2_1
xo53 l5_3n l4_2 l4_3 VDD VSS sg13g2_nor2_1
xa54 l5_4n l4_4 l4_5 VDD VSS sg13g2_nand2_1
xo55 l5_5n l4_4 l4_5 VDD VSS sg13g2_nor2_1
xi51 l5_1n l4_1 VDD VSS sg13g2_inv_1
xi56 l5_6n l4_6 VDD VSS sg13g2_inv_1

* layer 6
xa61 l6_1 l5_1n l5_2n VDD VSS sg13g2_nor2_1
xo62 l6_2 l5_1n l5_2n VDD VSS sg13g2_nand2_1
xa63 l6_3 l5_3n l5_4n VDD VSS sg13g2_nor2_1
xo64 l6_4 l5_3n l5_4n VDD VSS sg13g2_nand2_1
xa65 l6_5 l5_5n l5_6n VDD VSS sg13g2_nor2_1
xo66 l6_6 l5_5n l5_6n VDD VSS sg13g2_nand2_1

* thermometer code, CODE0 set for any toggle
xc0 CODE0 l6_6 VDD VSS sg13g2_buf_1
xc1 CODE1 l6_5 VDD VSS sg13g2_buf_1
xc2 CODE2 l6_4 VDD VSS sg13g2_buf_1
xc3 CODE3 l6_3 VDD VSS sg13g2_buf_1
xc4 CODE4 l6_2 VDD VSS sg13g2_buf_1
xc5 CODE5 l6_1 VDD VSS sg13g2_buf_1
xc6 CODE6 l3_0n VDD VSS sg13g2_inv_1

* feedback bus, forced to four units in test mode
* CODE stays the unforced count, so the test logic still sees the conversion
xtb test_b TEST VDD VSS sg13g2_inv_1
xf0 FB0 l6_6 TEST VDD VSS sg13g2_or2_1
xf1 FB1 l6_5 TEST VDD VSS sg13g2_or2_1
xf2 FB2 l6_4 TEST VDD VSS sg13g2_or2_1
xf3 FB3 l6_3 TEST VDD VSS sg13g2_or2_1
xf4 FB4 l6_2 test_b VDD VSS sg13g2_and2_1
xf5 FB5 l6_1 test_b VDD VSS sg13g2_and2_1
xf6 FB6 l3_0n TEST VDD VSS sg13g2_nor2_1

* wire loads to the array and the pins
xcf0 FB0 VSS cparasitic c=5f
xcf1 FB1 VSS cparasitic c=5f
xcf2 FB2 VSS cparasitic c=5f
xcf3 FB3 VSS cparasitic c=5f
xcf4 FB4 VSS cparasitic c=5f
xcf5 FB5 VSS cparasitic c=5f
xcf6 FB6 VSS cparasitic c=5f
xcc0 CODE0 VSS cparasitic c=3f
xcc1 CODE1 VSS cparasitic c=3f
xcc2 CODE2 VSS cparasitic c=3f
xcc3 CODE3 VSS cparasitic c=3f
xcc4 CODE4 VSS cparasitic c=3f
xcc5 CODE5 VSS cparasitic c=3f
xcc6 CODE6 VSS cparasitic c=3f

.ends
