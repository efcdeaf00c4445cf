* =============================================================================
* array_rig.sp  Read path, supplies and fuses for the benches
* =============================================================================

.include ../spice/wolra_fusecol.spice
.include ../spice/wolra_array.spice
.include ../spice/wolra_top.spice

.param rblown = 5k
.param pattern = 0

* The worst intact fuse is 300 ohm. Link and heads measure 143 ohm at ff_hot,
* the lowest of the five corners (fuse bench), so 160 ohm in series keeps
* every intact cell at 300 ohm or more at every corner.
.param rintact = 160

* A cell of parity (column + row) mod 2 is blown where the parity differs from
* the pattern, so pattern 0 is the checkerboard and pattern 1 its inverse.
* Pattern 2 leaves the even rows intact and blows every cell of the odd rows.
.func rfuse(parity, rowparity) {pattern < 2 ? (parity == pattern ? rintact : rblown)
+ : (rowparity == 0 ? rintact : rblown)}

* ----------------------------------------------------------------------------
* Supplies through the package model
* ----------------------------------------------------------------------------

vvdda vdda_pkg 0 {vdd}
lvdda vdda_pkg vdda_l 1n
rvdda vdda_l vdda 0.2
vvddd vddd_pkg 0 {vdd}
lvddd vddd_pkg vddd_l 1n
rvddd vddd_l vddd 0.2
vvdds vdds_pkg 0 {vdd}
lvdds vdds_pkg vdds_l 1n
rvdds vdds_l vdds 0.2
vvss vss_pkg 0 0
lvss vss_pkg vss_l 1n
rvss vss_l vss 0.2

* ----------------------------------------------------------------------------
* Read path
* ----------------------------------------------------------------------------

xtop vdda vddd vdds vss en quiet pre arm wl_en0 wl_en1 wl_en2 wl_en3 wl_en4
+ wl_en5 wl_en6 wl_en7 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ valid fl0_0 fl0_1 fl0_2 fl0_3 fl0_4 fl0_5 fl0_6 fl0_7 fl1_0 fl1_1 fl1_2
+ fl1_3 fl1_4 fl1_5 fl1_6 fl1_7 fl2_0 fl2_1 fl2_2 fl2_3 fl2_4 fl2_5 fl2_6
+ fl2_7 fl3_0 fl3_1 fl3_2 fl3_3 fl3_4 fl3_5 fl3_6 fl3_7 fl4_0 fl4_1 fl4_2
+ fl4_3 fl4_4 fl4_5 fl4_6 fl4_7 fl5_0 fl5_1 fl5_2 fl5_3 fl5_4 fl5_5 fl5_6
+ fl5_7 fl6_0 fl6_1 fl6_2 fl6_3 fl6_4 fl6_5 fl6_6 fl6_7 fl7_0 fl7_1 fl7_2
+ fl7_3 fl7_4 fl7_5 fl7_6 fl7_7 fl8_0 fl8_1 fl8_2 fl8_3 fl8_4 fl8_5 fl8_6
+ fl8_7 fl9_0 fl9_1 fl9_2 fl9_3 fl9_4 fl9_5 fl9_6 fl9_7 fl10_0 fl10_1 fl10_2
+ fl10_3 fl10_4 fl10_5 fl10_6 fl10_7 fl11_0 fl11_1 fl11_2 fl11_3 fl11_4
+ fl11_5 fl11_6 fl11_7 fl12_0 fl12_1 fl12_2 fl12_3 fl12_4 fl12_5 fl12_6
+ fl12_7 fl13_0 fl13_1 fl13_2 fl13_3 fl13_4 fl13_5 fl13_6 fl13_7 fl14_0
+ fl14_1 fl14_2 fl14_3 fl14_4 fl14_5 fl14_6 fl14_7 fl15_0 fl15_1 fl15_2
+ fl15_3 fl15_4 fl15_5 fl15_6 fl15_7 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 wolra_top

