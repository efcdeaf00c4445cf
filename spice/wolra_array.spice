* =============================================================================
* wolra_array.spice  Fuse array, drivers, latches and strobe
* =============================================================================

* Fuse lower ends FL<column>_<row> and the row source lines SL<row> are ports,
* so that a testbench can place a fuse resistor between any cell and its line.
* Wire loads are estimates for a first floorplan with 5 um column pitch and
* 40 um rows.

.subckt wolra_array VDDD VDDS VSS EN QUIET PRE ARM WL_EN0 WL_EN1 WL_EN2
+ WL_EN3 WL_EN4 WL_EN5 WL_EN6 WL_EN7 VBN VBP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14 D15 VALID FL0_0 FL0_1 FL0_2 FL0_3 FL0_4 FL0_5 FL0_6
+ FL0_7 FL1_0 FL1_1 FL1_2 FL1_3 FL1_4 FL1_5 FL1_6 FL1_7 FL2_0 FL2_1 FL2_2
+ FL2_3 FL2_4 FL2_5 FL2_6 FL2_7 FL3_0 FL3_1 FL3_2 FL3_3 FL3_4 FL3_5 FL3_6
+ FL3_7 FL4_0 FL4_1 FL4_2 FL4_3 FL4_4 FL4_5 FL4_6 FL4_7 FL5_0 FL5_1 FL5_2
+ FL5_3 FL5_4 FL5_5 FL5_6 FL5_7 FL6_0 FL6_1 FL6_2 FL6_3 FL6_4 FL6_5 FL6_6
+ FL6_7 FL7_0 FL7_1 FL7_2 FL7_3 FL7_4 FL7_5 FL7_6 FL7_7 FL8_0 FL8_1 FL8_2
+ FL8_3 FL8_4 FL8_5 FL8_6 FL8_7 FL9_0 FL9_1 FL9_2 FL9_3 FL9_4 FL9_5 FL9_6
+ FL9_7 FL10_0 FL10_1 FL10_2 FL10_3 FL10_4 FL10_5 FL10_6 FL10_7 FL11_0
+ FL11_1 FL11_2 FL11_3 FL11_4 FL11_5 FL11_6 FL11_7 FL12_0 FL12_1 FL12_2
+ FL12_3 FL12_4 FL12_5 FL12_6 FL12_7 FL13_0 FL13_1 FL13_2 FL13_3 FL13_4
+ FL13_5 FL13_6 FL13_7 FL14_0 FL14_1 FL14_2 FL14_3 FL14_4 FL14_5 FL14_6
+ FL14_7 FL15_0 FL15_1 FL15_2 FL15_3 FL15_4 FL15_5 FL15_6 FL15_7 SL0 SL1 SL2
+ SL3 SL4 SL5 SL6 SL7

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

xpredrv VDDD VSS EN PRE QUIET VBN VBP PRE_BF PRE_BQ wolra_predrv
xwldrv0 VDDD VSS EN WL_EN0 QUIET VBN VBP WL0 wolra_wldrv
xwldrv1 VDDD VSS EN WL_EN1 QUIET VBN VBP WL1 wolra_wldrv
xwldrv2 VDDD VSS EN WL_EN2 QUIET VBN VBP WL2 wolra_wldrv
xwldrv3 VDDD VSS EN WL_EN3 QUIET VBN VBP WL3 wolra_wldrv
xwldrv4 VDDD VSS EN WL_EN4 QUIET VBN VBP WL4 wolra_wldrv
xwldrv5 VDDD VSS EN WL_EN5 QUIET VBN VBP WL5 wolra_wldrv
xwldrv6 VDDD VSS EN WL_EN6 QUIET VBN VBP WL6 wolra_wldrv
xwldrv7 VDDD VSS EN WL_EN7 QUIET VBN VBP WL7 wolra_wldrv

* ----------------------------------------------------------------------------
* Columns
* ----------------------------------------------------------------------------