* Fuses under test, each between its cell and its row's source line
rf0_0 fl0_0 sl0 {rfuse(0, 0)}
rf0_1 fl0_1 sl1 {rfuse(1, 1)}
rf0_2 fl0_2 sl2 {rfuse(0, 0)}
rf0_3 fl0_3 sl3 {rfuse(1, 1)}
rf0_4 fl0_4 sl4 {rfuse(0, 0)}
rf0_5 fl0_5 sl5 {rfuse(1, 1)}
rf0_6 fl0_6 sl6 {rfuse(0, 0)}
rf0_7 fl0_7 sl7 {rfuse(1, 1)}
rf1_0 fl1_0 sl0 {rfuse(1, 0)}
rf1_1 fl1_1 sl1 {rfuse(0, 1)}
rf1_2 fl1_2 sl2 {rfuse(1, 0)}
rf1_3 fl1_3 sl3 {rfuse(0, 1)}
rf1_4 fl1_4 sl4 {rfuse(1, 0)}
rf1_5 fl1_5 sl5 {rfuse(0, 1)}
rf1_6 fl1_6 sl6 {rfuse(1, 0)}
rf1_7 fl1_7 sl7 {rfuse(0, 1)}
rf2_0 fl2_0 sl0 {rfuse(0, 0)}
rf2_1 fl2_1 sl1 {rfuse(1, 1)}
rf2_2 fl2_2 sl2 {rfuse(0, 0)}
rf2_3 fl2_3 sl3 {rfuse(1, 1)}
rf2_4 fl2_4 sl4 {rfuse(0, 0)}
rf2_5 fl2_5 sl5 {rfuse(1, 1)}
rf2_6 fl2_6 sl6 {rfuse(0, 0)}
rf2_7 fl2_7 sl7 {rfuse(1, 1)}
rf3_0 fl3_0 sl0 {rfuse(1, 0)}
rf3_1 fl3_1 sl1 {rfuse(0, 1)}
rf3_2 fl3_2 sl2 {rfuse(1, 0)}
rf3_3 fl3_3 sl3 {rfuse(0, 1)}
rf3_4 fl3_4 sl4 {rfuse(1, 0)}
rf3_5 fl3_5 sl5 {rfuse(0, 1)}
rf3_6 fl3_6 sl6 {rfuse(1, 0)}
rf3_7 fl3_7 sl7 {rfuse(0, 1)}
rf4_0 fl4_0 sl0 {rfuse(0, 0)}
rf4_1 fl4_1 sl1 {rfuse(1, 1)}
rf4_2 fl4_2 sl2 {rfuse(0, 0)}
rf4_3 fl4_3 sl3 {rfuse(1, 1)}
rf4_4 fl4_4 sl4 {rfuse(0, 0)}
rf4_5 fl4_5 sl5 {rfuse(1, 1)}
rf4_6 fl4_6 sl6 {rfuse(0, 0)}
rf4_7 fl4_7 sl7 {rfuse(1, 1)}
rf5_0 fl5_0 sl0 {rfuse(1, 0)}
rf5_1 fl5_1 sl1 {rfuse(0, 1)}
rf5_2 fl5_2 sl2 {rfuse(1, 0)}
rf5_3 fl5_3 sl3 {rfuse(0, 1)}
rf5_4 fl5_4 sl4 {rfuse(1, 0)}
rf5_5 fl5_5 sl5 {rfuse(0, 1)}
rf5_6 fl5_6 sl6 {rfuse(1, 0)}
rf5_7 fl5_7 sl7 {rfuse(0, 1)}
rf6_0 fl6_0 sl0 {rfuse(0, 0)}
rf6_1 fl6_1 sl1 {rfuse(1, 1)}
rf6_2 fl6_2 sl2 {rfuse(0, 0)}
rf6_3 fl6_3 sl3 {rfuse(1, 1)}
rf6_4 fl6_4 sl4 {rfuse(0, 0)}
rf6_5 fl6_5 sl5 {rfuse(1, 1)}
rf6_6 fl6_6 sl6 {rfuse(0, 0)}
rf6_7 fl6_7 sl7 {rfuse(1, 1)}
rf7_0 fl7_0 sl0 {rfuse(1, 0)}
rf7_1 fl7_1 sl1 {rfuse(0, 1)}
rf7_2 fl7_2 sl2 {rfuse(1, 0)}
rf7_3 fl7_3 sl3 {rfuse(0, 1)}
rf7_4 fl7_4 sl4 {rfuse(1, 0)}
rf7_5 fl7_5 sl5 {rfuse(0, 1)}
rf7_6 fl7_6 sl6 {rfuse(1, 0)}
rf7_7 fl7_7 sl7 {rfuse(0, 1)}
rf8_0 fl8_0 sl0 {rfuse(0, 0)}
rf8_1 fl8_1 sl1 {rfuse(1, 1)}
rf8_2 fl8_2 sl2 {rfuse(0, 0)}
rf8_3 fl8_3 sl3 {rfuse(1, 1)}
rf8_4 fl8_4 sl4 {rfuse(0, 0)}
rf8_5 fl8_5 sl5 {rfuse(1, 1)}
rf8_6 fl8_6 sl6 {rfuse(0, 0)}
rf8_7 fl8_7 sl7 {rfuse(1, 1)}
rf9_0 fl9_0 sl0 {rfuse(1, 0)}
rf9_1 fl9_1 sl1 {rfuse(0, 1)}
rf9_2 fl9_2 sl2 {rfuse(1, 0)}
rf9_3 fl9_3 sl3 {rfuse(0, 1)}
rf9_4 fl9_4 sl4 {rfuse(1, 0)}
rf9_5 fl9_5 sl5 {rfuse(0, 1)}
rf9_6 fl9_6 sl6 {rfuse(1, 0)}
rf9_7 fl9_7 sl7 {rfuse(0, 1)}
rf10_0 fl10_0 sl0 {rfuse(0, 0)}
rf10_1 fl10_1 sl1 {rfuse(1, 1)}
rf10_2 fl10_2 sl2 {rfuse(0, 0)}
rf10_3 fl10_3 sl3 {rfuse(1, 1)}
rf10_4 fl10_4 sl4 {rfuse(0, 0)}
rf10_5 fl10_5 sl5 {rfuse(1, 1)}
rf10_6 fl10_6 sl6 {rfuse(0, 0)}
rf10_7 fl10_7 sl7 {rfuse(1, 1)}
rf11_0 fl11_0 sl0 {rfuse(1, 0)}
rf11_1 fl11_1 sl1 {rfuse(0, 1)}
rf11_2 fl11_2 sl2 {rfuse(1, 0)}
rf11_3 fl11_3 sl3 {rfuse(0, 1)}
rf11_4 fl11_4 sl4 {rfuse(1, 0)}
rf11_5 fl11_5 sl5 {rfuse(0, 1)}
rf11_6 fl11_6 sl6 {rfuse(1, 0)}
rf11_7 fl11_7 sl7 {rfuse(0, 1)}
rf12_0 fl12_0 sl0 {rfuse(0, 0)}
rf12_1 fl12_1 sl1 {rfuse(1, 1)}
rf12_2 fl12_2 sl2 {rfuse(0, 0)}
rf12_3 fl12_3 sl3 {rfuse(1, 1)}
rf12_4 fl12_4 sl4 {rfuse(0, 0)}
rf12_5 fl12_5 sl5 {rfuse(1, 1)}
rf12_6 fl12_6 sl6 {rfuse(0, 0)}
rf12_7 fl12_7 sl7 {rfuse(1, 1)}
rf13_0 fl13_0 sl0 {rfuse(1, 0)}
rf13_1 fl13_1 sl1 {rfuse(0, 1)}
rf13_2 fl13_2 sl2 {rfuse(1, 0)}
rf13_3 fl13_3 sl3 {rfuse(0, 1)}
rf13_4 fl13_4 sl4 {rfuse(1, 0)}
rf13_5 fl13_5 sl5 {rfuse(0, 1)}
rf13_6 fl13_6 sl6 {rfuse(1, 0)}
rf13_7 fl13_7 sl7 {rfuse(0, 1)}
rf14_0 fl14_0 sl0 {rfuse(0, 0)}
rf14_1 fl14_1 sl1 {rfuse(1, 1)}
rf14_2 fl14_2 sl2 {rfuse(0, 0)}
rf14_3 fl14_3 sl3 {rfuse(1, 1)}
rf14_4 fl14_4 sl4 {rfuse(0, 0)}
rf14_5 fl14_5 sl5 {rfuse(1, 1)}
rf14_6 fl14_6 sl6 {rfuse(0, 0)}
rf14_7 fl14_7 sl7 {rfuse(1, 1)}
rf15_0 fl15_0 sl0 {rfuse(1, 0)}
rf15_1 fl15_1 sl1 {rfuse(0, 1)}
rf15_2 fl15_2 sl2 {rfuse(1, 0)}
rf15_3 fl15_3 sl3 {rfuse(0, 1)}
rf15_4 fl15_4 sl4 {rfuse(1, 0)}
rf15_5 fl15_5 sl5 {rfuse(0, 1)}
rf15_6 fl15_6 sl6 {rfuse(1, 0)}
rf15_7 fl15_7 sl7 {rfuse(0, 1)}

* Sequencer input loads
cd0 d0 0 2f
cd1 d1 0 2f
cd2 d2 0 2f
cd3 d3 0 2f
cd4 d4 0 2f
cd5 d5 0 2f
cd6 d6 0 2f
cd7 d7 0 2f
cd8 d8 0 2f
cd9 d9 0 2f
cd10 d10 0 2f
cd11 d11 0 2f
cd12 d12 0 2f
cd13 d13 0 2f
cd14 d14 0 2f
cd15 d15 0 2f
cvalid valid 0 2f