xcol0 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL0 FL0_0 FL0_1
+ FL0_2 FL0_3 FL0_4 FL0_5 FL0_6 FL0_7 wolra_fusecol
xcol1 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL1 FL1_0 FL1_1
+ FL1_2 FL1_3 FL1_4 FL1_5 FL1_6 FL1_7 wolra_fusecol
xcol2 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL2 FL2_0 FL2_1
+ FL2_2 FL2_3 FL2_4 FL2_5 FL2_6 FL2_7 wolra_fusecol
xcol3 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL3 FL3_0 FL3_1
+ FL3_2 FL3_3 FL3_4 FL3_5 FL3_6 FL3_7 wolra_fusecol
xcol4 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL4 FL4_0 FL4_1
+ FL4_2 FL4_3 FL4_4 FL4_5 FL4_6 FL4_7 wolra_fusecol
xcol5 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL5 FL5_0 FL5_1
+ FL5_2 FL5_3 FL5_4 FL5_5 FL5_6 FL5_7 wolra_fusecol
xcol6 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL6 FL6_0 FL6_1
+ FL6_2 FL6_3 FL6_4 FL6_5 FL6_6 FL6_7 wolra_fusecol
xcol7 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL7 FL7_0 FL7_1
+ FL7_2 FL7_3 FL7_4 FL7_5 FL7_6 FL7_7 wolra_fusecol
xcol8 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL8 FL8_0 FL8_1
+ FL8_2 FL8_3 FL8_4 FL8_5 FL8_6 FL8_7 wolra_fusecol
xcol9 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL9 FL9_0 FL9_1
+ FL9_2 FL9_3 FL9_4 FL9_5 FL9_6 FL9_7 wolra_fusecol
xcol10 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL10 FL10_0
+ FL10_1 FL10_2 FL10_3 FL10_4 FL10_5 FL10_6 FL10_7 wolra_fusecol
xcol11 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL11 FL11_0
+ FL11_1 FL11_2 FL11_3 FL11_4 FL11_5 FL11_6 FL11_7 wolra_fusecol
xcol12 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL12 FL12_0
+ FL12_1 FL12_2 FL12_3 FL12_4 FL12_5 FL12_6 FL12_7 wolra_fusecol
xcol13 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL13 FL13_0
+ FL13_1 FL13_2 FL13_3 FL13_4 FL13_5 FL13_6 FL13_7 wolra_fusecol
xcol14 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL14 FL14_0
+ FL14_1 FL14_2 FL14_3 FL14_4 FL14_5 FL14_6 FL14_7 wolra_fusecol
xcol15 VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL15 FL15_0
+ FL15_1 FL15_2 FL15_3 FL15_4 FL15_5 FL15_6 FL15_7 wolra_fusecol
xrefcol VDDD VSS PRE_BF PRE_BQ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BLR SL0 SL1 SL2
+ SL3 SL4 SL5 SL6 SL7 wolra_refcol

* ----------------------------------------------------------------------------
* Sense latches and strobe
* ----------------------------------------------------------------------------

* Each latch reaches BLR through its own tap, so its kick stays on its held node.
xsa0 VDDS VSS HOLD STB BL0 BLR D0 DB0 wolra_sa
xsa1 VDDS VSS HOLD STB BL1 BLR D1 DB1 wolra_sa
xsa2 VDDS VSS HOLD STB BL2 BLR D2 DB2 wolra_sa
xsa3 VDDS VSS HOLD STB BL3 BLR D3 DB3 wolra_sa
xsa4 VDDS VSS HOLD STB BL4 BLR D4 DB4 wolra_sa
xsa5 VDDS VSS HOLD STB BL5 BLR D5 DB5 wolra_sa
xsa6 VDDS VSS HOLD STB BL6 BLR D6 DB6 wolra_sa
xsa7 VDDS VSS HOLD STB BL7 BLR D7 DB7 wolra_sa
xsa8 VDDS VSS HOLD STB BL8 BLR D8 DB8 wolra_sa
xsa9 VDDS VSS HOLD STB BL9 BLR D9 DB9 wolra_sa
xsa10 VDDS VSS HOLD STB BL10 BLR D10 DB10 wolra_sa
xsa11 VDDS VSS HOLD STB BL11 BLR D11 DB11 wolra_sa
xsa12 VDDS VSS HOLD STB BL12 BLR D12 DB12 wolra_sa
xsa13 VDDS VSS HOLD STB BL13 BLR D13 DB13 wolra_sa
xsa14 VDDS VSS HOLD STB BL14 BLR D14 DB14 wolra_sa
xsa15 VDDS VSS HOLD STB BL15 BLR D15 DB15 wolra_sa
xstrobe VDDS VSS BLR ARM HOLD STB VALID wolra_strobe

* ----------------------------------------------------------------------------
* Row source lines
* ----------------------------------------------------------------------------

* Each line is met1, 0.6 um wide and 100 um long over the 16 column pitches
* and the reference column's three, strapped to VSS at both ends: 23 ohm end
* to end at tt with the kit's met1 sheet. The cells of a row are lumped at
* the middle of its line, which doubles the rise that cells spread along it
* would see.

rsl0west SL0 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl0east SL0 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl1west SL1 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl1east SL1 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl2west SL2 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl2east SL2 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl3west SL3 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl3east SL3 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl4west SL4 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl4east SL4 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl5west SL5 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl5east SL5 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl6west SL6 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl6east SL6 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl7west SL7 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50
rsl7east SL7 VSS sky130_fd_pr__res_generic_m1 w=0.6 l=50

* ----------------------------------------------------------------------------
* Estimated wiring between the cells
* ----------------------------------------------------------------------------

* The word lines, precharge gate lines and bitline tracks inside the columns,
* and the HOLD and CLK lines inside the latch row, come with the extracted
* leaves. What remains is the wiring between cells, for a floorplan with the
* drivers at the left of the 5 um column pitch and the latches in two
* staggered rows below the columns.

* Driver to first column, about 10 um of met1
cwl0    WL0    VSS 1f
cwl1    WL1    VSS 1f
cwl2    WL2    VSS 1f
cwl3    WL3    VSS 1f
cwl4    WL4    VSS 1f
cwl5    WL5    VSS 1f
cwl6    WL6    VSS 1f
cwl7    WL7    VSS 1f

* Precharge driver to the array, about 20 um of met2
cprebf   PRE_BF  VSS 3f
cprebq   PRE_BQ  VSS 3f

* BLR runs under both latch rows to its 16 taps and the detector, about 190 um
* of met3 with its drops (24 fF). Each data bitline has its drop to its latch
* and a met3 stub of a third of that length, so the route keeps the 3 to 1
* ratio of the columns.
cbl0     BL0     VSS 8f
cbl1     BL1     VSS 8f
cbl2     BL2     VSS 8f
cbl3     BL3     VSS 8f
cbl4     BL4     VSS 8f
cbl5     BL5     VSS 8f
cbl6     BL6     VSS 8f
cbl7     BL7     VSS 8f
cbl8     BL8     VSS 8f
cbl9     BL9     VSS 8f
cbl10    BL10    VSS 8f
cbl11    BL11    VSS 8f
cbl12    BL12    VSS 8f
cbl13    BL13    VSS 8f
cbl14    BL14    VSS 8f
cbl15    BL15    VSS 8f
cblr     BLR     VSS 24f

* Row source lines (the data columns carry only their fuse ends)
csl0     SL0     VSS 10f
csl1     SL1     VSS 10f
csl2     SL2     VSS 10f
csl3     SL3     VSS 10f
csl4     SL4     VSS 10f
csl5     SL5     VSS 10f
csl6     SL6     VSS 10f
csl7     SL7     VSS 10f

* Strobe to both latch rows, about 30 um of met2 each
chold    HOLD    VSS 5f
cstb     STB     VSS 5f

* Data lines to the sequencer
cd0      D0      VSS 10f
cd1      D1      VSS 10f
cd2      D2      VSS 10f
cd3      D3      VSS 10f
cd4      D4      VSS 10f
cd5      D5      VSS 10f
cd6      D6      VSS 10f
cd7      D7      VSS 10f
cd8      D8      VSS 10f
cd9      D9      VSS 10f
cd10     D10     VSS 10f
cd11     D11     VSS 10f
cd12     D12     VSS 10f
cd13     D13     VSS 10f
cd14     D14     VSS 10f
cd15     D15     VSS 10f

.ends wolra_array
